`timescale 1ns/1ps
// Biphasic pulse sequencer, one a channel

// On start, while idle, it latches amp and fine and runs one charge-balanced
// pulse: sink on into the dump path, cathodic phase, interphase gap, source
// on into the dump path, anodic phase, then the shorting phase. Each phase
// starts and ends with EL and CAL swapping at one edge, so no DAC switches
// while it drives the electrode. With fine set the anodic phase carries the
// search's fraction in time: the source runs one trim code up for part of
// the phase, so its charge follows the balance point between two codes
// rather than the nearest code; the codes come from anodic_trim, which
// serves whichever channel drives. The control outputs are next-cycle
// values, registered in benstim_ctrl; the arbiter reads running and driving.
module pulse_seq #(
  parameter int DUMP_CYCLES       = 2,
  parameter int CATHODIC_CYCLES   = 20,
  parameter int INTERPHASE_CYCLES = 5,
  parameter int ANODIC_CYCLES     = 20,
  parameter int SHORT_CYCLES      = 20
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [4:0] amp,
  input  logic       fine,
  input  logic [4:0] code_only,
  input  logic [4:0] code_fine,
  input  logic [4:0] up_cycles,
  output logic [4:0] snk_next,
  output logic [4:0] src_next,
  output logic [4:0] trm_next,
  output logic       ctr_next,
  output logic       el_next,
  output logic       sh_next,
  output logic       cal_next,
  output logic       running,
  output logic       driving,
  output logic [4:0] amplitude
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

  // the span: the first dump cycle to the first shorting cycle, in which no
  // other channel may drive or switch a DAC (DR18)
  localparam int SPAN_CYCLES = PULSE_CYCLES - SHORT_CYCLES + 1;

  typedef enum logic [2:0] {
    IDLE, DUMP_CATHODIC, CATHODIC, INTERPHASE, DUMP_ANODIC, ANODIC, SHORT
  } phase_t;

  (* fsm_encoding = "none" *) phase_t phase;  // binary: one-hot costs flip-flops
  phase_t                 phase_next;
  logic [COUNT_WIDTH-1:0] count, count_next;
  logic [4:0]             amplitude_next;
  logic                   fine_mode, fine_mode_next;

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

  // status for the arbiter: a channel may start from idle alone, and while
  // one drives no other may start, the shorting phase excepted
  assign running = (phase != IDLE);
  assign driving = (phase != IDLE) && (phase != SHORT);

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

  // trim while the source is on: the dump and the first up_cycles of the
  // anodic phase one code up, so the trim switches once inside the phase
  logic [4:0] trm_dump, trm_anodic;
  assign trm_dump   = !fine_mode_next ? code_only : code_fine + 5'(up_cycles != '0);
  assign trm_anodic = !fine_mode_next ? code_only : code_fine + 5'(5'(count_next) < up_cycles);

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
    end else begin
      phase     <= phase_next;
      count     <= count_next;
      amplitude <= amplitude_next;
      fine_mode <= fine_mode_next;
    end
  end

endmodule
