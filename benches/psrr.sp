hohold psrr bench
.include benches/harness.spice
.include spice/hohold.spice

* zero differential input, 20 mVpp 1 MHz ripple on the supply
vsupply vdd_in 0 dc {vdd} sin({vdd} 10m 1meg)
vinp inp_in 0 0.9
vinn inn_in 0 0.9
vclk clk_in 0 pulse(0 {vdd} 0 0.2n 0.2n 99.8n 200n)
vpd pd_in 0 0
vtm tm_in 0 0
vtmc tmc_in 0 {vdd}
vclr clr_in 0 {vdd}
xbench vdd_in inp_in inn_in clk_in pd_in tm_in tmc_in clr_in vdd outp outn fail harness

.control
set num_threads=1
save v(xbench.clk) v(outp) v(outn) v(vdd)
tran 0.1n 2.7u 0 0.5n
let clk = v(xbench.clk)
let out = v(outp) - v(outn)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata psrr.txt clk out vdd
.endc
.end
