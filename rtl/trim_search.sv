`timescale 1ns/1ps

// Settle counts are in cycles of the tester's 25 MHz trim clock: 1.1 times
// the longest time, over the five corners, after which VQ stays within 0.1 mV
// of its final value after that bit's trial steps (8, 4, 2 and 1 codes either
// way), rounded up, so that a decision sees T8 within 0.05 mV of its settled
// value. The settle bench prints these times. SETTLE4 covers the first step
// to the nominal code from code 0 and the return to it when a finished search
// is started again (up to 16 codes). The reference filters of the rail's shunt
// leave a tail of several microseconds after each step, hence hundreds of cycles.
module trim_search #(
  parameter int SETTLE4 = 501,
  parameter int SETTLE3 = 444,
  parameter int SETTLE2 = 371,
  parameter int SETTLE1 = 289,
  parameter int SETTLE0 = 225,
  parameter int SAMPLES = 7
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       msb,
  output logic [4:0] trim,
  output logic       done
);

  localparam logic [4:0] NOMINAL = 5'd16;
  localparam int COUNT_BITS = 10;

  typedef enum logic [1:0] {IDLE, SETTLE, SAMPLE, FINISHED} state_t;

  state_t                state;
  logic [2:0]            bit_index;
  logic [COUNT_BITS-1:0] count;
  logic [3:0]            ones;
  logic [3:0]            taken;
  logic                  start_last;
  logic                  start_rise;

  function automatic logic [COUNT_BITS-1:0] settle_count(input logic [2:0] index);
    case (index)
      3'd4:    settle_count = COUNT_BITS'(SETTLE4 - 1);
      3'd3:    settle_count = COUNT_BITS'(SETTLE3 - 1);
      3'd2:    settle_count = COUNT_BITS'(SETTLE2 - 1);
      3'd1:    settle_count = COUNT_BITS'(SETTLE1 - 1);
      default: settle_count = COUNT_BITS'(SETTLE0 - 1);
    endcase
  endfunction

  // a start held high through reset counts as a rising edge on the first clock
  assign start_rise = start && !start_last;

  // majority of the samples, counting the one taken this cycle
  logic keep;
  assign keep = (ones + 4'(msb)) > 4'(SAMPLES / 2);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      trim       <= NOMINAL;
      done       <= 1'b0;
      bit_index  <= 3'd4;
      count      <= '0;
      ones       <= '0;
      taken      <= '0;
      start_last <= 1'b0;
    end else begin
      start_last <= start;

      case (state)
        IDLE, FINISHED: begin
          if (start_rise) begin
            state     <= SETTLE;
            trim      <= NOMINAL;
            done      <= 1'b0;
            bit_index <= 3'd4;
            count     <= settle_count(3'd4);
          end
        end

        SETTLE: begin
          if (count == 0) begin
            state <= SAMPLE;
            ones  <= '0;
            taken <= '0;
          end else begin
            count <= count - 1'b1;
          end
        end

        SAMPLE: begin
          if (taken == 4'(SAMPLES - 1)) begin
            trim[bit_index] <= keep;
            if (bit_index == 3'd0) begin
              state <= FINISHED;
              done  <= 1'b1;
            end else begin
              trim[bit_index - 1'b1] <= 1'b1;
              bit_index              <= bit_index - 1'b1;
              count                  <= settle_count(bit_index - 1'b1);
              state                  <= SETTLE;
            end
          end else begin
            ones  <= ones + 4'(msb);
            taken <= taken + 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
