`timescale 1ns/1ps
// Biphasic pulse sequencer

// On a rising edge of stim, synchronised to clk, while idle and enabled, with a
// nonzero amplitude, it latches amp and runs one charge-balanced pulse: sink on
// into the dump path, cathodic phase, interphase gap, source on into the dump
// path, anodic phase, then the shorting phase. Each phase starts and ends with
// EL and CAL swapping at one edge, so no DAC switches while it drives the
// electrode. With fine set at the pulse's start the anodic phase carries the
// search's fraction in time: the source runs one trim code up for part of the
// phase, so its charge follows the balance point between two codes rather
// than the nearest code. The control outputs are next-cycle values,
// registered in benstim_ctrl.
module pulse_seq #(
  parameter int DUMP_CYCLES       = 2,
  parameter int CATHODIC_CYCLES   = 20,
  parameter int INTERPHASE_CYCLES = 5,
  parameter int ANODIC_CYCLES     = 20,
  parameter int SHORT_CYCLES      = 20,
  parameter int FRACTION_BITS     = 3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       stim,
  input  logic [4:0] amp,
  input  logic       fine,
  input  logic [4:0] trim,
  input  logic [FRACTION_BITS-1:0] frac,
  output logic [4:0] snk_next,
  output logic [4:0] src_next,
  output logic [4:0] trm_next,
  output logic       ctr_next,
  output logic       el_next,
  output logic       sh_next,
  output logic       cal_next
);

  function automatic int longest(int a, int b, int c, int d, int e);
    int m = a;
    if (b > m) m = b;
    if (c > m) m = c;
    if (d > m) m = d;
    if (e > m) m = e;
    return m;
  endfunction

  localparam int COUNT_WIDTH = $clog2(longest(DUMP_CYCLES, CATHODIC_CYCLES, INTERPHASE_CYCLES,
                                              ANODIC_CYCLES, SHORT_CYCLES));

  // cycles from the first cycle of the dump to the last of the shorting
  // phase, for the benches (build/rtl/counts.inc)
  localparam int PULSE_CYCLES = 2 * DUMP_CYCLES + CATHODIC_CYCLES + INTERPHASE_CYCLES +
                                ANODIC_CYCLES + SHORT_CYCLES;

  // anodic trim scaling, TRM = 16 + round((trim - 16) (amp + 4) / 35)
  localparam int AMP_OFFSET  = 4;
  localparam int FULL_WEIGHT = 31 + AMP_OFFSET;

  typedef enum logic [2:0] {
    IDLE, DUMP_CATHODIC, CATHODIC, INTERPHASE, DUMP_ANODIC, ANODIC, SHORT
  } phase_t;

  (* fsm_encoding = "none" *) phase_t phase;  // binary: one-hot costs flip-flops
  phase_t                 phase_next;
  logic [COUNT_WIDTH-1:0] count, count_next;
  logic [4:0]             amplitude, amplitude_next;
  logic                   fine_mode, fine_mode_next;
  logic [1:0]             stim_sync;
  logic                   stim_last;
  logic                   armed;
  logic                   start;

  function automatic int unsigned phase_cycles(phase_t p);
    case (p)
      DUMP_CATHODIC, DUMP_ANODIC: return DUMP_CYCLES;
      CATHODIC:                   return CATHODIC_CYCLES;
      INTERPHASE:                 return INTERPHASE_CYCLES;
      ANODIC:                     return ANODIC_CYCLES;
      SHORT:                      return SHORT_CYCLES;
      default:                    return 1;
    endcase
  endfunction

  function automatic phase_t phase_after(phase_t p);
    case (p)
      DUMP_CATHODIC: return CATHODIC;
      CATHODIC:      return INTERPHASE;
      INTERPHASE:    return DUMP_ANODIC;
      DUMP_ANODIC:   return ANODIC;
      ANODIC:        return SHORT;
      default:       return IDLE;
    endcase
  endfunction

  // start
  // Only an edge seen low while armed counts: the detector reads high while
  // disarmed, so a stim that rose before cal_done or during a pulse, and was
  // still in the synchroniser, starts nothing. amp is static across the edge.
  assign armed = enable && (phase == IDLE);
  assign start = armed && stim_sync[1] && !stim_last && (amp != 5'd0);

  // sequence
  always_comb begin
    phase_next     = phase;
    count_next     = count;
    amplitude_next = amplitude;
    fine_mode_next = fine_mode;
    if (phase == IDLE) begin
      if (start) begin
        phase_next     = DUMP_CATHODIC;
        count_next     = '0;
        amplitude_next = amp;
        fine_mode_next = fine;
      end
    end else if (count == COUNT_WIDTH'(phase_cycles(phase) - 1)) begin
      phase_next = phase_after(phase);
      count_next = '0;
    end else begin
      count_next = count + 1'b1;
    end
  end

  // anodic trim, code only (fine clear): TRM = 16 + round((trim - 16) (amp + 4) / 35)
  logic [4:0] distance;    // |trim - 16|, 0..16
  logic [5:0] weight;      // amp + 4, 5..35
  logic [9:0] product;     // up to 560
  logic [4:0] steps;       // rounded quotient, 0..16; 35 is odd, so no ties
  logic [4:0] trm_code;
  assign distance = trim[4] ? {1'b0, trim[3:0]} : 5'd16 - trim;
  assign weight   = {1'b0, amplitude} + 6'(AMP_OFFSET);
  assign product  = distance * weight;
  assign steps    = 5'((product + 10'(FULL_WEIGHT / 2)) / 10'(FULL_WEIGHT));
  assign trm_code = trim[4] ? 5'd16 + steps : 5'd16 - steps;

  // anodic trim in time (fine set): the search's k and fraction f, centred by
  // half its LSB as f + 2^-(F+1), scaled like the code,
  //   t = 16 + (k + f + 2^-(F+1) - 16) (amp + 4) / 35,
  // and in ANODIC_CYCLES-ths of a step u = round(ANODIC_CYCLES t) (halves up),
  // the phase runs u mod ANODIC_CYCLES cycles at code floor(u / ANODIC_CYCLES)
  // + 1, then the rest at that code. k = 31 has no code above it to
  // interpolate to, so it takes no fraction, and code 31 takes no cycles
  // above it.
  localparam int HALF_LSBS   = 1 << (FRACTION_BITS + 1);       // 2^-(F+1) steps a step
  localparam int DENOMINATOR = HALF_LSBS * FULL_WEIGHT;         // (t - 16) x DENOMINATOR is an integer
  localparam int CENTRE      = 16 * DENOMINATOR;                // 16 steps, in the same units
  localparam int CYCLE       = DENOMINATOR / ANODIC_CYCLES;      // one anodic cycle at the next code
  localparam int OFFSET_WIDTH  = $clog2(16 * HALF_LSBS) + 2;    // signed (k + f - 16) in half LSBs
  localparam int PRODUCT_WIDTH = $clog2(2 * CENTRE) + 1;        // that x (amp + 4), and with CENTRE added
  localparam int SCALED_WIDTH  = $clog2(32 * DENOMINATOR);

  // a cycle must be a whole, even number of units, so u rounds exactly
  if (DENOMINATOR % (2 * ANODIC_CYCLES) != 0) begin : uneven_cycle
    $error("pulse_seq: ANODIC_CYCLES = %0d does not divide %0d in halves", ANODIC_CYCLES,
           DENOMINATOR);
  end

  logic [4:0]                        code_below;   // k
  logic                              interpolate;
  logic signed [OFFSET_WIDTH-1:0]    offset;       // (k + f + 2^-(F+1) - 16) 2^(F+1)
  logic signed [PRODUCT_WIDTH-1:0]   product_fine; // (t - 16) DENOMINATOR
  logic        [PRODUCT_WIDTH-1:0]   centred;      // t DENOMINATOR, never negative
  logic        [SCALED_WIDTH-1:0]    scaled;       // t DENOMINATOR + CYCLE / 2: rounds u
  logic        [SCALED_WIDTH-1:0]    rest;
  logic        [4:0]                 code_whole;   // floor(u / ANODIC_CYCLES)
  logic        [4:0]                 cycles_up;    // u mod ANODIC_CYCLES
  logic        [4:0]                 code_fine;    // trim code for the rest of the phase
  logic        [COUNT_WIDTH-1:0]     up_cycles;    // cycles at code_fine + 1
  assign code_below   = trim - 5'(frac[FRACTION_BITS-1]);
  assign interpolate  = (code_below != 5'd31);
  assign offset       = $signed(OFFSET_WIDTH'(code_below) * OFFSET_WIDTH'(HALF_LSBS))
                      - $signed(OFFSET_WIDTH'(16 * HALF_LSBS))
                      + $signed(interpolate ? OFFSET_WIDTH'({frac, 1'b1}) : OFFSET_WIDTH'(0));
  assign product_fine = offset * $signed({1'b0, weight});
  assign centred      = PRODUCT_WIDTH'(CENTRE) + PRODUCT_WIDTH'(product_fine);
  assign scaled       = SCALED_WIDTH'(centred) + SCALED_WIDTH'(CYCLE / 2);

  // u = floor(scaled / CYCLE) split into code and cycles by restoring
  // division: t is below 32, so both quotients fit in 5 bits, and five
  // compare-and-subtract stages each stand in for a full-width divider
  always_comb begin
    rest = scaled;
    for (int position = 4; position >= 0; position--) begin
      code_whole[position] = (rest >= (SCALED_WIDTH'(DENOMINATOR) << position));
      if (code_whole[position]) rest = rest - (SCALED_WIDTH'(DENOMINATOR) << position);
    end
    for (int position = 4; position >= 0; position--) begin
      cycles_up[position] = (rest >= (SCALED_WIDTH'(CYCLE) << position));
      if (cycles_up[position]) rest = rest - (SCALED_WIDTH'(CYCLE) << position);
    end
    if (code_whole == 5'd31) begin
      code_fine = 5'd31;
      up_cycles = '0;
    end else begin
      code_fine = code_whole;
      up_cycles = COUNT_WIDTH'(cycles_up);
    end
  end

  // trim while the source is on: the dump and the first up_cycles of the
  // anodic phase one code up, so the trim switches once inside the phase
  logic [4:0] trm_dump, trm_anodic;
  assign trm_dump   = !fine_mode_next ? trm_code : code_fine + 5'(up_cycles != '0);
  assign trm_anodic = !fine_mode_next ? trm_code : code_fine + 5'(count_next < up_cycles);

  // controls for the next cycle
  always_comb begin
    snk_next = 5'd0;
    src_next = 5'd0;
    trm_next = 5'd0;
    ctr_next = 1'b0;
    el_next  = 1'b0;
    sh_next  = 1'b0;
    cal_next = 1'b0;
    case (phase_next)
      IDLE:
        sh_next = 1'b1;
      DUMP_CATHODIC: begin
        snk_next = amplitude_next;
        cal_next = 1'b1;
      end
      CATHODIC: begin
        snk_next = amplitude_next;
        el_next  = 1'b1;
      end
      INTERPHASE:
        cal_next = 1'b1;
      DUMP_ANODIC: begin
        src_next = amplitude_next;
        trm_next = trm_dump;
        ctr_next = 1'b1;
        cal_next = 1'b1;
      end
      ANODIC: begin
        src_next = amplitude_next;
        trm_next = trm_anodic;
        ctr_next = 1'b1;
        el_next  = 1'b1;
      end
      SHORT: begin
        sh_next  = 1'b1;
        cal_next = (count_next == '0);  // holds OUT while the source turns off
      end
      default: ;
    endcase
  end

  // state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      count     <= '0;
      amplitude <= 5'd0;
      fine_mode <= 1'b0;
      stim_sync <= 2'b11;
      stim_last <= 1'b1;
    end else begin
      phase     <= phase_next;
      count     <= count_next;
      amplitude <= amplitude_next;
      fine_mode <= fine_mode_next;
      if (armed) begin
        stim_sync <= {stim_sync[0], stim};
        stim_last <= stim_sync[1];
      end else begin
        stim_sync <= 2'b11;
        stim_last <= 1'b1;
      end
    end
  end

endmodule
