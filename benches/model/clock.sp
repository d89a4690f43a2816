hohold model fit, clock generator edges
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply, reference current and output common-mode reference
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
iref 0 iref 10u
rref iref 0 10meg
vcm vcm_source 0 0.8
rvcm vcm_source vcm 1k

* control pins through their source impedances
vclk clk_source 0 pulse(0 {vdd} 0 0.2n 0.2n 99.8n 200n)
rclk clk_source clk 50
vpd pd_source 0 0
rpd pd_source pd 100
vtm tm_source 0 0
rtm tm_source tm 100
vtmc tmc_source 0 {vdd}
rtmc tmc_source tmc 100

* bias, clock phases and stimulus
xbias vdd 0 iref pd vbn vbp vcmi bias
cw_vbn vbn 0 20f
cw_vbp vbp 0 20f
cw_vcmi vcmi 0 30f
cw_vcm vcm 0 30f
xclock vdd 0 clk pd tm p1n p1nb p1t p1tb p1 p1b p1e p1eb p2 p2b clkgen
cw_p1n p1n 0 15f
cw_p1nb p1nb 0 15f
cw_p1t p1t 0 15f
cw_p1tb p1tb 0 15f
cw_p1 p1 0 15f
cw_p1b p1b 0 15f
cw_p1e p1e 0 15f
cw_p1eb p1eb 0 15f
cw_p2 p2 0 15f
cw_p2b p2b 0 15f
xstimulus vdd 0 tm tmc vtcm stimulus
cw_vtcm vtcm 0 20f

* core with its loop-break ports tied, and the next-stage load
rinp inp_source inp 200
rinn inn_source inn 200
xcore vdd 0 inp inn vtcm outp outn outp outn cmc cmc vcmi vcm vbn vbp pd p1n p1nb p1t p1tb p1 p1b p1e p1eb p2 p2b sh_core
cw_outp outp 0 20f
cw_outn outn 0 20f
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* quiet input
vinp inp_source 0 0.9
vinn inn_source 0 0.9


.control
set num_threads=1
save v(clk) v(p1e) v(p2)
tran 0.02n 0.65u 0 0.05n
let clk = v(clk)
let p1e = v(p1e)
let p2 = v(p2)
set wr_singlescale
set wr_vecnames
wrdata clock.txt clk p1e p2
.endc
.end
