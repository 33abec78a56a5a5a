`timescale 1ns/1ps
// benstim_ctrl from an unknown state: reset must make every output known
//
// At time 0 every input, the clock included, is X, and so is every flip-flop
// (Icarus starts a 4-state variable at X; the bench checks that it did, so
// the test is known to start from X). Then rst_n falls with the other inputs
// known and the clock still X: the asynchronous reset alone must set the
// outputs. The clock starts with reset held, then reset is released and the
// logic runs a search (with a comparator a channel that answers from TRM
// over each window), a pulse with the time trim on every channel, and a
// recal. CHANNELS is set at compile time (1 and 4 in benches/logic.sh).
// Prints a FAIL line for each failed check, then
//   x_after_reset = N   the most output bits X or Z at any sample in reset
//   failures = N
//   checks = N
module ctrl_reset_tb #(
  parameter int CHANNELS = 1
);

  localparam realtime PERIOD = 1000.0;  // ns, 1 MHz
  localparam int      RUN    = 900;     // cycles after release: a search, the pulses, a recal

  logic                     clk, rst_n, fine, recal;  // X at time 0
  logic [CHANNELS-1:0]      cmp, stim;
  logic [CHANNELS-1:0][4:0] amp;
  logic [CHANNELS-1:0][4:0] snk, src, trm, trim;      // outputs, X until reset
  logic [CHANNELS-1:0][2:0] frac;
  logic [CHANNELS-1:0]      ctr, el, sh, cal, rst, cmpclk, cmpen, dropped, refused;
  logic                     cal_done, busy;

  benstim_ctrl #(.CHANNELS(CHANNELS)) dut (.*);

  // every output bit
  localparam int WIDTH = CHANNELS * 32 + 2;
  wire [WIDTH-1:0] outputs = {snk, src, trm, ctr, el, sh, cal, rst, cmpclk, cmpen, trim, frac,
                              dropped, refused, cal_done, busy};

  function automatic int unknown_bits();
    int n = 0;
    for (int i = 0; i < WIDTH; i++) if ($isunknown(outputs[i])) n++;
    return n;
  endfunction

  // the output word of the safe state
  function automatic logic [WIDTH-1:0] safe_state();
    return {{CHANNELS{5'd0}}, {CHANNELS{5'd0}}, {CHANNELS{5'd0}}, {CHANNELS{1'b0}},
            {CHANNELS{1'b0}}, {CHANNELS{1'b1}}, {CHANNELS{1'b0}}, {CHANNELS{1'b1}},
            {CHANNELS{1'b0}}, {CHANNELS{1'b0}}, {CHANNELS{5'b10000}}, {CHANNELS{3'b000}},
            {CHANNELS{1'b0}}, {CHANNELS{1'b0}}, 1'b0, 1'b1};
  endfunction

  // the design's state registers: a sample of each module's, all X at time
  // 0, all known in reset
  function automatic string state_x(bit want_x);
    string s = "";
    if (want_x ? dut.search.phase !== 'x : $isunknown(dut.search.phase)) s = {s, " search.phase"};
    if (want_x ? dut.search.count !== 'x : $isunknown(dut.search.count)) s = {s, " search.count"};
    if (want_x ? dut.search.decision !== 'x : $isunknown(dut.search.decision)) s = {s, " search.decision"};
    if (want_x ? dut.search.done !== 'x : $isunknown(dut.search.done)) s = {s, " search.done"};
    if (want_x ? dut.search.lane[0].work !== 'x : $isunknown(dut.search.lane[0].work)) s = {s, " search.lane[0].work"};
    if (want_x ? dut.search.lane[0].part !== 'x : $isunknown(dut.search.lane[0].part)) s = {s, " search.lane[0].part"};
    if (want_x ? dut.search.lane[CHANNELS-1].kept !== 'x : $isunknown(dut.search.lane[CHANNELS-1].kept)) s = {s, " search.lane[CHANNELS-1].kept"};
    if (want_x ? dut.channel[0].sequencer.phase !== 'x : $isunknown(dut.channel[0].sequencer.phase)) s = {s, " channel[0].sequencer.phase"};
    if (want_x ? dut.channel[0].sequencer.count !== 'x : $isunknown(dut.channel[0].sequencer.count)) s = {s, " channel[0].sequencer.count"};
    if (want_x ? dut.channel[0].sequencer.amplitude !== 'x : $isunknown(dut.channel[0].sequencer.amplitude)) s = {s, " channel[0].sequencer.amplitude"};
    if (want_x ? dut.channel[0].sequencer.fine_mode !== 'x : $isunknown(dut.channel[0].sequencer.fine_mode)) s = {s, " channel[0].sequencer.fine_mode"};
    if (want_x ? dut.channel[CHANNELS-1].sequencer.phase !== 'x : $isunknown(dut.channel[CHANNELS-1].sequencer.phase)) s = {s, " channel[CHANNELS-1].sequencer.phase"};
    if (want_x ? dut.requests.stim_sync !== 'x : $isunknown(dut.requests.stim_sync)) s = {s, " requests.stim_sync"};
    if (want_x ? dut.requests.stim_seen !== 'x : $isunknown(dut.requests.stim_seen)) s = {s, " requests.stim_seen"};
    if (want_x ? dut.requests.stim_last !== 'x : $isunknown(dut.requests.stim_last)) s = {s, " requests.stim_last"};
    if (want_x ? dut.requests.recal_sync !== 'x : $isunknown(dut.requests.recal_sync)) s = {s, " requests.recal_sync"};
    if (want_x ? dut.requests.held !== 'x : $isunknown(dut.requests.held)) s = {s, " requests.held"};
    if (want_x ? dut.requests.held_amp !== 'x : $isunknown(dut.requests.held_amp)) s = {s, " requests.held_amp"};
    if (want_x ? dut.requests.served !== 'x : $isunknown(dut.requests.served)) s = {s, " requests.served"};
    if (want_x ? dut.requests.recal_waiting !== 'x : $isunknown(dut.requests.recal_waiting)) s = {s, " requests.recal_waiting"};
    return s;
  endfunction

  `include "tally.svh"

  // a comparator a channel that sums TRM against its balance point over
  // each window (RST open) and answers at CMPCLK, so every search runs on
  // known decisions: at start-up channel c keeps 12 + 2c and 2/8, after
  // the recal 10 + 2c and 6/8
  real balance[CHANNELS];
  real window_sum[CHANNELS];

  for (genvar c = 0; c < CHANNELS; c++) begin : comparator
    always @(negedge clk)
      if (rst[c] !== 1'b0) window_sum[c] = 0.0;
      else window_sum[c] += real'(trm[c]) - balance[c];
    always @(posedge cmpclk[c]) cmp[c] <= #(PERIOD / 10) (window_sum[c] > 0.0);
  end

  bit clock_on = 1'b0;
  always @(posedge clock_on) begin
    clk = 1'b0;
    while (clock_on) #(PERIOD / 2) clk = !clk;
  end

  initial begin
    int    in_reset, after_release, worst_at, x_flops, wrong_codes, recal_at;
    string registers;
    int electrode_on[CHANNELS];

    for (int c = 0; c < CHANNELS; c++) begin
      balance[c]      = 12.3125 + 2 * c;
      window_sum[c]   = 0.0;
      electrode_on[c] = 0;
    end

    // from X: every flip-flop, the outputs' and the state's
    #(PERIOD / 10);
    {in_reset, after_release, worst_at, x_flops, wrong_codes} = '0;
    for (int i = 0; i < WIDTH; i++) if (outputs[i] === 1'bx) x_flops++;
    tally(x_flops == WIDTH,
          $sformatf("before reset only %0d of %0d output bits read X", x_flops, WIDTH));
    registers = state_x(1'b1);
    tally(registers == "", {"before reset these state registers are not all X:", registers});
    tally(clk === 1'bx && rst_n === 1'bx && $isunknown(cmp) && $isunknown(stim) &&
          fine === 1'bx && recal === 1'bx && $isunknown(amp),
          "before reset the inputs are not all X");

    // reset with the clock still X
    rst_n = 1'b0;
    cmp   = '0;
    stim  = '0;
    fine  = 1'b0;
    recal = 1'b0;
    amp   = '0;
    #1;
    in_reset = unknown_bits();

    // the clock starts, reset held four cycles with moving inputs
    #(PERIOD / 10);
    clock_on = 1'b1;
    for (int i = 0; i < 4; i++) begin
      @(negedge clk);
      if (unknown_bits() > in_reset) in_reset = unknown_bits();
      stim  = ~stim;
      fine  = !fine;
      recal = !recal;
      for (int c = 0; c < CHANNELS; c++) amp[c] = 5'(3 * i + 7 + c);
    end
    tally(in_reset == 0, $sformatf("%0d output bits X or Z in reset", in_reset));
    registers = state_x(1'b0);
    tally(registers == "", {"in reset these state registers are not all known:", registers});
    tally(outputs === safe_state(),
          $sformatf("outputs in reset %b (want the safe state %b)", outputs, safe_state()));

    // release, a search, a pulse on every channel with the time trim, a
    // recal against moved balance points, then more pulses
    stim  = '0;
    fine  = 1'b1;
    recal = 1'b0;
    for (int c = 0; c < CHANNELS; c++) amp[c] = 5'(9 + c);
    recal_at = RUN / 2;
    @(negedge clk);
    rst_n = 1'b1;
    for (int n = 1; n <= RUN; n++) begin
      @(negedge clk);
      if (unknown_bits() > after_release) begin
        after_release = unknown_bits();
        worst_at = n;
      end
      if (n == RUN / 6) stim = '1;
      if (n == RUN / 6 + 10) stim = '0;
      if (n == recal_at - 10)
        for (int c = 0; c < CHANNELS; c++) balance[c] = 10.6875 + 2 * c;
      if (n == recal_at) recal = 1'b1;
      if (n == recal_at + 10) recal = 1'b0;
      if (n == RUN - 300) stim = '1;
      for (int c = 0; c < CHANNELS; c++) if (el[c] === 1'b1) electrode_on[c]++;
      if (n == recal_at - 1)
        for (int c = 0; c < CHANNELS; c++)
          if (trim[c] !== 5'(12 + 2 * c) || frac[c] !== 3'd2) wrong_codes++;
    end
    tally(after_release == 0,
          $sformatf("%0d output bits X or Z after release, first this many %0d cycles after it",
                    after_release, worst_at));
    tally(cal_done === 1'b1 && wrong_codes == 0,
          $sformatf("after the start-up search cal_done %b and %0d channels off 12 + 2c and 2/8",
                    cal_done, wrong_codes));
    wrong_codes = 0;
    for (int c = 0; c < CHANNELS; c++)
      if (trim[c] !== 5'(11 + 2 * c) || frac[c] !== 3'd5) wrong_codes++;
    tally(wrong_codes == 0 && busy === 1'b0,
          $sformatf("after the recal busy %b and %0d channels off 11 + 2c and 5/8", busy,
                    wrong_codes));
    for (int c = 0; c < CHANNELS; c++)
      tally(electrode_on[c] == 4 * dut.channel[0].sequencer.CATHODIC_CYCLES,
            $sformatf("channel %0d: EL on %0d cycles over two pulses (want %0d)", c,
                      electrode_on[c], 4 * dut.channel[0].sequencer.CATHODIC_CYCLES));
    tally(dropped === '0 && refused === '0,
          $sformatf("dropped %b, refused %b (want none)", dropped, refused));

    clock_on = 1'b0;
    $display("x_after_reset = %0d", in_reset);
    print_tally();
    $finish;
  end

endmodule
