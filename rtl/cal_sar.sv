`timescale 1ns/1ps
// Start-up trim search

// Successive approximation of the source trim code against the sink, both at
// full scale, in two parts. The integer part sets bits 4 down to 0 of k, the
// largest code with the source not above the sink; each bit gets a reset
// while the DACs settle, a two-cycle integration window and one comparator
// cycle, and the bit is cleared at the edge that ends that cycle if the
// source is stronger. The fraction part then finds where the balance lies
// between k and k + 1 to an eighth of a step: decision b runs a window of 2^b
// cycles with the trim at k + 1 for the trial share of them, spread in
// first-order sigma-delta order so the node never drifts far from mid-rail.
// The kept code is k rounded by the fraction; with no code above k = 31 there
// is nothing to interpolate and the fraction is 0. The control outputs are
// next-cycle values, registered in benstim_ctrl, so every control lines up
// with the state that produces it.
module cal_sar #(
  parameter int SETTLE_CYCLES  = 20,  // 2 comparator and switches + 18 bias (DR11)
  parameter int RESET_CYCLES   = 3,   // DACs settle, mid nodes recover
  parameter int WINDOW_CYCLES  = 2,   // integer bits: node integrates I_src - I_snk
  parameter int FRACTION_BITS  = 3    // window of 2^b cycles for fraction bit b
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     cmp,
  output logic [4:0]               snk_next,
  output logic [4:0]               src_next,
  output logic [4:0]               trm_next,
  output logic                     ctr_next,
  output logic                     cal_next,
  output logic                     rst_next,
  output logic                     cmpclk_next,
  output logic                     cmpen_next,
  output logic [4:0]               trim,
  output logic [FRACTION_BITS-1:0] frac,
  output logic                     done
);

  localparam int INTEGER_BITS = 5;
  localparam int DECISIONS    = INTEGER_BITS + FRACTION_BITS;
  localparam int LONGEST_BIT  = RESET_CYCLES + (1 << FRACTION_BITS) + 1;
  localparam int COUNT_WIDTH  = $clog2(SETTLE_CYCLES > LONGEST_BIT ? SETTLE_CYCLES : LONGEST_BIT);
  localparam int INDEX_WIDTH  = $clog2(DECISIONS);
  localparam logic [4:0] TRIM_MID = 5'b10000;

  // cycles from reset release to cal_done, for the benches (build/rtl/counts.inc)
  function automatic int decision_cycles(int d);
    if (d < INTEGER_BITS) return RESET_CYCLES + WINDOW_CYCLES + 1;
    return RESET_CYCLES + (1 << (d - INTEGER_BITS + 1)) + 1;
  endfunction

  function automatic int search_cycles();
    int n = SETTLE_CYCLES + 1;
    for (int d = 0; d < DECISIONS; d++) n += decision_cycles(d);
    return n;
  endfunction

  localparam int DONE_CYCLES = search_cycles();

  typedef enum logic [1:0] {SETTLE, SEARCH, FINAL, IDLE} phase_t;

  (* fsm_encoding = "none" *) phase_t phase;  // binary: one-hot costs flip-flops
  phase_t                   phase_next;
  logic [COUNT_WIDTH-1:0]   count, count_next;
  logic [INDEX_WIDTH-1:0]   decision, decision_next;  // 0..4 integer bits 4..0, then fraction
  logic [4:0]               trim_next;
  logic [FRACTION_BITS-1:0] frac_next;
  logic                     done_next;
  logic                     search_next;

  // decision being made at the next cycle
  logic                     fraction_next;            // a fraction decision
  logic [COUNT_WIDTH-1:0]   last_count;               // its comparator cycle
  logic [FRACTION_BITS-1:0] trial_bit;                // fraction bit on trial, one-hot
  logic [FRACTION_BITS-1:0] trial;                    // trial fraction, in 2^-F steps
  logic [FRACTION_BITS:0]   window_cycle;             // cycle of the window, 0..2^b - 1
  logic [2*FRACTION_BITS:0] share_now, share_after;   // trial x cycles, in 2^-F steps
  logic                     next_code;                // trim at k + 1 in this cycle

  always_comb begin
    fraction_next = (decision_next >= INDEX_WIDTH'(INTEGER_BITS));
    last_count    = fraction_next
                  ? COUNT_WIDTH'(RESET_CYCLES) + (COUNT_WIDTH'(1) << (decision_next - INDEX_WIDTH'(INTEGER_BITS - 1)))
                  : COUNT_WIDTH'(RESET_CYCLES + WINDOW_CYCLES);
    trial_bit     = fraction_next
                  ? FRACTION_BITS'(1) << (INDEX_WIDTH'(DECISIONS - 1) - decision_next)
                  : '0;
    trial         = frac_next | trial_bit;
  end

  // sigma-delta order: window cycle i runs at k + 1 when
  // floor((i + 1) x / 2^F) > floor(i x / 2^F), x the trial fraction in 2^-F
  // steps; over the 2^b cycles of the window that is x 2^b / 2^F cycles, exact
  // because the bits of x below bit F - b are still clear
  always_comb begin
    window_cycle = (FRACTION_BITS + 1)'(count_next - COUNT_WIDTH'(RESET_CYCLES));
    share_now    = (2*FRACTION_BITS + 1)'(window_cycle) * (2*FRACTION_BITS + 1)'(trial);
    share_after  = share_now + (2*FRACTION_BITS + 1)'(trial);
    next_code    = fraction_next && (trim_next != 5'd31) &&
                   (count_next >= COUNT_WIDTH'(RESET_CYCLES)) && (count_next < last_count) &&
                   ((share_after >> FRACTION_BITS) != (share_now >> FRACTION_BITS));
  end

  // sequence
  always_comb begin
    phase_next    = phase;
    count_next    = count + 1'b1;
    decision_next = decision;
    trim_next     = trim;
    frac_next     = frac;
    done_next     = done;
    case (phase)
      SETTLE:
        if (count == COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
          phase_next    = SEARCH;
          count_next    = '0;
          decision_next = '0;
          trim_next[4]  = 1'b1;
        end
      SEARCH:
        if (count == COUNT_WIDTH'(decision_cycles(int'(decision)) - 1)) begin
          count_next = '0;
          if (decision < INDEX_WIDTH'(INTEGER_BITS)) begin
            if (cmp) trim_next[INTEGER_BITS - 1 - decision] = 1'b0;
          end else begin
            // a fraction bit stays set while the source is not above the sink
            if (!cmp) frac_next[DECISIONS - 1 - decision] = 1'b1;
          end
          if (decision == INDEX_WIDTH'(DECISIONS - 1)) begin
            phase_next = FINAL;
          end else begin
            decision_next = decision + 1'b1;
            if (decision_next < INDEX_WIDTH'(INTEGER_BITS))
              trim_next[INTEGER_BITS - 1 - decision_next] = 1'b1;
          end
        end
      FINAL: begin
        // round: k + 1 from half a step up; no code above 31, no fraction there
        if (trim == 5'd31) frac_next = '0;
        else if (frac[FRACTION_BITS-1]) trim_next = trim + 1'b1;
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
  assign trm_next    = search_next ? trim_next + 5'(next_code) : 5'b00000;
  assign ctr_next    = search_next;
  assign cal_next    = (phase_next == SETTLE) || search_next;
  assign cmpen_next  = (phase_next == SETTLE) || search_next;
  assign rst_next    = !search_next || (count_next < COUNT_WIDTH'(RESET_CYCLES));
  assign cmpclk_next = search_next && (count_next == last_count);

  // state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase    <= SETTLE;
      count    <= '0;
      decision <= '0;
      trim     <= TRIM_MID;
      frac     <= '0;
      done     <= 1'b0;
    end else begin
      phase    <= phase_next;
      count    <= count_next;
      decision <= decision_next;
      trim     <= trim_next;
      frac     <= frac_next;
      done     <= done_next;
    end
  end

endmodule
