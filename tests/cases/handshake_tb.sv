`timescale 1ns/1ps

module handshake_tb;
  logic clk = 1'b0;
  logic processor_clock = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic fail = 1'b0;
  logic tm, tmc, clr, done, pass;
  integer failures = 0;
  integer checks = 0;

  bist_seq dut (.clk, .rst_n, .start, .fail, .tm, .tmc, .clr, .done, .pass);

  always #100 clk = ~clk;
  always #68.5 processor_clock = ~processor_clock;

  task automatic check(input logic condition, input string what);
    checks = checks + 1;
    if (!condition) begin
      failures = failures + 1;
      $display("FAILED: %s at %0t ns", what, $time);
    end
  endtask

  // request a run from the processor clock and wait for done, at most 40 CLK periods
  task automatic run(output logic finished);
    finished = 1'b0;
    @(posedge processor_clock) start <= 1'b1;
    check(done === 1'b0, "done low when a new run is requested");
    repeat (40) begin
      @(posedge processor_clock);
      if (done === 1'b1) begin
        finished = 1'b1;
        break;
      end
    end
  endtask

  task automatic release_start();
    @(posedge processor_clock) start <= 1'b0;
    repeat (8) @(posedge clk);
    check(done === 1'b0 && pass === 1'b0, "done and pass cleared after start falls");
  endtask

  logic finished;

  initial begin
    #250 rst_n = 1'b1;

    // first run passes
    run(finished);
    check(finished, "first run finishes");
    check(pass === 1'b1, "first run passes");
    release_start();

    // second run fails, and its done never shows the old pass
    fork
      run(finished);
      begin
        wait (tm === 1'b1 && clr === 1'b0);
        repeat (5) @(posedge clk);
        // the analyzer latch holds FAIL until the next clear
        #37 fail = 1'b1;
        wait (clr === 1'b1);
        fail = 1'b0;
      end
    join
    check(finished, "second run finishes");
    check(pass === 1'b0, "second run reports the fault");
    release_start();

    // a start pulse of 10 ns is ignored
    @(posedge processor_clock) start <= 1'b1;
    #10 start <= 1'b0;
    repeat (40) @(posedge clk) check(tm === 1'b0 && done === 1'b0, "a 10 ns start pulse starts no run");

    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end
endmodule
