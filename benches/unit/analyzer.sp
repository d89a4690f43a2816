analyzer unit bench: window trip points, 30 ns pulse capture, clear, hold and supply current
.csparam supply={vdd}

* supply, with the analyzer through an ammeter
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vanalyzer vdd vdd_analyzer 0

* bias block fed from the reference current, and the output common-mode reference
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

* outputs about VCM, through the source impedance of the core
* The difference ramps from 15 to 60 mV each way, then the common mode from 90 to
* 240 mV each way. An 80 mV difference of 30 ns follows, then a 100 mV difference
* on a 250 mV common-mode step while TM is low.
voutp sourcep 0 pwl(0 0.8 1.2u 0.8 1.3u 0.8075 4.3u 0.83 4.35u 0.8 4.9u 0.8 5.0u 0.7925 8.0u 0.77 8.05u 0.8
+ 8.6u 0.8 8.7u 0.89 11.7u 1.04 11.75u 0.8 12.3u 0.8 12.4u 0.71 15.4u 0.56 15.45u 0.8
+ 16.2u 0.8 16.201u 0.84 16.231u 0.84 16.232u 0.8 18.3u 0.8 18.31u 1.1 18.6u 1.1 18.61u 0.8)
voutn sourcen 0 pwl(0 0.8 1.2u 0.8 1.3u 0.7925 4.3u 0.77 4.35u 0.8 4.9u 0.8 5.0u 0.8075 8.0u 0.83 8.05u 0.8
+ 8.6u 0.8 8.7u 0.89 11.7u 1.04 11.75u 0.8 12.3u 0.8 12.4u 0.71 15.4u 0.56 15.45u 0.8
+ 16.2u 0.8 16.201u 0.76 16.231u 0.76 16.232u 0.8 18.3u 0.8 18.31u 1.0 18.6u 1.0 18.61u 0.8)
rsourcep sourcep outp 2k
rsourcen sourcen outn 2k
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* test mode and clear from the sequencer, through its output resistance
vtm tm_source 0 pwl(0 {vdd} 16.6u {vdd} 16.6002u 0)
rtm tm_source tm 100
vclr clr_source 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0
+ 4.5u 0 4.5002u {vdd} 4.7u {vdd} 4.7002u 0
+ 8.2u 0 8.2002u {vdd} 8.4u {vdd} 8.4002u 0
+ 11.9u 0 11.9002u {vdd} 12.1u {vdd} 12.1002u 0
+ 15.6u 0 15.6002u {vdd} 15.8u {vdd} 15.8002u 0
+ 17.9u 0 17.9002u {vdd} 18.1u {vdd} 18.1002u 0)
rclr clr_source clr 100

xdut vdd_analyzer 0 outp outn vcm tm clr vbn vbp fail analyzer
* sequencer input
cfail fail 0 20f

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(fail) vanalyzer#branch
tran 1n 19u 0 1n
let half = supply/2
let difference = v(outp) - v(outn)
let commonmode = (v(outp) + v(outn))/2 - v(vcm)

* trip instants, one ramp each
let tdh = 0
let tdl = 0
let tch = 0
let tcl = 0
meas tran tdh when v(fail)=half rise=1 td=1.2u
meas tran tdl when v(fail)=half rise=1 td=4.9u
meas tran tch when v(fail)=half rise=1 td=8.6u
meas tran tcl when v(fail)=half rise=1 td=12.3u
let trips_found = (tdh gt 1.2u) and (tdh lt 4.4u) and (tdl gt 4.9u) and (tdl lt 8.1u)
let trips_found = trips_found and (tch gt 8.6u) and (tch lt 11.8u) and (tcl gt 12.3u) and (tcl lt 15.5u)
echo "trips_found = $&trips_found"
if trips_found
  meas tran dth find difference at=$&tdh
  meas tran dtl find difference at=$&tdl
  meas tran cth find commonmode at=$&tch
  meas tran ctl find commonmode at=$&tcl
  let difference_trip_high_mv = 1e3*dth
  let difference_trip_low_mv = 1e3*dtl
  let common_trip_high_mv = 1e3*cth
  let common_trip_low_mv = 1e3*ctl
  echo "difference_trip_high_mv = $&difference_trip_high_mv"
  echo "difference_trip_low_mv = $&difference_trip_low_mv"
  echo "common_trip_high_mv = $&common_trip_high_mv"
  echo "common_trip_low_mv = $&common_trip_low_mv"
end

* latch checks and supply current
meas tran fail_pulse find v(fail) at=16.45u
meas tran fail_held find v(fail) at=17.8u
meas tran fail_cleared find v(fail) at=18.25u
meas tran fail_off find v(fail) at=18.9u
meas tran i_tm_high avg vanalyzer#branch from=1.05u to=1.15u
meas tran i_tm_low avg vanalyzer#branch from=17.5u to=17.85u
let pulse_sets_fail = fail_pulse gt half
let fail_holds_tm_low = fail_held gt half
let clr_clears_fail = fail_cleared lt half
let off_excursion_sets_fail = fail_off gt half
let current_tm_high_ua = 1e6*i_tm_high
let current_tm_low_na = 1e9*i_tm_low
echo "pulse_sets_fail = $&pulse_sets_fail"
echo "fail_holds_tm_low = $&fail_holds_tm_low"
echo "clr_clears_fail = $&clr_clears_fail"
echo "off_excursion_sets_fail = $&off_excursion_sets_fail"
echo "current_tm_high_ua = $&current_tm_high_ua"
echo "current_tm_low_na = $&current_tm_low_na"
.endc
.end
