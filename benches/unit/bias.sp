bias unit bench
.include benches/unit/fixture.spice
.csparam supply={vdd}

* supply, with the bias block through an ammeter
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vbias vdd vdd_bias 0

* reference current
iref 0 iref 10u
rref iref 0 10meg

* powered down until 0.3 us, then the core samples a full-scale input
vpd pd_in 0 pwl(0 {vdd} 0.3u {vdd} 0.3002u 0)
vclk clk_in 0 pulse(0 {vdd} 0 0.2n 0.2n 99.8n 200n)
vtm tm_in 0 0
vtmc tmc_in 0 {vdd}
vinp inp_in 0 1.25
vinn inn_in 0 0.55

xdut vdd_bias 0 iref pd vbn vbp vcmi bias
xfixture vdd vdd vdd inp_in inn_in clk_in pd_in tm_in tmc_in pd vbn vbp vcmi outp outn outp outn cmc cmc unit_core

* one unit mirror on each line, its drain held at 0.9 V
vsinkn sinkn 0 0.9
xmirrorn sinkn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsinkp sinkp 0 0.9
xmirrorp sinkp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
save v(vbn) v(vbp) v(vcmi) vbias#branch vsinkn#branch vsinkp#branch
tran 0.2n 4u 0 0.2n

* power-down levels and current
meas tran i_down avg vbias#branch from=0.1u to=0.3u
meas tran vbn_down find v(vbn) at=0.25u
meas tran vbp_down find v(vbp) at=0.25u
meas tran vcmi_down find v(vcmi) at=0.25u
let pd_current_na = 1e9*i_down
let pd_vbn_mv = 1e3*vbn_down
let pd_vbp_below_vdd_mv = 1e3*(supply - vbp_down)
let pd_vcmi_mv = 1e3*vcmi_down

* VCMI at the end of sample phases, 3 us after the release and 0.6 us later
meas tran vcmi_early find v(vcmi) at=3.2981u
meas tran vcmi_late find v(vcmi) at=3.8981u
let vcmi_settle_pct = 100*abs(vcmi_early - vcmi_late)/vcmi_late
let vcmi_ratio = vcmi_late/supply

* sag as S2 opens, and the deepest kick, against the level recovered at the end of the hold
meas tran vcmi_rested find v(vcmi) at=3.9981u
meas tran vcmi_least min v(vcmi) from=3.8u to=3.9u
let vcmi_sag_mv = 1e3*(vcmi_rested - vcmi_late)
let vcmi_kick_mv = 1e3*(vcmi_rested - vcmi_least)

* unit mirror currents and the block's own current
meas tran i_sinkn avg vsinkn#branch from=3.4u to=4u
meas tran i_sinkp avg vsinkp#branch from=3.4u to=4u
meas tran i_run avg vbias#branch from=3.4u to=4u
let vbn_unit_ua = -1e6*i_sinkn
let vbp_unit_ua = 1e6*i_sinkp
let current_ua = 1e6*i_run

echo "vbn_unit_ua = $&vbn_unit_ua"
echo "vbp_unit_ua = $&vbp_unit_ua"
echo "vcmi_ratio = $&vcmi_ratio"
echo "vcmi_settle_pct = $&vcmi_settle_pct"
echo "vcmi_sag_mv = $&vcmi_sag_mv"
echo "vcmi_kick_mv = $&vcmi_kick_mv"
echo "current_ua = $&current_ua"
echo "pd_current_na = $&pd_current_na"
echo "pd_vbn_mv = $&pd_vbn_mv"
echo "pd_vbp_below_vdd_mv = $&pd_vbp_below_vdd_mv"
echo "pd_vcmi_mv = $&pd_vcmi_mv"
.endc
.end
