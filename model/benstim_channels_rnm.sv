`timescale 1ns/1ps
// benstim with CHANNELS channels: the logic and one real-number model a channel
//
//   logic       benstim_ctrl #(CHANNELS), one search and arbiter for all channels
//   channel c   benstim_rnm driven by channel c's 22 controls (SNK, SRC, TRM,
//               CTR, EL, SH, CAL, RST, CMPCLK, CMPEN)
//   comparator  cmp[c] = CMPO of channel c's model
//   electrode   i_elec[c] = EL_c I_out,c(v_elec[c]) - SH_c (v_elec[c] - VMID) / R_sh,c
//   parameters  channel c from +benstim_params<c>=FILE, or its load() task
//
// Each channel's model carries its own parameters, so the channels can
// balance at different points, as the transistors of four channels do.
module benstim_channels_rnm #(
  parameter int CHANNELS       = 4,
  parameter     PARAMS_PLUSARG = "benstim_params"  // channel c reads +<this><c>=FILE
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     fine,
  input  logic                     recal,
  input  logic [CHANNELS-1:0]      stim,
  input  logic [CHANNELS-1:0][4:0] amp,
  input  real                      v_elec [CHANNELS],  // V, each channel's electrode
  output real                      i_elec [CHANNELS],  // A, out of each channel
  output logic                     cal_done,
  output logic                     busy,
  output logic [CHANNELS-1:0][4:0] trim,
  output logic [CHANNELS-1:0][2:0] frac,
  output logic [CHANNELS-1:0]      dropped,
  output logic [CHANNELS-1:0]      refused
);

  // the channel index is one character of the plusarg
  if (CHANNELS < 1 || CHANNELS > 10) begin : too_many
    $error("benstim_channels_rnm: %0d channels; 1 to 10 can name their parameter files",
           CHANNELS);
  end

  // analog controls, channel index first
  logic [CHANNELS-1:0][4:0] snk, src, trm;
  logic [CHANNELS-1:0]      ctr, el, sh, cal, rst, cmpclk, cmpen, cmp;

  benstim_ctrl #(.CHANNELS(CHANNELS)) control (
    .clk, .rst_n, .fine, .recal, .cmp, .stim, .amp, .snk, .src, .trm, .ctr, .el, .sh, .cal,
    .rst, .cmpclk, .cmpen, .cal_done, .busy, .trim, .frac, .dropped, .refused
  );

  for (genvar c = 0; c < CHANNELS; c++) begin : channel
    benstim_rnm #(.PARAMS_PLUSARG({PARAMS_PLUSARG, 8'(48 + c)})) analog (
      .snk    (snk[c]),
      .src    (src[c]),
      .trm    (trm[c]),
      .ctr    (ctr[c]),
      .el     (el[c]),
      .sh     (sh[c]),
      .cal    (cal[c]),
      .rst    (rst[c]),
      .cmpclk (cmpclk[c]),
      .cmpen  (cmpen[c]),
      .cmpo   (cmp[c]),
      .v_elec (v_elec[c]),
      .i_elec (i_elec[c])
    );
  end

endmodule
