`timescale 1ns/1ps
// benstim_ctrl from an unknown state: reset must make every output known
//
// At time 0 every input, the clock included, is X, and so is every flip-flop
// (Icarus starts a 4-state variable at X; the bench checks that it did, so
// the test is known to start from X). Then rst_n falls with the other inputs
// known and the clock still X: the asynchronous reset alone must set the
// outputs. The clock starts with reset held, then reset is released and the
// logic runs a search (with a comparator that answers from TRM over each
// window) and a pulse with the time trim.
// Prints a FAIL line for each failed check, then
//   x_after_reset = N   the most output bits X or Z at any sample in reset
//   failures = N
//   checks = N
module ctrl_reset_tb;

  localparam realtime PERIOD = 1000.0;  // ns, 1 MHz
  localparam int      RUN    = 250;     // cycles after release: a search and a pulse

  logic       clk, rst_n, cmp, stim;    // X at time 0
  logic       fine;
  logic [4:0] amp;
  logic [4:0] trim, snk, src, trm;      // outputs, X until reset
  logic [2:0] frac;
  logic       cal_done, ctr, el, sh, cal, rst, cmpclk, cmpen;

  benstim_ctrl dut (.*);

  // every output bit, in port order
  localparam int WIDTH = 31;
  wire [WIDTH-1:0] outputs = {snk, src, trm, ctr, el, sh, cal, rst, cmpclk, cmpen, cal_done, trim,
                              frac};

  function automatic int unknown_bits();
    int n = 0;
    for (int i = 0; i < WIDTH; i++) if ($isunknown(outputs[i])) n++;
    return n;
  endfunction

  `include "tally.svh"

  // a comparator that sums TRM against a balance point 12 + 5/16 over each
  // window (RST open) and answers at CMPCLK, so the search after release
  // runs on known decisions and keeps 12 and 2/8
  localparam real BALANCE = 12.3125;
  real window_sum = 0.0;
  always @(negedge clk)
    if (rst !== 1'b0) window_sum = 0.0;
    else window_sum += real'(trm) - BALANCE;
  always @(posedge cmpclk) cmp <= #(PERIOD / 10) (window_sum > 0.0);

  bit clock_on = 1'b0;
  always @(posedge clock_on) begin
    clk = 1'b0;
    while (clock_on) #(PERIOD / 2) clk = !clk;
  end

  initial begin
    int in_reset, after_release, worst_at, electrode_on, x_flops;

    // from X: every flip-flop, the outputs' and the state's
    #(PERIOD / 10);
    {in_reset, after_release, worst_at, electrode_on, x_flops} = '0;
    for (int i = 0; i < WIDTH; i++) if (outputs[i] === 1'bx) x_flops++;
    tally(x_flops == WIDTH,
          $sformatf("before reset only %0d of %0d output flip-flop bits read X", x_flops, WIDTH));
    tally(dut.search.phase === 'x && dut.search.count === 'x && dut.search.decision === 'x &&
          dut.search.frac === 'x && dut.sequencer.phase === 'x && dut.sequencer.count === 'x &&
          dut.sequencer.amplitude === 'x && dut.sequencer.fine_mode === 'x &&
          dut.sequencer.stim_sync === 'x && dut.sequencer.stim_last === 'x,
          $sformatf("before reset the state reads search %b %b %b %b, sequencer %b %b %b %b %b %b (want all X)",
                    dut.search.phase, dut.search.count, dut.search.decision, dut.search.frac,
                    dut.sequencer.phase, dut.sequencer.count, dut.sequencer.amplitude,
                    dut.sequencer.fine_mode, dut.sequencer.stim_sync, dut.sequencer.stim_last));
    tally(clk === 1'bx && rst_n === 1'bx && cmp === 1'bx && stim === 1'bx && fine === 1'bx &&
          amp === 5'bx,
          "before reset the inputs are not all X");

    // reset with the clock still X
    rst_n = 1'b0;
    cmp   = 1'b0;
    stim  = 1'b0;
    fine  = 1'b0;
    amp   = 5'd0;
    #1;
    in_reset = unknown_bits();

    // the clock starts, reset held four cycles with moving inputs
    #(PERIOD / 10);
    clock_on = 1'b1;
    for (int i = 0; i < 4; i++) begin
      @(negedge clk);
      if (unknown_bits() > in_reset) in_reset = unknown_bits();
      stim = !stim;
      fine = !fine;
      amp  = 5'(3 * i + 7);
    end
    tally(in_reset == 0, $sformatf("%0d output bits X or Z in reset", in_reset));
    // (an X or Z bit makes the XOR of them all X)
    tally((^{dut.search.phase, dut.search.count, dut.search.decision, dut.search.frac,
             dut.sequencer.phase, dut.sequencer.count, dut.sequencer.amplitude,
             dut.sequencer.fine_mode, dut.sequencer.stim_sync, dut.sequencer.stim_last}) !== 1'bx,
          $sformatf("in reset the state reads search %b %b %b %b, sequencer %b %b %b %b %b %b (want all known)",
                    dut.search.phase, dut.search.count, dut.search.decision, dut.search.frac,
                    dut.sequencer.phase, dut.sequencer.count, dut.sequencer.amplitude,
                    dut.sequencer.fine_mode, dut.sequencer.stim_sync, dut.sequencer.stim_last));
    tally(outputs === {5'd0, 5'd0, 5'd0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 5'b10000,
                       3'b000},
          $sformatf("outputs in reset %b (want the safe state)", outputs));

    // release, a search, then one pulse with the time trim
    stim = 1'b0;
    fine = 1'b1;
    amp  = 5'd9;
    @(negedge clk);
    rst_n = 1'b1;
    for (int n = 1; n <= RUN; n++) begin
      @(negedge clk);
      if (unknown_bits() > after_release) begin
        after_release = unknown_bits();
        worst_at = n;
      end
      if (n == RUN / 2) stim = 1'b1;
      if (el === 1'b1) electrode_on++;
    end
    tally(after_release == 0,
          $sformatf("%0d output bits X or Z after release, first this many %0d cycles after it",
                    after_release, worst_at));
    tally(cal_done === 1'b1 && trim === 5'd12 && frac === 3'd2,
          $sformatf("after release cal_done %b, trim %b, frac %b (want 1, 01100 and 010)", cal_done,
                    trim, frac));

    tally(electrode_on > 0, "after release the stim at amplitude 9 started no pulse");

    clock_on = 1'b0;
    $display("x_after_reset = %0d", in_reset);
    print_tally();
    $finish;
  end

endmodule
