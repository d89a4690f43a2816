clkgen unit bench
.include benches/unit/fixture.spice
.csparam supply={vdd}

* supply, with the clock generator through an ammeter
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vclock vdd vdd_clock 0

* power-down released at 20 ns and asserted again at 1220 ns
* TM rises while CLK is low and falls in the middle of a sample phase
vclk clk_in 0 pulse(0 {vdd} 50n 0.2n 0.2n 99.8n 200n)
vpd pd_in 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 1220n 0 1220.2n {vdd})
vtm tm_in 0 pwl(0 0 400n 0 400.2n {vdd} 1100n {vdd} 1100.2n 0)
vtmc tmc_in 0 {vdd}
vinp inp_in 0 0.9
vinn inn_in 0 0.9

* the phases drive the core's switches
xbias vdd pd vbn vbp vcmi unit_bias
xfixture vdd vdd_clock vdd inp_in inn_in clk_in pd_in tm_in tmc_in pd vbn vbp vcmi outp outn outp outn cmc cmc unit_core

.control
set num_threads=1
save v(xfixture.p1n) v(xfixture.p1nb) v(xfixture.p1t) v(xfixture.p1tb) v(xfixture.p1) v(xfixture.p1b)
save v(xfixture.p1e) v(xfixture.p1eb) v(xfixture.p2) v(xfixture.p2b) v(xfixture.clk) vclock#branch
tran 0.1n 1500n 0 0.1n
let p1n = v(xfixture.p1n)
let p1nb = v(xfixture.p1nb)
let p1t = v(xfixture.p1t)
let p1tb = v(xfixture.p1tb)
let p1 = v(xfixture.p1)
let p1b = v(xfixture.p1b)
let p1e = v(xfixture.p1e)
let p1eb = v(xfixture.p1eb)
let p2 = v(xfixture.p2)
let p2b = v(xfixture.p2b)
let clk = v(xfixture.clk)
let lo = 0.1*supply
let hi = 0.9*supply
let half = 0.5*supply
let gone = vector(4)
let off = vector(4)
let pair = vector(2)

* edges at the CLK fall with TM low (350 ns) and high (750 ns)
* A phase is gone when it has left 90% of its swing, and off when it has reached 10%.
foreach td 340n 740n
  meas tran clk_fall when clk=half fall=1 td=$td
  meas tran e_off when p1e=lo fall=1 td=$td
  meas tran eb_off when p1eb=hi rise=1 td=$td
  meas tran p_go when p1=hi fall=1 td=$td
  meas tran pb_go when p1b=lo rise=1 td=$td
  meas tran p_off when p1=lo fall=1 td=$td
  meas tran pb_off when p1b=hi rise=1 td=$td
  if $td = 340n
    meas tran s_go when p1n=hi fall=1 td=$td
    meas tran sb_go when p1nb=lo rise=1 td=$td
    meas tran s_off when p1n=lo fall=1 td=$td
    meas tran sb_off when p1nb=hi rise=1 td=$td
  else
    meas tran s_go when p1t=hi fall=1 td=$td
    meas tran sb_go when p1tb=lo rise=1 td=$td
    meas tran s_off when p1t=lo fall=1 td=$td
    meas tran sb_off when p1tb=hi rise=1 td=$td
  end
  meas tran h_on when p2=lo rise=1 td=$td
  meas tran hb_on when p2b=hi fall=1 td=$td
  meas tran h_mid when p2=half rise=1 td=$td
  let gone[0] = p_go
  let gone[1] = pb_go
  let gone[2] = s_go
  let gone[3] = sb_go
  let off[0] = p_off
  let off[1] = pb_off
  let off[2] = s_off
  let off[3] = sb_off
  let pair[0] = e_off
  let pair[1] = eb_off
  let p1e_to_p1_$td = (vecmin(gone) - vecmax(pair))*1e9
  let pair[0] = h_on
  let pair[1] = hb_on
  let p1_to_p2_$td = (vecmin(pair) - vecmax(off))*1e9
  let clk_fall_to_p2_$td = (h_mid - clk_fall)*1e9
end

* edges at the CLK rise with TM low (250 ns) and high (650 ns)
foreach td 240n 640n
  meas tran h_off when p2=lo fall=1 td=$td
  meas tran hb_off when p2b=hi rise=1 td=$td
  meas tran e_on when p1e=lo rise=1 td=$td
  meas tran eb_on when p1eb=hi fall=1 td=$td
  meas tran p_on when p1=lo rise=1 td=$td
  meas tran pb_on when p1b=hi fall=1 td=$td
  if $td = 240n
    meas tran s_on when p1n=lo rise=1 td=$td
    meas tran sb_on when p1nb=hi fall=1 td=$td
  else
    meas tran s_on when p1t=lo rise=1 td=$td
    meas tran sb_on when p1tb=hi fall=1 td=$td
  end
  let pair[0] = h_off
  let pair[1] = hb_off
  let hold_gone = vecmax(pair)
  let gone[0] = p_on
  let gone[1] = pb_on
  let gone[2] = s_on
  let gone[3] = sb_on
  let p2_to_p1_$td = (vecmin(gone) - hold_gone)*1e9
  let pair[0] = e_on
  let pair[1] = eb_on
  let p2_to_p1e_$td = (vecmin(pair) - hold_gone)*1e9
end

let pair[0] = p1e_to_p1_340n
let pair[1] = p1e_to_p1_740n
let p1e_to_p1_ns = vecmin(pair)
let pair[0] = p1_to_p2_340n
let pair[1] = p1_to_p2_740n
let p1_to_p2_ns = vecmin(pair)
let pair[0] = p2_to_p1_240n
let pair[1] = p2_to_p1_640n
let p2_to_p1_ns = vecmin(pair)
let pair[0] = p2_to_p1e_240n
let pair[1] = p2_to_p1e_640n
let p2_to_p1e_ns = vecmin(pair)
let pair[0] = clk_fall_to_p2_340n
let pair[1] = clk_fall_to_p2_740n
let clk_fall_to_p2_ns = vecmax(pair)

* TM rises at 400 ns with CLK low, and falls at 1100 ns inside a sample phase,
* where the latch keeps P1N off and P1T on
meas tran p1t_early_v max p1t from=360n to=445n
meas tran p1n_late_v max p1n from=1040n to=1220n
let pair[0] = p1t_early_v
let pair[1] = p1n_late_v
let p1n_p1t_runt_v = vecmax(pair)
meas tran p1t_least_v min p1t from=1060n to=1140n

* current over four clock periods, then in power-down with CLK still running
meas tran i_run avg vclock#branch from=200n to=1000n
meas tran i_down avg vclock#branch from=1300n to=1500n
meas tran pd_p1_max_v max p1 from=1300n to=1500n
meas tran pd_p1b_min_v min p1b from=1300n to=1500n
let current_ua = 1e6*i_run
let pd_current_na = 1e9*i_down

echo "p1e_to_p1_ns = $&p1e_to_p1_ns"
echo "p1_to_p2_ns = $&p1_to_p2_ns"
echo "p2_to_p1_ns = $&p2_to_p1_ns"
echo "p2_to_p1e_ns = $&p2_to_p1e_ns"
echo "clk_fall_to_p2_ns = $&clk_fall_to_p2_ns"
echo "p1n_p1t_runt_v = $&p1n_p1t_runt_v"
echo "p1t_least_v = $&p1t_least_v"
echo "current_ua = $&current_ua"
echo "pd_current_na = $&pd_current_na"
echo "pd_p1_max_v = $&pd_p1_max_v"
echo "pd_p1b_min_v = $&pd_p1b_min_v"
.endc
.end
