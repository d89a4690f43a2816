bias unit bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/bias.spice
.param vdd=1.8
.csparam vsupply={vdd}
.temp 27

* supply, reference current and a separate supply for the pfet mirror under test
vdd vdd_source 0 {vdd}
rsupply vdd_source VDD 0.5
vss VSS 0 0
vtest vtest 0 {vdd}
iref vtest IREF 10u

* power-down until 1 us, released for 10 us
vpd PD 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)

xdut VDD VSS IREF PD VBN VBP VOCM VCMI VOCML bias

* mirror loads: about 16 unit nfet gates on VBN and 32 unit pfet gates on VBP
xloadn VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xloadp VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58
cwire_vbn VBN VSS 20f
cwire_vbp VBP VSS 20f
cwire_vcmi VCMI VSS 30f
cwire_vocml VOCML VSS 30f

* unit mirrors into 0.9 V
vsinkn sinkn 0 0.9
xmirn sinkn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsinkp sinkp 0 0.9
xmirp sinkp VBP vtest vtest sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* top plates of the hold capacitors on VCMI: S2 closes during the early sample phase
* and in hold the plates sit near VCMI + VOCM - 0.9 V
vhold hold 0 {0.75*vdd + 4/9*vdd - 0.9}
vp1e p1e 0 pulse(0 {vdd} 5.1u 0.5n 0.5n 94n 200n)
vp1eb p1eb 0 pulse({vdd} 0 5.1u 0.5n 0.5n 94n 200n)
vp2 p2 0 pulse(0 {vdd} 5.2u 0.5n 0.5n 95n 200n)
vp2b p2b 0 pulse({vdd} 0 5.2u 0.5n 0.5n 95n 200n)
.subckt top_plate vcmi hold p1e p1eb p2 p2b
xs2n vcmi p1e plate 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2p vcmi p1eb plate vdd_sw sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsw vdd_sw 0 {vdd}
xcap plate 0 sky130_fd_pr__cap_mim_m3_1 w=23.45 l=23.45
xhn hold p2 plate 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhp hold p2b plate vdd_sw sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends top_plate
xplatep VCMI hold p1e p1eb p2 p2b top_plate
xplaten VCMI hold p1e p1eb p2 p2b top_plate

.control
set num_threads=1
tran 2n 11u

* power-down levels and current
meas tran i_pd avg i(vdd) from=0.5u to=1u
meas tran vbn_pd find v(VBN) at=0.9u
meas tran vbp_pd find v(VBP) at=0.9u
let pd_current_na = -i_pd*1e9
let vbp_pd_from_vdd = vsupply - vbp_pd

* settling: 3 us after release against the end of the run
meas tran ocm_3 find v(VOCM) at=4u
meas tran ocm_end find v(VOCM) at=11u
meas tran ocml_3 find v(VOCML) at=4u
meas tran ocml_end find v(VOCML) at=11u
meas tran cmi_3 find v(VCMI) at=4u
meas tran cmi_end find v(VCMI) at=5.09u
let vocm_settle_pct = 100*abs(ocm_3 - ocm_end)/ocm_end
let vocml_settle_pct = 100*abs(ocml_3 - ocml_end)/ocml_end
let vcmi_settle_pct = 100*abs(cmi_3 - cmi_end)/cmi_end
let vocm_ratio = ocm_end/vsupply
let vocml_ratio = ocml_end/vsupply
let vcmi_ratio = cmi_end/vsupply

* VCMI under the sampling load from 5.1 us: mean sag as S2 opens, and the deepest kick
meas tran cmi_loaded find v(VCMI) at=10.7944u
meas tran cmi_min min v(VCMI) from=10.6u to=10.8u
let vcmi_sag_mv = (cmi_end - cmi_loaded)*1e3
let vcmi_kick_mv = (cmi_end - cmi_min)*1e3

* fast-start pulse width
meas tran fast_rise when v(xdut.fast)=0.5*vsupply rise=1
meas tran fast_fall when v(xdut.fast)=0.5*vsupply fall=1
let fast_start_us = (fast_fall - fast_rise)*1e6

* mirrors and supply current when settled
meas tran i_sinkn avg i(vsinkn) from=10u to=11u
meas tran i_sinkp avg i(vsinkp) from=10u to=11u
meas tran i_run avg i(vdd) from=10u to=11u
let vbn_mirror_error_pct = 100*(-i_sinkn/10u - 1)
let vbp_mirror_error_pct = 100*(i_sinkp/10u - 1)
let current_ua = -i_run*1e6

echo "vbn_mirror_error_pct = $&vbn_mirror_error_pct"
echo "vbp_mirror_error_pct = $&vbp_mirror_error_pct"
echo "vocm_ratio = $&vocm_ratio"
echo "vcmi_ratio = $&vcmi_ratio"
echo "vocml_ratio = $&vocml_ratio"
echo "vocm_settle_pct = $&vocm_settle_pct"
echo "vcmi_settle_pct = $&vcmi_settle_pct"
echo "vocml_settle_pct = $&vocml_settle_pct"
echo "vcmi_sag_mv = $&vcmi_sag_mv"
echo "vcmi_kick_mv = $&vcmi_kick_mv"
echo "fast_start_us = $&fast_start_us"
echo "current_ua = $&current_ua"
echo "pd_current_na = $&pd_current_na"
echo "vbn_pd_v = $&vbn_pd"
echo "vbp_pd_below_vdd_v = $&vbp_pd_from_vdd"
.endc
.end
