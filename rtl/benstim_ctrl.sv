`timescale 1ns/1ps
// benstim control logic, one engine for CHANNELS channels

// One trim search calibrates every channel at once from reset release and
// again on each recal; between searches each channel's sequencer runs its
// pulses, one channel driving at a time as the arbiter grants, so the
// anodic trim's arithmetic is one unit for the channel that drives. Search
// and sequencers hand over next-cycle values that are merged here into one
// output register a channel, so every control comes straight from a
// flip-flop, the asynchronous reset forces the safe state at once, and EL
// is forced low whenever the search owns the controls.
//
// Release needs no synchroniser: at the first edge only the search's count
// and its settle controls leave their reset values, so a flip-flop that
// misses that edge costs one settle cycle at most.
module benstim_ctrl #(
  parameter int CHANNELS = 1
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     fine,
  input  logic                     recal,
  input  logic [CHANNELS-1:0]      cmp,
  input  logic [CHANNELS-1:0]      stim,
  input  logic [CHANNELS-1:0][4:0] amp,
  output logic [CHANNELS-1:0][4:0] snk,
  output logic [CHANNELS-1:0][4:0] src,
  output logic [CHANNELS-1:0][4:0] trm,
  output logic [CHANNELS-1:0]      ctr,
  output logic [CHANNELS-1:0]      el,
  output logic [CHANNELS-1:0]      sh,
  output logic [CHANNELS-1:0]      cal,
  output logic [CHANNELS-1:0]      rst,
  output logic [CHANNELS-1:0]      cmpclk,
  output logic [CHANNELS-1:0]      cmpen,
  output logic                     cal_done,
  output logic                     busy,
  output logic [CHANNELS-1:0][4:0] trim,
  output logic [CHANNELS-1:0][2:0] frac,
  output logic [CHANNELS-1:0]      dropped,
  output logic [CHANNELS-1:0]      refused
);

  localparam int ANODIC_CYCLES = 20;  // the sequencers' and the trim unit's

  logic [CHANNELS-1:0][4:0] search_snk, search_src, search_trm;
  logic [CHANNELS-1:0]      search_ctr;
  logic                     search_cal, search_rst, search_cmpclk, search_cmpen, search_active;
  logic                     searching, recal_start, recal_waiting;
  logic [CHANNELS-1:0]      start, running, driving;
  logic [4:0]               start_amp;
  logic                     start_fine;
  logic [CHANNELS-1:0][4:0] amplitude;
  logic [4:0]               drive_trim, drive_amplitude;
  logic [2:0]               drive_frac;
  logic [4:0]               code_only, code_fine, up_cycles;
  logic [CHANNELS-1:0][12:0] trim_inputs;                   // trim, frac, amplitude

  cal_sar #(.CHANNELS(CHANNELS)) search (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (recal_start),
    .cmp         (cmp),
    .snk_next    (search_snk),
    .src_next    (search_src),
    .trm_next    (search_trm),
    .ctr_next    (search_ctr),
    .cal_next    (search_cal),
    .rst_next    (search_rst),
    .cmpclk_next (search_cmpclk),
    .cmpen_next  (search_cmpen),
    .active_next (search_active),
    .trim        (trim),
    .frac        (frac),
    .done        (cal_done),
    .busy        (searching)
  );

  arbiter #(.CHANNELS(CHANNELS)) requests (
    .clk           (clk),
    .rst_n         (rst_n),
    .stim          (stim),
    .amp           (amp),
    .fine          (fine),
    .recal         (recal),
    .running       (running),
    .driving       (driving),
    .searching     (searching),
    .calibrated    (cal_done),
    .start         (start),
    .start_amp     (start_amp),
    .start_fine    (start_fine),
    .recal_start   (recal_start),
    .recal_waiting (recal_waiting),
    .dropped       (dropped),
    .refused       (refused)
  );

  assign busy = searching || recal_waiting;

  // anodic trim of the channel that drives
  // (spans never overlap, so one unit serves every channel)
  function automatic logic [12:0] of_driver(logic [CHANNELS-1:0][12:0] each,
                                            logic [CHANNELS-1:0] drives);
    logic [12:0] picked = each[0];
    for (int c = 1; c < CHANNELS; c++) if (drives[c]) picked = each[c];
    return picked;
  endfunction

  assign {drive_trim, drive_frac, drive_amplitude} = of_driver(trim_inputs, driving);

  anodic_trim #(.ANODIC_CYCLES(ANODIC_CYCLES)) trim_unit (
    .trim      (drive_trim),
    .frac      (drive_frac),
    .amplitude (drive_amplitude),
    .code_only (code_only),
    .code_fine (code_fine),
    .up_cycles (up_cycles)
  );

  for (genvar c = 0; c < CHANNELS; c++) begin : channel
    logic [4:0] pulse_snk, pulse_src, pulse_trm;
    logic       pulse_ctr, pulse_el, pulse_sh, pulse_cal;

    assign trim_inputs[c] = {trim[c], frac[c], amplitude[c]};

    pulse_seq #(.ANODIC_CYCLES(ANODIC_CYCLES)) sequencer (
      .clk       (clk),
      .rst_n     (rst_n),
      .start     (start[c]),
      .amp       (start_amp),
      .fine      (start_fine),
      .code_only (code_only),
      .code_fine (code_fine),
      .up_cycles (up_cycles),
      .snk_next  (pulse_snk),
      .src_next  (pulse_src),
      .trm_next  (pulse_trm),
      .ctr_next  (pulse_ctr),
      .el_next   (pulse_el),
      .sh_next   (pulse_sh),
      .cal_next  (pulse_cal),
      .running   (running[c]),
      .driving   (driving[c]),
      .amplitude (amplitude[c])
    );

    // output register, safe state in reset
    // (the search drives zeros once done; the sequencers stay idle while it runs)
    logic [4:0] snk_q, src_q, trm_q;
    logic       ctr_q, el_q, sh_q, cal_q, rst_q, cmpclk_q, cmpen_q;

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        snk_q    <= 5'd0;
        src_q    <= 5'd0;
        trm_q    <= 5'd0;
        ctr_q    <= 1'b0;
        el_q     <= 1'b0;
        sh_q     <= 1'b1;
        cal_q    <= 1'b0;
        rst_q    <= 1'b1;
        cmpclk_q <= 1'b0;
        cmpen_q  <= 1'b0;
      end else begin
        snk_q    <= search_snk[c] | pulse_snk;
        src_q    <= search_src[c] | pulse_src;
        trm_q    <= search_trm[c] | pulse_trm;
        ctr_q    <= search_ctr[c] | pulse_ctr;
        el_q     <= pulse_el && !search_active;
        sh_q     <= pulse_sh;
        cal_q    <= search_cal | pulse_cal;
        rst_q    <= search_rst;
        cmpclk_q <= search_cmpclk;
        cmpen_q  <= search_cmpen;
      end
    end

    assign snk[c]    = snk_q;
    assign src[c]    = src_q;
    assign trm[c]    = trm_q;
    assign ctr[c]    = ctr_q;
    assign el[c]     = el_q;
    assign sh[c]     = sh_q;
    assign cal[c]    = cal_q;
    assign rst[c]    = rst_q;
    assign cmpclk[c] = cmpclk_q;
    assign cmpen[c]  = cmpen_q;
  end

endmodule
