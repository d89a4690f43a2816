`timescale 1ns/1ps

module bist_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic fail,
    output logic tm,
    output logic tmc,
    output logic clr,
    output logic done,
    output logic pass
);

  localparam logic [4:0] LAST_SETTLE = 5'd3;
  localparam logic [4:0] LAST_TOGGLE = 5'd19;
  localparam logic [4:0] LAST_HOLD = 5'd22;
  localparam logic [4:0] FIRST_WATCH = 5'd6;

  typedef enum logic [1:0] {
    IDLE = 2'd0,
    RUN = 2'd1,
    FINISHED = 2'd2
  } state_t;

  state_t state;
  logic [4:0] cycle;
  logic [4:0] next_cycle;
  logic [2:0] start_sync;
  logic [1:0] fail_sync;
  logic fail_seen;
  logic start_high;
  logic start_low;

  // start is a level from any clock domain. It counts once two edges in a row
  // agree, so a pulse shorter than one CLK period never starts a run and a
  // glitch never ends one.
  assign start_high = start_sync[1] & start_sync[2];
  assign start_low = ~start_sync[1] & ~start_sync[2];
  assign next_cycle = cycle + 5'd1;

  // synchronisers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= 3'b000;
      fail_sync <= 2'b00;
    end else begin
      start_sync <= {start_sync[1:0], start};
      fail_sync <= {fail_sync[0], fail};
    end
  end

  // sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      cycle <= 5'd0;
      fail_seen <= 1'b0;
      tm <= 1'b0;
      tmc <= 1'b1;
      clr <= 1'b1;
      done <= 1'b0;
      pass <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          tm <= 1'b0;
          tmc <= 1'b1;
          clr <= 1'b1;
          done <= 1'b0;
          pass <= 1'b0;
          if (start_high) begin
            state <= RUN;
            cycle <= 5'd0;
            fail_seen <= 1'b0;
            tm <= 1'b1;
          end
        end

        RUN: begin
          cycle <= next_cycle;
          // the synchroniser shows FAIL two cycles late, so cycle 6 sees the release of CLR
          if (next_cycle >= FIRST_WATCH) fail_seen <= fail_seen | fail_sync[1];
          if (next_cycle <= LAST_SETTLE) begin
            tm <= 1'b1;
            tmc <= 1'b1;
            clr <= 1'b1;
          end else if (next_cycle <= LAST_TOGGLE) begin
            tm <= 1'b1;
            tmc <= ~tmc;
            clr <= 1'b0;
          end else if (next_cycle <= LAST_HOLD) begin
            tm <= 1'b1;
            tmc <= 1'b1;
            clr <= 1'b0;
          end else begin
            state <= FINISHED;
            tm <= 1'b0;
            tmc <= 1'b1;
            clr <= 1'b1;
            done <= 1'b1;
            pass <= ~(fail_seen | fail_sync[1]);
          end
        end

        FINISHED: begin
          tm <= 1'b0;
          tmc <= 1'b1;
          clr <= 1'b1;
          if (start_low) begin
            state <= IDLE;
            done <= 1'b0;
            pass <= 1'b0;
          end
        end

        default: begin
          state <= IDLE;
          tm <= 1'b0;
          tmc <= 1'b1;
          clr <= 1'b1;
          done <= 1'b0;
          pass <= 1'b0;
        end
      endcase
    end
  end

endmodule
