hohold offset bench
.include benches/harness.spice
.include spice/hohold.spice

vsupply vdd_in 0 {vdd}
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
save v(xbench.clk) v(outp) v(outn)
tran 0.1n 1.25u 0 0.5n
let clk = v(xbench.clk)
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata offset.txt clk out
.endc
.end
