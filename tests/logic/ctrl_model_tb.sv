`timescale 1ns/1ps
// benstim_ctrl around the real-number model: the search for every trim code,
// the safe state in reset, stim before cal_done, amplitude 0, the anodic trim
//
// Each search case writes a parameter file into the run folder (+run_dir=DIR)
// and loads it into the model. Its source groups put the source's net current
// at trim t half a trim step away from the sink,
//   sum I_p + t I_u - I_ctr = sum I_n + (t - C - 1/2) I_u,
// so the largest code with the source not above the sink is C, and every
// comparator decision has half a trim step of margin. C runs over all 32 codes.
// The search's and the pulse's lengths are read from the design at run time.
//
// Prints a FAIL line for each failed check, then
//   failures = N
//   checks = N
// A failed check is counted and the run goes on. Only a run that cannot go on
// stops with $fatal: the model's own stops, a parameter file that does not say
// what this bench means, or the time-out.
module ctrl_model_tb;

  localparam realtime PERIOD     = 1000.0;  // ns, 1 MHz
  localparam int      MAX_SEARCH = 120;     // cycles from release to cal_done, at most
  localparam int      WAIT_LIMIT = 1000;    // cycles a bench wait may take before it gives up
  localparam realtime TIME_OUT   = 1.0e9;   // ns; the run takes about a tenth of it
  localparam real     I_UNIT     = 1.5e-6;  // A, one finger: a trim LSB, a quarter sink LSB
  localparam int      HOLD_CODE  = 9;       // trim for the reset-in-a-phase runs
  localparam int      HOLD_AMP   = 17;      // amplitude for the reset-in-a-phase runs

  logic       clk = 1'b0;
  logic       rst_n;                        // X until the first reset
  logic       cmp;
  logic       stim = 1'b0;
  logic [4:0] amp = 5'd0;
  logic [4:0] snk, src, trm;                // DAC controls
  logic       ctr, el, sh, cal, rst;        // centring cell and switches
  logic       cmpclk, cmpen;                // comparator
  logic       cal_done;
  logic [4:0] trim;
  real        v_elec = 1.65;                // V, set to VMID once the parameters are read
  real        i_elec;                       // A, out of the IP (unused: the electrode is not judged here)

  benstim_ctrl dut (
    .clk, .rst_n, .cmp, .stim, .amp, .snk, .src, .trm, .ctr, .el, .sh, .cal, .rst,
    .cmpclk, .cmpen, .cal_done, .trim
  );

  benstim_rnm analog (
    .snk, .src, .trm, .ctr, .el, .sh, .cal, .rst, .cmpclk, .cmpen, .cmpo(cmp), .v_elec,
    .i_elec
  );

  always #(PERIOD / 2) clk = !clk;

  initial begin
    #(TIME_OUT);
    $fatal(1, "ctrl_model_tb: time-out after %0t", $realtime);
  end

  // ---- tally ----
  `include "tally.svh"

  // ---- the design's own lengths, read at run time ----
  int settle_len, reset_len, window_len;
  int phase_len[6];           // dump, cathodic, interphase, dump, anodic, shorting
  int search_len;             // release to cal_done, in rising edges

  task automatic read_lengths();
    settle_len   = dut.search.SETTLE_CYCLES;
    reset_len    = dut.search.RESET_CYCLES;
    window_len   = dut.search.WINDOW_CYCLES;
    phase_len[0] = dut.sequencer.DUMP_CYCLES;
    phase_len[1] = dut.sequencer.CATHODIC_CYCLES;
    phase_len[2] = dut.sequencer.INTERPHASE_CYCLES;
    phase_len[3] = dut.sequencer.DUMP_CYCLES;
    phase_len[4] = dut.sequencer.ANODIC_CYCLES;
    phase_len[5] = dut.sequencer.SHORT_CYCLES;
    // the settling wait; each of the five bits: reset, integration window and
    // one comparator cycle; then one edge that raises cal_done
    search_len = settle_len + 5 * (reset_len + window_len + 1) + 1;
  endtask

  // ---- the model's parameters for one case ----
  string run_dir = ".";

  task automatic load_case(int code);
    string path = $sformatf("%s/params_code%02d.txt", run_dir, code);
    int    fd;
    real   sink = 0.0;
    real   centre = 16.0 * I_UNIT;
    real   dac;
    for (int k = 0; k < 5; k++) sink += 4.0 * (1 << k) * I_UNIT;
    dac = sink + centre - (code + 0.5) * I_UNIT;
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "ctrl_model_tb: cannot write %s", path);
    $fdisplay(fd, "# ctrl_model_tb: the source's net current crosses the sink");
    $fdisplay(fd, "# half a trim step above code %0d", code);
    $fdisplay(fd, "vdd 3.3");
    for (int k = 0; k < 5; k++) begin
      $fdisplay(fd, "i_n%0d %.12e", k, 4.0 * (1 << k) * I_UNIT);
      $fdisplay(fd, "i_p%0d %.12e", k, dac * (1 << k) / 31.0);
      $fdisplay(fd, "i_t%0d %.12e", k, (1 << k) * I_UNIT);
    end
    $fdisplay(fd, "i_ctr %.12e", centre);
    $fdisplay(fd, "g_snk 0.02      # 1/V");
    $fdisplay(fd, "g_src 0.03      # 1/V");
    $fdisplay(fd, "vk_snk 0.35     # V");
    $fdisplay(fd, "vk_src 0.45     # V");
    $fdisplay(fd, "c_caln 3e-12    # F");
    $fdisplay(fd, "v_os 0          # decisions rest on the current's sign");
    $fdisplay(fd, "r_sh 2000       # Ohm");
    $fclose(fd);
    analog.load(path);
    v_elec = analog.vdd / 2.0;
    // the file must mean what this bench says: not above the sink at C, above at C + 1
    if (analog.imbalance(5'(code)) >= 0.0 ||
        (code < 31 && analog.imbalance(5'(code + 1)) <= 0.0))
      $fatal(1, "ctrl_model_tb: %s does not put the boundary above code %0d", path, code);
  endtask

  // ---- safe state ----
  // EL open, SH closed, every DAC control off, CAL open, RST closed, the
  // comparator off and unclocked, trim at its centre and no cal_done
  function automatic string off_safe();
    string s = "";
    if (el !== 1'b0) s = {s, $sformatf(" EL %b (want 0)", el)};
    if (sh !== 1'b1) s = {s, $sformatf(" SH %b (want 1)", sh)};
    if (snk !== 5'd0) s = {s, $sformatf(" SNK %b (want 00000)", snk)};
    if (src !== 5'd0) s = {s, $sformatf(" SRC %b (want 00000)", src)};
    if (trm !== 5'd0) s = {s, $sformatf(" TRM %b (want 00000)", trm)};
    if (ctr !== 1'b0) s = {s, $sformatf(" CTR %b (want 0)", ctr)};
    if (cal !== 1'b0) s = {s, $sformatf(" CAL %b (want 0)", cal)};
    if (rst !== 1'b1) s = {s, $sformatf(" RST %b (want 1)", rst)};
    if (cmpen !== 1'b0) s = {s, $sformatf(" CMPEN %b (want 0)", cmpen)};
    if (cmpclk !== 1'b0) s = {s, $sformatf(" CMPCLK %b (want 0)", cmpclk)};
    if (trim !== 5'b10000) s = {s, $sformatf(" trim %b (want 10000)", trim)};
    if (cal_done !== 1'b0) s = {s, $sformatf(" cal_done %b (want 0)", cal_done)};
    return s;
  endfunction

  // reset a quarter period after the falling clock edge at which it is called,
  // checked 1 ns later, long before the next rising edge
  task automatic reset_now(string where);
    string   seen;
    realtime next_edge;
    if (clk !== 1'b0) $fatal(1, "ctrl_model_tb: reset_now called off a falling edge");
    #(PERIOD / 4);
    next_edge = $realtime + PERIOD / 4;
    rst_n = 1'b0;
    #1;
    seen = off_safe();
    tally(seen == "" && $realtime < next_edge,
          {"safe state at once on reset ", where, ":", seen});
  endtask

  // reset held across edges while the inputs move
  task automatic hold_reset(int cycles, string where);
    string first = "";
    int    wrong = 0;
    for (int i = 0; i < cycles; i++) begin
      @(posedge clk);
      #1;
      if (off_safe() != "" && wrong++ == 0) first = off_safe();
      stim = (i % 2 == 0);
      amp  = 5'(5 * i + 11);
    end
    tally(wrong == 0, $sformatf("safe state held in reset %s: %0d cycles off, first:%s", where,
                                wrong, first));
    stim = 1'b0;
    amp  = 5'd0;
  endtask

  // ---- no pulse while watched ----
  // a pulse shows as EL closing, or as a DAC, CAL or open SH once cal_done is up
  bit watching = 1'b0;
  int pulse_signs = 0;
  always @(negedge clk)
    if (watching && (el !== 1'b0 ||
                     (cal_done === 1'b1 &&
                      (snk !== 5'd0 || src !== 5'd0 || trm !== 5'd0 || cal !== 1'b0 || sh !== 1'b1))))
      pulse_signs++;

  // ---- release and search ----
  // stim plans before cal_done, all with a nonzero amplitude:
  //   0 rises in the settling wait and stays up past cal_done
  //   1 rises in the search and stays up past cal_done
  //   2 rises and falls within the search
  //   3 rises two cycles before cal_done and stays up
  task automatic search(int code, int plan);
    int rise, fall;
    int cycles = 0;
    case (plan)
      0:       begin rise = settle_len / 2;      fall = -1;              end
      1:       begin rise = settle_len + 7;      fall = -1;              end
      2:       begin rise = settle_len + 3;      fall = settle_len + 12; end
      default: begin rise = search_len - 2;      fall = -1;              end
    endcase
    @(negedge clk);
    amp         = 5'd20;
    stim        = 1'b0;
    pulse_signs = 0;
    watching    = 1'b1;
    rst_n       = 1'b1;
    while (cal_done !== 1'b1 && cycles < WAIT_LIMIT) begin
      @(posedge clk);
      cycles++;
      #1;
      if (cycles == rise) stim = 1'b1;
      if (cycles == fall) stim = 1'b0;
    end
    tally(cycles == search_len,
          $sformatf("code %0d: cal_done %0d cycles after release (want %0d)", code, cycles,
                    search_len));
    tally(cycles <= MAX_SEARCH,
          $sformatf("code %0d: cal_done %0d cycles after release (at most %0d)", code, cycles,
                    MAX_SEARCH));
    tally(trim === 5'(code), $sformatf("code %0d: the search kept %b (want %b)", code, trim,
                                       5'(code)));
    // the stim that came before cal_done, held and then dropped, starts nothing
    repeat (20) @(negedge clk);
    stim = 1'b0;
    repeat (20) @(negedge clk);
    watching = 1'b0;
    tally(pulse_signs == 0,
          $sformatf("code %0d: stim before cal_done (plan %0d) started a pulse: %0d cycles",
                    code, plan, pulse_signs));
  endtask

  // ---- amplitude 0 ----
  task automatic zero_amplitude(int code);
    amp = 5'd0;
    stim = 1'b0;
    repeat (4) @(negedge clk);
    pulse_signs = 0;
    watching    = 1'b1;
    stim        = 1'b1;
    repeat (6) @(negedge clk);
    stim = 1'b0;
    repeat (40) @(negedge clk);
    watching = 1'b0;
    tally(pulse_signs == 0,
          $sformatf("code %0d: stim at amplitude 0 started a pulse: %0d cycles", code,
                    pulse_signs));
  endtask

  // ---- anodic trim, from the design's description ----
  // TRM = 16 + round((trim - 16) (amp + 4) / 35), to the nearest integer
  // (35 is odd, so no value falls on a half)
  function automatic int scaled_trm(int code, int amplitude);
    real x = (code - 16) * (amplitude + 4) / 35.0;
    return 16 + $rtoi(x + (x < 0.0 ? -0.5 : 0.5));
  endfunction

  // ---- pulse phases as the outputs show them ----
  typedef enum int {REST, DUMP_CATHODIC, CATHODIC, GAP, DUMP_ANODIC, ANODIC, ODD} look_t;
  // in pulse order; the shorting phase looks like rest, and is told by its place
  look_t      order[6] = '{DUMP_CATHODIC, CATHODIC, GAP, DUMP_ANODIC, ANODIC, REST};
  string      phase_name[6] = '{"the dump before the cathodic phase", "the cathodic phase",
                                "the interphase gap", "the dump before the anodic phase",
                                "the anodic phase", "the shorting phase"};

  function automatic look_t look();
    bit snk_on = (snk !== 5'd0), src_on = (src !== 5'd0);
    if (el === 1'b1 && sh === 1'b0 && cal === 1'b0 && snk_on && !src_on) return CATHODIC;
    if (el === 1'b1 && sh === 1'b0 && cal === 1'b0 && src_on && !snk_on) return ANODIC;
    if (el === 1'b0 && sh === 1'b0 && cal === 1'b1) begin
      if (snk_on && !src_on) return DUMP_CATHODIC;
      if (src_on && !snk_on) return DUMP_ANODIC;
      if (!snk_on && !src_on) return GAP;
    end
    if (el === 1'b0 && sh === 1'b1 && !snk_on && !src_on) return REST;
    return ODD;
  endfunction

  // One pulse at an amplitude, followed phase by phase. With stop_in < 0 the
  // pulse runs to its end and TRM is checked while the source is on; with
  // stop_in = p, reset comes in the middle of phase p.
  task automatic pulse(int amplitude, int stop_in);
    int    want = scaled_trm(trim, amplitude);
    int    total = 0;
    int    index = -1, in_phase = 0;
    int    source_cycles = 0, wrong_trm = 0;
    int    wrong_order = 0;
    bit    reached = 1'b0;
    string seen = "absent";
    look_t now, last = REST;
    for (int p = 0; p < 6; p++) total += phase_len[p];
    amp  = 5'(amplitude);
    stim = 1'b0;
    repeat (4) @(negedge clk);
    stim = 1'b1;
    for (int n = 0; n < total + 12 && !reached; n++) begin
      @(negedge clk);
      if (n == 6) stim = 1'b0;
      now = look();
      if (now != last) begin
        index++;
        in_phase = 0;
        last     = now;
      end else if (index >= 0) in_phase++;
      if (index >= 0 && (index > 5 || now != order[index])) wrong_order++;
      if (now == DUMP_ANODIC || now == ANODIC) begin
        source_cycles++;
        if (source_cycles == 1) seen = $sformatf("%b", trm);
        if (trm !== 5'(want) && wrong_trm++ == 0) seen = $sformatf("%b", trm);
      end
      if (stop_in >= 0 && index == stop_in && now == order[stop_in] &&
          in_phase == phase_len[stop_in] / 2) begin
        reached = 1'b1;
        reset_now({"in ", phase_name[stop_in]});
      end
    end
    stim = 1'b0;
    if (stop_in >= 0) begin
      tally(reached && wrong_order == 0,
            $sformatf("trim %0d amp %0d: the pulse did not reach the middle of %s in order (%0d cycles out of order)",
                      trim, amplitude, phase_name[stop_in], wrong_order));
      // a reset that could not be made is a failed check, not a skipped one
      if (!reached) tally(1'b0, {"safe state at once on reset in ", phase_name[stop_in],
                                 ": not tested, the pulse never reached it"});
    end else begin
      tally(wrong_order == 0 && index == 5,
            $sformatf("trim %0d amp %0d: the pulse's phases out of order (%0d cycles; %0d phases seen, want 6)",
                      trim, amplitude, wrong_order, index + 1));
      tally(source_cycles == phase_len[3] + phase_len[4] && wrong_trm == 0,
            $sformatf("trim %0d amp %0d: TRM while the source is on %s, %0d of %0d cycles wrong (want %b for %0d cycles)",
                      trim, amplitude, seen, wrong_trm, source_cycles, 5'(want),
                      phase_len[3] + phase_len[4]));
    end
  endtask

  // ---- the run ----
  initial begin
    int at;
    void'($value$plusargs("run_dir=%s", run_dir));
    read_lengths();
    // the first reset, from X, once every process waits for it
    #1 rst_n = 1'b0;
    #(PERIOD / 4);
    tally(off_safe() == "", {"safe state at once on the first reset:", off_safe()});

    // every code: its search, stim before cal_done, amplitude 0, every amplitude
    for (int code = 0; code < 32; code++) begin
      load_case(code);
      if (code > 0) reset_now($sformatf("before the search for code %0d", code));
      hold_reset(3, $sformatf("before the search for code %0d", code));
      search(code, code % 4);
      zero_amplitude(code);
      for (int a = 1; a < 32; a++) pulse(a, -1);
    end

    // reset in each phase of a pulse, then a new search and a whole pulse
    load_case(HOLD_CODE);
    for (int p = 0; p < 6; p++) begin
      reset_now($sformatf("before a pulse stopped in %s", phase_name[p]));
      hold_reset(3, "before a pulse to stop");
      search(HOLD_CODE, p % 4);
      pulse(HOLD_AMP, p);
      hold_reset(3, {"after a reset in ", phase_name[p]});
      search(HOLD_CODE, 0);
      pulse(HOLD_AMP, -1);
    end

    // reset in the settling wait and in the search's third bit
    for (int s = 0; s < 2; s++) begin
      at = (s == 0) ? settle_len / 3 : settle_len + 2 * (reset_len + window_len + 1) + 1;
      reset_now("before a search to stop");
      hold_reset(3, "before a search to stop");
      @(negedge clk);
      rst_n = 1'b1;
      repeat (at) @(negedge clk);
      reset_now($sformatf("%0d cycles after release, in the %s", at,
                          s == 0 ? "settling wait" : "search"));
      hold_reset(3, "after a reset during a search");
      search(HOLD_CODE, 2);
    end

    print_tally();
    $finish;
  end

endmodule
