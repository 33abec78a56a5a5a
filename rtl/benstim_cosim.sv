`timescale 1ns/1ps
// benstim_ctrl for ngspice d_cosim: one input port, a status port and a port a channel

// d_cosim's Icarus shim carries 32 bits a port and reads garbage above
// bit 31, so every port stays within 32 bits: the inputs fit up to four
// channels, and each channel's outputs are a port of their own. A port of
// a channel that the logic does not have is one bit, tied low.
module benstim_cosim #(
  parameter int CHANNELS = 1,
  localparam int IN_BITS = 4 + 7 * CHANNELS,
  localparam int WIDTH_1 = CHANNELS > 1 ? 32 : 1,
  localparam int WIDTH_2 = CHANNELS > 2 ? 32 : 1,
  localparam int WIDTH_3 = CHANNELS > 3 ? 32 : 1
) (
  input  logic [IN_BITS-1:0] din,     // {clk, rst_n, fine, recal, cmp, stim, amp}
  output logic [1:0]         status,  // {cal_done, busy}
  output logic [31:0]        ch0,     // {snk, src, trm, ctr, el, sh, cal, rst, cmpclk, cmpen,
  output logic [WIDTH_1-1:0] ch1,     //  trim, frac, dropped, refused}
  output logic [WIDTH_2-1:0] ch2,
  output logic [WIDTH_3-1:0] ch3
);

  if (CHANNELS < 1 || CHANNELS > 4) begin : too_many
    $error("benstim_cosim: %0d channels; the ports carry 1 to 4", CHANNELS);
  end

  // An input crossing the adc_bridge threshold band reads unknown for a moment,
  // and 0 -> x -> 1 on clk is two rising edges: each input is taken as 1 only
  // when it is a known 1, so an edge through the band is one edge and an
  // unknown rst_n holds reset.
  logic [IN_BITS-1:0] known_high;
  for (genvar i = 0; i < IN_BITS; i++) begin : resolve
    assign known_high[i] = (din[i] === 1'b1);
  end

  // inputs, channel C-1 first in each field
  logic                     clk, rst_n, fine, recal;
  logic [CHANNELS-1:0]      cmp, stim;
  logic [CHANNELS-1:0][4:0] amp;
  assign {clk, rst_n, fine, recal, cmp, stim, amp} = known_high;

  logic [CHANNELS-1:0][4:0] snk, src, trm, trim;
  logic [CHANNELS-1:0][2:0] frac;
  logic [CHANNELS-1:0]      ctr, el, sh, cal, rst, cmpclk, cmpen, dropped, refused;
  logic                     cal_done, busy;

  benstim_ctrl #(.CHANNELS(CHANNELS)) ctrl (
    .clk, .rst_n, .fine, .recal, .cmp, .stim, .amp, .snk, .src, .trm, .ctr, .el, .sh, .cal,
    .rst, .cmpclk, .cmpen, .cal_done, .busy, .trim, .frac, .dropped, .refused
  );

  // each channel's port
  logic [3:0][31:0] port;
  for (genvar c = 0; c < 4; c++) begin : pack
    if (c < CHANNELS) begin : used
      assign port[c] = {snk[c], src[c], trm[c], ctr[c], el[c], sh[c], cal[c], rst[c], cmpclk[c],
                        cmpen[c], trim[c], frac[c], dropped[c], refused[c]};
    end else begin : absent
      assign port[c] = '0;
    end
  end

  assign status = {cal_done, busy};
  assign ch0    = port[0];
  assign ch1    = port[1][WIDTH_1-1:0];
  assign ch2    = port[2][WIDTH_2-1:0];
  assign ch3    = port[3][WIDTH_3-1:0];

endmodule
