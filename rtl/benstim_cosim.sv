`timescale 1ns/1ps
// benstim_ctrl for ngspice d_cosim: one input vector, one output vector

module benstim_cosim (
  input  logic [8:0]  din,   // {clk, rst_n, cmp, stim, amp[4:0]}
  output logic [27:0] dout   // {snk, src, trm, ctr, el, sh, cal, rst, cmpclk, cmpen, cal_done, trim}
);

  // An input crossing the adc_bridge threshold band reads unknown for a moment,
  // and 0 -> x -> 1 on clk is two rising edges: each input is taken as 1 only
  // when it is a known 1, so an edge through the band is one edge and an
  // unknown rst_n holds reset.
  logic [8:0] known_high;
  for (genvar i = 0; i < 9; i++) begin : resolve
    assign known_high[i] = (din[i] === 1'b1);
  end

  benstim_ctrl ctrl (
    .clk      (known_high[8]),
    .rst_n    (known_high[7]),
    .cmp      (known_high[6]),
    .stim     (known_high[5]),
    .amp      (known_high[4:0]),
    .snk      (dout[27:23]),
    .src      (dout[22:18]),
    .trm      (dout[17:13]),
    .ctr      (dout[12]),
    .el       (dout[11]),
    .sh       (dout[10]),
    .cal      (dout[9]),
    .rst      (dout[8]),
    .cmpclk   (dout[7]),
    .cmpen    (dout[6]),
    .cal_done (dout[5]),
    .trim     (dout[4:0])
  );

endmodule
