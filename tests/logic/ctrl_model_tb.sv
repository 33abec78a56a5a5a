`timescale 1ns/1ps
// benstim_ctrl around the real-number model: the search for every trim code
// and fraction, the ends of the range, the safe state in reset, stim before
// cal_done, amplitude 0, the anodic trim and the charge of a full-scale pulse
//
// Each search case writes a parameter file into the run folder (+run_dir=DIR)
// and loads it into the model. Its source groups put the balance point B
// between two codes,
//   sum I_p + t I_u - I_ctr = sum I_n + (t - B) I_u,
// so the integer search keeps k = floor(B) and the fraction search
// floor(8 (B - k)) eighths. B sits inside an eighth, never at k + 1/2,
// where the first fraction decision would have no input: C + 5/16 and
// C + 11/16 for every code C, at the middle of an eighth, and one point
// three quarters through eighth C mod 8; beyond code 31 and below code 0
// the search must keep the end code with no fraction. The currents' slopes
// are the transistors' at tt: the calibration node's own conductance,
// I_src g_src - I_snk g_snk, makes a fraction decision see the balance up
// to 0.03 step below B, less than the 1/16 step between a middle and the
// thresholds and the 3/32 between the other points and the threshold below.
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
  localparam realtime TIME_OUT   = 1.0e9;   // ns; the run takes about a fifth of it
  localparam real     I_UNIT     = 1.5e-6;  // A, one finger: a trim LSB, a quarter sink LSB
  localparam real     HOLD_POINT = 9.3125;  // balance for the reset-in-a-phase runs
  localparam int      HOLD_AMP   = 17;      // amplitude for the reset-in-a-phase runs

  logic       clk = 1'b0;
  logic       rst_n;                        // X until the first reset
  logic       cmp;
  logic       stim = 1'b0;
  logic [4:0] amp = 5'd0;
  logic       fine = 1'b1;                  // anodic trim in time
  logic [4:0] snk, src, trm;                // DAC controls
  logic       ctr, el, sh, cal, rst;        // centring cell and switches
  logic       cmpclk, cmpen;                // comparator
  logic       cal_done, busy;
  logic [4:0] trim;
  logic [2:0] frac;
  logic       dropped, refused;             // stims dropped or refused, sticky
  real        v_elec = 1.65;                // V, set to VMID once the parameters are read
  real        i_elec;                       // A, out of the IP, summed over each phase

  benstim_ctrl dut (
    .clk, .rst_n, .fine, .recal(1'b0), .cmp, .stim, .amp, .snk, .src, .trm, .ctr, .el, .sh,
    .cal, .rst, .cmpclk, .cmpen, .cal_done, .busy, .trim, .frac, .dropped, .refused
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
  int settle_len, reset_len, window_len, fraction_bits;
  int phase_len[6];           // dump, cathodic, interphase, dump, anodic, shorting
  int search_len;             // release to cal_done, in rising edges
  int fraction_start;         // release to the first fraction decision

  task automatic read_lengths();
    settle_len    = dut.search.SETTLE_CYCLES;
    reset_len     = dut.search.RESET_CYCLES;
    window_len    = dut.search.WINDOW_CYCLES;
    fraction_bits = dut.search.FRACTION_BITS;
    phase_len[0] = dut.channel[0].sequencer.DUMP_CYCLES;
    phase_len[1] = dut.channel[0].sequencer.CATHODIC_CYCLES;
    phase_len[2] = dut.channel[0].sequencer.INTERPHASE_CYCLES;
    phase_len[3] = dut.channel[0].sequencer.DUMP_CYCLES;
    phase_len[4] = dut.channel[0].sequencer.ANODIC_CYCLES;
    phase_len[5] = dut.channel[0].sequencer.SHORT_CYCLES;
    // the settling wait; each of the five integer bits: reset, integration
    // window and one comparator cycle; each fraction bit b: reset, a window
    // of 2^b cycles and one comparator cycle; then one edge that raises
    // cal_done
    fraction_start = settle_len + 5 * (reset_len + window_len + 1);
    search_len = fraction_start + 1;
    for (int b = 1; b <= fraction_bits; b++) search_len += reset_len + (1 << b) + 1;
  endtask

  // ---- what the search keeps, from the description ----
  `include "search_reference.svh"

  // ---- the model's parameters for one case ----
  string run_dir = ".";
  real   balance;             // of the loaded case, in trim steps

  `include "balance_params.svh"

  task automatic load_case(real point);
    string path = $sformatf("%s/params_%.5f.txt", run_dir, point);
    real   sink = 0.0;
    balance = point;
    for (int k = 0; k < 5; k++) sink += 4.0 * (1 << k) * I_UNIT;
    write_balance_params(path, "ctrl_model_tb", point, I_UNIT);
    analog.load(path);
    v_elec = analog.vdd / 2.0;
    // the file must mean what this bench says: (t - B) I_u above the sink at every code
    for (int t = 0; t < 32; t++)
      if (analog.imbalance(5'(t)) * sink / I_UNIT - (t - point) > 1.0e-6 ||
          analog.imbalance(5'(t)) * sink / I_UNIT - (t - point) < -1.0e-6)
        $fatal(1, "ctrl_model_tb: %s does not put the balance at %.4f (code %0d reads %.6f steps)",
               path, point, t, analog.imbalance(5'(t)) * sink / I_UNIT);
  endtask

  // ---- safe state ----
  // EL open, SH closed, every DAC control off, CAL open, RST closed, the
  // comparator off and unclocked, trim at its centre, no fraction and no cal_done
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
    if (frac !== 3'b000) s = {s, $sformatf(" frac %b (want 000)", frac)};
    if (cal_done !== 1'b0) s = {s, $sformatf(" cal_done %b (want 0)", cal_done)};
    if (busy !== 1'b1) s = {s, $sformatf(" busy %b (want 1)", busy)};
    if (dropped !== 1'b0) s = {s, $sformatf(" dropped %b (want 0)", dropped)};
    if (refused !== 1'b0) s = {s, $sformatf(" refused %b (want 0)", refused)};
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
      fine = (i % 3 == 0);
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
  //   3 rises three cycles before cal_done and stays up, so the request
  //     stage judges it in the search's last cycle
  task automatic search(int plan);
    int    rise, fall;
    int    cycles = 0;
    int    code = kept_code(balance);
    int    fraction = kept_fraction(balance);
    string point = $sformatf("balance %.4f", balance);
    case (plan)
      0:       begin rise = settle_len / 2;      fall = -1;              end
      1:       begin rise = settle_len + 7;      fall = -1;              end
      2:       begin rise = settle_len + 3;      fall = settle_len + 12; end
      default: begin rise = search_len - 3;      fall = -1;              end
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
          $sformatf("%s: cal_done %0d cycles after release (want %0d)", point, cycles,
                    search_len));
    tally(cycles <= MAX_SEARCH,
          $sformatf("%s: cal_done %0d cycles after release (at most %0d)", point, cycles,
                    MAX_SEARCH));
    tally(trim === 5'(code) && frac === 3'(fraction),
          $sformatf("%s: the search kept %b and %0d/8 (want %b and %0d/8)", point, trim, frac,
                    5'(code), fraction));
    // the stim that came before cal_done, held up and then let go, is
    // refused and starts nothing
    repeat (20) @(negedge clk);
    stim = 1'b0;
    repeat (40) @(negedge clk);
    watching = 1'b0;
    tally(pulse_signs == 0,
          $sformatf("%s: stim before cal_done (plan %0d) started a pulse: %0d cycles",
                    point, plan, pulse_signs));
    tally(refused === 1'b1 && dropped === 1'b0 && busy === 1'b0,
          $sformatf("%s: stim before cal_done (plan %0d): refused %b, dropped %b, busy %b (want 1, 0, 0)",
                    point, plan, refused, dropped, busy));
  endtask

  // ---- amplitude 0 ----
  task automatic zero_amplitude(bit fine_on);
    amp = 5'd0;
    fine = fine_on;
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
          $sformatf("trim %0d fine %0d: stim at amplitude 0 started a pulse: %0d cycles", trim,
                    fine_on, pulse_signs));
    tally(dropped === 1'b0,
          $sformatf("trim %0d fine %0d: stim at amplitude 0 set dropped", trim, fine_on));
  endtask

  // ---- anodic trim in time, from the design's description ----
  // from the integer search's k and the fraction f (fine set):
  // t = 16 + (k + f + 2^-(F+1) - 16) (amp + 4) / 35 (k = 31: t from k alone),
  // u = round(N t) with halves up for an anodic phase of N cycles, and the
  // phase runs u mod N cycles at floor(u / N) + 1, the rest at floor(u / N),
  // the dump before it at the higher of the two; u from 31 N up is code 31
  // throughout. The nudge only keeps a half that t's rounding put a hair
  // below it: no other value of N t comes within 1/112 of a half.
  int time_code, time_cycles;

  `include "time_trim.svh"

  task automatic time_trm(int k, int fraction, int amplitude);
    time_trim_reference(k, fraction, fraction_bits, amplitude, phase_len[4], time_code,
                        time_cycles);
  endtask

  // ---- charge of the last whole pulse, summed once a cycle ----
  real charge[6];             // A ns, in each phase
  real worst_error[2];        // steps, over the full-scale pulses in range, fine clear and set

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
  // stop_in = p, reset comes in the middle of phase p. fine is set before
  // the stim and moved just after the pulse starts: the pulse keeps the
  // value it started with.
  task automatic pulse(int amplitude, bit fine_on, int stop_in);
    int    want_dump, want_anodic[$];
    int    total = 0;
    int    index = -1, in_phase = 0;
    int    source_cycles = 0, wrong_trm = 0;
    int    wrong_order = 0;
    bit    reached = 1'b0;
    string seen = "absent";
    string what = $sformatf("trim %0d frac %0d amp %0d fine %0d", trim, frac, amplitude, fine_on);
    look_t now, last = REST;
    if (fine_on) begin
      time_trm(integer_code(balance), kept_fraction(balance), amplitude);
      want_dump = time_code + (time_cycles > 0);
      for (int i = 0; i < phase_len[4]; i++) want_anodic.push_back(time_code + (i < time_cycles));
    end else begin
      want_dump = scaled_trm(kept_code(balance), amplitude);
      for (int i = 0; i < phase_len[4]; i++) want_anodic.push_back(want_dump);
    end
    for (int p = 0; p < 6; p++) begin
      total += phase_len[p];
      charge[p] = 0.0;
    end
    amp  = 5'(amplitude);
    fine = fine_on;
    stim = 1'b0;
    repeat (4) @(negedge clk);
    stim = 1'b1;
    for (int n = 0; n < total + 12 && !reached; n++) begin
      int want;
      @(negedge clk);
      if (n == 6) stim = 1'b0;
      now = look();
      if (now != last) begin
        index++;
        in_phase = 0;
        last     = now;
        if (index == 0) fine = !fine_on;
      end else if (index >= 0) in_phase++;
      if (now == ANODIC && in_phase == 3) fine = fine_on;
      if (now == ANODIC && in_phase == 9) fine = !fine_on;
      if (index >= 0 && (index > 5 || now != order[index])) wrong_order++;
      if (index >= 0 && index <= 5) charge[index] += i_elec * PERIOD;
      if (now == DUMP_ANODIC || now == ANODIC) begin
        want = (source_cycles < phase_len[3]) ? want_dump
             : (source_cycles - phase_len[3] < phase_len[4]) ? want_anodic[source_cycles - phase_len[3]]
             : -1;
        source_cycles++;
        if (source_cycles == 1) seen = $sformatf("%b", trm);
        if (trm !== 5'(want) && wrong_trm++ == 0)
          seen = $sformatf("%b at cycle %0d (want %b)", trm, source_cycles - 1, 5'(want));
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
            $sformatf("%s: the pulse did not reach the middle of %s in order (%0d cycles out of order)",
                      what, phase_name[stop_in], wrong_order));
      // a reset that could not be made is a failed check, not a skipped one
      if (!reached) tally(1'b0, {"safe state at once on reset in ", phase_name[stop_in],
                                 ": not tested, the pulse never reached it"});
    end else begin
      tally(wrong_order == 0 && index == 5,
            $sformatf("%s: the pulse's phases out of order (%0d cycles; %0d phases seen, want 6)",
                      what, wrong_order, index + 1));
      tally(source_cycles == phase_len[3] + phase_len[4] && wrong_trm == 0,
            $sformatf("%s: TRM while the source is on %s, %0d of %0d cycles wrong (want %0d in the dump, %0d for %0d cycles, then %0d)",
                      what, seen, wrong_trm, source_cycles, want_dump, want_anodic[0],
                      fine_on ? time_cycles : phase_len[4], want_anodic[phase_len[4] - 1]));
    end
  endtask

  // Charge error of a whole full-scale pulse, in trim steps over the anodic
  // phase: (Q_anodic + Q_cathodic) / (I_u T_anodic). The cathodic phase
  // carries the sink's full scale, 124 I_u a cycle. With the time trim the
  // error is at most 2^-(F+1) step from the centred fraction and 1/(2 N)
  // from the cycle count; with the code alone, half a step.
  localparam real MARGIN = 0.001;           // steps, the sums' rounding

  task automatic charge_error(bit fine_on);
    real step_charge = I_UNIT * phase_len[4] * PERIOD;
    real error = (charge[4] + charge[1]) / step_charge;
    real bound = fine_on ? 1.0 / (1 << (fraction_bits + 1)) + 0.5 / phase_len[4] : 0.5;
    real sink_steps = -charge[1] / (I_UNIT * phase_len[1] * PERIOD);
    tally(sink_steps > 124.0 - 1.0e-6 && sink_steps < 124.0 + 1.0e-6,
          $sformatf("balance %.4f fine %0d: the cathodic phase carried %.6f steps a cycle (want 124)",
                    balance, fine_on, sink_steps));
    tally(error <= bound + MARGIN && error >= -bound - MARGIN,
          $sformatf("balance %.4f fine %0d: charge error %+.4f of a step (at most %.4f)", balance,
                    fine_on, error, bound + MARGIN));
    if (error < 0.0) error = -error;
    if (error > worst_error[fine_on]) worst_error[fine_on] = error;
  endtask

  // ---- one balance point ----
  // its search, amplitude 0, then whole pulses: every amplitude below full
  // scale if asked, fine set at the odd ones (odd_fine) or the even ones,
  // and full scale with fine clear and set, its charge judged inside the
  // range
  bit started = 1'b0;

  task automatic run_case(real point, int plan, bit every_amplitude, bit odd_fine);
    load_case(point);
    if (started) reset_now($sformatf("before the search for balance %.4f", point));
    started = 1'b1;
    hold_reset(3, $sformatf("before the search for balance %.4f", point));
    search(plan % 4);
    zero_amplitude(plan % 2);
    if (every_amplitude)
      for (int a = 1; a < 31; a++) pulse(a, (a % 2 == 1) == odd_fine, -1);
    for (int f = 0; f < 2; f++) begin
      pulse(31, f, -1);
      if (point > 0.0 && point < 31.0) charge_error(f);
    end
  endtask

  // ---- the run ----
  // C + 5/16 and C + 11/16 for every code C, every amplitude; for each C one
  // more point, 3/32 into eighth C mod 8; beyond the range (at 31 + 5/16 and
  // 31 + 11/16 too) and below it
  initial begin
    int at;
    int cases;
    cases = 0;
    void'($value$plusargs("run_dir=%s", run_dir));
    read_lengths();
    worst_error[0] = 0.0;
    worst_error[1] = 0.0;
    // the first reset, from X, once every process waits for it
    #1 rst_n = 1'b0;
    #(PERIOD / 4);
    tally(off_safe() == "", {"safe state at once on the first reset:", off_safe()});

    for (int code = 0; code < 32; code++) begin
      run_case(code + 5.0 / 16, cases++, 1'b1, 1'b1);
      run_case(code + 11.0 / 16, cases++, 1'b1, 1'b0);
      run_case(code + (code % 8) / 8.0 + 3.0 / 32, cases++, 1'b0, 1'b0);
    end
    run_case(33.0, cases++, 1'b1, 1'b1);
    run_case(-5.0 / 16, cases++, 1'b1, 1'b0);  // the source stronger already at code 0

    // reset in each phase of a pulse, then a new search and a whole pulse
    load_case(HOLD_POINT);
    for (int p = 0; p < 6; p++) begin
      reset_now($sformatf("before a pulse stopped in %s", phase_name[p]));
      hold_reset(3, "before a pulse to stop");
      search(p % 4);
      pulse(HOLD_AMP, p % 2, p);
      hold_reset(3, {"after a reset in ", phase_name[p]});
      search(0);
      pulse(HOLD_AMP, !(p % 2), -1);
    end

    // reset in the settling wait, in the search's third bit and in its
    // second fraction window
    for (int s = 0; s < 3; s++) begin
      at = (s == 0) ? settle_len / 3
         : (s == 1) ? settle_len + 2 * (reset_len + window_len + 1) + 1
         : fraction_start + (reset_len + 2 + 1) + reset_len + 2;
      reset_now("before a search to stop");
      hold_reset(3, "before a search to stop");
      @(negedge clk);
      rst_n = 1'b1;
      repeat (at) @(negedge clk);
      reset_now($sformatf("%0d cycles after release, in the %s", at,
                          s == 0 ? "settling wait" : s == 1 ? "integer search" : "fraction search"));
      hold_reset(3, "after a reset during a search");
      search(2);
    end

    $display("worst charge error at full scale, code alone: %.4f of a step", worst_error[0]);
    $display("worst charge error at full scale, time trim: %.4f of a step", worst_error[1]);
    print_tally();
    $finish;
  end

endmodule
