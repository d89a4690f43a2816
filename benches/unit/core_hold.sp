core hold settling and function at full scale
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8
.csparam supply={supply}
.include ../../spice/sh_core.spice

* supply, and bias and levels standing for the bias block
vdd vdd 0 {supply}
vbias vddb 0 {supply}
ibn vddb vbn 10u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp vbp 0 10u
xbp vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vcmi vcmi 0 {0.75*supply}
vocml vocml 0 {13/18*supply}
vtcm vtcm 0 0
vpd pd 0 0

* full-scale differential input through 200 ohm
vinp sinp 0 1.25
vinn sinn 0 0.55
rinp sinp inp 200
rinn sinn inn 200

* phases standing for the clock generator, the last hold stretched to 1 us
vp1n p1n 0 pwl(0n {supply} 102n {supply} 102.2n {0} 202n {0} 202.2n {supply} 302n {supply} 302.2n {0} 402n {0} 402.2n {supply} 502n {supply} 502.2n {0} 602n {0} 602.2n {supply} 702n {supply} 702.2n {0})
vp1nb p1nb 0 pwl(0n {0} 102n {0} 102.2n {supply} 202n {supply} 202.2n {0} 302n {0} 302.2n {supply} 402n {supply} 402.2n {0} 502n {0} 502.2n {supply} 602n {supply} 602.2n {0} 702n {0} 702.2n {supply})
vp1 p1 0 pwl(0n {supply} 102n {supply} 102.2n {0} 202n {0} 202.2n {supply} 302n {supply} 302.2n {0} 402n {0} 402.2n {supply} 502n {supply} 502.2n {0} 602n {0} 602.2n {supply} 702n {supply} 702.2n {0})
vp1b p1b 0 pwl(0n {0} 102n {0} 102.2n {supply} 202n {supply} 202.2n {0} 302n {0} 302.2n {supply} 402n {supply} 402.2n {0} 502n {0} 502.2n {supply} 602n {supply} 602.2n {0} 702n {0} 702.2n {supply})
vp1e p1e 0 pwl(0n {supply} 101n {supply} 101.2n {0} 202n {0} 202.2n {supply} 301n {supply} 301.2n {0} 402n {0} 402.2n {supply} 501n {supply} 501.2n {0} 602n {0} 602.2n {supply} 701n {supply} 701.2n {0})
vp1eb p1eb 0 pwl(0n {0} 101n {0} 101.2n {supply} 202n {supply} 202.2n {0} 301n {0} 301.2n {supply} 402n {supply} 402.2n {0} 501n {0} 501.2n {supply} 602n {supply} 602.2n {0} 701n {0} 701.2n {supply})
vp2 p2 0 pwl(0n {0} 103.5n {0} 103.7n {supply} 200.5n {supply} 200.7n {0} 303.5n {0} 303.7n {supply} 400.5n {supply} 400.7n {0} 503.5n {0} 503.7n {supply} 600.5n {supply} 600.7n {0} 703.5n {0} 703.7n {supply})
vp2b p2b 0 pwl(0n {supply} 103.5n {supply} 103.7n {0} 200.5n {0} 200.7n {supply} 303.5n {supply} 303.7n {0} 400.5n {0} 400.7n {supply} 503.5n {supply} 503.7n {0} 600.5n {0} 600.7n {supply} 703.5n {supply} 703.7n {0})
vp1t p1t 0 0
vp1tb p1tb 0 {supply}

xcore vdd 0 inp inn vtcm outp outn vcmi vocml vbn vbp pd p1n p1nb p1t p1tb p1 p1b p1e p1eb p2 p2b sh_core
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
set num_threads=1
option reltol=1e-4 vntol=1e-7
save outp outn inp inn vdd#branch vcmi#branch vp1n#branch vp1nb#branch vp1#branch vp1b#branch vp1e#branch vp1eb#branch vp2#branch vp2b#branch
tran 0.05n 1700n
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let vcm = (v(outp) + v(outn))/2
meas tran held find vout at=790n
meas tran final find vout at=1700n
meas tran sampled find vin at=701n
meas tran held_previous find vout at=590n
meas tran out_cm find vcm at=790n
meas tran supply_current avg vdd#branch from=300n to=500n
meas tran vcmi_current avg vcmi#branch from=300n to=500n
let vcmi_magnitude = abs(vcmi#branch)
meas tran vcmi_peak max vcmi_magnitude from=300n to=500n
meas tran slew_time trig vout val=0.14 rise=4 targ vout val=0.42 rise=4
let settle_error_mv = (held - final)*1e3
let function_error_mv = (held - sampled)*1e3
let repeat_error_mv = (held - held_previous)*1e3
let out_cm_error_mv = (out_cm - 4/9*supply)*1e3
let core_current_ua = -supply_current*1e6
let vcmi_current_ua = -vcmi_current*1e6
let vcmi_peak_ua = vcmi_peak*1e6
let slew_v_per_us = 0.28/slew_time/1e6
print settle_error_mv function_error_mv repeat_error_mv out_cm_error_mv core_current_ua vcmi_current_ua vcmi_peak_ua slew_v_per_us
* gate charge drawn by each phase line over one edge
meas tran charge_p1n integ vp1n#branch from=201.9n to=204n
let c_p1n_ff = -charge_p1n/supply*1e15
meas tran charge_p1nb integ vp1nb#branch from=201.9n to=204n
let c_p1nb_ff = charge_p1nb/supply*1e15
meas tran charge_p1 integ vp1#branch from=201.9n to=204n
let c_p1_ff = -charge_p1/supply*1e15
meas tran charge_p1b integ vp1b#branch from=201.9n to=204n
let c_p1b_ff = charge_p1b/supply*1e15
meas tran charge_p1e integ vp1e#branch from=201.9n to=204n
let c_p1e_ff = -charge_p1e/supply*1e15
meas tran charge_p1eb integ vp1eb#branch from=201.9n to=204n
let c_p1eb_ff = charge_p1eb/supply*1e15
meas tran charge_p2 integ vp2#branch from=303.4n to=305.5n
let c_p2_ff = -charge_p2/supply*1e15
meas tran charge_p2b integ vp2b#branch from=303.4n to=305.5n
let c_p2b_ff = charge_p2b/supply*1e15
print c_p1n_ff c_p1nb_ff c_p1_ff c_p1b_ff c_p1e_ff c_p1eb_ff c_p2_ff c_p2b_ff
.endc
.end
