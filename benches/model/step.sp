hohold model fit, full-scale hold step
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include benches/harness.spice
.include spice/hohold.spice

* the macro as every bench places it, the analyzer off and its latch cleared
vsupply vdd_in 0 {vdd}
vclk clk_in 0 pulse(0 {vdd} 0 0.2n 0.2n 99.8n 200n)
vpd pd_in 0 0
vtm tm_in 0 0
vtmc tmc_in 0 {vdd}
vclr clr_in 0 {vdd}
xbench vdd_in inp_in inn_in clk_in pd_in tm_in tmc_in clr_in vdd outp outn fail harness

* full scale, reversed every period after the hold is read
vinp inp_in 0 pwl(0n 1.25 193n 1.25 194n 0.55 393n 0.55 394n 1.25 593n 1.25
+ 594n 0.55 793n 0.55 794n 1.25 993n 1.25 994n 0.55)
vinn inn_in 0 pwl(0n 0.55 193n 0.55 194n 1.25 393n 1.25 394n 0.55 593n 0.55
+ 594n 1.25 793n 1.25 794n 0.55 993n 0.55 994n 1.25)

.control
set num_threads=1
save v(xbench.clk) v(outp) v(outn) v(xbench.vcm)
tran 0.05n 1.2u 0 0.1n
let clk = v(xbench.clk)
let out = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2 - v(xbench.vcm)
set wr_singlescale
set wr_vecnames
wrdata step.txt clk out common
.endc
.end
