clkgen unit bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/clkgen.spice
.param vdd=1.8
.csparam vsupply={vdd}
.temp 27

* supply and clock sources with their own impedance
vdd vdd_source 0 {vdd}
rsupply vdd_source VDD 0.5
vss VSS 0 0

* power-down released at 20 ns
* TM rises while CLK is low and falls in the middle of a sample phase
vclk clk_source 0 pulse(0 {vdd} 50n 200p 200p 99.8n 200n)
rclk clk_source CLK 50
vpd PD 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 1220n 0 1220.2n {vdd})
vtm TM 0 pwl(0 0 400n 0 400.2n {vdd} 1100n {vdd} 1100.2n 0)

xdut VDD VSS CLK PD TM P1N P1NB P1T P1TB P1 P1B P1E P1EB P2 P2B clkgen

* switch gates and wiring on each phase line
.subckt phase_load line
xcap line 0 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
cwire line 0 15f
.ends phase_load
xl1 P1N phase_load
xl2 P1NB phase_load
xl3 P1T phase_load
xl4 P1TB phase_load
xl5 P1 phase_load
xl6 P1B phase_load
xl7 P1E phase_load
xl8 P1EB phase_load
xl9 P2 phase_load
xl10 P2B phase_load

.control
set num_threads=1
tran 0.1n 1500n
let lo = 0.1*vsupply
let hi = 0.9*vsupply
let half = 0.5*vsupply
let gone = vector(4)
let off = vector(4)
let pair = vector(2)

* edges at the CLK fall with TM low (350 ns) and high (750 ns)
foreach td 340n 740n
  meas tran e_off when v(P1E)=lo fall=1 td=$td
  meas tran eb_off when v(P1EB)=hi rise=1 td=$td
  meas tran p_go when v(P1)=hi fall=1 td=$td
  meas tran pb_go when v(P1B)=lo rise=1 td=$td
  meas tran p_off when v(P1)=lo fall=1 td=$td
  meas tran pb_off when v(P1B)=hi rise=1 td=$td
  if $td = 340n
    meas tran s_go when v(P1N)=hi fall=1 td=$td
    meas tran sb_go when v(P1NB)=lo rise=1 td=$td
    meas tran s_off when v(P1N)=lo fall=1 td=$td
    meas tran sb_off when v(P1NB)=hi rise=1 td=$td
  else
    meas tran s_go when v(P1T)=hi fall=1 td=$td
    meas tran sb_go when v(P1TB)=lo rise=1 td=$td
    meas tran s_off when v(P1T)=lo fall=1 td=$td
    meas tran sb_off when v(P1TB)=hi rise=1 td=$td
  end
  meas tran h_on when v(P2)=lo rise=1 td=$td
  meas tran hb_on when v(P2B)=hi fall=1 td=$td
  meas tran h_mid when v(P2)=half rise=1 td=$td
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
  let clk_fall_to_p2_$td = (h_mid - $td - 10.1n)*1e9
end

* edges at the CLK rise with TM low (250 ns) and high (650 ns)
foreach td 240n 640n
  meas tran h_off when v(P2)=lo fall=1 td=$td
  meas tran hb_off when v(P2B)=hi rise=1 td=$td
  meas tran e_on when v(P1E)=lo rise=1 td=$td
  meas tran eb_on when v(P1EB)=hi fall=1 td=$td
  meas tran p_on when v(P1)=lo rise=1 td=$td
  meas tran pb_on when v(P1B)=hi fall=1 td=$td
  if $td = 240n
    meas tran s_on when v(P1N)=lo rise=1 td=$td
    meas tran sb_on when v(P1NB)=hi fall=1 td=$td
  else
    meas tran s_on when v(P1T)=lo rise=1 td=$td
    meas tran sb_on when v(P1TB)=hi fall=1 td=$td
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
meas tran p1t_early_v max v(P1T) from=360n to=445n
meas tran p1n_late_v max v(P1N) from=1040n to=1220n
let pair[0] = p1t_early_v
let pair[1] = p1n_late_v
let p1n_p1t_runt_v = vecmax(pair)
meas tran p1t_least_v min v(P1T) from=1060n to=1140n

* current over four clock periods, then in power-down with CLK still running
meas tran i_run avg i(vdd) from=200n to=1000n
meas tran i_down avg i(vdd) from=1300n to=1500n
meas tran pd_p1_max_v max v(P1) from=1300n to=1500n
meas tran pd_p1b_min_v min v(P1B) from=1300n to=1500n
let current_ua = -i_run*1e6
let pd_current_na = -i_down*1e9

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
