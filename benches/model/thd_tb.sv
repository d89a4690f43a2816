`timescale 1ns/1ps

module thd_tb;

  localparam real PI = 3.141592653589793;
  localparam real STEP_NS = 0.05;
  localparam real PERIOD_NS = 200.0;
  localparam real READ_DELAY_NS = 90.0;
  localparam real INPUT_COMMON_V = 0.9;
  localparam real OUTPUT_COMMON_V = 0.8;
  localparam integer SKIP = 4;

  real frequency_hz = 507.8125e3;
  real amplitude_vpp = 1.4;
  integer samples = 128;
  real supply_v = 1.8;
  real ripple_vpp = 20e-3;
  real ripple_hz = 1e6;
  string out_file = "held.txt";

  real source_resistance_ohm, switch_resistance_ohm, switch_centre_v, switch_curvature_per_v2;
  real switch_quartic_per_v4, switch_supply_v, switch_supply_per_v;
  real sample_capacitance_f, aperture_delay_ns;
  real gain, offset_v, third_order_per_v2, fifth_order_per_v4, hold_delay_ns;
  real slew_rate_v_per_ns, settling_time_constant_ns;
  real common_offset_v, common_kick_ratio, common_time_constant_ns;
  real wake_time_constant_ns;
  real stimulus_low_ratio, stimulus_high_ratio, difference_window_ratio, common_window_ratio;

  real vdd, vinp, vinn, vcm;
  real outp, outn;
  logic clk, fail;
  logic pd = 1'b0;
  logic tm = 1'b0;
  logic tmc = 1'b1;
  logic clr = 1'b1;
  logic test_switch_open = 1'b0;

  integer handle;
  integer taken;
  integer missing;

  hohold_model dut (
      .vdd(vdd), .vinp(vinp), .vinn(vinn), .vcm(vcm),
      .clk(clk), .pd(pd), .tm(tm), .tmc(tmc), .clr(clr),
      .outp(outp), .outn(outn), .fail(fail),
      .source_resistance_ohm(source_resistance_ohm),
      .switch_resistance_ohm(switch_resistance_ohm),
      .switch_centre_v(switch_centre_v),
      .switch_curvature_per_v2(switch_curvature_per_v2),
      .switch_quartic_per_v4(switch_quartic_per_v4),
      .switch_supply_v(switch_supply_v),
      .switch_supply_per_v(switch_supply_per_v),
      .sample_capacitance_f(sample_capacitance_f),
      .aperture_delay_ns(aperture_delay_ns),
      .gain(gain), .offset_v(offset_v),
      .third_order_per_v2(third_order_per_v2),
      .fifth_order_per_v4(fifth_order_per_v4),
      .hold_delay_ns(hold_delay_ns),
      .slew_rate_v_per_ns(slew_rate_v_per_ns),
      .settling_time_constant_ns(settling_time_constant_ns),
      .common_offset_v(common_offset_v),
      .common_kick_ratio(common_kick_ratio),
      .common_time_constant_ns(common_time_constant_ns),
      .wake_time_constant_ns(wake_time_constant_ns),
      .stimulus_low_ratio(stimulus_low_ratio),
      .stimulus_high_ratio(stimulus_high_ratio),
      .difference_window_ratio(difference_window_ratio),
      .common_window_ratio(common_window_ratio),
      .test_switch_open(test_switch_open));

  // a parameter that is not given stops the run, so that no default is mistaken for a fit
  task automatic need(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("error: plusarg +%s is missing", name);
      missing = missing + 1;
    end
  endtask

  initial begin
    missing = 0;
    need("source_resistance_ohm", source_resistance_ohm);
    need("switch_resistance_ohm", switch_resistance_ohm);
    need("switch_centre_v", switch_centre_v);
    need("switch_curvature_per_v2", switch_curvature_per_v2);
    need("switch_quartic_per_v4", switch_quartic_per_v4);
    need("switch_supply_v", switch_supply_v);
    need("switch_supply_per_v", switch_supply_per_v);
    need("sample_capacitance_f", sample_capacitance_f);
    need("aperture_delay_ns", aperture_delay_ns);
    need("gain", gain);
    need("offset_v", offset_v);
    need("third_order_per_v2", third_order_per_v2);
    need("fifth_order_per_v4", fifth_order_per_v4);
    need("hold_delay_ns", hold_delay_ns);
    need("slew_rate_v_per_ns", slew_rate_v_per_ns);
    need("settling_time_constant_ns", settling_time_constant_ns);
    need("common_offset_v", common_offset_v);
    need("common_kick_ratio", common_kick_ratio);
    need("common_time_constant_ns", common_time_constant_ns);
    need("wake_time_constant_ns", wake_time_constant_ns);
    need("stimulus_low_ratio", stimulus_low_ratio);
    need("stimulus_high_ratio", stimulus_high_ratio);
    need("difference_window_ratio", difference_window_ratio);
    need("common_window_ratio", common_window_ratio);
    void'($value$plusargs("frequency_hz=%f", frequency_hz));
    void'($value$plusargs("amplitude_vpp=%f", amplitude_vpp));
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("supply_v=%f", supply_v));
    void'($value$plusargs("ripple_vpp=%f", ripple_vpp));
    void'($value$plusargs("out=%s", out_file));
    if (missing > 0) $fatal(1, "%0d model parameters are missing", missing);
    if (samples < 8) $fatal(1, "at least 8 samples are needed, not %0d", samples);
    handle = $fopen(out_file, "w");
    if (handle == 0) $fatal(1, "cannot write %s", out_file);
  end

  // sine input about the input common mode, ripple on the supply
  always begin
    real phase;
    phase = 2.0 * PI * frequency_hz * 1e-9 * $realtime;
    vinp = INPUT_COMMON_V + 0.25 * amplitude_vpp * $sin(phase);
    vinn = INPUT_COMMON_V - 0.25 * amplitude_vpp * $sin(phase);
    vdd = supply_v + 0.5 * ripple_vpp * $sin(2.0 * PI * ripple_hz * 1e-9 * $realtime);
    vcm = OUTPUT_COMMON_V;
    #(STEP_NS);
  end

  // CLK high is sample, starting high as in the transistor bench
  initial begin
    clk = 1'b1;
    forever #(PERIOD_NS / 2.0) clk = ~clk;
  end

  // held differential output, 90 ns after each CLK falling edge
  initial begin
    taken = 0;
    repeat (SKIP) @(negedge clk);
    repeat (samples) begin
      @(negedge clk);
      #(READ_DELAY_NS);
      $fdisplay(handle, "%.12e", outp - outn);
      taken = taken + 1;
    end
    $fclose(handle);
    $display("held samples = %0d", taken);
    $finish;
  end

endmodule
