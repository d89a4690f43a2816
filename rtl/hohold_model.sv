`timescale 1ns/1ps

module hohold_model #(
    parameter real TIME_STEP_NS = 0.05
) (
    input  real  vdd,
    input  real  vinp,
    input  real  vinn,
    input  real  vcm,
    input  logic clk,
    input  logic pd,
    input  logic tm,
    input  logic tmc,
    input  logic clr,
    output real  outp,
    output real  outn,
    output logic fail,

    // sampling
    input  real  source_resistance_ohm,
    input  real  switch_resistance_ohm,
    input  real  switch_centre_v,
    input  real  switch_curvature_per_v2,
    input  real  switch_quartic_per_v4,
    input  real  switch_supply_v,
    input  real  switch_supply_per_v,
    input  real  sample_capacitance_f,
    input  real  aperture_delay_ns,

    // held value
    input  real  gain,
    input  real  offset_v,
    input  real  third_order_per_v2,
    input  real  fifth_order_per_v4,
    input  real  hold_delay_ns,
    input  real  slew_rate_v_per_ns,
    input  real  settling_time_constant_ns,

    // output common mode
    input  real  common_offset_v,
    input  real  common_kick_ratio,
    input  real  common_time_constant_ns,

    // power-down
    input  real  wake_time_constant_ns,

    // self-test
    input  real  stimulus_low_ratio,
    input  real  stimulus_high_ratio,
    input  real  difference_window_ratio,
    input  real  common_window_ratio,
    input  logic test_switch_open
);

  real bottom_p, bottom_n;
  real sampled_difference, sampled_common;
  real difference, common;
  real target, kick;
  real awake;
  real stimulus;
  real hold_start, wake_start;
  logic holding;
  logic sampling;

  function automatic real switch_resistance(input real level);
    real away;
    away = level - switch_centre_v;
    return switch_resistance_ohm * (1.0 + (switch_curvature_per_v2 + switch_quartic_per_v4 * away * away) * away * away)
           * (1.0 + switch_supply_per_v * (vdd - switch_supply_v));
  endfunction

  // tracking through the sampling switch: one first-order step of the RC on each side
  function automatic real track(input real plate, input real source);
    real tau_ns;
    tau_ns = 1e9 * (source_resistance_ohm + switch_resistance(plate)) * sample_capacitance_f;
    return plate + (source - plate) * (1.0 - $exp(-TIME_STEP_NS / tau_ns));
  endfunction

  // held transfer over the swing
  function automatic real held(input real sampled);
    real squared;
    squared = sampled * sampled;
    return gain * sampled * (1.0 + third_order_per_v2 * squared + fifth_order_per_v4 * squared * squared) + offset_v;
  endfunction

  initial begin
    bottom_p = 0.0;
    bottom_n = 0.0;
    sampled_difference = 0.0;
    sampled_common = 0.0;
    difference = 0.0;
    common = 0.0;
    target = 0.0;
    kick = 0.0;
    awake = 0.0;
    holding = 1'b0;
    sampling = 1'b1;
    hold_start = 0.0;
    // A run starts from its operating point, awake unless PD is asserted, as the transistor benches do.
    wake_start = -1.0e12;
    fail = 1'b0;
  end

  assign stimulus = (tmc ? stimulus_low_ratio : stimulus_high_ratio) * vdd;

  // bottom plates follow S1n, or S1t in test mode, while CLK is high
  always #(TIME_STEP_NS) begin
    if (pd) begin
      bottom_p = 0.0;
      bottom_n = 0.0;
    end else if (sampling) begin
      if (tm) begin
        if (!test_switch_open) bottom_p = track(bottom_p, stimulus);
        bottom_n = track(bottom_n, stimulus);
      end else begin
        bottom_p = track(bottom_p, vinp);
        bottom_n = track(bottom_n, vinn);
      end
    end
  end

  // the top plates open the aperture delay after the CLK falls (bottom-plate sampling)
  always @(negedge clk) begin
    if (!pd) begin
      #(aperture_delay_ns);
      sampled_difference = bottom_p - bottom_n;
      sampled_common = 0.5 * (bottom_p + bottom_n);
      sampling = 1'b0;
    end
  end

  // S3 closes the hold loop, and S4 releases the outputs
  always @(negedge clk) begin
    if (!pd) begin
      #(hold_delay_ns);
      target = held(sampled_difference);
      kick = common_kick_ratio * (sampled_common - vcm);
      hold_start = $realtime;
      holding = 1'b1;
    end
  end

  always @(posedge clk) begin
    holding = 1'b0;
    sampling = 1'b1;
  end

  // power-down and bias wake-up
  always @(negedge pd) wake_start = $realtime;

  always @(posedge pd) begin
    holding = 1'b0;
    sampling = 1'b1;
  end

  // hold amplifier: slew-limited single-pole settling, outputs shorted in the sample phase
  always #(TIME_STEP_NS) begin
    real step, limit, goal, since;
    if (pd) begin
      awake = 0.0;
      difference = 0.0;
      common = 0.0;
    end else begin
      awake = 1.0 - $exp(-($realtime - wake_start) / wake_time_constant_ns);
      goal = holding ? awake * target : 0.0;
      step = (goal - difference) * (1.0 - $exp(-TIME_STEP_NS / settling_time_constant_ns));
      limit = slew_rate_v_per_ns * TIME_STEP_NS;
      if (step > limit) step = limit;
      if (step < -limit) step = -limit;
      difference = difference + step;
      since = holding ? $realtime - hold_start : 0.0;
      common = awake * (vcm + common_offset_v + (holding ? kick * $exp(-since / common_time_constant_ns) : 0.0));
    end
    outp = common + 0.5 * difference;
    outn = common - 0.5 * difference;
  end

  // analyzer: two windows whose half-widths are ratios of VDD, ORed into the SR latch
  always #(TIME_STEP_NS) begin
    real excess_difference, excess_common;
    excess_difference = (outp - outn) / (difference_window_ratio * vdd);
    excess_common = (0.5 * (outp + outn) - vcm) / (common_window_ratio * vdd);
    if (clr) fail = 1'b0;
    else if (tm && !pd && (excess_difference > 1.0 || excess_difference < -1.0 ||
                           excess_common > 1.0 || excess_common < -1.0)) fail = 1'b1;
  end

endmodule
