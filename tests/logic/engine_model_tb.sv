`timescale 1ns/1ps
// The four-channel engine around four real-number models, against a scoreboard of its rules
//
// The scoreboard steps the engine's rules edge by edge from the inputs the
// bench drives, and predicts every control of every channel, each stim
// edge's outcome and the status outputs; we compare the outputs with it after
// every rising edge. Watchers that read only the outputs check what must hold
// whatever the inputs: one span at a time, no DAC or trim gate switching
// beside another channel's closed EL, no EL in a window, no output change off
// a clock edge. Each channel's model gets its own parameter file with its
// balance point in the middle of an eighth (written as ctrl_model_tb.sv
// writes it), and every length comes from the design at run time.
// Prints a FAIL line for each failed check, then
//   failures = N
//   checks = N
// A run that cannot go on (a parameter file that does not say what the bench
// means, a plan behind time, a wait past its limit) stops with $fatal.
module engine_model_tb;

  localparam int      CHANNELS    = 4;
  localparam realtime PERIOD      = 1000.0;  // ns, 1 MHz
  localparam int      RUN_LIMIT   = 60000;   // cycles; the run takes about 12000
  localparam int      WAIT_LIMIT  = 1000;    // cycles a bench wait may take before it gives up
  localparam int      RECAL_LIMIT = 120;     // cycles from a recal search's start to its end
  localparam real     I_UNIT      = 1.5e-6;  // A, one finger: a trim LSB, a quarter sink LSB
  localparam int      RECORDS     = 1024;    // stim edges that become requests
  localparam int      STIM_PERIOD = 200;     // cycles, 5 kHz

  logic                     clk = 1'b0;
  logic                     rst_n;             // X until the first reset
  logic                     fine = 1'b0;
  logic                     recal = 1'b0;
  logic [CHANNELS-1:0]      stim = '0;
  logic [CHANNELS-1:0][4:0] amp = '0;
  real                      v_elec [CHANNELS];
  real                      i_elec [CHANNELS];
  logic                     cal_done, busy;
  logic [CHANNELS-1:0][4:0] trim;
  logic [CHANNELS-1:0][2:0] frac;
  logic [CHANNELS-1:0]      dropped, refused;

  benstim_channels_rnm #(.CHANNELS(CHANNELS)) chip (
    .clk, .rst_n, .fine, .recal, .stim, .amp, .v_elec, .i_elec, .cal_done, .busy, .trim, .frac,
    .dropped, .refused
  );

  always #(PERIOD / 2) clk = !clk;

  int cycles_run = 0;
  always @(posedge clk)
    if (++cycles_run > RUN_LIMIT)
      $fatal(1, "engine_model_tb: still running after %0d cycles", RUN_LIMIT);

  `include "tally.svh"
  `include "time_trim.svh"

  // ---- the design's lengths ----
  int settle_len, recal_settle_len, reset_len, window_len, fraction_bits, spacing, lead;
  int done_len, recal_len;    // release to cal_done; a recal search's first edge to its end
  int phase_len[6];           // dump, cathodic, interphase, dump, anodic, shorting
  int phase_end[6];           // first pulse cycle after each phase
  int span_len, pulse_len;

  // settle wait, five integer decisions, the fraction decisions, one final cycle
  function automatic int search_length(int settle);
    int n = settle + 1;
    for (int d = 0; d < 5; d++) n += reset_len + window_len + 1;
    for (int b = 1; b <= fraction_bits; b++) n += reset_len + (1 << b) + 1;
    return n;
  endfunction

  function automatic int turn_on(int settle, int c);
    return settle + reset_len - lead - spacing * (CHANNELS - 1 - c);
  endfunction

  task automatic read_lengths();
    settle_len       = chip.control.search.SETTLE_CYCLES;
    recal_settle_len = chip.control.search.RECAL_SETTLE_CYCLES;
    reset_len        = chip.control.search.RESET_CYCLES;
    window_len       = chip.control.search.WINDOW_CYCLES;
    fraction_bits    = chip.control.search.FRACTION_BITS;
    spacing          = chip.control.search.TURN_ON_SPACING;
    lead             = chip.control.search.TURN_ON_LEAD;
    phase_len[0]     = chip.control.channel[0].sequencer.DUMP_CYCLES;
    phase_len[1]     = chip.control.channel[0].sequencer.CATHODIC_CYCLES;
    phase_len[2]     = chip.control.channel[0].sequencer.INTERPHASE_CYCLES;
    phase_len[3]     = chip.control.channel[0].sequencer.DUMP_CYCLES;
    phase_len[4]     = chip.control.channel[0].sequencer.ANODIC_CYCLES;
    phase_len[5]     = chip.control.channel[0].sequencer.SHORT_CYCLES;
    for (int p = 0; p < 6; p++) phase_end[p] = (p > 0 ? phase_end[p - 1] : 0) + phase_len[p];
    pulse_len = phase_end[5];
    span_len  = phase_end[4] + 1;
    done_len  = search_length(settle_len);
    recal_len = search_length(recal_settle_len);
    tally(done_len == chip.control.search.DONE_CYCLES,
          $sformatf("lengths: DONE_CYCLES %0d, the search's parts add up to %0d",
                    chip.control.search.DONE_CYCLES, done_len));
    tally(recal_len == chip.control.search.RECAL_CYCLES,
          $sformatf("lengths: RECAL_CYCLES %0d, the recal search's parts add up to %0d",
                    chip.control.search.RECAL_CYCLES, recal_len));
    tally(recal_len <= RECAL_LIMIT,
          $sformatf("lengths: a recal search takes %0d cycles (at most %0d)", recal_len,
                    RECAL_LIMIT));
    tally(pulse_len == chip.control.channel[0].sequencer.PULSE_CYCLES &&
          span_len == chip.control.channel[0].sequencer.SPAN_CYCLES,
          $sformatf("lengths: PULSE_CYCLES %0d, SPAN_CYCLES %0d; the phases add up to %0d, %0d",
                    chip.control.channel[0].sequencer.PULSE_CYCLES,
                    chip.control.channel[0].sequencer.SPAN_CYCLES, pulse_len, span_len));
    tally(turn_on(recal_settle_len, 0) >= 0,
          $sformatf("lengths: channel 0 turns on at count %0d of the recal settle wait",
                    turn_on(recal_settle_len, 0)));
  endtask

  // ---- what the search keeps, from the description ----
  `include "search_reference.svh"

  // ---- each channel's model parameters ----
  // the source groups put the balance point B between two codes,
  //   sum I_p + t I_u - I_ctr = sum I_n + (t - B) I_u
  string run_dir = ".";
  real   balance [CHANNELS];

  function automatic real model_imbalance(int c, int t);
    case (c)
      0:       return chip.channel[0].analog.imbalance(5'(t));
      1:       return chip.channel[1].analog.imbalance(5'(t));
      2:       return chip.channel[2].analog.imbalance(5'(t));
      default: return chip.channel[3].analog.imbalance(5'(t));
    endcase
  endfunction

  `include "balance_params.svh"

  task automatic load_point(int c, real point);
    string path = $sformatf("%s/params_channel%0d_%.5f.txt", run_dir, c, point);
    real   sink = 0.0;
    real   error;
    for (int k = 0; k < 5; k++) sink += 4.0 * (1 << k) * I_UNIT;
    write_balance_params(path, $sformatf("engine_model_tb, channel %0d", c), point, I_UNIT);
    case (c)
      0:       chip.channel[0].analog.load(path);
      1:       chip.channel[1].analog.load(path);
      2:       chip.channel[2].analog.load(path);
      default: chip.channel[3].analog.load(path);
    endcase
    balance[c] = point;
    v_elec[c]  = chip.channel[0].analog.vdd / 2.0;
    for (int t = 0; t < 32; t++) begin
      error = model_imbalance(c, t) * sink / I_UNIT - (t - point);
      if (error > 1.0e-6 || error < -1.0e-6)
        $fatal(1, "engine_model_tb: %s does not put the balance at %.4f (code %0d: %.6f steps)",
               path, point, t, model_imbalance(c, t) * sink / I_UNIT);
    end
  endtask

  // ---- controls as one word a channel ----
  // field positions: SNK, SRC and TRM are 5 bits wide, CTR the lowest DAC bit
  typedef logic [21:0] look_t;
  localparam int SNK = 17, SRC = 12, TRM = 7, CTR = 6, EL = 5, SH = 4, CAL = 3, RST = 2,
                 CMPCLK = 1, CMPEN = 0;

  function automatic look_t seen(int c);
    return {chip.snk[c], chip.src[c], chip.trm[c], chip.ctr[c], chip.el[c], chip.sh[c],
            chip.cal[c], chip.rst[c], chip.cmpclk[c], chip.cmpen[c]};
  endfunction

  function automatic look_t rest_look();
    look_t l = '0;
    l[SH]  = 1'b1;
    l[RST] = 1'b1;
    return l;
  endfunction

  function automatic string show(look_t l);
    return $sformatf("SNK %0d SRC %0d TRM %0d CTR %b EL %b SH %b CAL %b RST %b CMPCLK %b CMPEN %b",
                     l[SNK +: 5], l[SRC +: 5], l[TRM +: 5], l[CTR], l[EL], l[SH], l[CAL], l[RST],
                     l[CMPCLK], l[CMPEN]);
  endfunction

  // the expected look; TRM may also read trm_other, if not negative
  look_t want;
  int    trm_other;

  function automatic bit trm_only(look_t l);
    look_t a = l;
    look_t b = want;
    a[TRM +: 5] = '0;
    b[TRM +: 5] = '0;
    return a === b;
  endfunction

  function automatic bit as_wanted(look_t l);
    return trm_only(l) &&
           (l[TRM +: 5] === want[TRM +: 5] || (trm_other >= 0 && l[TRM +: 5] === 5'(trm_other)));
  endfunction

  // lockstep search at count n of a settle wait of `settle` cycles, for
  // channel c whose integer search ends at k
  function automatic void search_look(int c, int n, int settle, int k);
    int p, length;
    want      = rest_look();
    trm_other = -1;
    if (n < settle) begin
      want[CAL]   = 1'b1;
      want[CMPEN] = 1'b1;
      if (n >= turn_on(settle, c)) begin
        want[SNK +: 5] = 5'd31;
        want[SRC +: 5] = 5'd31;
        want[TRM +: 5] = 5'd16;
        want[CTR] = 1'b1;
      end
      return;
    end
    p = n - settle;
    for (int d = 0; d < 5 + fraction_bits; d++) begin
      length = reset_len + (d < 5 ? window_len : 1 << (d - 4)) + 1;
      if (p < length) begin
        want[CAL]    = 1'b1;
        want[CMPEN]  = 1'b1;
        want[SNK +: 5]    = 5'd31;
        want[SRC +: 5]    = 5'd31;
        want[CTR]    = 1'b1;
        want[RST]    = (p < reset_len);
        want[CMPCLK] = (p == length - 1);
        // integer trials from the bits above, fraction windows at k or k + 1
        if (d < 5) begin
          want[TRM +: 5] = 5'(((k >> (5 - d)) << (5 - d)) | (1 << (4 - d)));
        end else begin
          want[TRM +: 5]  = 5'(k);
          trm_other = (k < 31) ? k + 1 : -1;
        end
        return;
      end
      p -= length;
    end
  endfunction

  // pulse cycle i at amplitude a, with the kept code, k and fraction
  task automatic pulse_look(input int i, input int a, input bit fine_on, input int code,
                            input int k, input int fraction);
    int time_code, time_up;
    int trm_dump, trm_anodic;
    if (fine_on) begin
      time_trim_reference(k, fraction, fraction_bits, a, phase_len[4], time_code, time_up);
      trm_dump   = time_code + (time_up > 0);
      trm_anodic = time_code + (i - phase_end[3] < time_up);
    end else begin
      trm_dump   = scaled_trm(code, a);
      trm_anodic = trm_dump;
    end
    want      = rest_look();
    trm_other = -1;
    want[SH]   = 1'b0;
    if (i < phase_end[0]) begin
      want[SNK +: 5] = 5'(a);
      want[CAL] = 1'b1;
    end else if (i < phase_end[1]) begin
      want[SNK +: 5] = 5'(a);
      want[EL]  = 1'b1;
    end else if (i < phase_end[2]) begin
      want[CAL] = 1'b1;
    end else if (i < phase_end[3]) begin
      want[SRC +: 5] = 5'(a);
      want[TRM +: 5] = 5'(trm_dump);
      want[CTR] = 1'b1;
      want[CAL] = 1'b1;
    end else if (i < phase_end[4]) begin
      want[SRC +: 5] = 5'(a);
      want[TRM +: 5] = 5'(trm_anodic);
      want[CTR] = 1'b1;
      want[EL]  = 1'b1;
    end else begin
      want[SH]  = 1'b1;
      want[CAL] = (i == phase_end[4]);
    end
  endtask

  function automatic string phase_name(int i);
    if (i < phase_end[0]) return "the dump before the cathodic phase";
    if (i < phase_end[1]) return "the cathodic phase";
    if (i < phase_end[2]) return "the interphase gap";
    if (i < phase_end[3]) return "the dump before the anodic phase";
    if (i < phase_end[4]) return "the anodic phase";
    return "the shorting phase";
  endfunction

  // ---- checks made each cycle, tallied once a segment ----
  localparam int REST = 0, IN_RESET = 1, DONE = 2, BUSY = 3, KEPT = 4, DROPPED = 5, REFUSED = 6,
                 OVERLAP = 7, SWITCH = 8, WINDOW = 9, CHANGE = 10, CATEGORIES = 11;
  string category_name [CATEGORIES] = '{
    "controls at rest outside pulses and searches", "safe state held in reset", "cal_done",
    "busy", "trim and frac", "dropped", "refused", "no two spans overlap",
    "no EL closed while another channel switches a DAC or trim gate",
    "no EL closed in a window (CAL, CMPEN, CMPCLK on or RST off)",
    "outputs change only at a rising clock edge or at reset"};
  int    category_cycles [CATEGORIES];
  int    category_bad [CATEGORIES];
  string category_first [CATEGORIES];
  string segment = "the first reset";

  task automatic count_cycle(int category);
    category_cycles[category] += 1;
  endtask

  task automatic count_bad(int category, string what);
    if (category_bad[category] == 0) category_first[category] = what;
    category_bad[category] += 1;
  endtask

  task automatic close_segment();
    for (int i = 0; i < CATEGORIES; i++) begin
      if (category_cycles[i] > 0 || category_bad[i] > 0)
        tally(category_bad[i] == 0,
              $sformatf("%s: %s: %0d wrong in %0d cycles, first %s", segment, category_name[i],
                        category_bad[i], category_cycles[i], category_first[i]));
      category_cycles[i] = 0;
      category_bad[i]    = 0;
      category_first[i]  = "";
    end
  endtask

  task automatic open_segment(string name);
    close_segment();
    segment = name;
  endtask

  // ---- scoreboard: the rules, edge by edge ----
  bit  in_reset = 1'b1;
  int  edge_now = 0;                              // rising edges since release
  logic [CHANNELS-1:0] stim_1, stim_2, stim_3;    // stim at the last three edges, newest first
  bit  recal_1, recal_2, recal_3;
  int  age [CHANNELS];                            // pulse cycle shown, -1 at rest
  int  pulse_amp [CHANNELS];
  bit  pulse_fine [CHANNELS];
  int  pulse_record [CHANNELS];
  bit  held [CHANNELS];
  int  held_amp [CHANNELS];
  bit  held_fine [CHANNELS];
  int  held_record [CHANNELS];
  int  served;                                    // channel served last
  bit  search_on;
  int  search_count, search_settle, search_end;
  string search_kind;
  int  search_from;                               // edge of its count 0
  bit  calibrated, recal_waiting;
  bit  flag_dropped [CHANNELS], flag_refused [CHANNELS];
  int  kept [CHANNELS], kept_part [CHANNELS], kept_k [CHANNELS];
  real search_balance [CHANNELS];                 // the balance of the search running or last run
  real last_balance [CHANNELS];                   // the one before it

  // each search's observations
  int    search_errors;
  string search_first;
  int    search_seen_on [CHANNELS];               // count at which each channel's DACs came on
  int    search_seen_window;                      // count of the first window
  bit    search_closing;

  // requests: one record each, from the edge to the end of its pulse
  int    record_count = 0;
  int    record_channel [RECORDS];
  int    record_judged [RECORDS];
  int    record_start [RECORDS];
  int    record_amp [RECORDS];
  bit    record_fine [RECORDS];
  int    record_errors [RECORDS];
  int    record_trm_errors [RECORDS];
  bit    record_flag_error [RECORDS];
  real   record_cathodic [RECORDS];
  int    record_cathodic_cycles [RECORDS];
  string record_label [RECORDS];
  string record_first [RECORDS];
  string record_trm_first [RECORDS];

  // this edge's judged stims for check_cycle: 0 amplitude 0, 1 refused, 2 dropped, 3 request
  int judged_channel [$];
  int judged_kind [$];
  int judged_record [$];

  function automatic int new_record(int c, int a, bit f);
    int r = record_count;
    if (record_count >= RECORDS) $fatal(1, "engine_model_tb: more than %0d requests", RECORDS);
    record_count++;
    record_channel[r]         = c;
    record_judged[r]          = edge_now;
    record_start[r]           = -1;
    record_amp[r]             = a;
    record_fine[r]            = f;
    record_errors[r]          = 0;
    record_trm_errors[r]      = 0;
    record_flag_error[r]      = 1'b0;
    record_cathodic[r]        = 0.0;
    record_cathodic_cycles[r] = 0;
    record_label[r]           = $sformatf("%s: stim on channel %0d judged at edge %0d", segment, c,
                                          edge_now);
    record_first[r]           = "";
    record_trm_first[r]       = "";
    return r;
  endfunction

  function automatic void start_pulse(int c, int r, int a, bit f);
    age[c]          = 0;
    pulse_amp[c]    = a;
    pulse_fine[c]   = f;
    pulse_record[c] = r;
    record_start[r] = edge_now;
  endfunction

  function automatic string record_what(int r);
    return $sformatf("%s: pulse at amp %0d fine %0d from edge %0d", record_label[r], record_amp[r],
                     record_fine[r], record_start[r]);
  endfunction

  task automatic close_pulse(int r);
    real   mean = (record_cathodic_cycles[r] > 0)
                ? record_cathodic[r] / record_cathodic_cycles[r] : 0.0;
    real   sink = -4.0 * record_amp[r] * I_UNIT;
    string flag = "";
    if (record_flag_error[r]) flag = ", and a flag set at its edge";
    tally(record_errors[r] == 0 && !record_flag_error[r],
          $sformatf("%s: %0d of %0d cycles off the rules%s, first %s", record_what(r),
                    record_errors[r], pulse_len, flag, record_first[r]));
    tally(record_trm_errors[r] == 0,
          $sformatf("%s: TRM in %0d cycles off the time-trim reference, first %s", record_what(r),
                    record_trm_errors[r], record_trm_first[r]));
    tally(record_cathodic_cycles[r] == phase_len[1] &&
          mean - sink < 1.0e-10 && mean - sink > -1.0e-10,
          $sformatf("%s: electrode current %.4e A over %0d cathodic cycles (want %.4e A over %0d)",
                    record_what(r), mean, record_cathodic_cycles[r], sink, phase_len[1]));
  endtask

  task automatic begin_search(int settle, string kind);
    search_on          = 1'b1;
    search_count       = 0;
    search_settle      = settle;
    search_end         = search_length(settle);
    search_kind        = kind;
    search_from        = edge_now;
    search_errors      = 0;
    search_first       = "";
    search_seen_window = -1;
    for (int c = 0; c < CHANNELS; c++) begin
      search_seen_on[c] = -1;
      last_balance[c]   = search_balance[c];
      search_balance[c] = balance[c];
    end
  endtask

  task automatic score_edge();
    bit refusing, recal_edge, recal_take, recal_start;
    bit driving_any = 1'b0, running_any = 1'b0, held_any = 1'b0;
    bit request [CHANNELS], drop [CHANNELS], refuse [CHANNELS], ready [CHANNELS];
    bit stim_edge, running, driving;
    int chosen = -1;
    int r;
    edge_now++;

    // the judging cycle, on the state after the last edge
    refusing    = search_on || recal_waiting;
    recal_edge  = recal_2 && !recal_3;
    recal_take  = recal_edge && calibrated && !refusing;
    recal_start = recal_waiting && !search_on;
    for (int c = 0; c < CHANNELS; c++) begin
      stim_edge = stim_2[c] && !stim_3[c] && (amp[c] != 5'd0);
      running   = (age[c] >= 0);
      driving   = running && (age[c] < span_len - 1);
      refuse[c]  = stim_edge && refusing;
      drop[c]    = stim_edge && !refusing && (held[c] || driving);
      request[c] = stim_edge && !refusing && !held[c] && !driving;
      ready[c]   = (held[c] || request[c]) && !running;
      driving_any |= driving;
      running_any |= running;
      held_any    |= held[c];
      if (stim_2[c] && !stim_3[c] && amp[c] == 5'd0) begin
        judged_channel.push_back(c);
        judged_kind.push_back(0);
        judged_record.push_back(-1);
      end
    end
    recal_start = recal_start && !running_any && !held_any;
    if (!search_on && !driving_any)
      for (int step = 1; step <= CHANNELS && chosen < 0; step++)
        if (ready[(served + step) % CHANNELS]) chosen = (served + step) % CHANNELS;

    // pulses move on a cycle
    for (int c = 0; c < CHANNELS; c++)
      if (age[c] >= 0) begin
        age[c] += 1;
        if (age[c] == pulse_len) begin
          close_pulse(pulse_record[c]);
          age[c] = -1;
        end
      end

    // outcomes
    for (int c = 0; c < CHANNELS; c++) begin
      if (request[c]) begin
        r = new_record(c, amp[c], fine);
        judged_channel.push_back(c);
        judged_kind.push_back(3);
        judged_record.push_back(r);
        if (c == chosen) begin
          start_pulse(c, r, amp[c], fine);
        end else begin
          held[c]        = 1'b1;
          held_amp[c]    = amp[c];
          held_fine[c]   = fine;
          held_record[c] = r;
        end
      end else if (c == chosen) begin
        start_pulse(c, held_record[c], held_amp[c], held_fine[c]);
        held[c] = 1'b0;
      end
      if (refuse[c] || drop[c]) begin
        judged_channel.push_back(c);
        judged_kind.push_back(refuse[c] ? 1 : 2);
        judged_record.push_back(-1);
      end
      flag_dropped[c] = flag_dropped[c] || drop[c];
      flag_refused[c] = (recal_take ? 1'b0 : flag_refused[c]) || refuse[c];
    end
    if (chosen >= 0) served = chosen;

    // search
    if (search_on && ++search_count == search_end) begin
      search_on  = 1'b0;
      calibrated = 1'b1;
      for (int c = 0; c < CHANNELS; c++) begin
        kept_k[c]    = integer_code(search_balance[c]);
        kept_part[c] = kept_fraction(search_balance[c]);
        kept[c]      = kept_code(search_balance[c]);
      end
      search_closing = 1'b1;
    end
    if (recal_start) begin_search(recal_settle_len, "recal");
    recal_waiting = (recal_waiting || recal_take) && !recal_start;

    stim_3  = stim_2;
    stim_2  = stim_1;
    stim_1  = stim;
    recal_3 = recal_2;
    recal_2 = recal_1;
    recal_1 = recal;
  endtask

  // reset: every request and search in progress ends here
  task automatic score_reset();
    for (int c = 0; c < CHANNELS; c++) begin
      if (age[c] >= 0) begin
        int r = pulse_record[c];
        tally(record_errors[r] == 0 && record_trm_errors[r] == 0 && !record_flag_error[r],
              $sformatf("%s: cut by reset in cycle %0d (%s): %0d cycles off before, first %s%s",
                        record_what(r), age[c], phase_name(age[c]),
                        record_errors[r] + record_trm_errors[r], record_first[r],
                        record_trm_first[r]));
      end
      if (held[c])
        tally(!record_flag_error[held_record[c]],
              $sformatf("%s: held, then cleared by reset: a flag was set at its edge",
                        record_label[held_record[c]]));
      age[c]          = -1;
      held[c]         = 1'b0;
      flag_dropped[c] = 1'b0;
      flag_refused[c] = 1'b0;
      kept[c]         = 16;
      kept_part[c]    = 0;
      kept_k[c]       = 16;
    end
    if (search_on)
      tally(search_errors == 0,
            $sformatf("%s: %s search cut by reset at count %0d: %0d cycles off before, first %s",
                      segment, search_kind, search_count, search_errors, search_first));
    in_reset       = 1'b1;
    search_on      = 1'b0;
    search_closing = 1'b0;
    calibrated     = 1'b0;
    recal_waiting  = 1'b0;
    judged_channel.delete();
    judged_kind.delete();
    judged_record.delete();
  endtask

  task automatic score_release();
    in_reset = 1'b0;
    edge_now = 0;
    stim_1   = '1;
    stim_2   = '1;
    stim_3   = '1;
    recal_1  = 1'b1;
    recal_2  = 1'b1;
    recal_3  = 1'b1;
    served   = CHANNELS - 1;  // channel 0 is served first after reset
    started_channel.delete();
    started_edge.delete();
    begin_search(settle_len, "start-up");
  endtask

  // ---- what the outputs alone must show ----
  look_t   previous [CHANNELS];
  logic [CHANNELS-1:0] previous_dropped;
  bit      busy_previous;
  realtime reset_time = -1.0;
  bit      watching = 1'b0;
  int      started_channel [$];                    // pulses seen to start, in order
  int      started_edge [$];
  int      drops_seen = 0;                         // cycles with a dropped bit newly set
  int      recal_seen_from = -1;                   // edge a recal search was seen to start
  bit      release_watch = 1'b0;                   // cal_done not yet seen after release

  function automatic bit in_span(look_t l);
    return l[SNK +: 5] != 5'd0 || l[SRC +: 5] != 5'd0 || l[TRM +: 5] != 5'd0 || l[CTR] ||
           l[EL] || l[CAL];
  endfunction

  wire [CHANNELS*22-1:0] controls = {chip.snk, chip.src, chip.trm, chip.ctr, chip.el, chip.sh,
                                     chip.cal, chip.rst, chip.cmpclk, chip.cmpen};
  wire [10*CHANNELS+1:0] status = {cal_done, busy, trim, frac, dropped, refused};

  always @(controls or status) begin : changes
    realtime offset;
    if (watching) begin
      offset = $realtime - PERIOD / 2;
      offset = offset - PERIOD * $floor(offset / PERIOD + 0.5);
      if (!(clk === 1'b1 && offset < 0.001 && offset > -0.001) && $realtime != reset_time)
        count_bad(CHANGE, $sformatf("at %0t ns, clk %b", $realtime, clk));
    end
  end

  // ---- the check after each rising edge ----
  task automatic check_cycle();
    look_t now [CHANNELS];
    bit    started [CHANNELS];
    int    spans = 0;
    bit    search_owns = 1'b1;
    for (int c = 0; c < CHANNELS; c++) begin
      now[c]      = seen(c);
      started[c]  = previous[c][SH] && !now[c][SH] && !now[c][CMPEN];
      search_owns = search_owns && now[c][CMPEN];
    end

    if (in_reset) begin
      count_cycle(IN_RESET);
      for (int c = 0; c < CHANNELS; c++) begin
        want = rest_look();
        if (now[c] !== want || trim[c] !== 5'd16 || frac[c] !== 3'd0 || dropped[c] !== 1'b0 ||
            refused[c] !== 1'b0)
          count_bad(IN_RESET, $sformatf("channel %0d: %s trim %b frac %b dropped %b refused %b", c,
                                        show(now[c]), trim[c], frac[c], dropped[c], refused[c]));
      end
      if (cal_done !== 1'b0 || busy !== 1'b1)
        count_bad(IN_RESET, $sformatf("cal_done %b busy %b", cal_done, busy));
    end else begin
      // every channel against the rules
      for (int c = 0; c < CHANNELS; c++) begin
        if (search_on) begin
          search_look(c, search_count, search_settle, integer_code(search_balance[c]));
          if (!as_wanted(now[c])) begin
            if (search_errors == 0) begin
              search_first = $sformatf("channel %0d at count %0d: %s (want %s", c, search_count,
                                       show(now[c]), show(want));
              if (trm_other >= 0)
                search_first = {search_first, $sformatf(" or TRM %0d", trm_other)};
              search_first = {search_first, ")"};
            end
            search_errors += 1;
          end
          if (search_count < search_settle && now[c][SNK +: 5] != 5'd0 && search_seen_on[c] < 0)
            search_seen_on[c] = search_count;
          if (c == 0 && now[c][RST] === 1'b0 && search_seen_window < 0)
            search_seen_window = search_count;
        end else if (age[c] >= 0) begin
          int r = pulse_record[c];
          pulse_look(age[c], pulse_amp[c], pulse_fine[c], kept[c], kept_k[c], kept_part[c]);
          if (!as_wanted(now[c])) begin
            if (trm_only(now[c]) && age[c] >= phase_end[2] && age[c] < phase_end[4]) begin
              if (record_trm_errors[r] == 0)
                record_trm_first[r] = $sformatf("TRM %0d in cycle %0d (want %0d)", now[c][TRM +: 5],
                                                age[c], want[TRM +: 5]);
              record_trm_errors[r] += 1;
            end else begin
              if (record_errors[r] == 0)
                record_first[r] = $sformatf("cycle %0d (%s): %s (want %s)", age[c],
                                            phase_name(age[c]), show(now[c]), show(want));
              record_errors[r] += 1;
            end
          end
          if (age[c] >= phase_end[0] && age[c] < phase_end[1]) begin
            record_cathodic[r] += i_elec[c];
            record_cathodic_cycles[r] += 1;
          end
        end else begin
          want = rest_look();
          count_cycle(REST);
          if (now[c] !== want)
            count_bad(REST, $sformatf("edge %0d channel %0d: %s", edge_now, c, show(now[c])));
        end
      end

      // status
      count_cycle(DONE);
      count_cycle(BUSY);
      count_cycle(KEPT);
      count_cycle(DROPPED);
      count_cycle(REFUSED);
      if (cal_done !== calibrated)
        count_bad(DONE, $sformatf("edge %0d: %b (want %b)", edge_now, cal_done, calibrated));
      if (busy !== (search_on || recal_waiting))
        count_bad(BUSY, $sformatf("edge %0d: %b (want %b)", edge_now, busy,
                                  search_on || recal_waiting));
      for (int c = 0; c < CHANNELS; c++) begin
        if (trim[c] !== 5'(kept[c]) || frac[c] !== 3'(kept_part[c]))
          count_bad(KEPT, $sformatf("edge %0d channel %0d: %0d and %0d/8 (want %0d and %0d/8)",
                                    edge_now, c, trim[c], frac[c], kept[c], kept_part[c]));
        if (dropped[c] !== flag_dropped[c])
          count_bad(DROPPED, $sformatf("edge %0d channel %0d: %b (want %b)", edge_now, c,
                                       dropped[c], flag_dropped[c]));
        if (refused[c] !== flag_refused[c])
          count_bad(REFUSED, $sformatf("edge %0d channel %0d: %b (want %b)", edge_now, c,
                                       refused[c], flag_refused[c]));
      end

      // this edge's stims: exactly one outcome each
      while (judged_channel.size() > 0) begin
        int    c = judged_channel.pop_front();
        int    kind = judged_kind.pop_front();
        int    r = judged_record.pop_front();
        bit    flags_ok = (dropped[c] === flag_dropped[c]) && (refused[c] === flag_refused[c]);
        bit    start_ok = (started[c] == (age[c] == 0));
        string what = $sformatf("%s: stim on channel %0d judged at edge %0d", segment, c,
                                edge_now);
        case (kind)
          0: tally(flags_ok && start_ok,
                   $sformatf("%s at amplitude 0: no request, yet dropped %b refused %b, a start %b",
                             what, dropped[c], refused[c], started[c]));
          1: tally(refused[c] === 1'b1 && flags_ok && start_ok,
                   $sformatf("%s: refused, yet refused %b dropped %b, a start %b", what, refused[c],
                             dropped[c], started[c]));
          2: tally(dropped[c] === 1'b1 && flags_ok && start_ok,
                   $sformatf("%s: dropped, yet dropped %b refused %b, a start %b", what, dropped[c],
                             refused[c], started[c]));
          default: if (!flags_ok) record_flag_error[r] = 1'b1;
        endcase
      end

      // a search's end
      if (search_closing) begin
        int order [CHANNELS];
        bit stagger_ok = 1'b1;
        search_closing = 1'b0;
        tally(search_errors == 0,
              $sformatf("%s: %s search from edge %0d: %0d channel-cycles off the rules, first %s",
                        segment, search_kind, search_from, search_errors, search_first));
        // turn-on order from what was seen
        for (int c = 0; c < CHANNELS; c++) order[c] = search_seen_on[c];
        for (int c = 1; c < CHANNELS; c++)
          for (int j = c; j > 0 && order[j - 1] > order[j]; j--) begin
            int swap = order[j];
            order[j]     = order[j - 1];
            order[j - 1] = swap;
          end
        if (order[0] < 0 || search_seen_window < 0) stagger_ok = 1'b0;
        for (int c = 1; c < CHANNELS; c++)
          if (order[c] - order[c - 1] != spacing) stagger_ok = 1'b0;
        if (search_seen_window - order[CHANNELS - 1] < lead) stagger_ok = 1'b0;
        tally(stagger_ok,
              $sformatf({"%s: %s search: DACs on at counts %0d %0d %0d %0d, first window at %0d",
                         " (want one at a time, %0d apart, the last %0d or more before)"},
                        segment, search_kind, search_seen_on[0], search_seen_on[1],
                        search_seen_on[2], search_seen_on[3], search_seen_window, spacing, lead));
        for (int c = 0; c < CHANNELS; c++) begin
          bit ok = (trim[c] === 5'(kept[c]) && frac[c] === 3'(kept_part[c]));
          tally(ok, $sformatf("%s: %s search, channel %0d at %.4f: kept %0d and %0d/8%s",
                              segment, search_kind, c, search_balance[c], trim[c], frac[c],
                              $sformatf(" (want %0d and %0d/8)", kept[c], kept_part[c])));
          if (ok) cover_point(c, search_balance[c]);
          if (ok && search_kind == "recal") cover_move(last_balance[c], search_balance[c]);
        end
      end

      // the outputs alone
      count_cycle(OVERLAP);
      count_cycle(SWITCH);
      count_cycle(WINDOW);
      count_cycle(CHANGE);
      for (int c = 0; c < CHANNELS; c++) begin
        if (in_span(now[c])) spans++;
        if (now[c][EL] && (now[c][CAL] || now[c][CMPEN] || now[c][CMPCLK] || !now[c][RST]))
          count_bad(WINDOW, $sformatf("edge %0d channel %0d: %s", edge_now, c, show(now[c])));
        if (now[c][CTR +: 16] !== previous[c][CTR +: 16])  // SNK, SRC, TRM and CTR
          for (int other = 0; other < CHANNELS; other++)
            if (other != c && (now[other][EL] || previous[other][EL]))
              count_bad(SWITCH, $sformatf("edge %0d: channel %0d switches, channel %0d's EL closed",
                                          edge_now, c, other));
        if (started[c]) begin
          started_channel.push_back(c);
          started_edge.push_back(edge_now);
        end
      end
      if (spans > 1 && !search_owns)
        count_bad(OVERLAP, $sformatf("edge %0d: %0d channels in a span", edge_now, spans));
      for (int c = 0; c < CHANNELS; c++)
        if (dropped[c] === 1'b1 && previous_dropped[c] !== 1'b1) drops_seen++;

      // search lengths, as seen
      if (release_watch && cal_done === 1'b1) begin
        release_watch = 1'b0;
        tally(edge_now == done_len,
              $sformatf("%s: cal_done rose at edge %0d after release (want %0d)", segment, edge_now,
                        done_len));
      end
      if (cal_done === 1'b1 && now[0][CMPEN] === 1'b1 && previous[0][CMPEN] !== 1'b1)
        recal_seen_from = edge_now;
      if (recal_seen_from >= 0 && busy === 1'b0 && busy_previous === 1'b1) begin
        int length = edge_now - recal_seen_from;
        tally(length == recal_len && length <= RECAL_LIMIT,
              $sformatf("%s: recal search from edge %0d: busy fell %0d cycles on%s", segment,
                        recal_seen_from, length,
                        $sformatf(" (want %0d, %0d at most)", recal_len, RECAL_LIMIT)));
        recal_seen_from = -1;
      end
    end

    for (int c = 0; c < CHANNELS; c++) previous[c] = now[c];
    previous_dropped = dropped;
    busy_previous    = busy;
  endtask

  always @(posedge clk)
    if (watching) begin
      if (rst_n === 1'b1) score_edge();
      #1 check_cycle();
    end

  // ---- coverage: balance points and recal moves that were kept right ----
  int code_channels [34];                          // codes 0..31, 32 beyond, 33 below: channel bits
  localparam int MOVES = 12;
  string move_name [MOVES] = '{"+1/8", "-1/8", "+1", "-1", "+3", "-3",
                               "across the rounding threshold up",
                               "across the rounding threshold down", "to code 0", "to code 31",
                               "below the range", "beyond the range"};
  int    move_count [MOVES];

  function automatic void cover_point(int c, real point);
    int index = (point < 0.0) ? 33 : (point > 32.0) ? 32 : integer_code(point);
    code_channels[index] |= 1 << c;
  endfunction

  function automatic void cover_move(real old, real point);
    real step = point - old;
    if (step > 0.12 && step < 0.13) move_count[0] += 1;
    if (step < -0.12 && step > -0.13) move_count[1] += 1;
    if (step > 0.99 && step < 1.01) move_count[2] += 1;
    if (step < -0.99 && step > -1.01) move_count[3] += 1;
    if (step > 2.99 && step < 3.01) move_count[4] += 1;
    if (step < -2.99 && step > -3.01) move_count[5] += 1;
    if (integer_code(point) == integer_code(old) && kept_code(point) == kept_code(old) + 1)
      move_count[6] += 1;
    if (integer_code(point) == integer_code(old) && kept_code(point) == kept_code(old) - 1)
      move_count[7] += 1;
    if (kept_code(point) == 0 && kept_code(old) != 0) move_count[8] += 1;
    if (kept_code(point) == 31 && kept_code(old) != 31) move_count[9] += 1;
    if (point < 0.0 && old >= 0.0) move_count[10] += 1;
    if (point > 32.0 && old <= 32.0) move_count[11] += 1;
  endfunction

  // ---- inputs by plan: applied at the falling edge after rising edge `at` ----
  localparam int STIM = 0, AMP = 1, FINE = 2, RECAL = 3;
  int plan_at [$];
  int plan_kind [$];
  int plan_channel [$];
  int plan_value [$];

  task automatic plan(int at, int kind, int c, int value);
    if (at <= edge_now)
      $fatal(1, "engine_model_tb: %s: an input planned for edge %0d at edge %0d", segment, at,
             edge_now);
    plan_at.push_back(at);
    plan_kind.push_back(kind);
    plan_channel.push_back(c);
    plan_value.push_back(value);
  endtask

  always @(negedge clk)
    if (watching && rst_n === 1'b1)
      for (int i = plan_at.size() - 1; i >= 0; i--) begin
        if (plan_at[i] < edge_now)
          $fatal(1, "engine_model_tb: %s: an input for edge %0d was not applied", segment,
                 plan_at[i]);
        if (plan_at[i] == edge_now) begin
          case (plan_kind[i])
            STIM: begin
              if (plan_value[i] == 1 && stim[plan_channel[i]] === 1'b1)
                $fatal(1, "engine_model_tb: %s: stim %0d planned to rise at edge %0d is high",
                       segment, plan_channel[i], edge_now);
              stim[plan_channel[i]] = 1'(plan_value[i]);
            end
            AMP:     amp[plan_channel[i]] = 5'(plan_value[i]);
            FINE:    fine = 1'(plan_value[i]);
            default: recal = 1'(plan_value[i]);
          endcase
          plan_at.delete(i);
          plan_kind.delete(i);
          plan_channel.delete(i);
          plan_value.delete(i);
        end
      end

  // a stim edge judged in the cycle that ends at edge n, and a recal edge
  task automatic stim_judged(int c, int n, int amplitude, int fine_on = -1);
    if (amplitude < 0 || amplitude > 31)
      $fatal(1, "engine_model_tb: %s: amplitude %0d planned", segment, amplitude);
    plan(n - 3, AMP, c, amplitude);
    if (fine_on >= 0) plan(n - 3, FINE, 0, fine_on);
    plan(n - 3, STIM, c, 1);
    plan(n - 1, STIM, c, 0);
  endtask

  task automatic recal_judged(int n);
    plan(n - 3, RECAL, 0, 1);
    plan(n - 1, RECAL, 0, 0);
  endtask

  // ---- waits, at falling edges ----
  task automatic wait_edge(int n);
    int guard = 0;
    while (edge_now < n) begin
      @(negedge clk);
      if (++guard > WAIT_LIMIT) $fatal(1, "engine_model_tb: %s: edge %0d never came", segment, n);
    end
  endtask

  function automatic bit quiet();
    bit q = plan_at.size() == 0 && !search_on && !recal_waiting;
    for (int c = 0; c < CHANNELS; c++) q = q && age[c] < 0 && !held[c];
    return q;
  endfunction

  task automatic settle_down();
    int guard = 0;
    while (!quiet()) begin
      @(negedge clk);
      if (++guard > WAIT_LIMIT) $fatal(1, "engine_model_tb: %s: never came to rest", segment);
    end
    repeat (2) @(negedge clk);
  endtask

  // ---- reset and release ----
  task automatic reset_now(string where);
    look_t l;
    string off = "";
    if (clk !== 1'b0) $fatal(1, "engine_model_tb: reset_now called off a falling edge");
    #(PERIOD / 4);
    reset_time = $realtime;
    rst_n      = 1'b0;
    score_reset();
    release_watch   = 1'b0;
    recal_seen_from = -1;
    plan_at.delete();
    plan_kind.delete();
    plan_channel.delete();
    plan_value.delete();
    #1;
    want = rest_look();
    for (int c = 0; c < CHANNELS; c++) begin
      l = seen(c);
      if (l !== want || trim[c] !== 5'd16 || frac[c] !== 3'd0 || dropped[c] !== 1'b0 ||
          refused[c] !== 1'b0)
        off = {off, $sformatf(" channel %0d: %s trim %b frac %b dropped %b refused %b;", c, show(l),
                              trim[c], frac[c], dropped[c], refused[c])};
    end
    if (cal_done !== 1'b0 || busy !== 1'b1)
      off = {off, $sformatf(" cal_done %b busy %b", cal_done, busy)};
    tally(off == "", {segment, ": safe state at once on reset ", where, ":", off});
    @(negedge clk);
  endtask

  // hold reset with the inputs moving, load the balance points, release;
  // stim on `high_channel` stays high across release and is no edge
  task automatic start_up(real p0, real p1, real p2, real p3, int high_channel = -1);
    for (int i = 0; i < 3; i++) begin
      stim  = CHANNELS'(i + 5);
      amp   = {CHANNELS{5'(7 * i + 3)}};
      fine  = i[0];
      recal = !i[0];
      @(negedge clk);
    end
    load_point(0, p0);
    load_point(1, p1);
    load_point(2, p2);
    load_point(3, p3);
    stim  = '0;
    recal = 1'b0;
    amp   = '0;
    if (high_channel >= 0) begin
      stim[high_channel] = 1'b1;
      amp[high_channel]  = 5'd9;
    end
    @(negedge clk);
    rst_n = 1'b1;
    score_release();
    release_watch = 1'b1;
    if (high_channel >= 0) plan(settle_len, STIM, high_channel, 0);
  endtask

  // balance points for the start-up searches: each code at a middle of an
  // eighth, the eighth moving with the code, then beyond and below the range
  int next_point = 0;

  function automatic real point_at(int index);
    int i = index % 34;
    if (i == 32) return 33.0;
    if (i == 33) return -5.0 / 16;
    return i + ((3 * i) % 8 + 0.5) / 8;
  endfunction

  task automatic start_up_next(int high_channel = -1);
    start_up(point_at(next_point), point_at(next_point + 1), point_at(next_point + 2),
             point_at(next_point + 3), high_channel);
    next_point += 4;
  endtask

  function automatic int starts_since(int from);
    int n = 0;
    for (int i = 0; i < started_edge.size(); i++) if (started_edge[i] > from) n++;
    return n;
  endfunction

  // ---- resets in every phase of every channel ----
  // channel c runs a pulse with the next channel held behind it (running in
  // its span once c reaches its shorting phase), and reset comes in the
  // middle of phase p; before that, the start-up search refuses a stim,
  // ignores one at amplitude 0, and merges a recal or takes one just after
  task automatic resets_in_phases();
    int b, target, next, i;
    for (int c = 0; c < CHANNELS; c++)
      for (int p = 0; p < 6; p++) begin
        i = 6 * c + p;
        next = (c + 1) % CHANNELS;
        open_segment($sformatf("reset in %s of channel %0d", phase_name(phase_end[p] - 1), c));
        start_up_next((i % 3 == 0) ? (c + 2) % CHANNELS : -1);
        stim_judged(next, settle_len + 10, 9 + i % 20);
        stim_judged((c + 3) % CHANNELS, settle_len + 20, 0);
        if (i == 5) recal_judged(done_len / 2);
        if (i == 11) recal_judged(done_len);
        if (i == 17) recal_judged(done_len + 1);
        settle_down();
        b = edge_now + 4;
        stim_judged(c, b, 1 + (7 * i) % 31, i % 2);
        stim_judged(next, b + 1, 31 - i, !(i % 2));
        if (p >= 3) stim_judged(c, b + phase_end[1], 5);
        target = phase_end[p] - phase_len[p] + phase_len[p] / 2;
        wait_edge(b + target);
        reset_now($sformatf("in cycle %0d of channel %0d's pulse", target, c));
      end
  endtask

  // ---- round robin: stims on all four at one edge ----
  // channel k pulses first, so the others follow it in cyclic order and k,
  // held in its own shorting phase, comes last
  task automatic round_robin();
    int b, from, want_channel, want_edge;
    bit ok;
    string seen_order;
    for (int k = 0; k < CHANNELS; k++) begin
      open_segment($sformatf("stims on all four at one edge after channel %0d", k));
      b = edge_now + 4;
      stim_judged(k, b, 20 + k, k % 2);
      for (int c = 0; c < CHANNELS; c++) stim_judged(c, b + span_len + 2, 3 + 7 * c, !(k % 2));
      settle_down();
      ok = (starts_since(b - 1) == CHANNELS + 1);
      seen_order = "";
      from = started_edge.size() - CHANNELS;
      for (int n = 0; n < CHANNELS && from >= 0; n++) begin
        want_channel = (k + 1 + n) % CHANNELS;
        want_edge    = b + span_len + 2 + n * span_len;
        seen_order   = {seen_order, $sformatf(" %0d at %0d", started_channel[from + n],
                                              started_edge[from + n])};
        ok = ok && started_channel[from + n] == want_channel && started_edge[from + n] == want_edge;
      end
      tally(ok, $sformatf("%s: started%s (want %0d, %0d, %0d, %0d from edge %0d, %0d apart)",
                          segment, seen_order, (k + 1) % 4, (k + 2) % 4, (k + 3) % 4, k,
                          b + span_len + 2, span_len));
    end
  endtask

  // ---- all four channels at 5 kHz ----
  task automatic five_kilohertz(int offset1, int offset2, int offset3, string how);
    int b, drops, offsets [CHANNELS];
    offsets[0] = 0;
    offsets[1] = offset1;
    offsets[2] = offset2;
    offsets[3] = offset3;
    open_segment({"all four at 5 kHz, ", how});
    b = edge_now + 4;
    drops = drops_seen;
    for (int period = 0; period < 4; period++)
      for (int c = 0; c < CHANNELS; c++)
        stim_judged(c, b + period * STIM_PERIOD + offsets[c], 31 - 5 * c - period, period % 2);
    settle_down();
    tally(drops_seen == drops && dropped === '0 && starts_since(b - 1) == 4 * CHANNELS,
          $sformatf("%s: %0d pulses for %0d stims, dropped %b", segment, starts_since(b - 1),
                    4 * CHANNELS, dropped));
  endtask

  // ---- stim edges around a span's end ----
  // offset d: judged d cycles after the last cycle of channel a's span
  // (d < 0 while a drives). The other channel's stim is held while a drives
  // and starts at once after; a's own is dropped in its span and held in its
  // shorting phase. Amp and fine change during each hold.
  task automatic around_span_end(int d);
    int a = (d + 4) % CHANNELS;
    int other = (a + 1 + (d + 4) % 3) % CHANNELS;
    int b, n;
    open_segment($sformatf("stims %+0d cycles around channel %0d's span end", d, a));
    b = edge_now + 4;
    n = b + span_len + d;
    stim_judged(a, b, 17 + d, 1);
    stim_judged(other, n, 12 - d, d < 0);
    stim_judged(a, n, 25 + d, d < 0);
    plan(n, AMP, other, 0);
    plan(n, AMP, a, 0);
    plan(n, FINE, 0, d >= 0);
    settle_down();
  endtask

  // offset d: a's second stim judged d cycles after the last cycle of its
  // pulse; held in the shorting phase, started at once from idle; a third
  // channel's stim at the same edge on odd offsets
  task automatic around_pulse_end(int d);
    int a = (d + 6) % CHANNELS;
    int b, n;
    open_segment($sformatf("own stim %+0d cycles around channel %0d's pulse end", d, a));
    b = edge_now + 4;
    n = b + pulse_len + d;
    stim_judged(a, b, 26 - d, 0);
    stim_judged(a, n, 9 + d, 1);
    if (d % 2 != 0) stim_judged((a + 2) % CHANNELS, n, 14, 1);
    plan(n, AMP, a, 0);
    settle_down();
  endtask

  // ---- recal ----
  // balance points before each recal: rows of the four channels' points,
  // the first for the start-up search, each one after it moves every channel
  localparam int ROWS = 19;
  real recal_points [ROWS][CHANNELS] = '{
    '{10.4375, 20.5625,  3.3125, 28.6875},
    '{10.5625, 20.4375,  0.3125, 31.6875},
    '{10.4375, 20.5625,  0.1875, 28.6875},
    '{11.4375, 19.5625,  0.0625, 28.8125},
    '{ 8.4375, 22.5625, -0.0625, 31.8125},
    '{11.4375, 19.5625,  0.0625, 31.9375},
    '{10.4375, 20.5625,  1.0625, 32.0625},
    '{10.4375, 23.5625,  4.0625, 31.9375},
    '{10.5625, 26.5625,  3.9375, 28.9375},
    '{10.6875, 29.5625,  4.0625, 27.9375},
    '{10.5625, 30.5625,  3.0625, 24.9375},
    '{ 7.5625, 31.5625,  3.1875, 21.9375},
    '{ 4.5625, 31.6875,  6.1875, 21.8125},
    '{ 1.5625, 30.6875,  9.1875, 20.8125},
    '{ 0.5625, 30.5625, 10.1875, 17.8125},
    '{ 0.4375, 30.5625, 13.1875, 14.8125},
    '{ 0.3125, 27.5625, 16.1875, 14.9375},
    '{ 3.3125, 27.4375, 15.1875, 11.9375},
    '{ 4.3125, 27.5625, 12.1875, 12.9375}};
  int recal_row = 0;

  task automatic load_row();
    if (recal_row >= ROWS) $fatal(1, "engine_model_tb: no balance row left for %s", segment);
    for (int c = 0; c < CHANNELS; c++) load_point(c, recal_points[recal_row][c]);
    recal_row++;
  endtask

  task automatic recals();
    int b, e;

    open_segment("recal: the start-up search before them");
    reset_now("before the recals");
    start_up(recal_points[0][0], recal_points[0][1], recal_points[0][2], recal_points[0][3]);
    recal_row = 1;
    settle_down();

    open_segment("recal while idle");
    load_row();
    b = edge_now + 4;
    recal_judged(b);
    settle_down();

    open_segment("recal while a pulse drives");
    load_row();
    b = edge_now + 4;
    stim_judged(0, b, 12, 1);
    recal_judged(b + phase_end[1]);
    stim_judged(1, b + phase_end[2], 7, 0);
    settle_down();

    open_segment("recal in a pulse's shorting phase");
    load_row();
    b = edge_now + 4;
    stim_judged(1, b, 26, 0);
    recal_judged(b + span_len + 4);
    stim_judged(2, b + span_len + 4, 8, 1);
    stim_judged(3, b + span_len + 5, 19, 1);
    settle_down();

    open_segment("recal while a stim is held");
    load_row();
    b = edge_now + 4;
    stim_judged(2, b, 31, 1);
    stim_judged(3, b + phase_end[0], 2, 0);
    recal_judged(b + phase_end[1]);
    stim_judged(0, b + phase_end[1], 15, 0);
    stim_judged(1, b + phase_end[1] + 1, 6, 1);
    settle_down();

    open_segment("second recal during the first's search");
    load_row();
    b = edge_now + 4;
    recal_judged(b);
    recal_judged(b + 1 + recal_len / 2);
    stim_judged(2, b + 2 + recal_len / 2, 11, 1);
    settle_down();

    open_segment("second recal while the first waits");
    load_row();
    b = edge_now + 4;
    stim_judged(3, b, 13, 1);
    recal_judged(b + phase_end[0]);
    recal_judged(b + phase_end[1]);
    settle_down();

    open_segment("second recal judged in the search's last cycle");
    load_row();
    b = edge_now + 4;
    recal_judged(b);
    recal_judged(b + 1 + recal_len);
    settle_down();

    open_segment("second recal judged in the cycle after the search");
    load_row();
    b = edge_now + 4;
    e = b + 1 + recal_len;
    recal_judged(b);
    recal_judged(e + 1);
    wait_edge(e);
    load_row();
    settle_down();

    // stims on two channels d cycles after the recal's judging cycle, while
    // a third drives: held (served first) up to d = 0, refused after
    for (int d = -4; d <= 4; d++) begin
      int a = (d + 4) % CHANNELS;
      open_segment($sformatf("stims %+0d cycles around a recal's edge", d));
      load_row();
      b = edge_now + 4;
      stim_judged(a, b, 21, d % 2 != 0);
      recal_judged(b + phase_end[1]);
      stim_judged((a + 1) % CHANNELS, b + phase_end[1] + d, 10 + d, 1);
      stim_judged((a + 2) % CHANNELS, b + phase_end[1] + d, 18 - d, 1);
      settle_down();
    end

    // reset during a recal's search and while a recal waits
    open_segment("reset during a recal search");
    b = edge_now + 4;
    recal_judged(b);
    wait_edge(b + 1 + recal_len / 2);
    reset_now("in a recal search");
    start_up_next();
    settle_down();

    open_segment("reset while a recal waits");
    b = edge_now + 4;
    stim_judged(1, b, 16, 1);
    recal_judged(b + phase_end[0]);
    wait_edge(b + phase_end[1]);
    reset_now("while a recal waits");
    start_up_next();
    settle_down();

    open_segment("reset during a start-up search");
    reset_now("before a start-up search");
    start_up_next();
    wait_edge(settle_len + reset_len + window_len);
    reset_now("in the start-up search's first window");
    start_up_next();
    settle_down();
  endtask

  // ---- the run ----
  initial begin
    string missing;
    int    spread;
    void'($value$plusargs("run_dir=%s", run_dir));
    read_lengths();
    for (int c = 0; c < CHANNELS; c++) begin
      v_elec[c]         = 1.65;
      age[c]            = -1;
      held[c]           = 1'b0;
      search_balance[c] = 0.0;
    end
    for (int i = 0; i < 34; i++) code_channels[i] = 0;
    for (int i = 0; i < MOVES; i++) move_count[i] = 0;
    for (int i = 0; i < CATEGORIES; i++) begin
      category_cycles[i] = 0;
      category_bad[i]    = 0;
    end

    // the first reset, from X
    #1;
    reset_time = $realtime;
    rst_n      = 1'b0;
    score_reset();
    #1;
    for (int c = 0; c < CHANNELS; c++) previous[c] = seen(c);
    watching = 1'b1;
    @(negedge clk);

    resets_in_phases();

    open_segment("start-up before the round robin");
    start_up_next();
    settle_down();
    round_robin();
    five_kilohertz(0, 0, 0, "stims at one edge");
    five_kilohertz(23, 101, 160, "stims spread over the period");

    // drops are sticky: a fresh start-up before each sweep that drops
    for (int d = -4; d <= 4; d++) begin
      if (d < 0) begin
        open_segment($sformatf("start-up before the %+0d sweep", d));
        reset_now("before a sweep");
        start_up_next();
        settle_down();
      end
      around_span_end(d);
      around_pulse_end(d);
    end

    recals();
    close_segment();
    segment = "the whole run";

    // coverage
    missing = "";
    spread  = 0;
    for (int i = 0; i < 34; i++) begin
      if (code_channels[i] == 0) begin
        if (i == 32) missing = {missing, " beyond 31"};
        else if (i == 33) missing = {missing, " below 0"};
        else missing = {missing, $sformatf(" %0d", i)};
      end
      if ($countones(code_channels[i]) > 1) spread++;
    end
    tally(missing == "", {"balance points: no search kept right at code", missing});
    tally(spread == 34,
          $sformatf("balance points: %0d of 34 codes and ends kept right on two channels or more",
                    spread));
    missing = "";
    for (int i = 0; i < MOVES; i++) if (move_count[i] == 0) missing = {missing, " ", move_name[i]};
    tally(missing == "", {"recal: no recal followed a move", missing});
    $display("requests %0d, cycles %0d", record_count, cycles_run);
    print_tally();
    $finish;
  end

endmodule
