analyzer unit bench: window trip points, 30 ns pulse capture, clear, hold and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/analyzer.spice
.param vdd=1.8
.temp 27

vdd vdd 0 {vdd}

* bias block stand-in on its own supply
vbias vsupply 0 {vdd}
ibn vsupply vbn 10u
xmbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp vbp 0 10u
xmbp vbp vbp vsupply vsupply sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cvbn vbn 0 200f
cvbp vbp 0 200f

* difference and common mode about 4/9 VDD
* Ramps run from 15 to 60 mV and from 90 to 240 mV. An 80 mV pulse of 30 ns
* follows, then a 100 mV and 250 mV excursion while TM is low.
vdiff diff 0 pwl(0 0 1.2u 0 1.3u 15m 4.3u 60m 4.35u 0
+ 4.9u 0 5.0u -15m 8.0u -60m 8.05u 0
+ 16.2u 0 16.201u 80m 16.231u 80m 16.232u 0
+ 18.3u 0 18.31u 100m 18.6u 100m 18.61u 0)
vcommon common 0 pwl(0 0 8.6u 0 8.7u 90m 11.7u 240m 11.75u 0
+ 12.3u 0 12.4u -90m 15.4u -240m 15.45u 0
+ 18.3u 0 18.31u 250m 18.6u 250m 18.61u 0)
bsourcep sourcep 0 v={vdd*4/9}+v(common)+v(diff)/2
bsourcen sourcen 0 v={vdd*4/9}+v(common)-v(diff)/2
rsourcep sourcep outp 2k
rsourcen sourcen outn 2k
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* test mode and clear
vtm tm 0 pwl(0 {vdd} 16.6u {vdd} 16.6002u 0)
vclr clr 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0
+ 4.5u 0 4.5002u {vdd} 4.7u {vdd} 4.7002u 0
+ 8.2u 0 8.2002u {vdd} 8.4u {vdd} 8.4002u 0
+ 11.9u 0 11.9002u {vdd} 12.1u {vdd} 12.1002u 0
+ 15.6u 0 15.6002u {vdd} 15.8u {vdd} 15.8002u 0
+ 17.9u 0 17.9002u {vdd} 18.1u {vdd} 18.1002u 0)

xdut vdd 0 outp outn tm clr vbn vbp fail analyzer
* sequencer input
cfail fail 0 20f

.control
set num_threads=1
save v(outp) v(outn) v(fail) v(vdd) i(vdd)
tran 1n 19u
let supply = v(vdd)[0]
let half = supply/2
let difference = v(outp)-v(outn)
let commonmode = (v(outp)+v(outn))/2 - supply*4/9

* trip instants, one ramp each
* A trip missing from its ramp prints as +1000 or -1000 mV.
let tdh = 0
let tdl = 0
let tch = 0
let tcl = 0
meas tran tdh when v(fail)=$&half rise=1 td=1.2u
meas tran tdl when v(fail)=$&half rise=1 td=4.9u
meas tran tch when v(fail)=$&half rise=1 td=8.6u
meas tran tcl when v(fail)=$&half rise=1 td=12.3u
let dth = 0
let dtl = 0
let cth = 0
let ctl = 0
meas tran dth find difference at=$&tdh
meas tran dtl find difference at=$&tdl
meas tran cth find commonmode at=$&tch
meas tran ctl find commonmode at=$&tcl
if tdh < 1.2u or tdh > 4.4u
  let dth = 1
end
if tdl < 4.9u or tdl > 8.1u
  let dtl = -1
end
if tch < 8.6u or tch > 11.8u
  let cth = 1
end
if tcl < 12.3u or tcl > 15.5u
  let ctl = -1
end

* latch checks and supply current
meas tran fail_pulse find v(fail) at=16.45u
meas tran fail_held find v(fail) at=17.8u
meas tran fail_cleared find v(fail) at=18.25u
meas tran fail_off find v(fail) at=18.9u
meas tran itm_high avg i(vdd) from=1.05u to=1.15u
meas tran itm_low avg i(vdd) from=17.5u to=17.85u

let diff_trip_high_mv = 1000*dth
let diff_trip_low_mv = 1000*dtl
let cm_trip_high_mv = 1000*cth
let cm_trip_low_mv = 1000*ctl
let pulse_sets_fail = fail_pulse gt half
let fail_holds_tm_low = fail_held gt half
let clr_clears_fail = fail_cleared lt half
let off_excursion_sets_fail = fail_off gt half
let current_tm_high_ua = -1e6*itm_high
let current_tm_low_na = -1e9*itm_low
echo "diff_trip_high_mv = $&diff_trip_high_mv"
echo "diff_trip_low_mv = $&diff_trip_low_mv"
echo "cm_trip_high_mv = $&cm_trip_high_mv"
echo "cm_trip_low_mv = $&cm_trip_low_mv"
echo "pulse_sets_fail = $&pulse_sets_fail"
echo "fail_holds_tm_low = $&fail_holds_tm_low"
echo "clr_clears_fail = $&clr_clears_fail"
echo "off_excursion_sets_fail = $&off_excursion_sets_fail"
echo "current_tm_high_ua = $&current_tm_high_ua"
echo "current_tm_low_na = $&current_tm_low_na"
.endc
.end
