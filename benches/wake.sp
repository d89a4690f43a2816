hohold wake bench
.include benches/harness.spice
.include spice/hohold.spice

* powered down until 0.5 us, so the outputs start at VSS
vsupply vdd_in 0 {vdd}
vinp inp_in 0 1.25
vinn inn_in 0 0.55
vclk clk_in 0 pulse(0 {vdd} 0 0.2n 0.2n 99.8n 200n)
vpd pd_in 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0)
vtm tm_in 0 0
vtmc tmc_in 0 {vdd}
vclr clr_in 0 {vdd}
xbench vdd_in inp_in inn_in clk_in pd_in tm_in tmc_in clr_in vdd outp outn fail harness

.control
set num_threads=1
save v(xbench.clk) v(outp) v(outn) v(xbench.pd)
tran 0.1n 8.7u 0 0.5n
let clk = v(xbench.clk)
let out = v(outp) - v(outn)
let pd = v(xbench.pd)
set wr_singlescale
set wr_vecnames
wrdata wake.txt clk out pd
.endc
.end
