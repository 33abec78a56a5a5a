`timescale 1ns/1ps
// benstim_ctrl for ngspice d_cosim, one channel: one input vector, one output vector

module benstim_cosim (
  input  logic [9:0]  din,   // {clk, rst_n, cmp, stim, fine, amp[4:0]}
  output logic [30:0] dout   // {snk, src, trm, ctr, el, sh, cal, rst, cmpclk, cmpen, cal_done, trim, frac}
);

  // An input crossing the adc_bridge threshold band reads unknown for a moment,
  // and 0 -> x -> 1 on clk is two rising edges: each input is taken as 1 only
  // when it is a known 1, so an edge through the band is one edge and an
  // unknown rst_n holds reset.
  logic [9:0] known_high;
  for (genvar i = 0; i < 10; i++) begin : resolve
    assign known_high[i] = (din[i] === 1'b1);
  end

  // no recal: the single channel's benches calibrate at start-up alone
  benstim_ctrl #(.CHANNELS(1)) ctrl (
    .clk      (known_high[9]),
    .rst_n    (known_high[8]),
    .cmp      (known_high[7]),
    .stim     (known_high[6]),
    .fine     (known_high[5]),
    .amp      (known_high[4:0]),
    .recal    (1'b0),
    .snk      (dout[30:26]),
    .src      (dout[25:21]),
    .trm      (dout[20:16]),
    .ctr      (dout[15]),
    .el       (dout[14]),
    .sh       (dout[13]),
    .cal      (dout[12]),
    .rst      (dout[11]),
    .cmpclk   (dout[10]),
    .cmpen    (dout[9]),
    .cal_done (dout[8]),
    .trim     (dout[7:3]),
    .frac     (dout[2:0]),
    .busy     (),
    .dropped  (),
    .refused  ()
  );

endmodule
