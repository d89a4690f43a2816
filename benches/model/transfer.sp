hohold model fit, held transfer over the swing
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

* input staircase, one level per period, stepped after the hold is read
vinp inp_source 0 pwl(0n 0.9 393n 0.9 394n 0.55 593n 0.55 594n 0.6 793n 0.6
+ 794n 0.65 993n 0.65 994n 0.7 1193n 0.7 1194n 0.75 1393n 0.75
+ 1394n 0.8 1593n 0.8 1594n 0.85 1793n 0.85 1794n 0.9 1993n 0.9
+ 1994n 0.95 2193n 0.95 2194n 1 2393n 1 2394n 1.05 2593n 1.05
+ 2594n 1.1 2793n 1.1 2794n 1.15 2993n 1.15 2994n 1.2 3193n 1.2
+ 3194n 1.25)
vinn inn_source 0 pwl(0n 0.9 393n 0.9 394n 1.25 593n 1.25 594n 1.2 793n 1.2
+ 794n 1.15 993n 1.15 994n 1.1 1193n 1.1 1194n 1.05 1393n 1.05
+ 1394n 1 1593n 1 1594n 0.95 1793n 0.95 1794n 0.9 1993n 0.9
+ 1994n 0.85 2193n 0.85 2194n 0.8 2393n 0.8 2394n 0.75 2593n 0.75
+ 2594n 0.7 2793n 0.7 2794n 0.65 2993n 0.65 2994n 0.6 3193n 0.6
+ 3194n 0.55)

.control
set num_threads=1
save v(clk) v(inp_source) v(inn_source) v(outp) v(outn)
tran 0.1n 3.42u 0 0.5n
let clk = v(clk)
let in = v(inp_source) - v(inn_source)
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata transfer.txt clk in out
.endc
.end
