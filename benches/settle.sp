hohold settle bench
.include benches/harness.spice
.include spice/hohold.spice

* full-scale input, five normal periods, then a hold stretched to 1 us
vsupply vdd_in 0 {vdd}
vinp inp_in 0 1.25
vinn inn_in 0 0.55
vclk clk_in 0 pwl(0 0 0.1n 0 0.3n {vdd} 100.1n {vdd} 100.3n 0 200.1n 0 200.3n {vdd} 300.1n {vdd} 300.3n 0
+ 400.1n 0 400.3n {vdd} 500.1n {vdd} 500.3n 0 600.1n 0 600.3n {vdd} 700.1n {vdd} 700.3n 0
+ 800.1n 0 800.3n {vdd} 900.1n {vdd} 900.3n 0 2u 0)
vpd pd_in 0 0
vtm tm_in 0 0
vtmc tmc_in 0 {vdd}
vclr clr_in 0 {vdd}
xbench vdd_in inp_in inn_in clk_in pd_in tm_in tmc_in clr_in vdd outp outn fail harness

.control
set num_threads=1
save v(xbench.clk) v(outp) v(outn)
tran 0.1n 1.95u 0 0.2n
let clk = v(xbench.clk)
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle.txt clk out
.endc
.end
