hohold power bench
.include benches/harness.spice
.include spice/hohold.spice

* sine input, analyzer off
vsupply vdd_in 0 {vdd}
vinp inp_in 0 sin(0.9 0.35 507.8125k)
vinn inn_in 0 sin(0.9 -0.35 507.8125k)
vclk clk_in 0 pulse(0 {vdd} 0 0.2n 0.2n 99.8n 200n)
vpd pd_in 0 0
vtm tm_in 0 0
vtmc tmc_in 0 {vdd}
vclr clr_in 0 {vdd}
xbench vdd_in inp_in inn_in clk_in pd_in tm_in tmc_in clr_in vdd outp outn fail harness

.control
set num_threads=1
save i(vsupply) v.xbench.vcm#branch
tran 0.1n 3.05u 0 0.5n
let isupply = -i(vsupply)
* current from the VCM pin into the reference
let ivcm = i(v.xbench.vcm)
set wr_singlescale
set wr_vecnames
wrdata power.txt isupply ivcm
.endc
.end
