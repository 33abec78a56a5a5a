`timescale 1ns/1ps
// Self-checking bench of benstim_ctrl

module benstim_ctrl_tb;

  localparam realtime PERIOD = 1000.0;  // 1 MHz

  // expected timeline: the search's lengths are read from the RTL's own
  // parameters at time 0 (a hierarchical name is not a constant)
  int SETTLE;
  int BIT;
  int SEARCH_END;                                 // edge that ends the search
  int DONE_EDGE;
  initial begin
    SETTLE     = dut.search.SETTLE_CYCLES;
    BIT        = dut.search.BIT_CYCLES;
    SEARCH_END = SETTLE + 5 * BIT;
    DONE_EDGE  = SEARCH_END + 1;
  end
  localparam int DUMP        = 2;
  localparam int CATHODIC    = 20;
  localparam int INTERPHASE  = 5;
  localparam int ANODIC      = 20;
  localparam int SHORT       = 20;
  localparam int START_DELAY = 3;                 // stim edge to first pulse edge

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp = 1'b0;
  logic       stim = 1'b0;
  logic [4:0] amp = 5'd0;
  logic [4:0] snk, src, trm, trim;
  logic       ctr, el, sh, cal, rst, cmpclk, cmpen, cal_done;

  benstim_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // outputs in the d_cosim order
  typedef logic [27:0] word_t;
  word_t outputs;
  assign outputs = {snk, src, trm, ctr, el, sh, cal, rst, cmpclk, cmpen, cal_done, trim};

  function automatic word_t word(int snk_code, int src_code, int trm_code, bit ctr_on,
                                 bit el_on, bit sh_on, bit cal_on, bit rst_on,
                                 bit cmpclk_on, bit cmpen_on, bit done_on, int trim_code);
    return {5'(snk_code), 5'(src_code), 5'(trm_code), ctr_on, el_on, sh_on, cal_on, rst_on,
            cmpclk_on, cmpen_on, done_on, 5'(trim_code)};
  endfunction

  localparam word_t SAFE = {5'd0, 5'd0, 5'd0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0,
                            1'b0, 5'b10000};

  function automatic string differences(word_t got, word_t want);
    string      names[12] = '{"snk", "src", "trm", "ctr", "el", "sh", "cal", "rst", "cmpclk",
                              "cmpen", "cal_done", "trim"};
    int         lsb[12]   = '{23, 18, 13, 12, 11, 10, 9, 8, 7, 6, 5, 0};
    int         width[12] = '{5, 5, 5, 1, 1, 1, 1, 1, 1, 1, 1, 5};
    logic [4:0] mask, g, w;
    string      text = "";
    for (int i = 0; i < 12; i++) begin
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

  // bench comparator: decides at the cmpclk rising edge, from a target code;
  // outside a full window with both DACs on it answers wrong
  int      target = 0;
  int      bad_decisions = 0;
  realtime rst_fall = 0.0;
  always @(negedge rst) rst_fall = $realtime;
  always @(posedge cmpclk) begin
    if (cmpen && cal && !el && sh && snk == 5'd31 && src == 5'd31 && ctr && !rst &&
        $realtime - rst_fall == 2 * PERIOD)
      cmp <= #(PERIOD / 10) (trm > target);
    else begin
      bad_decisions++;
      cmp <= #(PERIOD / 10) !(trm > target);
    end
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

  // expected search, after edge n from reset release: trial codes from the
  // target's bits, not from a search
  function automatic word_t search_word(int n, int code);
    int s, k, step, trial;
    if (n <= 0) return SAFE;
    if (n < SETTLE) return word(0, 0, 0, 0, 0, 1, 1, 1, 0, 1, 0, 16);
    if (n < SEARCH_END) begin
      s     = n - SETTLE;
      k     = 4 - s / BIT;
      step  = s % BIT;
      trial = ((code >> (k + 1)) << (k + 1)) | (1 << k);
      return word(31, 31, trial, 1, 0, 1, 1, step < 3, step == 5, 1, 0, trial);
    end
    if (n == SEARCH_END) return word(0, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, code);
    return word(0, 0, 0, 0, 0, 1, 0, 1, 0, 0, 1, code);
  endfunction

  // anodic trim reference, in real arithmetic
  function automatic int trm_reference(int code, int amplitude);
    real x, r;
    x = real'((code - 16) * (amplitude + 4)) / 35.0;
    r = (x >= 0.0) ? $floor(x + 0.5) : -$floor(-x + 0.5);
    return 16 + int'(r);
  endfunction

  // expected pulse, after edge j from the first pulse edge
  function automatic word_t pulse_word(int j, int amplitude, int anodic_trim, int code);
    int a = DUMP, b = a + CATHODIC, c = b + INTERPHASE, d = c + DUMP, e = d + ANODIC;
    int f = e + SHORT;
    if (j < 0 || j >= f) return word(0, 0, 0, 0, 0, 1, 0, 1, 0, 0, 1, code);
    if (j < a) return word(amplitude, 0, 0, 0, 0, 0, 1, 1, 0, 0, 1, code);
    if (j < b) return word(amplitude, 0, 0, 0, 1, 0, 0, 1, 0, 0, 1, code);
    if (j < c) return word(0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 1, code);
    if (j < d) return word(0, amplitude, anodic_trim, 1, 0, 0, 1, 1, 0, 0, 1, code);
    if (j < e) return word(0, amplitude, anodic_trim, 1, 1, 0, 0, 1, 0, 0, 1, code);
    return word(0, 0, 0, 0, 0, 1, j == e, 1, 0, 0, 1, code);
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
    check(known(outputs[27:23]), {"snk known after reset ", where});
    check(known(outputs[22:18]), {"src known after reset ", where});
    check(known(outputs[17:13]), {"trm known after reset ", where});
    for (int i = 12; i >= 5; i--) check(known(outputs[i]), $sformatf("output bit %0d known after reset %s", i, where));
    check(known(outputs[4:0]), {"trim known after reset ", where});
  endtask

  // one search from reset release; the first sample is already taken (edge 1)
  task automatic search(int code, bit busy_stim, int abort_at = 0);
    int    bad = 0;
    int    first_n = 0;
    word_t first_got, first_want;
    bit    done_low = 1'b0, done_high = 1'b0;
    target = code;
    for (int n = 1; n <= DONE_EDGE + 3; n++) begin
      if (n > 1) @(negedge clk);
      if (abort_at != 0 && n == abort_at) begin
        #200;
        reset_now($sformatf("during the search at cycle %0d", n));
        return;
      end
      if (outputs !== search_word(n, code)) begin
        if (bad++ == 0) begin
          first_n = n;
          first_got = outputs;
          first_want = search_word(n, code);
        end
      end
      if (n == DONE_EDGE - 1) done_low = (cal_done === 1'b0);
      if (n == DONE_EDGE) done_high = (cal_done === 1'b1);
      // stim edges during settle, during the search and just before cal_done
      if (busy_stim) begin
        amp = 5'd20;
        if (n == 10 || n == SETTLE + 4 || n == DONE_EDGE - 2) stim = 1'b1;
        if (n == 20 || n == SETTLE + 9) stim = 1'b0;
      end
    end
    check(bad == 0, $sformatf("search sequence, target %0d: %0d bad cycles, first after edge %0d:%s",
                              code, bad, first_n, differences(first_got, first_want)));
    check(done_low && done_high, $sformatf("cal_done rises at edge %0d, target %0d", DONE_EDGE, code));
    check(trim === 5'(code), $sformatf("trim %0d for target %0d", trim, code));
    if (busy_stim) begin
      // stim held high across cal_done, then dropped: still no pulse
      bad = 0;
      for (int i = 0; i < 10; i++) begin
        @(negedge clk);
        if (i == 5) begin
          stim = 1'b0;
          amp  = 5'd0;
        end
        if (outputs !== search_word(DONE_EDGE + 4 + i, code)) bad++;
      end
      check(bad == 0, $sformatf("stim before cal_done ignored, target %0d", code));
    end
  endtask

  // stim with amp = 0: nothing happens
  task automatic zero_amplitude(int code);
    int bad = 0;
    amp  = 5'd0;
    stim = 1'b1;
    for (int i = 0; i < 80; i++) begin
      @(negedge clk);
      if (i == 10) stim = 1'b0;
      if (outputs !== search_word(DONE_EDGE + 10, code)) bad++;
    end
    check(bad == 0, $sformatf("amp = 0 ignored, trim %0d", code));
  endtask

  // one pulse, checked cycle by cycle and by its edge times
  task automatic pulse(int code, int amplitude, bit busy, int abort_at = -1000);
    int    length = DUMP + CATHODIC + INTERPHASE + DUMP + ANODIC + SHORT;
    int    anodic_trim = trm_reference(code, amplitude);
    int    bad = 0, trm_bad = 0;
    int    first_j = 0;
    word_t first_got, first_want;
    realtime t0;
    bit    ok;
    stim = 1'b0;
    repeat (3) @(negedge clk);
    clear_edges();
    amp  = 5'(amplitude);
    stim = 1'b1;
    for (int e = 1; e <= START_DELAY + length + 8; e++) begin
      int j = e - START_DELAY;
      @(negedge clk);
      if (j == abort_at) begin
        #200;
        reset_now($sformatf("mid-pulse, %0d cycles after its first edge", j));
        return;
      end
      if (j == 0) t0 = last_edge;
      if (outputs !== pulse_word(j, amplitude, anodic_trim, code)) begin
        if (bad++ == 0) begin
          first_j = j;
          first_got = outputs;
          first_want = pulse_word(j, amplitude, anodic_trim, code);
        end
      end
      if (j >= DUMP + CATHODIC + INTERPHASE && j < DUMP + CATHODIC + INTERPHASE + DUMP + ANODIC &&
          trm !== 5'(anodic_trim)) trm_bad++;
      if (e == 5) stim = 1'b0;
      if (busy) begin
        // amp changes and a second stim, both mid-pulse; the stim rises again
        // near the end of the shorting phase and stays high past it
        if (e == START_DELAY) amp = ~5'(amplitude);
        if (e == 30) stim = 1'b1;
        if (e == 40) stim = 1'b0;
        if (j == length - 2) stim = 1'b1;
      end
    end
    stim = 1'b0;
    check(bad == 0, $sformatf("pulse sequence, trim %0d amp %0d: %0d bad cycles, first %0d after start:%s",
                              code, amplitude, bad, first_j, differences(first_got, first_want)));
    check(trm_bad == 0, $sformatf("anodic trm, trim %0d amp %0d: want %0d", code, amplitude, anodic_trim));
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
    check(ok, $sformatf("pulse edges at one clock edge and phase lengths, trim %0d amp %0d", code, amplitude));
  endtask

  int pulse_aborts[6]  = '{1, 10, 24, 28, 35, 55};
  int search_aborts[2];  // one in the settle wait, one in the search's third bit

  initial begin
    $timeformat(-6, 3, " us", 1);
    #0 search_aborts = '{SETTLE - 10, SETTLE + 2 * BIT + 2};

    // the reference against the worked example and full scale
    check(trm_reference(9, 1) == 15, "trm reference: trim 9, amp 1 gives 15");
    for (int code = 0; code < 32; code++)
      check(trm_reference(code, 31) == code, $sformatf("trm reference: trim %0d at amp 31", code));

    // reset from power-up
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #10;
    check(outputs === SAFE, {"safe state in reset from power-up", differences(outputs, SAFE)});
    hold_and_release("from power-up");

    // every target, every amplitude
    for (int code = 0; code < 32; code++) begin
      if (code > 0) begin
        @(negedge clk);
        reset_now($sformatf("before target %0d", code));
        hold_and_release($sformatf("before target %0d", code));
      end
      search(code, code % 2);
      zero_amplitude(code);
      for (int amplitude = 1; amplitude < 32; amplitude++) pulse(code, amplitude, amplitude % 4 == 1);
    end

    // reset in each pulse phase, then a clean search and pulse
    for (int i = 0; i < 6; i++) begin
      @(negedge clk);
      reset_now("before a pulse to abort");
      hold_and_release("before a pulse to abort");
      search(9, 1'b0);
      pulse(9, 17, 1'b0, pulse_aborts[i]);
      hold_and_release($sformatf("after a reset %0d cycles into a pulse", pulse_aborts[i]));
      search(9, 1'b0);
      pulse(9, 1, 1'b0);
    end

    // reset during settle and during the search
    for (int i = 0; i < 2; i++) begin
      @(negedge clk);
      reset_now("before a search to abort");
      hold_and_release("before a search to abort");
      search(22, 1'b0, search_aborts[i]);
      hold_and_release($sformatf("after a reset at cycle %0d of the search", search_aborts[i]));
      search(22, 1'b0);
      pulse(22, 31, 1'b0);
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
