// ============================================================================
// bw_seq.sv  wake and power-down sequencer of the LNA bias
// ============================================================================

`timescale 1ns/1ps

module bw_seq #(
  parameter int PRECHARGE_CYCLES = 6,
  parameter int SETTLE_CYCLES    = 9
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  output logic bias_en,
  output logic precharge,
  output logic ready
);

  // ---------------------------------------------------------------- states
  // The state code is the output word {ready, precharge, bias_en}, so every
  // output is a flip-flop and cannot glitch.
  typedef enum logic [2:0] {
    OFF       = 3'b000,
    PRECHARGE = 3'b011,
    SETTLE    = 3'b001,
    READY     = 3'b101
  } state_t;

  localparam int LONGEST     = (PRECHARGE_CYCLES > SETTLE_CYCLES) ? PRECHARGE_CYCLES : SETTLE_CYCLES;
  localparam int COUNT_WIDTH = (LONGEST > 1) ? $clog2(LONGEST) : 1;

  state_t                 state;
  logic [COUNT_WIDTH-1:0] count;
  logic                   enable_meta;
  logic                   enable_sync;
  logic                   arm_n;
  logic                   clear_n;

  // ---------------------------------------------------------------- enable synchroniser
  // Enable low or reset low clears both stages at once, and enable_sync then
  // clears the state register without the clock. Only the release waits for
  // two clock edges.
  assign arm_n = rst_n & enable;

  always_ff @(posedge clk or negedge arm_n) begin
    if (!arm_n) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enable_sync <= enable_meta;
    end
  end

  // ---------------------------------------------------------------- state register
  // rst_n also reaches this clear directly, so that a reset with enable held
  // low clears the outputs in simulation even when the synchroniser never saw
  // an edge on arm_n.
  assign clear_n = rst_n & enable_sync;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      state <= OFF;
      count <= '0;
    end else begin
      case (state)
        OFF: begin
          state <= PRECHARGE;
          count <= '0;
        end

        PRECHARGE: begin
          if (count == COUNT_WIDTH'(PRECHARGE_CYCLES - 1)) begin
            state <= SETTLE;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        SETTLE: begin
          if (count == COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
            state <= READY;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        READY: count <= '0;

        default: begin
          state <= OFF;
          count <= '0;
        end
      endcase
    end
  end

  // ---------------------------------------------------------------- outputs
  assign {ready, precharge, bias_en} = state;

endmodule
