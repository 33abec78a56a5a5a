`timescale 1ns/1ps
// benstim control logic

// The trim search owns the analog controls from reset release until cal_done;
// after it the pulse sequencer runs one pulse per stim edge. Both hand over
// next-cycle values that are merged here into one output register, so every
// control comes straight from a flip-flop and the asynchronous reset forces the
// safe state at once. Release needs no synchroniser: at the first edge only the
// search's count and its settle controls leave their reset values, so a
// flip-flop that misses that edge costs one settle cycle at most. fine picks
// the anodic trim of each pulse: the search's fraction in time (1) or the
// rounded code alone (0). frac is the fraction in eighths of a step above the
// code k that the integer search kept; trim is k, or k + 1 from frac = 4 up.
module benstim_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       stim,
  input  logic [4:0] amp,
  input  logic       fine,
  output logic [4:0] snk,
  output logic [4:0] src,
  output logic [4:0] trm,
  output logic       ctr,
  output logic       el,
  output logic       sh,
  output logic       cal,
  output logic       rst,
  output logic       cmpclk,
  output logic       cmpen,
  output logic       cal_done,
  output logic [4:0] trim,
  output logic [2:0] frac
);

  logic [4:0] search_snk, search_src, search_trm;
  logic       search_ctr, search_cal, search_rst, search_cmpclk, search_cmpen;
  logic [4:0] pulse_snk, pulse_src, pulse_trm;
  logic       pulse_ctr, pulse_el, pulse_sh, pulse_cal;

  cal_sar search (
    .clk         (clk),
    .rst_n       (rst_n),
    .cmp         (cmp),
    .snk_next    (search_snk),
    .src_next    (search_src),
    .trm_next    (search_trm),
    .ctr_next    (search_ctr),
    .cal_next    (search_cal),
    .rst_next    (search_rst),
    .cmpclk_next (search_cmpclk),
    .cmpen_next  (search_cmpen),
    .trim        (trim),
    .frac        (frac),
    .done        (cal_done)
  );

  pulse_seq sequencer (
    .clk      (clk),
    .rst_n    (rst_n),
    .enable   (cal_done),
    .stim     (stim),
    .amp      (amp),
    .fine     (fine),
    .trim     (trim),
    .frac     (frac),
    .snk_next (pulse_snk),
    .src_next (pulse_src),
    .trm_next (pulse_trm),
    .ctr_next (pulse_ctr),
    .el_next  (pulse_el),
    .sh_next  (pulse_sh),
    .cal_next (pulse_cal)
  );

  // output register, safe state in reset
  // (the search drives zeros once done; the sequencer stays idle until then)
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      snk    <= 5'd0;
      src    <= 5'd0;
      trm    <= 5'd0;
      ctr    <= 1'b0;
      el     <= 1'b0;
      sh     <= 1'b1;
      cal    <= 1'b0;
      rst    <= 1'b1;
      cmpclk <= 1'b0;
      cmpen  <= 1'b0;
    end else begin
      snk    <= search_snk | pulse_snk;
      src    <= search_src | pulse_src;
      trm    <= search_trm | pulse_trm;
      ctr    <= search_ctr | pulse_ctr;
      el     <= pulse_el;
      sh     <= pulse_sh;
      cal    <= search_cal | pulse_cal;
      rst    <= search_rst;
      cmpclk <= search_cmpclk;
      cmpen  <= search_cmpen;
    end
  end

endmodule
