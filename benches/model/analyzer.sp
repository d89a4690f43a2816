hohold model fit, analyzer trip points and stimulus levels
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply, bias and output common-mode reference
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
iref 0 iref 10u
rref iref 0 10meg
vpd pd_source 0 0
rpd pd_source pd 100
xbias vdd 0 iref pd vbn vbp vcmi bias
cw_vbn vbn 0 20f
cw_vbp vbp 0 20f
cw_vcmi vcmi 0 30f
vcm vcm_source 0 0.8
rvcm vcm_source vcm 1k
cw_vcm vcm 0 30f

* outputs about VCM through the core's output impedance
* The difference ramps up and down, then the common mode, with CLR pulsed between ramps.
voutp sourcep 0 pwl(0 0.8 0.4u 0.8 0.5u 0.8075 1.5u 0.83 1.55u 0.8
+ 1.8u 0.8 1.9u 0.7925 2.9u 0.77 2.95u 0.8
+ 3.2u 0.8 3.3u 0.89 4.3u 1.04 4.35u 0.8
+ 4.6u 0.8 4.7u 0.71 5.7u 0.56 5.75u 0.8)
voutn sourcen 0 pwl(0 0.8 0.4u 0.8 0.5u 0.7925 1.5u 0.77 1.55u 0.8
+ 1.8u 0.8 1.9u 0.8075 2.9u 0.83 2.95u 0.8
+ 3.2u 0.8 3.3u 0.89 4.3u 1.04 4.35u 0.8
+ 4.6u 0.8 4.7u 0.71 5.7u 0.56 5.75u 0.8)
rsourcep sourcep outp 2k
rsourcen sourcen outn 2k
cw_outp outp 0 20f
cw_outn outn 0 20f
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* test mode throughout, CLR between ramps, the stimulus level changed halfway
vtm tm_source 0 {vdd}
rtm tm_source tm 100
vclr clr_source 0 pwl(0 {vdd} 0.3u {vdd} 0.3002u 0
+ 1.6u 0 1.6002u {vdd} 1.7u {vdd} 1.7002u 0
+ 3.0u 0 3.0002u {vdd} 3.1u {vdd} 3.1002u 0
+ 4.4u 0 4.4002u {vdd} 4.5u {vdd} 4.5002u 0)
rclr clr_source clr 100
vtmc tmc_source 0 pwl(0 {vdd} 3.0u {vdd} 3.0002u 0)
rtmc tmc_source tmc 100

xanalyzer vdd 0 outp outn vcm tm clr vbn vbp fail analyzer
cfail fail 0 20f
xstimulus vdd 0 tm tmc vtcm stimulus
cw_vtcm vtcm 0 20f

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(fail) v(clr) v(tmc) v(vtcm) v(vdd)
tran 1n 5.9u 0 1n
let difference = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2 - v(vcm)
let fail = v(fail)
let clr = v(clr)
let tmc = v(tmc)
let vtcm = v(vtcm)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata analyzer.txt difference common fail clr tmc vtcm supply
.endc
.end
