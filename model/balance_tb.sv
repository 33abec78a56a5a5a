`timescale 1ns/1ps
// The model's balance run: start-up calibration and two full-scale pulses
//
// The logic (benstim_ctrl, unchanged) calibrates against the real-number
// model, then runs two full-scale biphasic pulses with the electrode held at
// VMID, as the transistors' balance bench does. The first, with fine clear,
// holds the rounded code: its imbalance is the anodic against the cathodic
// current, each read one cycle before its phase ends. The second, with fine
// set, carries the search's fraction in time: its imbalance is the anodic
// against the cathodic charge, the electrode current summed once a cycle
// over each phase (the model holds it constant through a cycle).
// The same run is then repeated with the source's bit groups scaled so that
// the pre-trim imbalance is -10% to +10% in 1% steps.
// Parameters: +benstim_params=FILE (written by benches/model.py).
// Prints, for benches/model.py to read:
//   code = C frac = F cycles = N imbalance_pct = X charge_pct = Q pretrim_pct = P
// one line for the measured parameters, then one for each pre-trim offset.
module balance_tb;

  localparam realtime PERIOD = 1000.0;  // 1 MHz
  localparam int      LIMIT  = 1000;    // cycles that a search or a pulse may take

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       stim = 1'b0;
  logic       fine = 1'b0;
  logic [4:0] amp = 5'd31;
  logic       cmp;
  logic [4:0] snk, src, trm, trim;
  logic [2:0] frac;
  logic       ctr, el, sh, cal, rst, cmpclk, cmpen, cal_done;
  real        v_elec = 0.0;
  real        i_elec;

  benstim_ctrl ctrl (.clk, .rst_n, .fine, .recal(1'b0), .cmp, .stim, .amp, .snk, .src, .trm, .ctr,
                     .el, .sh, .cal, .rst, .cmpclk, .cmpen, .cal_done, .busy(), .trim, .frac,
                     .dropped(), .refused());

  benstim_rnm analog (.snk, .src, .trm, .ctr, .el, .sh, .cal, .rst, .cmpclk, .cmpen,
                      .cmpo(cmp), .v_elec, .i_elec);

  always #(PERIOD / 2) clk = ~clk;

  // electrode current in the middle of each cycle while EL is on: the last
  // cycle's, and the sum over the phase (its charge in A us)
  real  i_last, i_sum;
  logic el_before = 1'b0;
  always @(negedge clk) begin
    if (el) begin
      i_last = i_elec;
      i_sum  = el_before ? i_sum + i_elec : i_elec;
    end
    el_before = el;
  end

  // waits for EL (or SH, with shorting set) to reach a level
  task automatic wait_for(input bit shorting, input logic level, input string what);
    int n = 0;
    while ((shorting ? sh : el) !== level) begin
      @(posedge clk);
      n++;
      if (n > LIMIT) $fatal(1, "balance_tb: %s did not come within %0d cycles", what, LIMIT);
    end
  endtask

  // reset and calibration from release; returns the code and fraction kept
  // and the cycles from release to cal_done
  task automatic calibrate(output int code, output int fraction, output int cycles);
    int n = 0;
    rst_n = 1'b0;
    stim  = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    // counted at falling edges, half a cycle after the rising edge that set
    // cal_done: the cycles from release, as the logic's parameters give them
    while (cal_done !== 1'b1) begin
      @(negedge clk);
      n++;
      if (n > LIMIT) $fatal(1, "balance_tb: no cal_done within %0d cycles", LIMIT);
    end
    cycles   = n;
    code     = trim;
    fraction = frac;
    repeat (3) @(negedge clk);
  endtask

  // one pulse with fine as given; returns the anodic against the cathodic
  // current in each phase's last cycle, and charge over each whole phase
  task automatic pulse(input logic fine_mode, output real imbalance, output real charge);
    real i_cathodic, i_anodic, q_cathodic, q_anodic;
    fine = fine_mode;
    @(negedge clk) stim = 1'b1;
    wait_for(1'b0, 1'b1, "the cathodic phase");
    wait_for(1'b0, 1'b0, "the cathodic phase's end");
    i_cathodic = i_last;
    q_cathodic = i_sum;
    wait_for(1'b0, 1'b1, "the anodic phase");
    wait_for(1'b0, 1'b0, "the anodic phase's end");
    i_anodic = i_last;
    q_anodic = i_sum;
    if (i_cathodic >= 0.0 || i_anodic <= 0.0 || q_cathodic >= 0.0 || q_anodic <= 0.0)
      $fatal(1, "balance_tb: wrong signs: currents %g A, %g A; charges %g A us, %g A us",
             i_cathodic, i_anodic, q_cathodic, q_anodic);
    imbalance = (i_anodic + i_cathodic) / -i_cathodic;
    charge    = (q_anodic + q_cathodic) / -q_cathodic;
    wait_for(1'b1, 1'b1, "the shorting phase");
    // stim low through the shorting phase and into idle, so the next rise
    // is an edge that the sequencer sees
    stim = 1'b0;
    repeat (ctrl.channel[0].sequencer.SHORT_CYCLES + 5) @(negedge clk);
  endtask

  task automatic run(input string kind);
    int  code, fraction, cycles;
    real imbalance, charge, unused;
    calibrate(code, fraction, cycles);
    pulse(1'b0, imbalance, unused);
    pulse(1'b1, unused, charge);
    $write("%s: code = %0d frac = %0d cycles = %0d ", kind, code, fraction, cycles);
    $display("imbalance_pct = %.6f charge_pct = %.6f pretrim_pct = %.6f", imbalance * 100.0,
             charge * 100.0, analog.imbalance(5'b10000) * 100.0);
  endtask

  initial begin
    #1;
    if (!analog.loaded) $fatal(1, "balance_tb: no parameters: give +benstim_params=FILE");
    v_elec = analog.vdd / 2.0;
    run("measured");
    for (int x = -10; x <= 10; x++) begin
      analog.set_pretrim(x / 100.0);
      run("offset");
    end
    $finish;
  end

endmodule
