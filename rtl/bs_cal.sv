// ---------------------------------------------------------------------------
// bs_cal.sv  offset trim search, majority of eight votes
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module bs_cal #(
  // cycle counts, each at least 1
  parameter int START      = 2,
  parameter int SETTLE5    = 2,
  parameter int SETTLE4    = 10,
  parameter int SETTLE3    = 8,
  parameter int SETTLE2    = 6,
  parameter int SETTLE1    = 5,
  parameter int SETTLE0    = 4,
  parameter int DONE_DELAY = 10
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  output logic       park,
  output logic       done,
  output logic [5:0] trim
);

  // -------------------------------------------------------------------------
  // Reset synchroniser
  // -------------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic       core_rst_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign core_rst_n = reset_sync[1];

  // -------------------------------------------------------------------------
  // Search sequencer
  // -------------------------------------------------------------------------

  typedef enum logic [2:0] {
    WAIT_START,
    WAIT_SETTLE,
    VOTE,
    WAIT_DONE,
    FINISHED
  } phase_t;

  localparam int VOTES    = 8;
  localparam int MAJORITY = 5;

  phase_t     phase;
  logic [7:0] count;        // cycles left less one, phases of 256 at most
  logic [2:0] bit_index;
  logic [3:0] ones;
  logic [3:0] ones_total;
  logic [7:0] next_settle;

  assign ones_total = ones + {3'b000, dec};

  always_comb
    case (bit_index)
      3'd5:    next_settle = 8'(SETTLE4 - 1);
      3'd4:    next_settle = 8'(SETTLE3 - 1);
      3'd3:    next_settle = 8'(SETTLE2 - 1);
      3'd2:    next_settle = 8'(SETTLE1 - 1);
      default: next_settle = 8'(SETTLE0 - 1);
    endcase

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      phase     <= WAIT_START;
      count     <= 8'(START - 1);
      bit_index <= 3'd5;
      ones      <= 4'd0;
      trim      <= 6'b100000;
      park      <= 1'b1;
      done      <= 1'b0;
    end else begin
      case (phase)
        WAIT_START:
          if (count == 8'd0) begin
            phase <= WAIT_SETTLE;
            count <= 8'(SETTLE5 - 1);
          end else begin
            count <= count - 8'd1;
          end

        WAIT_SETTLE:
          if (count == 8'd0) begin
            phase <= VOTE;
            count <= 8'(VOTES - 1);
            ones  <= 4'd0;
          end else begin
            count <= count - 8'd1;
          end

        // The eighth vote is counted and the bit decided on the same edge.
        VOTE:
          if (count == 8'd0) begin
            if (ones_total >= 4'(MAJORITY))
              trim[bit_index] <= 1'b0;

            if (bit_index == 3'd0) begin
              phase <= WAIT_DONE;
              count <= 8'(DONE_DELAY - 1);
              park  <= 1'b0;
            end else begin
              phase                  <= WAIT_SETTLE;
              count                  <= next_settle;
              bit_index              <= bit_index - 3'd1;
              trim[bit_index - 3'd1] <= 1'b1;
            end
          end else begin
            count <= count - 8'd1;
            ones  <= ones_total;
          end

        WAIT_DONE:
          if (count == 8'd0) begin
            phase <= FINISHED;
            done  <= 1'b1;
          end else begin
            count <= count - 8'd1;
          end

        default: ;
      endcase
    end

endmodule
