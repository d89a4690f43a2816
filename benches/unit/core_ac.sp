core loop gains and margins in hold and in sample
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8
.csparam supply={supply}
.include ../../spice/ota.spice
.include ../../spice/cmfb.spice
.include ../../spice/flip.spice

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
vinp sinp 0 0.9
vinn sinn 0 0.9
rinp sinp inp 200
rinn sinn inn 200

* phases start in hold
vp1n p1n 0 0
vp1nb p1nb 0 {supply}
vp1 p1 0 0
vp1b p1b 0 {supply}
vp1e p1e 0 0
vp1eb p1eb 0 {supply}
vp2 p2 0 {supply}
vp2b p2b 0 0
vp1t p1t 0 0
vp1tb p1tb 0 {supply}

* the core taken apart at the amplifier inputs and at CMC
xota vdd 0 otainp otainn outp outn cmcota vbn vbp ota
xcmfb vdd 0 outp outn vocml cmc vbn vbp pd cmfb
xflip vdd 0 inp inn vtcm vcmi xp xn outp outn p1n p1nb p1t p1tb p1 p1b p1e p1eb p2 p2b flip
xpdp outp pd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn outn pd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_xp xp 0 10f
cw_xn xn 0 10f
cw_outp outp 0 20f
cw_outn outn 0 20f
cw_cmc cmc 0 15f
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* The floating top plates get their hold level through large inductors, which
* leave the loop open above a few hertz.
vtop top 0 {0.75*supply + 4/9*supply - 0.9}
ltopp top xp 1e9
ltopn top xn 1e9

* loop probes, voltage and current injection at each break
vdmp otainn xp dc 0 ac 0
vdmn otainp xn dc 0 ac 0
idmp 0 xp dc 0 ac 0
idmn 0 xn dc 0 ac 0
vcm cmcota cmc dc 0 ac 0
icm 0 cmc dc 0 ac 0

.control
set num_threads=1

* differential loop in hold
alter @vdmp[acmag] = 1
alter @vdmn[acmag] = -1
ac dec 40 1k 3g
let vfwd = v(otainn) - v(otainp)
let vret = v(xp) - v(xn)
let tv = -vret/vfwd
let gain = (v(outp) - v(outn))/vfwd
let cin = imag(-i(vdmp)/v(otainn))/(2*pi*frequency)
alter @vdmp[acmag] = 0
alter @vdmn[acmag] = 0
alter @idmp[acmag] = 1
alter @idmn[acmag] = -1
ac dec 40 1k 3g
let ib = -(i(vdmp) - i(vdmn))
let ti = (2 - ib)/ib
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let adb = db(ac1.gain)
meas ac dm_dc_gain_db find adb at=1k
meas ac dm_gbw when adb=0
meas ac dm_loop_dc_db find tdb at=1k
meas ac dm_ugf when tdb=0
meas ac dm_phase find tph at=dm_ugf
meas ac cin_one find ac1.cin at=10meg
let dm_gbw_mhz = dm_gbw/1e6
let dm_ugf_mhz = dm_ugf/1e6
let dm_pm_deg = 180 + dm_phase
let ota_cin_ff = cin_one*1e15
print dm_dc_gain_db dm_gbw_mhz dm_loop_dc_db dm_ugf_mhz dm_pm_deg ota_cin_ff
alter @idmp[acmag] = 0
alter @idmn[acmag] = 0

* common-mode loop in hold
alter @vcm[acmag] = 1
ac dec 40 1k 3g
let tv = -v(cmc)/v(cmcota)
alter @vcm[acmag] = 0
alter @icm[acmag] = 1
ac dec 40 1k 3g
let ib = -i(vcm)
let ti = (1 - ib)/ib
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac cm_hold_dc_db find tdb at=1k
meas ac cm_hold_ugf when tdb=0
meas ac cm_hold_phase find tph at=cm_hold_ugf
let cm_hold_ugf_mhz = cm_hold_ugf/1e6
let cm_hold_pm_deg = 180 + cm_hold_phase
meas ac cm_hold_gm_freq when tph=-180
meas ac cm_hold_gm find tdb at=cm_hold_gm_freq
let cm_hold_gain_margin_db = -cm_hold_gm
print cm_hold_dc_db cm_hold_ugf_mhz cm_hold_pm_deg cm_hold_gain_margin_db
alter @icm[acmag] = 0

* common-mode loop in sample
alter vp1n dc = $&supply
alter vp1nb dc = 0
alter vp1 dc = $&supply
alter vp1b dc = 0
alter vp1e dc = $&supply
alter vp1eb dc = 0
alter vp2 dc = 0
alter vp2b dc = $&supply
alter vtop dc = 0.75*$&supply
alter @vcm[acmag] = 1
ac dec 40 1k 3g
let tv = -v(cmc)/v(cmcota)
alter @vcm[acmag] = 0
alter @icm[acmag] = 1
ac dec 40 1k 3g
let ib = -i(vcm)
let ti = (1 - ib)/ib
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac cm_sample_dc_db find tdb at=1k
meas ac cm_sample_ugf when tdb=0
meas ac cm_sample_phase find tph at=cm_sample_ugf
let cm_sample_ugf_mhz = cm_sample_ugf/1e6
let cm_sample_pm_deg = 180 + cm_sample_phase
meas ac cm_sample_gm_freq when tph=-180
meas ac cm_sample_gm find tdb at=cm_sample_gm_freq
let cm_sample_gain_margin_db = -cm_sample_gm
print cm_sample_dc_db cm_sample_ugf_mhz cm_sample_pm_deg cm_sample_gain_margin_db
.endc
.end
