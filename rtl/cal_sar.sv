`timescale 1ns/1ps
// Start-up trim search

// Successive approximation of the source trim code against the sink, both at
// full scale. After the settling wait each bit, 4 down to 0, gets six cycles:
// the trial bit is set with both DACs on while reset holds the calibration node
// at mid-rail, reset opens for the integration window, and the comparator is
// clocked; at the edge that ends the comparator cycle the bit is cleared if the
// source is stronger. The control outputs are next-cycle values, registered in
// benstim_ctrl, so every control lines up with the state that produces it.
module cal_sar #(
  parameter int SETTLE_CYCLES = 40,  // 2 comparator and switches + 38 bias (DR11)
  parameter int RESET_CYCLES  = 3,   // DACs settle, mid nodes recover
  parameter int WINDOW_CYCLES = 2    // node integrates I_src - I_snk
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [4:0] snk_next,
  output logic [4:0] src_next,
  output logic [4:0] trm_next,
  output logic       ctr_next,
  output logic       cal_next,
  output logic       rst_next,
  output logic       cmpclk_next,
  output logic       cmpen_next,
  output logic [4:0] trim,
  output logic       done
);

  localparam int BIT_CYCLES  = RESET_CYCLES + WINDOW_CYCLES + 1;
  localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES > BIT_CYCLES ? SETTLE_CYCLES : BIT_CYCLES);
  localparam logic [4:0] TRIM_MID = 5'b10000;

  typedef enum logic [1:0] {SETTLE, SEARCH, FINAL, IDLE} phase_t;

  (* fsm_encoding = "none" *) phase_t phase;  // binary: one-hot costs flip-flops
  phase_t                 phase_next;
  logic [COUNT_WIDTH-1:0] count, count_next;
  logic [2:0]             bit_index, bit_index_next;
  logic [4:0]             trim_next;
  logic                   done_next;
  logic                   search_next;

  // sequence
  always_comb begin
    phase_next     = phase;
    count_next     = count + 1'b1;
    bit_index_next = bit_index;
    trim_next      = trim;
    done_next      = done;
    case (phase)
      SETTLE:
        if (count == COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
          phase_next     = SEARCH;
          count_next     = '0;
          bit_index_next = 3'd4;
          trim_next[4]   = 1'b1;
        end
      SEARCH:
        if (count == COUNT_WIDTH'(BIT_CYCLES - 1)) begin
          if (cmp) trim_next[bit_index] = 1'b0;
          count_next = '0;
          if (bit_index == 3'd0) begin
            phase_next = FINAL;
          end else begin
            bit_index_next            = bit_index - 1'b1;
            trim_next[bit_index_next] = 1'b1;
          end
        end
      FINAL: begin
        phase_next = IDLE;
        count_next = count;
        done_next  = 1'b1;
      end
      IDLE:
        count_next = count;
    endcase
  end

  // controls for the next cycle
  assign search_next = (phase_next == SEARCH);
  assign snk_next    = {5{search_next}};
  assign src_next    = {5{search_next}};
  assign trm_next    = search_next ? trim_next : 5'b00000;
  assign ctr_next    = search_next;
  assign cal_next    = (phase_next == SETTLE) || search_next;
  assign cmpen_next  = (phase_next == SETTLE) || search_next;
  assign rst_next    = !search_next || (count_next < COUNT_WIDTH'(RESET_CYCLES));
  assign cmpclk_next = search_next && (count_next == COUNT_WIDTH'(BIT_CYCLES - 1));

  // state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= SETTLE;
      count     <= '0;
      bit_index <= 3'd4;
      trim      <= TRIM_MID;
      done      <= 1'b0;
    end else begin
      phase     <= phase_next;
      count     <= count_next;
      bit_index <= bit_index_next;
      trim      <= trim_next;
      done      <= done_next;
    end
  end

endmodule
