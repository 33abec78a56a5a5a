`timescale 1ns/1ps
// Trim search, one engine for every channel

// Successive approximation of each channel's source trim against its sink,
// all channels in lockstep: one sequence of resets, windows and comparator
// cycles, with a comparator input, a working trim, a fraction and a trial
// pattern per channel. The integer part finds k, the largest code with the
// source not above the sink; the fraction part finds where the balance lies
// between k and k + 1 to an eighth of a step, decision b running a window of
// 2^b cycles with the trim at k + 1 for the trial share of them in
// first-order sigma-delta order. At the end each channel's kept code and
// fraction are written from its working copy, k rounded by the fraction.
// The first search runs from reset release; a later one (recal) starts on
// start, from a working copy loaded afresh. The channels' DACs turn on one
// at a time in the settle wait, because several turning on at one edge
// would pull the shared cascode rails off (DR23). The control outputs are
// next-cycle values, registered in benstim_ctrl.
module cal_sar #(
  parameter int CHANNELS            = 1,
  parameter int SETTLE_CYCLES       = 20,  // 2 comparator and switches + 18 bias (DR11)
  parameter int RECAL_SETTLE_CYCLES = 11,  // the bias is up: the DACs' turn-on alone
  parameter int RESET_CYCLES        = 3,   // DACs settle, mid nodes recover
  parameter int WINDOW_CYCLES       = 2,   // integer bits: node integrates I_src - I_snk
  parameter int FRACTION_BITS       = 3,   // window of 2^b cycles for fraction bit b
  parameter int TURN_ON_SPACING     = 2,   // cycles between two channels' turn-on
  parameter int TURN_ON_LEAD        = 8    // last turn-on to the first window
) (
  input  logic                                   clk,
  input  logic                                   rst_n,
  input  logic                                   start,
  input  logic [CHANNELS-1:0]                    cmp,
  output logic [CHANNELS-1:0][4:0]               snk_next,
  output logic [CHANNELS-1:0][4:0]               src_next,
  output logic [CHANNELS-1:0][4:0]               trm_next,
  output logic [CHANNELS-1:0]                    ctr_next,
  output logic                                   cal_next,
  output logic                                   rst_next,
  output logic                                   cmpclk_next,
  output logic                                   cmpen_next,
  output logic                                   active_next,
  output logic [CHANNELS-1:0][4:0]               trim,
  output logic [CHANNELS-1:0][FRACTION_BITS-1:0] frac,
  output logic                                   done,
  output logic                                   busy
);

  localparam int INTEGER_BITS = 5;
  localparam int DECISIONS    = INTEGER_BITS + FRACTION_BITS;
  localparam int LONGEST_BIT  = RESET_CYCLES + (1 << FRACTION_BITS) + 1;
  localparam int LONGEST      = SETTLE_CYCLES > LONGEST_BIT ? SETTLE_CYCLES : LONGEST_BIT;
  localparam int COUNT_WIDTH  = $clog2(LONGEST);
  localparam int INDEX_WIDTH  = $clog2(DECISIONS);
  localparam logic [4:0] TRIM_MID = 5'b10000;

  // cycles of each decision, and of a whole search
  function automatic int decision_cycles(int d);
    if (d < INTEGER_BITS) return RESET_CYCLES + WINDOW_CYCLES + 1;
    return RESET_CYCLES + (1 << (d - INTEGER_BITS + 1)) + 1;
  endfunction

  function automatic int search_cycles(int settle);
    int n = settle + 1;
    for (int d = 0; d < DECISIONS; d++) n += decision_cycles(d);
    return n;
  endfunction

  // reset release to cal_done, and a recal's start strobe to its end
  // (build/rtl/counts.inc)
  localparam int DONE_CYCLES  = search_cycles(SETTLE_CYCLES);
  localparam int RECAL_CYCLES = search_cycles(RECAL_SETTLE_CYCLES);

  // settle cycle at which channel c's DACs turn on: the last channel
  // TURN_ON_LEAD cycles before the first window, the others TURN_ON_SPACING
  // apart before it
  function automatic int turn_on(int settle, int c);
    return settle + RESET_CYCLES - TURN_ON_LEAD - TURN_ON_SPACING * (CHANNELS - 1 - c);
  endfunction

  if (turn_on(RECAL_SETTLE_CYCLES, 0) < 0 || RECAL_SETTLE_CYCLES > SETTLE_CYCLES ||
      TURN_ON_LEAD <= RESET_CYCLES) begin : short_settle
    $error("cal_sar: %0d channels cannot turn on %0d cycles apart within a %0d-cycle settle wait",
           CHANNELS, TURN_ON_SPACING, RECAL_SETTLE_CYCLES);
  end

  typedef enum logic [1:0] {SETTLE, SEARCH, FINAL, IDLE} phase_t;

  (* fsm_encoding = "none" *) phase_t phase;  // binary: one-hot costs flip-flops
  phase_t                 phase_next;
  logic [COUNT_WIDTH-1:0] count, count_next;
  logic [INDEX_WIDTH-1:0] decision, decision_next;  // 0..4 integer bits 4..0, then fraction
  logic [COUNT_WIDTH-1:0] settle_last;              // last cycle of this settle wait
  logic                   done_next;
  logic                   deciding;                 // this cycle ends a decision
  logic                   loading;                  // a recal loads the working copies

  // sequence
  always_comb begin
    phase_next    = phase;
    count_next    = count + 1'b1;
    decision_next = decision;
    done_next     = done;
    deciding      = 1'b0;
    loading       = 1'b0;
    settle_last   = done ? COUNT_WIDTH'(RECAL_SETTLE_CYCLES - 1) : COUNT_WIDTH'(SETTLE_CYCLES - 1);
    case (phase)
      SETTLE:
        if (count == settle_last) begin
          phase_next    = SEARCH;
          count_next    = '0;
          decision_next = '0;
        end
      SEARCH:
        if (count == COUNT_WIDTH'(decision_cycles(int'(decision)) - 1)) begin
          deciding   = 1'b1;
          count_next = '0;
          if (decision == INDEX_WIDTH'(DECISIONS - 1)) phase_next = FINAL;
          else decision_next = decision + 1'b1;
        end
      FINAL: begin
        phase_next = IDLE;
        count_next = count;
        done_next  = 1'b1;
      end
      IDLE:
        if (start) begin
          phase_next = SETTLE;
          count_next = '0;
          loading    = 1'b1;
        end else begin
          count_next = count;
        end
    endcase
  end

  // decision being made at the next cycle
  logic                     fraction_next;            // a fraction decision
  logic [COUNT_WIDTH-1:0]   last_count;               // its comparator cycle
  logic [FRACTION_BITS-1:0] trial_bit;                // fraction bit on trial, one-hot
  logic [FRACTION_BITS:0]   window_cycle;             // cycle of the window, 0..2^b - 1
  logic                     in_window;
  logic [COUNT_WIDTH-1:0]   turn_on_count;            // this settle wait's first turn-on

  always_comb begin
    fraction_next = (decision_next >= INDEX_WIDTH'(INTEGER_BITS));
    last_count    = fraction_next
                  ? COUNT_WIDTH'(RESET_CYCLES) + (COUNT_WIDTH'(1) << (decision_next - INDEX_WIDTH'(INTEGER_BITS - 1)))
                  : COUNT_WIDTH'(RESET_CYCLES + WINDOW_CYCLES);
    trial_bit     = fraction_next
                  ? FRACTION_BITS'(1) << (INDEX_WIDTH'(DECISIONS - 1) - decision_next)
                  : '0;
    window_cycle  = (FRACTION_BITS + 1)'(count_next - COUNT_WIDTH'(RESET_CYCLES));
    in_window     = (count_next >= COUNT_WIDTH'(RESET_CYCLES)) && (count_next < last_count);
  end

  // controls shared by every channel, for the next cycle
  assign active_next = (phase_next == SETTLE) || (phase_next == SEARCH);
  assign cal_next    = active_next;
  assign cmpen_next  = active_next;
  assign rst_next    = (phase_next != SEARCH) || (count_next < COUNT_WIDTH'(RESET_CYCLES));
  assign cmpclk_next = (phase_next == SEARCH) && (count_next == last_count);

  assign busy = (phase != IDLE);

  // each channel's working copy, kept code and trim
  for (genvar c = 0; c < CHANNELS; c++) begin : lane
    localparam int START_ON = turn_on(SETTLE_CYCLES, c);
    localparam int RECAL_ON = turn_on(RECAL_SETTLE_CYCLES, c);

    logic [4:0]               work, work_next;        // working trim code
    logic [FRACTION_BITS-1:0] part, part_next;        // working fraction
    logic [4:0]               kept, kept_next;
    logic [FRACTION_BITS-1:0] kept_part, kept_part_next;
    logic [FRACTION_BITS-1:0] trial;                  // trial fraction, in 2^-F steps
    logic [2*FRACTION_BITS:0] share_now, share_after; // trial x cycles, in 2^-F steps
    logic                     next_code;              // trim at k + 1 in this cycle
    logic                     dac_next;
    logic                     stronger;               // the source is above the sink

    assign stronger = cmp[c];

    always_comb begin
      work_next      = work;
      part_next      = part;
      kept_next      = kept;
      kept_part_next = kept_part;
      if (loading) begin
        work_next = TRIM_MID;
        part_next = '0;
      end
      if (deciding) begin
        if (decision < INDEX_WIDTH'(INTEGER_BITS)) begin
          if (stronger) work_next[INTEGER_BITS - 1 - decision] = 1'b0;
        end else begin
          // a fraction bit stays set while the source is not above the sink
          if (!stronger) part_next[DECISIONS - 1 - decision] = 1'b1;
        end
        if (phase_next == SEARCH && decision_next < INDEX_WIDTH'(INTEGER_BITS))
          work_next[INTEGER_BITS - 1 - decision_next] = 1'b1;
      end
      // round: k + 1 from half a step up; no code above 31, no fraction there
      if (phase == FINAL) begin
        if (work == 5'd31) begin
          kept_next      = 5'd31;
          kept_part_next = '0;
        end else begin
          kept_next      = work + 5'(part >= FRACTION_BITS'(1 << (FRACTION_BITS - 1)));
          kept_part_next = part;
        end
      end
    end

    // sigma-delta order: window cycle i at k + 1 when
    // floor((i + 1) x / 2^F) > floor(i x / 2^F); over the 2^b cycles of the
    // window that is x 2^b / 2^F cycles, exact because the bits of x below
    // bit F - b are still clear
    always_comb begin
      trial       = part_next | trial_bit;
      share_now   = (2*FRACTION_BITS + 1)'(window_cycle) * (2*FRACTION_BITS + 1)'(trial);
      share_after = share_now + (2*FRACTION_BITS + 1)'(trial);
      next_code   = (phase_next == SEARCH) && fraction_next && in_window && (work_next != 5'd31) &&
                    ((share_after >> FRACTION_BITS) != (share_now >> FRACTION_BITS));
      dac_next    = (phase_next == SEARCH) ||
                    (phase_next == SETTLE &&
                     count_next >= COUNT_WIDTH'(done ? RECAL_ON : START_ON));
    end

    assign snk_next[c] = {5{dac_next}};
    assign src_next[c] = {5{dac_next}};
    assign trm_next[c] = dac_next ? work_next + 5'(next_code) : 5'b00000;
    assign ctr_next[c] = dac_next;
    assign trim[c]     = kept;
    assign frac[c]     = kept_part;

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        work      <= TRIM_MID;
        part      <= '0;
        kept      <= TRIM_MID;
        kept_part <= '0;
      end else begin
        work      <= work_next;
        part      <= part_next;
        kept      <= kept_next;
        kept_part <= kept_part_next;
      end
    end
  end

  // state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase    <= SETTLE;
      count    <= '0;
      decision <= '0;
      done     <= 1'b0;
    end else begin
      phase    <= phase_next;
      count    <= count_next;
      decision <= decision_next;
      done     <= done_next;
    end
  end

endmodule
