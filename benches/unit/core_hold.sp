core hold settling and function at full scale
.include benches/unit/fixture.spice
.csparam supply={vdd}

* supply, with the core, clock generator and stimulus each through an ammeter
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vcore vdd vdd_core 0
vclock vdd vdd_clock 0
vstimulus vdd vdd_stimulus 0

* full-scale input, reversed in the hold before the last sample
vinp inp_in 0 pwl(0 1.25 550n 1.25 550.2n 0.55)
vinn inn_in 0 pwl(0 0.55 550n 0.55 550.2n 1.25)

* four periods from hold, then a hold stretched to 1 us for the final value
vclk clk_in 0 pwl(0 0 0.1n 0 0.3n {vdd} 100.1n {vdd} 100.3n 0 200.1n 0 200.3n {vdd} 300.1n {vdd} 300.3n 0
+ 400.1n 0 400.3n {vdd} 500.1n {vdd} 500.3n 0 600.1n 0 600.3n {vdd} 700.1n {vdd} 700.3n 0)
vpd pd_in 0 0
vtm tm_in 0 0
vtmc tmc_in 0 {vdd}

xbias vdd pd vbn vbp vcmi unit_bias
xfixture vdd_core vdd_clock vdd_stimulus inp_in inn_in clk_in pd_in tm_in tmc_in pd vbn vbp vcmi outp outn outp outn cmc cmc unit_core

.control
set num_threads=1
save v(outp) v(outn) v(xfixture.inp) v(xfixture.inn) vcore#branch
tran 0.1n 1.7u 0 0.2n
let vout = v(outp) - v(outn)
let vin = v(xfixture.inp) - v(xfixture.inn)
let vcm = (v(outp) + v(outn))/2

* held values 90 ns after the CLK falls at 500.2 ns and 700.2 ns, inputs just before them
meas tran held_positive find vout at=590.2n
meas tran held_negative find vout at=790.2n
meas tran final find vout at=1690.2n
meas tran sampled_positive find vin at=498.2n
meas tran sampled_negative find vin at=698.2n
meas tran common_mode find vcm at=790.2n
meas tran core_current avg vcore#branch from=300.2n to=700.2n

let settle_error_mv = 1e3*abs(held_negative - final)
let pair = vector(2)
let pair[0] = abs(held_positive - sampled_positive)
let pair[1] = abs(held_negative - sampled_negative)
let function_error_mv = 1e3*vecmax(pair)
let output_cm_error_mv = 1e3*abs(common_mode - 0.8)
let held_positive_mv = 1e3*held_positive
let held_negative_mv = 1e3*held_negative
let core_current_ua = 1e6*core_current
echo "settle_error_mv = $&settle_error_mv"
echo "function_error_mv = $&function_error_mv"
echo "output_cm_error_mv = $&output_cm_error_mv"
echo "held_positive_mv = $&held_positive_mv"
echo "held_negative_mv = $&held_negative_mv"
echo "core_current_ua = $&core_current_ua"
.endc
.end
