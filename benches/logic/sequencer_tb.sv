`timescale 1ns/1ps

module sequencer_tb;
  localparam real CLOCK_PERIOD_NS = 200.0;
  localparam real REQUESTER_PERIOD_NS = 137.0;
  localparam int RUN_LIMIT_CYCLES = 32;
  localparam int TEST_MODE_CYCLES = 23;
  localparam int WATCH_CYCLES = 19;
  localparam int HIGH_LEVEL_CYCLES = 8;

  logic clk = 1'b0;
  logic requester_clock = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic pd = 1'b0;
  logic switch_open = 1'b0;
  logic tm, tmc, clr, done, pass, fail;
  real vdd = 1.8;
  real vinp = 1.25;
  real vinn = 0.55;
  real vcm = 0.8;
  real outp, outn;

  integer checks = 0;
  integer failures = 0;
  integer runs_started = 0;
  integer test_mode_cycles = 0;
  integer watch_cycles = 0;
  integer high_level_cycles = 0;

  bist_seq sequencer (.clk, .rst_n, .start, .fail, .tm, .tmc, .clr, .done, .pass);

  // typical parameters
  hohold_model macro (
      .vdd, .vinp, .vinn, .vcm, .clk, .pd, .tm, .tmc, .clr, .outp, .outn, .fail,
      .source_resistance_ohm(200.0),
      .switch_resistance_ohm(150.0),
      .switch_centre_v(0.9),
      .switch_curvature_per_v2(0.5),
      .switch_quartic_per_v4(0.0),
      .switch_supply_v(1.8),
      .switch_supply_per_v(0.0),
      .sample_capacitance_f(1.1e-12),
      .aperture_delay_ns(1.5),
      .gain(0.998),
      .offset_v(1e-3),
      .third_order_per_v2(-1e-4),
      .fifth_order_per_v4(0.0),
      .hold_delay_ns(5.0),
      .slew_rate_v_per_ns(0.05),
      .settling_time_constant_ns(3.0),
      .common_offset_v(0.0),
      .common_kick_ratio(0.18),
      .common_time_constant_ns(10.0),
      .wake_time_constant_ns(300.0),
      .stimulus_low_ratio(0.35),
      .stimulus_high_ratio(0.55),
      .difference_window_ratio(1.0 / 60.0),
      .common_window_ratio(1.0 / 12.0),
      .test_switch_open(switch_open));

  always #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;
  always #(REQUESTER_PERIOD_NS / 2.0) requester_clock = ~requester_clock;

  always @(posedge tm) runs_started = runs_started + 1;

  // cycle table of the run, sampled after each rising edge
  always @(posedge clk) begin
    #1;
    if (tm === 1'b1) test_mode_cycles = test_mode_cycles + 1;
    if (tm === 1'b1 && clr === 1'b0) watch_cycles = watch_cycles + 1;
    if (tm === 1'b1 && tmc === 1'b0) high_level_cycles = high_level_cycles + 1;
  end

  task automatic check(input logic condition, input string what);
    checks = checks + 1;
    if (condition !== 1'b1) begin
      failures = failures + 1;
      $display("FAILED: %s at %0.1f ns", what, $realtime);
    end
  endtask

  task automatic clear_counts();
    runs_started = 0;
    test_mode_cycles = 0;
    watch_cycles = 0;
    high_level_cycles = 0;
  endtask

  // raise start on the requester clock and count CLK edges until done
  task automatic request(output integer cycles);
    @(posedge requester_clock) start <= 1'b1;
    #1 check(done === 1'b0 && pass === 1'b0, "done and pass low when a run is requested");
    cycles = 0;
    while (done !== 1'b1 && cycles < 2 * RUN_LIMIT_CYCLES) begin
      @(posedge clk);
      #1 cycles = cycles + 1;
    end
  endtask

  task automatic release_start();
    @(posedge requester_clock) start <= 1'b0;
    repeat (6) @(posedge clk);
    #1 check(done === 1'b0 && pass === 1'b0, "done and pass cleared after start falls");
  endtask

  task automatic check_cycle_table(input string run);
    check(test_mode_cycles == TEST_MODE_CYCLES, {run, ": TM high for 23 cycles"});
    check(watch_cycles == WATCH_CYCLES, {run, ": CLR low for 19 cycles"});
    check(high_level_cycles == HIGH_LEVEL_CYCLES, {run, ": high stimulus level in 8 cycles"});
  endtask

  // a start pulse of the given width, the given time after a rising CLK edge
  task automatic short_pulse(input real width_ns, input real delay_ns);
    clear_counts();
    @(posedge clk);
    #(delay_ns) start = 1'b1;
    #(width_ns) start = 1'b0;
    repeat (RUN_LIMIT_CYCLES + 8) @(posedge clk);
    #1 check(runs_started == 0 && done === 1'b0,
             $sformatf("a %0.0f ns start pulse %0.0f ns after CLK starts no run", width_ns, delay_ns));
  endtask

  integer cycles;
  integer stay;
  logic done_held;

  initial begin
    #(2.3 * CLOCK_PERIOD_NS) rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1 check(tm === 1'b0 && clr === 1'b1 && done === 1'b0 && pass === 1'b0, "idle outputs after reset");

    // fault-free macro passes
    clear_counts();
    request(cycles);
    check(cycles <= RUN_LIMIT_CYCLES, $sformatf("fault-free run done within 32 cycles (took %0d)", cycles));
    check(pass === 1'b1, "fault-free run passes");
    check(fail === 1'b0, "analyzer quiet in the fault-free run");
    check_cycle_table("fault-free run");

    // start held long after done serves one run
    done_held = 1'b1;
    repeat (3 * RUN_LIMIT_CYCLES) begin
      @(posedge clk);
      #1 if (done !== 1'b1 || pass !== 1'b1) done_held = 1'b0;
    end
    check(runs_started == 1, $sformatf("a start held high serves exactly one run (served %0d)", runs_started));
    check(done_held, "done and pass stay set while start is held");
    release_start();
    clear_counts();
    repeat (RUN_LIMIT_CYCLES + 8) @(posedge clk);
    #1 check(runs_started == 0, "no run after start falls");

    // switch fault of S1t fails
    switch_open = 1'b1;
    clear_counts();
    request(cycles);
    check(cycles <= RUN_LIMIT_CYCLES, $sformatf("run with the switch fault done within 32 cycles (took %0d)", cycles));
    check(pass === 1'b0, "switch fault of S1t fails");
    check_cycle_table("run with the switch fault");
    release_start();

    // the next run reads the new result
    switch_open = 1'b0;
    clear_counts();
    request(cycles);
    check(cycles <= RUN_LIMIT_CYCLES, $sformatf("run after a failing one done within 32 cycles (took %0d)", cycles));
    check(pass === 1'b1, "run after a failing one passes once the fault is gone");
    check(runs_started == 1, "run after a failing one is served once");
    release_start();

    // S1t opens in the hold before the last level change
    clear_counts();
    fork
      request(cycles);
      begin
        wait (tm === 1'b1 && clr === 1'b0);
        repeat (15) @(negedge clk);
        #10 switch_open = 1'b1;
      end
    join
    check(cycles <= RUN_LIMIT_CYCLES, $sformatf("run with a late switch fault done within 32 cycles (took %0d)", cycles));
    check(pass === 1'b0, "switch fault at the last level change fails");
    switch_open = 1'b0;
    release_start();

    // start pulses shorter than a CLK period
    short_pulse(10.0, 195.0);
    short_pulse(100.0, 150.0);
    short_pulse(190.0, 5.0);
    short_pulse(190.0, 100.0);
    short_pulse(199.0, 1.0);

    // a passing run after the short pulses
    clear_counts();
    request(cycles);
    check(pass === 1'b1 && runs_started == 1, "a run after the short pulses passes");
    release_start();

    $display("sequencer_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

  // time-out
  initial begin
    #(2000.0 * CLOCK_PERIOD_NS);
    $display("FAILED: time-out after 2000 CLK cycles");
    $finish;
  end
endmodule
