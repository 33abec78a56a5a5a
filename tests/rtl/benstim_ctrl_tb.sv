`timescale 1ns/1ps
// Self-checking bench of benstim_ctrl

module benstim_ctrl_tb;

  localparam realtime PERIOD = 1000.0;  // 1 MHz

  // expected timeline: the search's primary parameters are read at time 0
  // (a hierarchical name is not a constant), the rest is counted here
  int SETTLE;
  int RESET;
  int WINDOW;                                     // integer decisions
  int FRACTION;                                   // fraction decisions
  int DECISIONS;
  int SEARCH_END;                                 // edge that ends the search
  int DONE_EDGE;
  localparam int INTEGER_BITS = 5;

  function automatic int window_of(int d);
    return d < INTEGER_BITS ? WINDOW : 1 << (d - INTEGER_BITS + 1);
  endfunction

  function automatic int length_of(int d);
    return RESET + window_of(d) + 1;
  endfunction

  // edge after which decision d's first cycle runs
  function automatic int start_of(int d);
    int n = SETTLE;
    for (int e = 0; e < d; e++) n += length_of(e);
    return n;
  endfunction

  initial begin
    SETTLE     = dut.search.SETTLE_CYCLES;
    RESET      = dut.search.RESET_CYCLES;
    WINDOW     = dut.search.WINDOW_CYCLES;
    FRACTION   = dut.search.FRACTION_BITS;
    DECISIONS  = INTEGER_BITS + FRACTION;
    SEARCH_END = start_of(DECISIONS);
    DONE_EDGE  = SEARCH_END + 1;
  end
  localparam int DUMP        = 2;
  localparam int CATHODIC    = 20;
  localparam int INTERPHASE  = 5;
  localparam int ANODIC      = 20;
  localparam int SHORT       = 20;
  localparam int START_DELAY = 3;                 // stim edge to first pulse edge
  localparam int LENGTH      = DUMP + CATHODIC + INTERPHASE + DUMP + ANODIC + SHORT;
  localparam int SOURCE_ON   = DUMP + CATHODIC + INTERPHASE;  // first dump cycle before the anodic phase

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp = 1'b0;
  logic       stim = 1'b0;
  logic [4:0] amp = 5'd0;
  logic       fine = 1'b0;
  logic [4:0] snk, src, trm, trim;
  logic [2:0] frac;
  logic       ctr, el, sh, cal, rst, cmpclk, cmpen, cal_done;

  benstim_ctrl dut (.*);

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
  always @(outputs)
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

  // Expected search for a balance point, after each edge n from reset
  // release: the integer trials from the kept bits, then each fraction
  // window's cycles in sigma-delta order, window cycle i at k + 1 when
  // floor((i + 1) x / 2^F) > floor(i x / 2^F) for the trial x in 2^-F steps,
  // and each decision from the window's mean trim against the balance.
  word_t plan[];
  int    plan_k;                                  // integer search's code
  int    plan_raw;                                // fraction before the end
  int    plan_trim;                               // kept code after rounding
  int    plan_frac;                               // fraction after the end

  task automatic plan_search(real balance);
    int n = SETTLE;
    int kept = 0, fraction = 0;
    plan = new[DONE_EDGE + 1];
    plan[0] = SAFE;
    for (int i = 1; i < SETTLE; i++) plan[i] = word(0, 0, 0, 0, 0, 1, 1, 1, 0, 1, 0, 16, 0);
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
        plan[n++] = word(31, 31, code, 1, 0, 1, 1, s < RESET, s == RESET + w, 1, 0,
                         (d < INTEGER_BITS) ? trial : kept, fraction);
      end
      mean = (d < INTEGER_BITS) ? real'(trial) : kept + real'(up) / w;
      if (!(mean > balance)) begin
        if (d < INTEGER_BITS) kept = trial;
        else fraction = trial;
      end
    end
    plan_k   = kept;
    plan_raw = fraction;
    if (kept == 31) begin
      plan_trim = 31;
      plan_frac = 0;
    end else begin
      plan_trim = kept + (fraction >= (1 << (FRACTION - 1)));
      plan_frac = fraction;
    end
    plan[SEARCH_END] = word(0, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, plan_k, plan_raw);
    plan[DONE_EDGE]  = word(0, 0, 0, 0, 0, 1, 0, 1, 0, 0, 1, plan_trim, plan_frac);
  endtask

  function automatic word_t search_word(int n);
    if (n <= 0) return SAFE;
    if (n >= DONE_EDGE) return plan[DONE_EDGE];
    return plan[n];
  endfunction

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
    if (j < 0 || j >= f) return word(0, 0, 0, 0, 0, 1, 0, 1, 0, 0, 1, code, fraction);
    if (j < a) return word(amplitude, 0, 0, 0, 0, 0, 1, 1, 0, 0, 1, code, fraction);
    if (j < b) return word(amplitude, 0, 0, 0, 1, 0, 0, 1, 0, 0, 1, code, fraction);
    if (j < c) return word(0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 1, code, fraction);
    if (j < d) return word(0, amplitude, want_dump, 1, 0, 0, 1, 1, 0, 0, 1, code, fraction);
    if (j < e) return word(0, amplitude, want_anodic[j - d], 1, 1, 0, 0, 1, 0, 0, 1, code, fraction);
    return word(0, 0, 0, 0, 0, 1, j == e, 1, 0, 0, 1, code, fraction);
  endfunction

  function automatic bit known(word_t w);
    return !$isunknown(w);
  endfunction

  // reset now, wherever the clock is
  task automatic reset_now(string where);
    rst_n = 1'b0;
    #1;
    check(outputs === SAFE, {"safe state at once on reset ", where, differences(outputs, SAFE)});
  endtask

  // hold reset across edges with busy inputs, then release at a falling edge
  task automatic hold_and_release(string where);
    int bad = 0;
    word_t first_bad;
    for (int i = 0; i < 4; i++) begin
      @(negedge clk);
      if (outputs !== SAFE && bad++ == 0) first_bad = outputs;
      stim = ~stim;
      cmp  = ~cmp;
      fine = ~fine;
      amp  = 5'(7 * i + 3);
    end
    check(bad == 0, {"safe state held in reset ", where, differences(first_bad, SAFE)});
    stim = 1'b0;
    cmp  = 1'b0;
    amp  = 5'd0;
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
  endtask

  // the balance point in words
  function automatic string at(real balance);
    return $sformatf("balance %0.4f", balance);
  endfunction

  // one search from reset release; the first sample is already taken (edge 1)
  task automatic search(real balance, bit busy_stim, int abort_at = 0);
    int    bad = 0;
    int    first_n = 0;
    word_t first_got, first_want;
    bit    done_low = 1'b0, done_high = 1'b0;
    int    k_want, frac_want;
    target = balance;
    plan_search(balance);
    // the plan against the description's result: k the integer part clamped
    // to the range, the fraction floor(2^F (balance - k)), none at the ends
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
    for (int n = 1; n <= DONE_EDGE + 3; n++) begin
      if (n > 1) @(negedge clk);
      if (abort_at != 0 && n == abort_at) begin
        #200;
        reset_now($sformatf("during the search at cycle %0d", n));
        return;
      end
      if (outputs !== search_word(n)) begin
        if (bad++ == 0) begin
          first_n = n;
          first_got = outputs;
          first_want = search_word(n);
        end
      end
      if (n == DONE_EDGE - 1) done_low = (cal_done === 1'b0);
      if (n == DONE_EDGE) done_high = (cal_done === 1'b1);
      // stim edges during settle, during the search and just before cal_done
      if (busy_stim) begin
        amp = 5'd20;
        if (n == 10 || n == SETTLE + 4 || n == DONE_EDGE - 2) stim = 1'b1;
        if (n == SETTLE - 2 || n == SETTLE + 9) stim = 1'b0;
      end
    end
    check(bad == 0, $sformatf("search sequence, %s: %0d bad cycles, first after edge %0d:%s",
                              at(balance), bad, first_n, differences(first_got, first_want)));
    check(done_low && done_high, $sformatf("cal_done rises at edge %0d, %s", DONE_EDGE, at(balance)));
    check(trim === 5'(plan_trim) && frac === 3'(plan_frac),
          $sformatf("trim %0d frac %0d for %s (want %0d and %0d)", trim, frac, at(balance),
                    plan_trim, plan_frac));
    if (busy_stim) begin
      // stim held high across cal_done, then dropped: still no pulse
      bad = 0;
      for (int i = 0; i < 10; i++) begin
        @(negedge clk);
        if (i == 5) begin
          stim = 1'b0;
          amp  = 5'd0;
        end
        if (outputs !== search_word(DONE_EDGE + 4 + i)) bad++;
      end
      check(bad == 0, $sformatf("stim before cal_done ignored, %s", at(balance)));
    end
  endtask

  // stim with amp = 0: nothing happens
  task automatic zero_amplitude(real balance);
    int bad = 0;
    amp  = 5'd0;
    stim = 1'b1;
    for (int i = 0; i < 80; i++) begin
      @(negedge clk);
      if (i == 10) stim = 1'b0;
      if (outputs !== search_word(DONE_EDGE + 10)) bad++;
    end
    check(bad == 0, $sformatf("amp = 0 ignored, %s", at(balance)));
  endtask

  // one pulse after the planned search, checked cycle by cycle and by its
  // edge times; busy moves amp and fine after the start and stims again
  task automatic pulse(int amplitude, bit fine_on, bit busy, int abort_at = -1000);
    int    bad = 0, trm_bad = 0;
    int    first_j = 0;
    word_t first_got, first_want;
    realtime t0;
    bit    ok;
    string what = $sformatf("trim %0d frac %0d amp %0d fine %0d", plan_trim, plan_frac,
                            amplitude, fine_on);
    plan_pulse(plan_k, plan_trim, plan_frac, amplitude, fine_on);
    stim = 1'b0;
    repeat (3) @(negedge clk);
    clear_edges();
    amp  = 5'(amplitude);
    fine = fine_on;
    stim = 1'b1;
    for (int e = 1; e <= START_DELAY + LENGTH + 8; e++) begin
      int j = e - START_DELAY;
      @(negedge clk);
      if (j == abort_at) begin
        #200;
        reset_now($sformatf("mid-pulse, %0d cycles after its first edge", j));
        return;
      end
      if (j == 0) t0 = last_edge;
      if (outputs !== pulse_word(j, amplitude, plan_trim, plan_frac)) begin
        if (bad++ == 0) begin
          first_j = j;
          first_got = outputs;
          first_want = pulse_word(j, amplitude, plan_trim, plan_frac);
        end
      end
      if (j >= SOURCE_ON && j < SOURCE_ON + DUMP + ANODIC &&
          trm !== (j < SOURCE_ON + DUMP ? 5'(want_dump) : 5'(want_anodic[j - SOURCE_ON - DUMP])))
        trm_bad++;
      if (e == 5) stim = 1'b0;
      if (busy) begin
        // amp and fine change just after the start and fine again inside the
        // anodic phase; a second stim mid-pulse; the stim rises again near
        // the end of the shorting phase and stays high past it
        if (e == START_DELAY) begin
          amp  = ~5'(amplitude);
          fine = !fine_on;
        end
        if (j == SOURCE_ON + DUMP + 3) fine = fine_on;
        if (j == SOURCE_ON + DUMP + 9) fine = !fine_on;
        if (e == 30) stim = 1'b1;
        if (e == 40) stim = 1'b0;
        if (j == LENGTH - 2) stim = 1'b1;
      end
    end
    stim = 1'b0;
    check(bad == 0, $sformatf("pulse sequence, %s: %0d bad cycles, first %0d after start:%s",
                              what, bad, first_j, differences(first_got, first_want)));
    check(trm_bad == 0, $sformatf("TRM while the source is on, %s: %0d cycles wrong (want %0d in the dump, then %0d cycles at %0d)",
                                  what, trm_bad, want_dump,
                                  fine_on ? time_cycles : 0, fine_on ? time_code + 1 : 0));
    // swaps at one edge, phase lengths from edge times
    ok = el_up.size() == 2 && el_down.size() == 2 && cal_up.size() == 3 && cal_down.size() == 3 &&
         snk_on.size() == 1 && snk_off.size() == 1 && src_on.size() == 1 && src_off.size() == 1 &&
         sh_down.size() == 1 && sh_up.size() == 1;
    if (ok)
      ok = sh_down[0] == t0 && snk_on[0] == t0 && cal_up[0] == t0 &&
           el_up[0] == cal_down[0] && el_up[0] == t0 + DUMP * PERIOD &&
           el_down[0] == cal_up[1] && el_down[0] == snk_off[0] &&
           el_down[0] - el_up[0] == CATHODIC * PERIOD &&
           src_on[0] - el_down[0] == INTERPHASE * PERIOD &&
           el_up[1] == cal_down[1] && el_up[1] - src_on[0] == DUMP * PERIOD &&
           el_down[1] == cal_up[2] && el_down[1] == src_off[0] && el_down[1] == sh_up[0] &&
           el_down[1] - el_up[1] == ANODIC * PERIOD &&
           cal_down[2] - sh_up[0] == PERIOD;
    check(ok, $sformatf("pulse edges at one clock edge and phase lengths, %s", what));
  endtask

  int  pulse_aborts[6]  = '{1, 10, 24, 28, 35, 55};
  int  search_aborts[4];  // settle, the third integer bit, the first and the last fraction window
  real balance;
  int  searches = 0;

  initial begin
    $timeformat(-6, 3, " us", 1);
    #0 search_aborts = '{SETTLE - 10, start_of(2) + 2, start_of(INTEGER_BITS) + RESET + 1,
                         start_of(DECISIONS - 1) + RESET + 5};

    // the timeline against the lengths the design hands to the decks
    check(dut.search.DONE_CYCLES == DONE_EDGE,
          $sformatf("search length: cal_done at edge %0d, the design's DONE_CYCLES %0d", DONE_EDGE,
                    dut.search.DONE_CYCLES));
    check(dut.sequencer.PULSE_CYCLES == LENGTH,
          $sformatf("pulse length: %0d cycles, the design's PULSE_CYCLES %0d", LENGTH,
                    dut.sequencer.PULSE_CYCLES));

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
    check(outputs === SAFE, {"safe state in reset from power-up", differences(outputs, SAFE)});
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
      search(balance, point % 2);
      zero_amplitude(balance);
      for (int amplitude = 1; amplitude < 32; amplitude++)
        for (int f = 0; f < 2; f++) pulse(amplitude, (amplitude + f) % 2, amplitude % 4 == 1);
    end

    // reset in each pulse phase, then a clean search and pulse
    for (int i = 0; i < 6; i++) begin
      @(negedge clk);
      reset_now("before a pulse to abort");
      hold_and_release("before a pulse to abort");
      search(9.4375, 1'b0);
      pulse(17, i % 2, 1'b0, pulse_aborts[i]);
      hold_and_release($sformatf("after a reset %0d cycles into a pulse", pulse_aborts[i]));
      search(9.4375, 1'b0);
      pulse(1, 1'b1, 1'b0);
      pulse(1, 1'b0, 1'b0);
    end

    // reset during settle, the integer search and the fraction windows
    for (int i = 0; i < 4; i++) begin
      @(negedge clk);
      reset_now("before a search to abort");
      hold_and_release("before a search to abort");
      search(22.8125, 1'b0, search_aborts[i]);
      hold_and_release($sformatf("after a reset at cycle %0d of the search", search_aborts[i]));
      search(22.8125, 1'b0);
      pulse(31, 1'b1, 1'b0);
      pulse(31, 1'b0, 1'b0);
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
