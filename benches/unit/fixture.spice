* the core with its clock generator and stimulus, wired as in hohold.spice, without the analyzer
* The loop-break ports come out, so that a bench ties them or opens them with its probes.
.subckt unit_core vdd_core vdd_clock vdd_stimulus inp_in inn_in clk_in pd_in tm_in tmc_in pd vbn vbp vcmi outp outn oap oan cmo cmc

* output common-mode reference, quiet and referred to VSS
vcm vcm_source 0 0.8
rvcm vcm_source vcm 1k

* source impedances
rinp inp_in inp 200
rinn inn_in inn 200
rclk clk_in clk 50
rpd pd_in pd 100
rtm tm_in tm 100
rtmc tmc_in tmc 100

* bias lines
cw_vbn vbn 0 20f
cw_vbp vbp 0 20f
cw_vcmi vcmi 0 30f

* clock phases
xclock vdd_clock 0 clk pd tm p1n p1nb p1t p1tb p1 p1b p1e p1eb p2 p2b clkgen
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

* self-test stimulus
xstimulus vdd_stimulus 0 tm tmc vtcm stimulus
cw_vtcm vtcm 0 20f

* sample-and-hold core
xcore vdd_core 0 inp inn vtcm outp outn oap oan cmo cmc vcmi vcm vbn vbp pd p1n p1nb p1t p1tb p1 p1b p1e p1eb p2 p2b sh_core
cw_outp outp 0 20f
cw_outn outn 0 20f

* next-stage load
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

.ends unit_core


* the bias block fed from a 10 uA reference
.subckt unit_bias vdd pd vbn vbp vcmi
iref 0 iref 10u
rref iref 0 10meg
xbias vdd 0 iref pd vbn vbp vcmi bias
.ends unit_bias
