hohold core settle bench

* The core alone, fed by the bias block and the clock generator. Its loop-break ports are tied as the
* macro ties them, and each output carries the 1 pF load of the next stage.
.include spice/bias.spice
.include spice/clkgen.spice

* supply, reference current and output common-mode reference
vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 0.5
iref 0 iref 10u
rref iref 0 10meg
vcm vcm_source 0 0.8
rvcm vcm_source vcm 1k

* full-scale input through the source resistance, five normal periods, then a hold stretched to 1 us
vinp inp_in 0 1.25
vinn inn_in 0 0.55
rinp inp_in inp 200
rinn inn_in inn 200
vclk clk_in 0 pwl(0 0 0.1n 0 0.3n {vdd} 100.1n {vdd} 100.3n 0 200.1n 0 200.3n {vdd} 300.1n {vdd} 300.3n 0
+ 400.1n 0 400.3n {vdd} 500.1n {vdd} 500.3n 0 600.1n 0 600.3n {vdd} 700.1n {vdd} 700.3n 0
+ 800.1n 0 800.3n {vdd} 900.1n {vdd} 900.3n 0 2u 0)
rclk clk_in clk_pin 50
vpd pd_in 0 0
rpd pd_in pd 100
vtm tm_in 0 0
rtm tm_in tm 100
* the stimulus holds VTCM at VSS while TM is low
rvtcm vtcm 0 1k

xbias vdd 0 iref pd vbn vbp vcmi bias
xclock vdd 0 clk_pin pd tm p1n p1nb p1t p1tb p1 p1b p1e p1eb p2 p2b clkgen
xcore vdd 0 inp inn vtcm outp outn outp outn cmc cmc vcmi vcm vbn vbp pd p1n p1nb p1t p1tb p1 p1b p1e p1eb p2 p2b sh_core

* next-stage load
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

.control
set num_threads=1
save v(clk_pin) v(outp) v(outn)
tran 0.1n 1.95u 0 0.2n
let clk = v(clk_pin)
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle.txt clk out
.endc
.end
