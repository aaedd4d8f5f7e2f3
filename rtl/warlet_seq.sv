// Wake-up and clear sequencer of the Warlet filter.
`timescale 1ns / 1ps

module warlet_seq #(
    parameter int WAKE_CYCLES = 20,   // int_clr held after bias_en rises, past the settling of vbp
    parameter int CLEAR_CYCLES = 2,   // int_clr pulse of a clear request
    parameter int WAIT_CYCLES = 8     // int_clr falling to ready rising
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic clear,
    output logic bias_en,
    output logic int_clr,
    output logic ready
);

  typedef enum logic [2:0] {
    OFF   = 3'd0,
    WAKE  = 3'd1,
    CLEAR = 3'd2,
    WAIT  = 3'd3,
    READY = 3'd4
  } state_t;

  localparam int COUNT_BITS = $clog2(WAKE_CYCLES > WAIT_CYCLES ? WAKE_CYCLES : WAIT_CYCLES);

  // SYNCHRONIZERS
  // No reset synchronizer is needed: every register past the first stages holds its reset value as its next
  // state while en_sync is low, so a release of rst_n near a clock edge cannot move it.
  logic [1:0] en_stages;
  logic [1:0] clear_stages;
  logic       clear_last;
  logic       en_sync;
  logic       clear_sync;
  logic       clear_request;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_stages    <= 2'b00;
      clear_stages <= 2'b00;
      clear_last   <= 1'b0;
    end else begin
      en_stages    <= {en_stages[0], en};
      clear_stages <= {clear_stages[0], clear};
      clear_last   <= clear_sync;
    end
  end

  assign en_sync       = en_stages[1];
  assign clear_sync    = clear_stages[1];
  assign clear_request = clear_sync & ~clear_last;  // a held clear acts once

  // STATE AND COUNT
  // A clear request in WAKE is absorbed, because int_clr is already high there and the bias still needs its
  // full wake-up. In CLEAR, WAIT or READY it starts a new pulse and a full wait.
  state_t                  state;
  state_t                  state_next;
  logic [COUNT_BITS-1:0]   count;
  logic [COUNT_BITS-1:0]   count_next;

  always_comb begin
    state_next = state;
    count_next = count + 1'b1;
    if (!en_sync) begin
      state_next = OFF;
      count_next = '0;
    end else begin
      case (state)
        OFF: begin
          state_next = WAKE;
          count_next = '0;
        end
        WAKE: begin
          if (count == COUNT_BITS'(WAKE_CYCLES - 1)) begin
            state_next = WAIT;
            count_next = '0;
          end
        end
        CLEAR, WAIT, READY: begin
          if (clear_request) begin
            state_next = CLEAR;
            count_next = '0;
          end else if (state == CLEAR && count == COUNT_BITS'(CLEAR_CYCLES - 1)) begin
            state_next = WAIT;
            count_next = '0;
          end else if (state == WAIT && count == COUNT_BITS'(WAIT_CYCLES - 1)) begin
            state_next = READY;
            count_next = '0;
          end else if (state == READY) begin
            count_next = '0;
          end
        end
        default: begin
          state_next = OFF;
          count_next = '0;
        end
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      count <= '0;
    end else begin
      state <= state_next;
      count <= count_next;
    end
  end

  // OUTPUT REGISTERS
  // Outputs come straight from flops, so the analog core never sees a decode glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      int_clr <= 1'b1;
      ready   <= 1'b0;
    end else begin
      bias_en <= state_next != OFF;
      int_clr <= state_next == OFF || state_next == WAKE || state_next == CLEAR;
      ready   <= state_next == READY;
    end
  end

endmodule
