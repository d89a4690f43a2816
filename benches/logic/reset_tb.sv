`timescale 1ns/1ps

module reset_tb;
  localparam real CLOCK_PERIOD_NS = 200.0;
  localparam int RESETS = 4;
  localparam int CYCLES_AFTER_RELEASE = 120;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic start = 1'bx;
  logic fail = 1'bx;
  logic scrambling = 1'b1;
  logic sampling = 1'b0;
  logic tm, tmc, clr, done, pass;

  integer samples = 0;
  integer unknown_outputs = 0;
  integer runs_done = 0;

  bist_seq sequencer (.clk, .rst_n, .start, .fail, .tm, .tmc, .clr, .done, .pass);

  // clock starts unknown
  initial begin
    #37 clk = 1'b0;
    forever #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;
  end

  // start and fail go through 0, 1 and x while scrambling
  initial begin : scramble
    integer seed;
    integer pick;
    seed = 12345;
    forever begin
      #({$random(seed)} % 53 + 1);
      if (scrambling) begin
        pick = {$random(seed)} % 3;
        start = pick == 0 ? 1'b0 : pick == 1 ? 1'b1 : 1'bx;
        pick = {$random(seed)} % 3;
        fail = pick == 0 ? 1'b0 : pick == 1 ? 1'b1 : 1'bx;
      end
    end
  end

  task automatic sample();
    logic [4:0] outputs;
    outputs = {tm, tmc, clr, done, pass};
    samples = samples + 1;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if ($isunknown(outputs[bit_index])) unknown_outputs = unknown_outputs + 1;
  endtask

  // sample at both CLK edges, just after them, and in each half period
  always @(clk) if (sampling) sample();

  always @(clk) begin
    #1 if (sampling) sample();
    #(CLOCK_PERIOD_NS / 4.0) if (sampling) sample();
  end

  always @(posedge done) runs_done = runs_done + 1;

  initial begin
    for (int reset = 0; reset < RESETS; reset++) begin
      scrambling = 1'b1;
      rst_n = 1'b0;
      repeat (8) @(posedge clk);

      // release between edges, with the inputs known from then on
      #(13.0 + 41.0 * reset);
      scrambling = 1'b0;
      start = 1'b0;
      fail = 1'b0;
      rst_n = 1'b1;
      sampling = 1'b1;

      // one passing run, then one failing run, with fixed waits so that unknown outputs cannot stall the test
      repeat (5) @(posedge clk);
      start = 1'b1;
      repeat (40) @(posedge clk);
      start = 1'b0;
      repeat (10) @(posedge clk);
      start = 1'b1;
      repeat (12) @(posedge clk);
      #20 fail = 1'b1;
      repeat (28) @(posedge clk);
      start = 1'b0;
      fail = 1'b0;
      repeat (CYCLES_AFTER_RELEASE) @(posedge clk);
    end

    $display("reset_tb: %0d samples, %0d runs, %0d unknown outputs", samples, runs_done, unknown_outputs);
    $finish;
  end

endmodule
