hohold model fit, held transfer on ramps of both slopes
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

* a ramp of each slope through every level at the sine's peak slope, from 40 ns before the CLK falls
* until the hold is read, since the input keeps moving in the hold as a sine does
vinp inp_source 0 pwl(0n 0.9 393n 0.9 394n 0.50533 460.1n 0.50533 592.1n 0.65274 593n 0.65274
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
vinn inn_source 0 pwl(0n 0.9 393n 0.9 394n 1.2947 460.1n 1.2947 592.1n 1.1473 593n 1.1473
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
save v(clk) v(inp_source) v(inn_source) v(outp) v(outn)
tran 0.1n 3.62u 0 0.5n
let clk = v(clk)
let in = v(inp_source) - v(inn_source)
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt clk in out
.endc
.end
