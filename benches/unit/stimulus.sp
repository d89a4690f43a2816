stimulus unit bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/stimulus.spice
.param vdd=1.8
.csparam vsupply={vdd}
.temp 27

* supply and the sequencer's outputs
vdd vdd_source 0 {vdd}
rsupply vdd_source VDD 0.5
vss VSS 0 0
vtm tm_source 0 pwl(0 0 0.5u 0 0.5002u {vdd})
rtm tm_source TM 100
* TMC high to 1 us, low to 1.6 us, then toggled at every CLK rise as in the self-test
vtmc tmc_source 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0 1.6003u 0 1.6005u {vdd} 1.8003u {vdd} 1.8005u 0
+ 2.0003u 0 2.0005u {vdd} 2.2003u {vdd} 2.2005u 0 2.4003u 0 2.4005u {vdd})
rtmc tmc_source TMC 100

xdut VDD VSS TM TMC VTCM stimulus
cwire_vtcm VTCM VSS 20f

* both bottom plates: S1t to VTCM in the sample phase, S3 to the output near 4/9 VDD in hold
* the top plates are held at VCMI through the sample phase
vout out 0 {4/9*vdd}
vtop top 0 {0.75*vdd}
vp1 p1 0 pulse(0 {vdd} 1.6015u 0.2n 0.2n 94n 200n)
vp1b p1b 0 pulse({vdd} 0 1.6015u 0.2n 0.2n 94n 200n)
vp2 p2 0 pulse(0 {vdd} 1.704u 0.2n 0.2n 95n 200n)
vp2b p2b 0 pulse({vdd} 0 1.704u 0.2n 0.2n 95n 200n)
.subckt bottom_plate vtcm out top p1 p1b p2 p2b vdd
xs1n vtcm p1 plate 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1p vtcm p1b plate vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcap plate top sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xs3n out p2 plate 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3p out p2b plate vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bottom_plate
xplatep VTCM out top p1 p1b p2 p2b VDD bottom_plate
xplaten VTCM out top p1 p1b p2 p2b VDD bottom_plate

.control
set num_threads=1
tran 0.2n 2.4u

* static levels before the plates are switched
meas tran v_high_tmc find v(VTCM) at=0.95u
meas tran v_low_tmc find v(VTCM) at=1.55u
let vtcm_ratio_tmc_high = v_high_tmc/vsupply
let vtcm_ratio_tmc_low = v_low_tmc/vsupply

* settling with 2 pF switched on as TMC changes: to the low level at 2.0 us, to the high level at 2.2 us
meas tran to_low_60 find v(VTCM) at=2.0615u
meas tran to_low_93 find v(VTCM) at=2.0945u
meas tran to_high_60 find v(VTCM) at=2.2615u
meas tran to_high_93 find v(VTCM) at=2.2945u
let pair = vector(2)
let pair[0] = abs(to_low_60 - v_high_tmc)
let pair[1] = abs(to_high_60 - v_low_tmc)
let settle_60ns_pct = 100*vecmax(pair)/vsupply
let pair[0] = abs(to_low_93 - v_high_tmc)
let pair[1] = abs(to_high_93 - v_low_tmc)
let settle_93ns_pct = 100*vecmax(pair)/vsupply

* current with TM low, with TM high at each level, and while the self-test toggles TMC
meas tran i_off avg i(vdd) from=0.1u to=0.45u
meas tran i_tmc_high avg i(vdd) from=0.7u to=0.95u
meas tran i_tmc_low avg i(vdd) from=1.3u to=1.55u
meas tran i_toggle avg i(vdd) from=1.6u to=2.4u
meas tran v_off max v(VTCM) from=0.1u to=0.45u
let tm_low_current_na = -i_off*1e9
let tm_high_current_ua = -i_toggle*1e6
let tmc_high_current_ua = -i_tmc_high*1e6
let tmc_low_current_ua = -i_tmc_low*1e6

echo "vtcm_ratio_tmc_high = $&vtcm_ratio_tmc_high"
echo "vtcm_ratio_tmc_low = $&vtcm_ratio_tmc_low"
echo "settle_60ns_pct = $&settle_60ns_pct"
echo "settle_93ns_pct = $&settle_93ns_pct"
echo "tm_high_current_ua = $&tm_high_current_ua"
echo "tmc_high_current_ua = $&tmc_high_current_ua"
echo "tmc_low_current_ua = $&tmc_low_current_ua"
echo "tm_low_current_na = $&tm_low_current_na"
echo "tm_low_vtcm_v = $&v_off"
.endc
.end
