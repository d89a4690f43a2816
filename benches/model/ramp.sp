hohold model fit, held transfer on ramps of both slopes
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

* a ramp of each slope through every level at the sine's peak slope, from 40 ns before the CLK falls
* until the hold is read, since the input keeps moving in the hold as a sine does
vinp inp_in 0 pwl(0n 0.9 393n 0.9 394n 0.50533 460.1n 0.50533 592.1n 0.65274 593n 0.65274
+ 594n 0.59467 660.1n 0.59467 792.1n 0.44726 793n 0.44726 794n 0.60533 860.1n 0.60533
+ 992.1n 0.75274 993n 0.75274 994n 0.69467 1060n 0.69467 1192n 0.54726 1193n 0.54726
+ 1194n 0.70533 1260n 0.70533 1392n 0.85274 1393n 0.85274 1394n 0.79467 1460n 0.79467
+ 1592n 0.64726 1593n 0.64726 1594n 0.80533 1660n 0.80533 1792n 0.95274 1793n 0.95274
+ 1794n 0.89467 1860n 0.89467 1992n 0.74726 1993n 0.74726 1994n 0.90533 2060n 0.90533
+ 2192n 1.0527 2193n 1.0527 2194n 0.99467 2260n 0.99467 2392n 0.84726 2393n 0.84726
+ 2394n 1.0053 2460n 1.0053 2592n 1.1527 2593n 1.1527 2594n 1.0947 2660n 1.0947
+ 2792n 0.94726 2793n 0.94726 2794n 1.1053 2860n 1.1053 2992n 1.2527 2993n 1.2527
+ 2994n 1.1947 3060n 1.1947 3192n 1.0473 3193n 1.0473 3194n 1.2053 3260n 1.2053
+ 3392n 1.3527 3393n 1.3527 3394n 1.2947 3460n 1.2947 3592n 1.1473)
vinn inn_in 0 pwl(0n 0.9 393n 0.9 394n 1.2947 460.1n 1.2947 592.1n 1.1473 593n 1.1473
+ 594n 1.2053 660.1n 1.2053 792.1n 1.3527 793n 1.3527 794n 1.1947 860.1n 1.1947
+ 992.1n 1.0473 993n 1.0473 994n 1.1053 1060n 1.1053 1192n 1.2527 1193n 1.2527
+ 1194n 1.0947 1260n 1.0947 1392n 0.94726 1393n 0.94726 1394n 1.0053 1460n 1.0053
+ 1592n 1.1527 1593n 1.1527 1594n 0.99467 1660n 0.99467 1792n 0.84726 1793n 0.84726
+ 1794n 0.90533 1860n 0.90533 1992n 1.0527 1993n 1.0527 1994n 0.89467 2060n 0.89467
+ 2192n 0.74726 2193n 0.74726 2194n 0.80533 2260n 0.80533 2392n 0.95274 2393n 0.95274
+ 2394n 0.79467 2460n 0.79467 2592n 0.64726 2593n 0.64726 2594n 0.70533 2660n 0.70533
+ 2792n 0.85274 2793n 0.85274 2794n 0.69467 2860n 0.69467 2992n 0.54726 2993n 0.54726
+ 2994n 0.60533 3060n 0.60533 3192n 0.75274 3193n 0.75274 3194n 0.59467 3260n 0.59467
+ 3392n 0.44726 3393n 0.44726 3394n 0.50533 3460n 0.50533 3592n 0.65274)

.control
set num_threads=1
save v(xbench.clk) v(inp_in) v(inn_in) v(outp) v(outn)
tran 0.1n 3.62u 0 0.5n
let clk = v(xbench.clk)
let in = v(inp_in) - v(inn_in)
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt clk in out
.endc
.end
