stimulus unit bench
.include benches/unit/fixture.spice
.csparam supply={vdd}

* supply, with the stimulus through an ammeter
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vstimulus vdd vdd_stimulus 0

* TM rises in the hold at 0.55 us; TMC high to 1 us, low to 1.6 us, then toggled
* just after each CLK rise as the sequencer does in the self-test
vclk clk_in 0 pulse(0 {vdd} 0 0.2n 0.2n 99.8n 200n)
vtm tm_in 0 pwl(0 0 0.55u 0 0.5502u {vdd})
vtmc tmc_in 0 pwl(0 {vdd} 1.0003u {vdd} 1.0005u 0 1.6003u 0 1.6005u {vdd} 1.8003u {vdd} 1.8005u 0
+ 2.0003u 0 2.0005u {vdd} 2.2003u {vdd} 2.2005u 0)
vpd pd_in 0 0
vinp inp_in 0 1.25
vinn inn_in 0 0.55

* VTCM reaches both bottom plates through S1t in each sample phase while TM is high
xbias vdd pd vbn vbp vcmi unit_bias
xfixture vdd vdd vdd_stimulus inp_in inn_in clk_in pd_in tm_in tmc_in pd vbn vbp vcmi outp outn outp outn cmc cmc unit_core

.control
set num_threads=1
save v(xfixture.vtcm) vstimulus#branch
tran 0.2n 2.4u 0 0.2n
let vtcm = v(xfixture.vtcm)

* levels at the end of sample phases, 2 ns before the CLK falls
meas tran held_low find vtcm at=0.8981u
meas tran held_high find vtcm at=1.4981u
meas tran toggled_low_1 find vtcm at=1.6981u
meas tran toggled_high_1 find vtcm at=1.8981u
meas tran toggled_low_2 find vtcm at=2.0981u
meas tran toggled_high_2 find vtcm at=2.2981u
let vtcm_ratio_tmc_high = held_low/supply
let vtcm_ratio_tmc_low = held_high/supply

* the toggled level farther from its ratio
let toggled_ratio_tmc_high = toggled_low_1/supply
if abs(toggled_low_2/supply - 0.35) > abs(toggled_ratio_tmc_high - 0.35)
  let toggled_ratio_tmc_high = toggled_low_2/supply
end
let toggled_ratio_tmc_low = toggled_high_1/supply
if abs(toggled_high_2/supply - 0.55) > abs(toggled_ratio_tmc_low - 0.55)
  let toggled_ratio_tmc_low = toggled_high_2/supply
end

* current with TM low, with TM high at each level, and while TMC toggles
meas tran i_off avg vstimulus#branch from=0.1u to=0.5u
meas tran i_tmc_high avg vstimulus#branch from=0.7u to=0.95u
meas tran i_tmc_low avg vstimulus#branch from=1.3u to=1.55u
meas tran i_toggle avg vstimulus#branch from=1.6u to=2.4u
meas tran v_off max vtcm from=0.1u to=0.5u
let tm_low_current_na = 1e9*i_off
let tmc_high_current_ua = 1e6*i_tmc_high
let tmc_low_current_ua = 1e6*i_tmc_low
let toggle_current_ua = 1e6*i_toggle
let tm_low_vtcm_mv = 1e3*v_off

echo "vtcm_ratio_tmc_high = $&vtcm_ratio_tmc_high"
echo "vtcm_ratio_tmc_low = $&vtcm_ratio_tmc_low"
echo "toggled_ratio_tmc_high = $&toggled_ratio_tmc_high"
echo "toggled_ratio_tmc_low = $&toggled_ratio_tmc_low"
echo "tmc_high_current_ua = $&tmc_high_current_ua"
echo "tmc_low_current_ua = $&tmc_low_current_ua"
echo "toggle_current_ua = $&toggle_current_ua"
echo "tm_low_current_na = $&tm_low_current_na"
echo "tm_low_vtcm_mv = $&tm_low_vtcm_mv"
.endc
.end
