`timescale 1ns/1ps
// Self-checking bench of benstim_ctrl, one channel

module benstim_ctrl_tb;

  localparam realtime PERIOD = 1000.0;  // 1 MHz
  localparam int CHANNELS = 1;

  // expected timeline: the search's primary parameters are read at time 0
  // (a hierarchical name is not a constant), the rest is counted here
  int SETTLE;
  int RECAL_SETTLE;
  int RESET;
  int WINDOW;                                     // integer decisions
  int FRACTION;                                   // fraction decisions
  int DECISIONS;
  int START_ON;                                   // settle count of the DACs' turn-on
  int RECAL_ON;
  int DONE_EDGE;                                  // reset release to cal_done
  int RECAL_END;                                  // a recal's first settle edge to its end
  localparam int INTEGER_BITS = 5;

  function automatic int window_of(int d);
    return d < INTEGER_BITS ? WINDOW : 1 << (d - INTEGER_BITS + 1);
  endfunction

  function automatic int length_of(int d);
    return RESET + window_of(d) + 1;
  endfunction

  // settle count 0 to decision d's first cycle
  function automatic int start_of(int settle, int d);
    int n = settle;
    for (int e = 0; e < d; e++) n += length_of(e);
    return n;
  endfunction

  function automatic int turn_on(int settle);
    return settle + RESET - dut.search.TURN_ON_LEAD - dut.search.TURN_ON_SPACING * (CHANNELS - 1);
  endfunction

  initial begin
    SETTLE       = dut.search.SETTLE_CYCLES;
    RECAL_SETTLE = dut.search.RECAL_SETTLE_CYCLES;
    RESET        = dut.search.RESET_CYCLES;
    WINDOW       = dut.search.WINDOW_CYCLES;
    FRACTION     = dut.search.FRACTION_BITS;
    DECISIONS    = INTEGER_BITS + FRACTION;
    START_ON     = turn_on(SETTLE);
    RECAL_ON     = turn_on(RECAL_SETTLE);
    DONE_EDGE    = start_of(SETTLE, DECISIONS) + 1;
    RECAL_END    = start_of(RECAL_SETTLE, DECISIONS) + 1;
  end
  localparam int DUMP        = 2;
  localparam int CATHODIC    = 20;
  localparam int INTERPHASE  = 5;
  localparam int ANODIC      = 20;
  localparam int SHORT       = 20;
  localparam int START_DELAY = 3;                 // input edge to its first effect at the outputs
  localparam int LENGTH      = DUMP + CATHODIC + INTERPHASE + DUMP + ANODIC + SHORT;
  localparam int SOURCE_ON   = DUMP + CATHODIC + INTERPHASE;  // first dump cycle before the anodic phase
  localparam int SHORTING    = LENGTH - SHORT;                // first shorting cycle

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp = 1'b0;
  logic       stim = 1'b0;
  logic [4:0] amp = 5'd0;
  logic       fine = 1'b0;
  logic       recal = 1'b0;
  logic [4:0] snk, src, trm, trim;
  logic [2:0] frac;
  logic       ctr, el, sh, cal, rst, cmpclk, cmpen, cal_done;
  logic       busy, dropped, refused;

  benstim_ctrl #(.CHANNELS(CHANNELS)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // outputs in the d_cosim order
  typedef logic [30:0] word_t;
  word_t outputs;
  assign outputs = {snk, src, trm, ctr, el, sh, cal, rst, cmpclk, cmpen, cal_done, trim, frac};

  function automatic word_t word(int snk_code, int src_code, int trm_code, bit ctr_on,
                                 bit el_on, bit sh_on, bit cal_on, bit rst_on,
                                 bit cmpclk_on, bit cmpen_on, bit done_on, int trim_code,
                                 int frac_code);
    return {5'(snk_code), 5'(src_code), 5'(trm_code), ctr_on, el_on, sh_on, cal_on, rst_on,
            cmpclk_on, cmpen_on, done_on, 5'(trim_code), 3'(frac_code)};
  endfunction

  localparam word_t SAFE = {5'd0, 5'd0, 5'd0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0,
                            1'b0, 5'b10000, 3'd0};

  function automatic word_t idle_word(int code, int fraction);
    return word(0, 0, 0, 0, 0, 1, 0, 1, 0, 0, 1, code, fraction);
  endfunction

  function automatic string differences(word_t got, word_t want);
    string      names[13] = '{"snk", "src", "trm", "ctr", "el", "sh", "cal", "rst", "cmpclk",
                              "cmpen", "cal_done", "trim", "frac"};
    int         lsb[13]   = '{26, 21, 16, 15, 14, 13, 12, 11, 10, 9, 8, 3, 0};
    int         width[13] = '{5, 5, 5, 1, 1, 1, 1, 1, 1, 1, 1, 5, 3};
    logic [4:0] mask, g, w;
    string      text = "";
    for (int i = 0; i < 13; i++) begin
      mask = 5'((1 << width[i]) - 1);
      g    = 5'(got >> lsb[i]) & mask;
      w    = 5'(want >> lsb[i]) & mask;
      if (g !== w) text = {text, $sformatf(" %s=%0d (want %0d)", names[i], g, w)};
    end
    return text;
  endfunction

  // status flags
  typedef logic [2:0] flags_t;
  flags_t flags;
  assign flags = {busy, dropped, refused};
  localparam flags_t RESET_FLAGS = 3'b100;
  bit dropped_now = 1'b0;
  bit refused_now = 1'b0;

  function automatic flags_t flag_word(bit busy_on);
    return {busy_on, dropped_now, refused_now};
  endfunction

  function automatic string flag_differences(flags_t got, flags_t want);
    string names[3] = '{"busy", "dropped", "refused"};
    string text = "";
    for (int i = 0; i < 3; i++)
      if (got[2 - i] !== want[2 - i])
        text = {text, $sformatf(" %s=%b (want %b)", names[i], got[2 - i], want[2 - i])};
    return text;
  endfunction

  // checks
  int passed = 0;
  int failed = 0;

  task automatic check(bit ok, string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  // bad cycles of a sequence
  int     bad_cycles = 0;
  int     first_bad;
  word_t  first_got, first_want;
  flags_t first_flags, first_flags_want;

  task automatic compare(int cycle, word_t want, flags_t want_flags);
    if (outputs !== want || flags !== want_flags) begin
      if (bad_cycles++ == 0) begin
        first_bad        = cycle;
        first_got        = outputs;
        first_want       = want;
        first_flags      = flags;
        first_flags_want = want_flags;
      end
    end
  endtask

  task automatic report(string what);
    check(bad_cycles == 0, $sformatf("%s: %0d bad cycles, first at %0d:%s%s", what, bad_cycles,
                                     first_bad, differences(first_got, first_want),
                                     flag_differences(first_flags, first_flags_want)));
    bad_cycles = 0;
  endtask

  // Bench comparator: the balance point in trim steps, and a node that sums
  // TRM - balance over the window (RST open), sampled mid-cycle; at the
  // cmpclk rising edge it reads high when the mean trim is above the balance.
  // Outside a full window of the decision's length with both DACs on it
  // answers wrong.
  real     target = 0.0;
  int      window_sum = 0;
  int      window_samples = 0;
  int      decision_index = 0;
  int      bad_decisions = 0;
  realtime rst_fall = 0.0;
  always @(negedge rst) rst_fall = $realtime;
  always @(negedge rst_n) decision_index = 0;
  always @(negedge clk)
    if (rst !== 1'b0) begin
      window_sum     = 0;
      window_samples = 0;
    end else begin
      window_sum     += int'(trm);
      window_samples += 1;
    end
  always @(posedge cmpclk) begin : decide
    int w;
    bit high;
    w    = decision_index < DECISIONS ? window_of(decision_index) : -1;
    high = real'(window_sum) > target * window_samples;
    if (cmpen && cal && !el && sh && snk == 5'd31 && src == 5'd31 && ctr && !rst &&
        $realtime - rst_fall == w * PERIOD && window_samples == w)
      cmp <= #(PERIOD / 10) high;
    else begin
      bad_decisions++;
      cmp <= #(PERIOD / 10) !high;
    end
    decision_index++;
  end

  // outputs change only at a clock edge or at reset
  realtime last_edge = -1.0;
  realtime last_reset = -1.0;
  realtime first_off_edge = 0.0;
  int      off_edge_changes = 0;
  always @(posedge clk) last_edge = $realtime;
  always @(negedge rst_n) last_reset = $realtime;
  always @(outputs or flags)
    if ($realtime != last_edge && $realtime != last_reset && $realtime != 0.0) begin
      if (off_edge_changes++ == 0) first_off_edge = $realtime;
    end

  // edge times of the pulse controls
  realtime el_up[$], el_down[$], cal_up[$], cal_down[$], snk_on[$], snk_off[$];
  realtime src_on[$], src_off[$], sh_up[$], sh_down[$];
  always @(posedge el) el_up.push_back($realtime);
  always @(negedge el) el_down.push_back($realtime);
  always @(posedge cal) cal_up.push_back($realtime);
  always @(negedge cal) cal_down.push_back($realtime);
  always @(posedge sh) sh_up.push_back($realtime);
  always @(negedge sh) sh_down.push_back($realtime);
  always @(snk) if (snk != 5'd0) snk_on.push_back($realtime); else snk_off.push_back($realtime);
  always @(src) if (src != 5'd0) src_on.push_back($realtime); else src_off.push_back($realtime);

  task automatic clear_edges();
    el_up.delete();  el_down.delete();  cal_up.delete(); cal_down.delete();
    snk_on.delete(); snk_off.delete();  src_on.delete(); src_off.delete();
    sh_up.delete();  sh_down.delete();
  endtask

  // Expected search for a balance point, after each edge n from its settle
  // count 0 (reset release for the start-up search): the settle wait with
  // the DACs on from their turn-on count, the integer trials from the kept
  // bits, then each fraction window's cycles in sigma-delta order, window
  // cycle i at k + 1 when floor((i + 1) x / 2^F) > floor(i x / 2^F) for the
  // trial x in 2^-F steps, and each decision from the window's mean trim
  // against the balance. The kept trim and fraction stay until the end.
  word_t plan[];
  int    plan_last;                               // edge that ends the search
  int    plan_k;                                  // integer search's code
  int    plan_trim = 16;                          // kept code after rounding
  int    plan_frac = 0;                           // fraction after the end

  task automatic plan_search(real balance, bit recalibrate);
    int settle      = recalibrate ? RECAL_SETTLE : SETTLE;
    int dacs_on     = recalibrate ? RECAL_ON : START_ON;
    int trim_before = recalibrate ? plan_trim : 16;
    int frac_before = recalibrate ? plan_frac : 0;
    int n = settle;
    int kept = 0, fraction = 0;
    plan_last = start_of(settle, DECISIONS) + 1;
    plan = new[plan_last + 1];
    for (int i = 0; i < settle; i++) begin
      bit on = (i >= dacs_on);
      plan[i] = word(on ? 31 : 0, on ? 31 : 0, on ? 16 : 0, on, 0, 1, 1, 1, 0, 1, recalibrate,
                     trim_before, frac_before);
    end
    if (!recalibrate) plan[0] = SAFE;
    for (int d = 0; d < DECISIONS; d++) begin
      int  w = window_of(d);
      int  trial, up = 0;
      real mean;
      if (d < INTEGER_BITS) trial = kept | (1 << (INTEGER_BITS - 1 - d));
      else trial = fraction | (1 << (DECISIONS - 1 - d));
      for (int s = 0; s < length_of(d); s++) begin
        int code = (d < INTEGER_BITS) ? trial : kept;
        int i = s - RESET;
        if (d >= INTEGER_BITS && kept != 31 && i >= 0 && i < w &&
            ((i + 1) * trial) >> FRACTION > (i * trial) >> FRACTION) begin
          code = kept + 1;
          up++;
        end
        plan[n++] = word(31, 31, code, 1, 0, 1, 1, s < RESET, s == RESET + w, 1, recalibrate,
                         trim_before, frac_before);
      end
      mean = (d < INTEGER_BITS) ? real'(trial) : kept + real'(up) / w;
      if (!(mean > balance)) begin
        if (d < INTEGER_BITS) kept = trial;
        else fraction = trial;
      end
    end
    plan_k = kept;
    if (kept == 31) begin
      plan_trim = 31;
      plan_frac = 0;
    end else begin
      plan_trim = kept + (fraction >= (1 << (FRACTION - 1)));
      plan_frac = fraction;
    end
    plan[plan_last - 1] = word(0, 0, 0, 0, 0, 1, 0, 1, 0, 0, recalibrate, trim_before,
                               frac_before);
    plan[plan_last]     = idle_word(plan_trim, plan_frac);
  endtask

  function automatic word_t search_word(int n);
    if (n <= 0) return plan[0];
    if (n >= plan_last) return plan[plan_last];
    return plan[n];
  endfunction

  // the balance point in words
  function automatic string at(real balance);
    return $sformatf("balance %0.4f", balance);
  endfunction

  // the plan against the description's result: k the integer part clamped
  // to the range, the fraction floor(2^F (balance - k)), none at the ends
  task automatic check_plan(real balance);
    int k_want, frac_want;
    if (balance < 0.0) begin
      k_want    = 0;
      frac_want = 0;
    end else if (balance > 31.0) begin
      k_want    = 31;
      frac_want = 0;
    end else begin
      k_want    = $rtoi($floor(balance));
      frac_want = $rtoi($floor((balance - k_want) * (1 << FRACTION)));
    end
    check(plan_k == k_want && plan_frac == frac_want &&
          plan_trim == (k_want == 31 ? 31 : k_want + (frac_want >= (1 << (FRACTION - 1)))),
          $sformatf("bench plan, %s: k %0d frac %0d trim %0d (want k %0d frac %0d)", at(balance),
                    plan_k, plan_frac, plan_trim, k_want, frac_want));
  endtask

  // anodic trim reference, code only (fine = 0), in real arithmetic
  function automatic int trm_reference(int code, int amplitude);
    real x, r;
    x = real'((code - 16) * (amplitude + 4)) / 35.0;
    r = (x >= 0.0) ? $floor(x + 0.5) : -$floor(-x + 0.5);
    return 16 + int'(r);
  endfunction

  // anodic trim reference in time (fine = 1), in real arithmetic:
  // t = 16 + (k + f + 2^-(F+1) - 16)(amp + 4)/35, k = 31 without f and the
  // half LSB; u = round(20 t) with halves up (the nudge only keeps a half
  // that t's rounding put a hair below it: no other value comes within 1/112
  // of one); c = floor(u / 20) and n = u mod 20, u from 620 up clamped to 31
  int time_code;
  int time_cycles;

  `include "time_trim.svh"

  task automatic time_reference(int k, int fraction, int amplitude);
    time_trim_reference(k, fraction, FRACTION, amplitude, ANODIC, time_code, time_cycles);
  endtask

  // expected TRM while the source is on, for the present pulse
  int want_dump;
  int want_anodic[ANODIC];

  task automatic plan_pulse(int k, int code, int fraction, int amplitude, bit fine_on);
    if (!fine_on) begin
      want_dump = trm_reference(code, amplitude);
      for (int i = 0; i < ANODIC; i++) want_anodic[i] = want_dump;
    end else begin
      time_reference(k, fraction, amplitude);
      want_dump = time_code + (time_cycles > 0);
      for (int i = 0; i < ANODIC; i++) want_anodic[i] = time_code + (i < time_cycles);
    end
  endtask

  // expected pulse, after edge j from the first pulse edge
  function automatic word_t pulse_word(int j, int amplitude, int code, int fraction);
    int a = DUMP, b = a + CATHODIC, c = b + INTERPHASE, d = c + DUMP, e = d + ANODIC;
    int f = e + SHORT;
    if (j < 0 || j >= f) return idle_word(code, fraction);
    if (j < a) return word(amplitude, 0, 0, 0, 0, 0, 1, 1, 0, 0, 1, code, fraction);
    if (j < b) return word(amplitude, 0, 0, 0, 1, 0, 0, 1, 0, 0, 1, code, fraction);
    if (j < c) return word(0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 1, code, fraction);
    if (j < d) return word(0, amplitude, want_dump, 1, 0, 0, 1, 1, 0, 0, 1, code, fraction);
    if (j < e) return word(0, amplitude, want_anodic[j - d], 1, 1, 0, 0, 1, 0, 0, 1, code, fraction);
    return word(0, 0, 0, 0, 0, 1, j == e, 1, 0, 0, 1, code, fraction);
  endfunction

  // pulse p's edges from t0
  function automatic bit pulse_edges(int p, realtime t0);
    int pair = 2 * p, triple = 3 * p;
    return sh_down[p] == t0 && snk_on[p] == t0 && cal_up[triple] == t0 &&
           el_up[pair] == cal_down[triple] && el_up[pair] == t0 + DUMP * PERIOD &&
           el_down[pair] == cal_up[triple + 1] && el_down[pair] == snk_off[p] &&
           el_down[pair] - el_up[pair] == CATHODIC * PERIOD &&
           src_on[p] - el_down[pair] == INTERPHASE * PERIOD &&
           el_up[pair + 1] == cal_down[triple + 1] && el_up[pair + 1] - src_on[p] == DUMP * PERIOD &&
           el_down[pair + 1] == cal_up[triple + 2] && el_down[pair + 1] == src_off[p] &&
           el_down[pair + 1] == sh_up[p] && el_down[pair + 1] - el_up[pair + 1] == ANODIC * PERIOD &&
           cal_down[triple + 2] - sh_up[p] == PERIOD;
  endfunction

  function automatic bit known(word_t w);
    return !$isunknown(w);
  endfunction

  // reset now, wherever the clock is
  task automatic reset_now(string where);
    rst_n = 1'b0;
    dropped_now = 1'b0;
    refused_now = 1'b0;
    #1;
    check(outputs === SAFE && flags === RESET_FLAGS,
          {"safe state at once on reset ", where, differences(outputs, SAFE),
           flag_differences(flags, RESET_FLAGS)});
  endtask

  // reset across busy edges, then release
  task automatic hold_and_release(string where, bit high = 1'b0);
    int     bad = 0;
    word_t  first_bad;
    flags_t first_bad_flags;
    for (int i = 0; i < 4; i++) begin
      @(negedge clk);
      if ((outputs !== SAFE || flags !== RESET_FLAGS) && bad++ == 0) begin
        first_bad       = outputs;
        first_bad_flags = flags;
      end
      stim  = ~stim;
      cmp   = ~cmp;
      fine  = ~fine;
      recal = ~recal;
      amp   = 5'(7 * i + 3);
    end
    check(bad == 0, {"safe state held in reset ", where, differences(first_bad, SAFE),
                     flag_differences(first_bad_flags, RESET_FLAGS)});
    stim  = high;
    recal = high;
    cmp   = 1'b0;
    amp   = high ? 5'd12 : 5'd0;
    @(negedge clk);
    rst_n = 1'b1;
    // one cycle after reset: no unknown output
    @(negedge clk);
    check(known(outputs[30:26]), {"snk known after reset ", where});
    check(known(outputs[25:21]), {"src known after reset ", where});
    check(known(outputs[20:16]), {"trm known after reset ", where});
    for (int i = 15; i >= 8; i--) check(known(outputs[i]), $sformatf("output bit %0d known after reset %s", i, where));
    check(known(outputs[7:3]), {"trim known after reset ", where});
    check(known(outputs[2:0]), {"frac known after reset ", where});
    check(!$isunknown(flags), {"busy, dropped and refused known after reset ", where});
  endtask

  // one search from reset release, edge 1 already past
  task automatic search(real balance, int stims = 0, bit fine_on = 1'b0,
                        bit recal_during = 1'b0, int abort_at = 0);
    int    last = (stims == 1) ? DONE_EDGE + 1 + LENGTH + 3 : DONE_EDGE + 3;
    bit    done_low = 1'b0, done_high = 1'b0;
    target = balance;
    plan_search(balance, 1'b0);
    check_plan(balance);
    if (stims == 1) plan_pulse(plan_k, plan_trim, plan_frac, 20, fine_on);
    for (int n = 1; n <= last; n++) begin
      int j = n - DONE_EDGE - 1;                  // the pulse's cycle, with stims 1
      if (n > 1) @(negedge clk);
      if (abort_at != 0 && n == abort_at) begin
        #200;
        reset_now($sformatf("during the search at cycle %0d", n));
        return;
      end
      if (stims == 1 && n == 10 + START_DELAY) refused_now = 1'b1;
      if (stims == 2 && n == DONE_EDGE - 3 + START_DELAY) refused_now = 1'b1;
      compare(n, (stims == 1 && j >= 0) ? pulse_word(j, 20, plan_trim, plan_frac) : search_word(n),
              flag_word(n < DONE_EDGE));
      if (n == DONE_EDGE - 1) done_low = (cal_done === 1'b0);
      if (n == DONE_EDGE) done_high = (cal_done === 1'b1);

      // stims 1: refused, then a pulse from cal_done
      if (stims == 1) begin
        if (j < 0) begin
          amp  = 5'd20;
          fine = fine_on;
        end
        if (n == 10 || n == SETTLE + 4 || n == DONE_EDGE - 2) stim = 1'b1;
        if (n == SETTLE - 2 || n == SETTLE + 9) stim = 1'b0;
        if (j == 5) begin
          stim = 1'b0;
          amp  = 5'd0;
          fine = !fine_on;
        end
      end
      // stims 2: refused in the final cycle
      if (stims == 2) begin
        amp = 5'd20;
        if (n == DONE_EDGE - 3) stim = 1'b1;
      end

      // recal edges, merged
      if (recal_during) begin
        if (n == SETTLE + 10 || n == DONE_EDGE - 3) recal = 1'b1;
        if (n == SETTLE + 20) recal = 1'b0;
      end
    end
    report($sformatf("search sequence, %s, stims %0d, recal %0d", at(balance), stims,
                     recal_during));
    check(done_low && done_high, $sformatf("cal_done rises at edge %0d, %s", DONE_EDGE, at(balance)));
    check(trim === 5'(plan_trim) && frac === 3'(plan_frac),
          $sformatf("trim %0d frac %0d for %s (want %0d and %0d)", trim, frac, at(balance),
                    plan_trim, plan_frac));
  endtask

  // stim with amp = 0: nothing happens
  task automatic zero_amplitude();
    amp  = 5'd0;
    stim = 1'b1;
    for (int i = 0; i < 80; i++) begin
      @(negedge clk);
      if (i == 10) stim = 1'b0;
      compare(i, idle_word(plan_trim, plan_frac), flag_word(1'b0));
    end
    report($sformatf("amp = 0 ignored, trim %0d frac %0d", plan_trim, plan_frac));
  endtask

  // one pulse, cycle by cycle and by edge times
  task automatic pulse(int amplitude, bit fine_on, bit disturb, int abort_at = -1000);
    int      trm_bad = 0;
    int      second = LENGTH + 1;                 // held pulse's first cycle
    int      last = disturb ? second + LENGTH + 8 : LENGTH + 8;
    int      held_amp = 31 - amplitude;          // ~amp
    bit      held_fine = !fine_on;
    realtime t0, t1;
    bit      ok;
    string   what = $sformatf("trim %0d frac %0d amp %0d fine %0d", plan_trim, plan_frac,
                              amplitude, fine_on);
    plan_pulse(plan_k, plan_trim, plan_frac, amplitude, fine_on);
    stim = 1'b0;
    repeat (3) @(negedge clk);
    clear_edges();
    amp  = 5'(amplitude);
    fine = fine_on;
    stim = 1'b1;
    for (int e = 1; e <= START_DELAY + last; e++) begin
      int j = e - START_DELAY;
      int p = (disturb && j >= second) ? j - second : j;  // cycle of the present pulse
      @(negedge clk);
      if (j == abort_at) begin
        #200;
        reset_now($sformatf("mid-pulse, %0d cycles after its first edge", j));
        return;
      end
      if (j == 0) t0 = last_edge;
      if (disturb && j == second) begin
        t1 = last_edge;
        plan_pulse(plan_k, plan_trim, plan_frac, held_amp, held_fine);
      end
      if (disturb && e == 30 + START_DELAY) dropped_now = 1'b1;
      compare(j, pulse_word(p, (disturb && j >= second) ? held_amp : amplitude, plan_trim,
                            plan_frac),
              flag_word(1'b0));
      if (p >= SOURCE_ON && p < SOURCE_ON + DUMP + ANODIC &&
          trm !== (p < SOURCE_ON + DUMP ? 5'(want_dump) : 5'(want_anodic[p - SOURCE_ON - DUMP])))
        trm_bad++;
      if (e == 5) stim = 1'b0;
      if (disturb) begin
        // inputs moved, a stim dropped, one held
        if (e == START_DELAY) begin
          amp  = ~5'(amplitude);
          fine = !fine_on;
        end
        if (j == SOURCE_ON + DUMP + 3) fine = fine_on;
        if (j == SOURCE_ON + DUMP + 9) fine = !fine_on;
        if (e == 30) stim = 1'b1;
        if (e == 40) stim = 1'b0;
        if (j == LENGTH - 5) stim = 1'b1;
        if (j == LENGTH - 2) begin
          amp  = 5'(amplitude);
          fine = fine_on;
        end
      end
    end
    stim = 1'b0;
    report($sformatf("pulse sequence, %s, disturb %0d", what, disturb));
    check(trm_bad == 0, $sformatf("TRM while the source is on, %s: %0d cycles wrong (want %0d in the dump, then %0d cycles at %0d)",
                                  what, trm_bad, want_dump,
                                  fine_on ? time_cycles : 0, fine_on ? time_code + 1 : 0));
    ok = el_up.size() == 2 * (1 + disturb) && el_down.size() == 2 * (1 + disturb) &&
         cal_up.size() == 3 * (1 + disturb) && cal_down.size() == 3 * (1 + disturb) &&
         snk_on.size() == 1 + disturb && snk_off.size() == 1 + disturb &&
         src_on.size() == 1 + disturb && src_off.size() == 1 + disturb &&
         sh_down.size() == 1 + disturb && sh_up.size() == 1 + disturb;
    if (ok) ok = pulse_edges(0, t0) && (!disturb || pulse_edges(1, t1));
    check(ok, $sformatf("pulse edges at one clock edge and phase lengths, %s, disturb %0d", what,
                        disturb));
  endtask

  // scene: inputs and expected outputs by cycle
  localparam int STIM  = 0;
  localparam int AMP   = 1;
  localparam int FINE  = 2;
  localparam int RECAL = 3;
  localparam int DROPPED = 0;
  localparam int REFUSED = 1;
  int scene_at[$], scene_input[$], scene_value[$];
  int pulse_at[$], pulse_amp[$], pulse_fine[$];
  int flag_at[$], flag_name[$], flag_value[$];
  int recal_at = -1;                              // cycle showing the recal's settle count 0
  int busy_from = -1, busy_to = -1;

  task automatic drive(int cycle, int name, int value);
    scene_at.push_back(cycle);
    scene_input.push_back(name);
    scene_value.push_back(value);
  endtask

  task automatic stim_at(int cycle, int amplitude, bit fine_on);
    drive(cycle, AMP, amplitude);
    drive(cycle, FINE, fine_on);
    drive(cycle, STIM, 1);
  endtask

  task automatic expect_pulse(int cycle, int amplitude, bit fine_on);
    pulse_at.push_back(cycle);
    pulse_amp.push_back(amplitude);
    pulse_fine.push_back(fine_on);
  endtask

  task automatic expect_flag(int cycle, int name, bit value);
    flag_at.push_back(cycle);
    flag_name.push_back(name);
    flag_value.push_back(value);
  endtask

  // recal taken, then its search
  task automatic expect_recal(int taken, int first);
    busy_from = taken;
    recal_at  = first;
    busy_to   = first + RECAL_END;
  endtask

  task automatic play(string what, int cycles, real balance = 0.0, int abort_at = -1);
    int    k = plan_k, code = plan_trim, fraction = plan_frac;
    int    present = -1;                          // pulse under way
    bit    aborted = 1'b0;
    string name = what;
    if (recal_at >= 0) begin
      name = $sformatf("%s, %s", what, at(balance));
      plan_search(balance, 1'b1);
      check_plan(balance);
      target         = balance;
      decision_index = 0;
    end
    // A flag in the loop's condition ends it after a reset, because Icarus
    // 13 runs on past a break that follows a delay.
    for (int e = 0; e <= cycles && !aborted; e++) begin
      word_t want;
      if (e > 0) @(negedge clk);
      if (e == abort_at) begin
        #200;
        reset_now($sformatf("%s, at cycle %0d", name, e));
        aborted = 1'b1;
      end else begin
        // expected outputs
        for (int i = 0; i < flag_at.size(); i++)
          if (flag_at[i] == e) begin
            if (flag_name[i] == DROPPED) dropped_now = flag_value[i];
            else refused_now = flag_value[i];
          end
        for (int p = 0; p < pulse_at.size(); p++)
          if (pulse_at[p] == e) begin
            present = p;
            plan_pulse(k, code, fraction, pulse_amp[p], pulse_fine[p]);
          end
        if (recal_at >= 0 && e >= recal_at) want = search_word(e - recal_at);
        else if (present >= 0) want = pulse_word(e - pulse_at[present], pulse_amp[present], code,
                                                 fraction);
        else want = idle_word(code, fraction);
        if (e > 0) compare(e, want, flag_word(e >= busy_from && e < busy_to));

        // inputs
        for (int i = 0; i < scene_at.size(); i++)
          if (scene_at[i] == e)
            case (scene_input[i])
              STIM:    stim  = scene_value[i];
              AMP:     amp   = 5'(scene_value[i]);
              FINE:    fine  = scene_value[i];
              default: recal = scene_value[i];
            endcase
      end
    end
    report(name);
    stim  = 1'b0;
    recal = 1'b0;
    scene_at.delete();
    scene_input.delete();
    scene_value.delete();
    pulse_at.delete();
    pulse_amp.delete();
    pulse_fine.delete();
    flag_at.delete();
    flag_name.delete();
    flag_value.delete();
    recal_at  = -1;
    busy_from = -1;
    busy_to   = -1;
  endtask

  // recal from idle, the balance moved
  task automatic recal_idle(real balance, bit refuse, int abort_at = -1);
    drive(0, RECAL, 1);
    drive(10, RECAL, 0);

    // stim in its search, amp 0 unless refused
    stim_at(20, refuse ? 9 : 0, 1'b1);
    drive(24, STIM, 0);

    // recal in its search, merged
    drive(40, RECAL, 1);
    drive(45, RECAL, 0);

    expect_recal(START_DELAY, START_DELAY + 1);
    expect_flag(START_DELAY, REFUSED, 0);
    if (refuse) expect_flag(20 + START_DELAY, REFUSED, 1);
    play($sformatf("recal from idle, refuse %0d", refuse), START_DELAY + 1 + RECAL_END + 8,
         balance, abort_at);
  endtask

  int  pulse_aborts[6]  = '{1, 10, 24, 28, 35, 55};
  int  search_aborts[4];  // settle, the third integer bit, the first and the last fraction window
  int  recal_aborts[3];   // settle, the third integer bit, the last fraction window
  real balance;
  int  searches = 0;

  initial begin
    $timeformat(-6, 3, " us", 1);
    #0 search_aborts = '{SETTLE - 10, start_of(SETTLE, 2) + 2,
                         start_of(SETTLE, INTEGER_BITS) + RESET + 1,
                         start_of(SETTLE, DECISIONS - 1) + RESET + 5};
    recal_aborts = '{RECAL_SETTLE - 5, start_of(RECAL_SETTLE, 2) + 2,
                     start_of(RECAL_SETTLE, DECISIONS - 1) + RESET + 5};

    // the timeline against the lengths the design hands to the decks
    check(dut.search.DONE_CYCLES == DONE_EDGE,
          $sformatf("search length: cal_done at edge %0d, the design's DONE_CYCLES %0d", DONE_EDGE,
                    dut.search.DONE_CYCLES));
    check(dut.search.RECAL_CYCLES == RECAL_END,
          $sformatf("recal length: %0d cycles, the design's RECAL_CYCLES %0d", RECAL_END,
                    dut.search.RECAL_CYCLES));
    check(dut.channel[0].sequencer.PULSE_CYCLES == LENGTH,
          $sformatf("pulse length: %0d cycles, the design's PULSE_CYCLES %0d", LENGTH,
                    dut.channel[0].sequencer.PULSE_CYCLES));
    check(dut.channel[0].sequencer.SPAN_CYCLES == SHORTING + 1,
          $sformatf("span: %0d cycles, the design's SPAN_CYCLES %0d", SHORTING + 1,
                    dut.channel[0].sequencer.SPAN_CYCLES));

    // the references against worked examples and full scale
    check(trm_reference(9, 1) == 15, "trm reference: trim 9, amp 1 gives 15");
    for (int code = 0; code < 32; code++)
      check(trm_reference(code, 31) == code, $sformatf("trm reference: trim %0d at amp 31", code));
    time_reference(15, 2, 31);
    check(time_code == 15 && time_cycles == 6, "time reference: k 15 frac 2 amp 31 gives 15 + 6/20");
    time_reference(30, 7, 31);
    check(time_code == 30 && time_cycles == 19, "time reference: k 30 frac 7 amp 31 gives 30 + 19/20");
    time_reference(31, 5, 31);
    check(time_code == 31 && time_cycles == 0, "time reference: k 31 takes no fraction");
    time_reference(0, 0, 1);
    check(time_code == 13 && time_cycles == 14, "time reference: k 0 frac 0 amp 1 gives 13 + 14/20");
    time_reference(16, 0, 10);
    check(time_code == 16 && time_cycles == 1, "time reference: k 16 frac 0 amp 10, 320.5, rounds up");
    time_reference(15, 7, 10);
    check(time_code == 16 && time_cycles == 0, "time reference: k 15 frac 7 amp 10, 319.5, rounds up to 16");

    // reset from power-up
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #10;
    check(outputs === SAFE && flags === RESET_FLAGS,
          {"safe state in reset from power-up", differences(outputs, SAFE),
           flag_differences(flags, RESET_FLAGS)});
    hold_and_release("from power-up");

    // every code and fraction, the ends of the range beyond them, every
    // amplitude with fine set and clear
    for (int point = 0; point < 32 * 8 + 3; point++) begin
      if (point < 32 * 8) balance = point / 8 + (2 * (point % 8) + 1) / 16.0;
      else if (point == 32 * 8) balance = 33.0;      // beyond the range
      else if (point == 32 * 8 + 1) balance = 40.5;  // far beyond it
      else balance = -0.6875;                        // source stronger at code 0
      if (searches++ > 0) begin
        @(negedge clk);
        reset_now($sformatf("before %s", at(balance)));
        hold_and_release($sformatf("before %s", at(balance)));
      end
      search(balance, point % 2, (point / 2) % 2);
      zero_amplitude();
      for (int amplitude = 1; amplitude < 32; amplitude++)
        for (int f = 0; f < 2; f++) pulse(amplitude, (amplitude + f) % 2, amplitude % 4 == 1);
    end

    // reset in each pulse phase, then a clean search and pulse
    for (int i = 0; i < 6; i++) begin
      @(negedge clk);
      reset_now("before a pulse to abort");
      hold_and_release("before a pulse to abort");
      search(9.4375);
      pulse(17, i % 2, 1'b0, pulse_aborts[i]);
      hold_and_release($sformatf("after a reset %0d cycles into a pulse", pulse_aborts[i]));
      search(9.4375);
      pulse(1, 1'b1, 1'b0);
      pulse(1, 1'b0, 1'b0);
    end

    // reset during settle, the integer search and the fraction windows
    for (int i = 0; i < 4; i++) begin
      @(negedge clk);
      reset_now("before a search to abort");
      hold_and_release("before a search to abort");
      search(22.8125, .abort_at(search_aborts[i]));
      hold_and_release($sformatf("after a reset at cycle %0d of the search", search_aborts[i]));
      search(22.8125);
      pulse(31, 1'b1, 1'b0);
      pulse(31, 1'b0, 1'b0);
    end

    // stim and recal already high at release: no edge
    @(negedge clk);
    reset_now("before a release with stim and recal high");
    hold_and_release("with stim and recal high", 1'b1);
    search(5.0625);
    zero_amplitude();
    recal = 1'b0;
    pulse(1, 1'b1, 1'b0);

    // amp 0 in a pulse and in its shorting phase: no request
    stim_at(0, 7, 1'b1);
    drive(5, STIM, 0);
    stim_at(10, 0, 1'b0);
    drive(12, STIM, 0);
    drive(SHORTING + 2, STIM, 1);
    drive(LENGTH + 5, STIM, 0);
    expect_pulse(START_DELAY, 7, 1'b1);
    play("amp 0 in a pulse and in its shorting phase", LENGTH + 20);

    // stim in the pulse's last cycle before its shorting phase: dropped
    stim_at(0, 9, 1'b0);
    drive(5, STIM, 0);
    stim_at(SHORTING, 21, 1'b1);
    drive(SHORTING + 4, STIM, 0);
    expect_pulse(START_DELAY, 9, 1'b0);
    expect_flag(SHORTING + START_DELAY, DROPPED, 1);
    play("stim before the shorting phase", LENGTH + 20);

    // recal in the start-up search merged, a stim in its final cycle refused
    @(negedge clk);
    reset_now("before a search with recal edges");
    hold_and_release("before a search with recal edges");
    search(20.5625, 2, 1'b0, 1'b1);
    zero_amplitude();
    recal = 1'b0;

    // stim in the first shorting cycle held, the next one dropped
    stim_at(0, 11, 1'b1);
    drive(5, STIM, 0);
    stim_at(SHORTING + 1, 26, 1'b0);
    drive(SHORTING + 3, STIM, 0);
    stim_at(SHORTING + 4, 3, 1'b1);
    drive(SHORTING + 6, STIM, 0);
    expect_pulse(START_DELAY, 11, 1'b1);
    expect_pulse(START_DELAY + LENGTH + 1, 26, 1'b0);
    expect_flag(SHORTING + 4 + START_DELAY, DROPPED, 1);
    play("stim held in the shorting phase, the next dropped", 2 * LENGTH + 20);

    // recal from idle clears refused; dropped stays
    recal_idle(25.6875, 1'b0);
    pulse(13, 1'b1, 1'b0);
    pulse(13, 1'b0, 1'b0);
    recal_idle(3.1875, 1'b1);

    // recal in a pulse waits for its shorting phase's end; a recal edge
    // while it waits is merged, a stim then refused
    stim_at(0, 17, 1'b1);
    drive(5, STIM, 0);
    drive(10, RECAL, 1);
    drive(20, RECAL, 0);
    drive(30, RECAL, 1);
    stim_at(40, 4, 1'b0);
    drive(45, STIM, 0);
    drive(50, RECAL, 0);
    expect_pulse(START_DELAY, 17, 1'b1);
    expect_recal(10 + START_DELAY, START_DELAY + LENGTH + 1);
    expect_flag(10 + START_DELAY, REFUSED, 0);
    expect_flag(40 + START_DELAY, REFUSED, 1);
    play("recal in a pulse", START_DELAY + LENGTH + 1 + RECAL_END + 8, 16.9375);

    // recal judged with a stim held in the shorting phase: the held pulse
    // first, amp and fine from its edge; a stim in it refused
    stim_at(0, 30, 1'b0);
    drive(5, STIM, 0);
    stim_at(SHORTING + 8, 6, 1'b1);
    drive(SHORTING + 8, RECAL, 1);
    stim_at(SHORTING + 11, 19, 1'b0);
    drive(SHORTING + 12, STIM, 0);
    drive(SHORTING + 12, RECAL, 0);
    drive(LENGTH + 30, STIM, 1);
    drive(LENGTH + 35, STIM, 0);
    expect_pulse(START_DELAY, 30, 1'b0);
    expect_pulse(START_DELAY + LENGTH + 1, 6, 1'b1);
    expect_recal(SHORTING + 8 + START_DELAY, START_DELAY + 2 * LENGTH + 2);
    expect_flag(SHORTING + 8 + START_DELAY, REFUSED, 0);
    expect_flag(LENGTH + 30 + START_DELAY, REFUSED, 1);
    play("recal with a stim held", START_DELAY + 2 * LENGTH + 2 + RECAL_END + 8, 7.5625);

    // recal a cycle ahead of a stim in the shorting phase: the stim refused
    stim_at(0, 14, 1'b1);
    drive(5, STIM, 0);
    drive(LENGTH - 3, RECAL, 1);
    stim_at(LENGTH - 2, 22, 1'b0);
    drive(LENGTH + 3, STIM, 0);
    drive(LENGTH + 3, RECAL, 0);
    expect_pulse(START_DELAY, 14, 1'b1);
    expect_recal(LENGTH, START_DELAY + LENGTH + 1);
    expect_flag(LENGTH, REFUSED, 0);
    expect_flag(LENGTH + 1, REFUSED, 1);
    play("recal a cycle ahead of a stim", START_DELAY + LENGTH + 1 + RECAL_END + 8, 29.8125);

    // next recal clears refused, the top of the range
    recal_idle(31.9375, 1'b0);
    pulse(31, 1'b1, 1'b0);
    pulse(31, 1'b0, 1'b0);

    // reset during a recal's settle, integer search and last fraction window
    for (int i = 0; i < 3; i++) begin
      recal_idle(12.8125, 1'b1, START_DELAY + 1 + recal_aborts[i]);
      hold_and_release($sformatf("after a reset at cycle %0d of a recal", recal_aborts[i]));
      search(22.8125);
      pulse(31, 1'b1, 1'b0);
      recal_idle(18.0625, 1'b0);
      pulse(5, 1'b1, 1'b0);
    end

    check(bad_decisions == 0, $sformatf("comparator clocked only after a full window: %0d bad decisions",
                                        bad_decisions));
    check(off_edge_changes == 0, $sformatf("outputs change only at clock edges or reset: %0d changes off them, first at %t",
                                           off_edge_changes, first_off_edge));
    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(0, "%0d checks failed", failed);
    $finish(0);
  end

endmodule
