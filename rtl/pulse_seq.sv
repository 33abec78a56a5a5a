`timescale 1ns/1ps
// Biphasic pulse sequencer

// On a rising edge of stim, synchronised to clk, while idle and enabled, with a
// nonzero amplitude, it latches amp and runs one charge-balanced pulse: sink on
// into the dump path, cathodic phase, interphase gap, source on into the dump
// path, anodic phase, then the shorting phase. Each phase starts and ends with
// EL and CAL swapping at one edge, so no DAC switches while it drives the
// electrode. The control outputs are next-cycle values, registered in
// benstim_ctrl.
module pulse_seq #(
  parameter int DUMP_CYCLES       = 2,
  parameter int CATHODIC_CYCLES   = 20,
  parameter int INTERPHASE_CYCLES = 5,
  parameter int ANODIC_CYCLES     = 20,
  parameter int SHORT_CYCLES      = 20
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       stim,
  input  logic [4:0] amp,
  input  logic [4:0] trim,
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
    if (phase == IDLE) begin
      if (start) begin
        phase_next     = DUMP_CATHODIC;
        count_next     = '0;
        amplitude_next = amp;
      end
    end else if (count == COUNT_WIDTH'(phase_cycles(phase) - 1)) begin
      phase_next = phase_after(phase);
      count_next = '0;
    end else begin
      count_next = count + 1'b1;
    end
  end

  // anodic trim
  logic [4:0] distance;    // |trim - 16|, 0..16
  logic [5:0] weight;      // amp + 4, 5..35
  logic [9:0] product;     // up to 560
  logic [4:0] steps;       // rounded quotient, 0..16; 35 is odd, so no ties
  logic [4:0] trm_anodic;
  assign distance   = trim[4] ? {1'b0, trim[3:0]} : 5'd16 - trim;
  assign weight     = {1'b0, amplitude} + 6'(AMP_OFFSET);
  assign product    = distance * weight;
  assign steps      = 5'((product + 10'(FULL_WEIGHT / 2)) / 10'(FULL_WEIGHT));
  assign trm_anodic = trim[4] ? 5'd16 + steps : 5'd16 - steps;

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
        trm_next = trm_anodic;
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
      stim_sync <= 2'b11;
      stim_last <= 1'b1;
    end else begin
      phase     <= phase_next;
      count     <= count_next;
      amplitude <= amplitude_next;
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
