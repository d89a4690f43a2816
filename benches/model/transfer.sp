hohold model fit, held transfer over the swing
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

* input staircase, one level per period, stepped after the hold is read
vinp inp_in 0 pwl(0n 0.9 393n 0.9 394n 0.55 593n 0.55 594n 0.6 793n 0.6
+ 794n 0.65 993n 0.65 994n 0.7 1193n 0.7 1194n 0.75 1393n 0.75
+ 1394n 0.8 1593n 0.8 1594n 0.85 1793n 0.85 1794n 0.9 1993n 0.9
+ 1994n 0.95 2193n 0.95 2194n 1 2393n 1 2394n 1.05 2593n 1.05
+ 2594n 1.1 2793n 1.1 2794n 1.15 2993n 1.15 2994n 1.2 3193n 1.2
+ 3194n 1.25)
vinn inn_in 0 pwl(0n 0.9 393n 0.9 394n 1.25 593n 1.25 594n 1.2 793n 1.2
+ 794n 1.15 993n 1.15 994n 1.1 1193n 1.1 1194n 1.05 1393n 1.05
+ 1394n 1 1593n 1 1594n 0.95 1793n 0.95 1794n 0.9 1993n 0.9
+ 1994n 0.85 2193n 0.85 2194n 0.8 2393n 0.8 2394n 0.75 2593n 0.75
+ 2594n 0.7 2793n 0.7 2794n 0.65 2993n 0.65 2994n 0.6 3193n 0.6
+ 3194n 0.55)

.control
set num_threads=1
save v(xbench.clk) v(inp_in) v(inn_in) v(outp) v(outn)
tran 0.1n 3.42u 0 0.5n
let clk = v(xbench.clk)
let in = v(inp_in) - v(inn_in)
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata transfer.txt clk in out
.endc
.end
