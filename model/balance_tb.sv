`timescale 1ns/1ps
// The model's balance run: start-up calibration and one full-scale pulse
//
// The logic (benstim_ctrl, unchanged) calibrates against the real-number
// model, then runs one full-scale biphasic pulse with the electrode held at
// VMID, as the transistors' balance bench does; the imbalance is the anodic
// against the cathodic current, each read one cycle before its phase ends.
// The same run is then repeated with the source's bit groups scaled so that
// the pre-trim imbalance is -10% to +10% in 1% steps.
// Parameters: +benstim_params=FILE (written by benches/model.py).
// Prints, for benches/model.py to read:
//   code = C cycles = N imbalance_pct = X pretrim_pct = P
// one line for the measured parameters, then one for each pre-trim offset.
module balance_tb;

  localparam realtime PERIOD = 1000.0;  // 1 MHz
  localparam int      LIMIT  = 1000;    // cycles that a search or a pulse may take

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       stim = 1'b0;
  logic [4:0] amp = 5'd31;
  logic       cmp;
  logic [4:0] snk, src, trm, trim;
  logic       ctr, el, sh, cal, rst, cmpclk, cmpen, cal_done;
  real        v_elec = 0.0;
  real        i_elec;

  benstim_ctrl ctrl (.clk, .rst_n, .cmp, .stim, .amp, .snk, .src, .trm, .ctr, .el, .sh, .cal,
                     .rst, .cmpclk, .cmpen, .cal_done, .trim);

  benstim_rnm analog (.snk, .src, .trm, .ctr, .el, .sh, .cal, .rst, .cmpclk, .cmpen,
                      .cmpo(cmp), .v_elec, .i_elec);

  always #(PERIOD / 2) clk = ~clk;

  // electrode current in the middle of the last cycle of a phase
  real i_last;
  always @(negedge clk) if (el) i_last = i_elec;

  // waits for EL (or SH, with shorting set) to reach a level
  task automatic wait_for(input bit shorting, input logic level, input string what);
    int n = 0;
    while ((shorting ? sh : el) !== level) begin
      @(posedge clk);
      n++;
      if (n > LIMIT) $fatal(1, "balance_tb: %s did not come within %0d cycles", what, LIMIT);
    end
  endtask

  // reset, calibration from release, one pulse; returns the code kept, the
  // cycles from release to cal_done and the pulse's imbalance
  task automatic calibrate_and_pulse(output int code, output int cycles, output real imbalance);
    real i_cathodic, i_anodic;
    int  n = 0;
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
    cycles = n;
    code   = trim;
    repeat (3) @(negedge clk);
    stim = 1'b1;
    wait_for(1'b0, 1'b1, "the cathodic phase");
    wait_for(1'b0, 1'b0, "the cathodic phase's end");
    i_cathodic = i_last;
    wait_for(1'b0, 1'b1, "the anodic phase");
    wait_for(1'b0, 1'b0, "the anodic phase's end");
    i_anodic = i_last;
    if (i_cathodic >= 0.0 || i_anodic <= 0.0)
      $fatal(1, "balance_tb: phase currents %g A and %g A have the wrong signs", i_cathodic,
             i_anodic);
    imbalance = (i_anodic + i_cathodic) / -i_cathodic;
    wait_for(1'b1, 1'b1, "the shorting phase");
  endtask

  initial begin
    int  code, cycles;
    real imbalance;
    #1;
    if (!analog.loaded) $fatal(1, "balance_tb: no parameters: give +benstim_params=FILE");
    v_elec = analog.vdd / 2.0;
    calibrate_and_pulse(code, cycles, imbalance);
    $display("measured: code = %0d cycles = %0d imbalance_pct = %.6f pretrim_pct = %.6f", code,
             cycles, imbalance * 100.0, analog.imbalance(5'b10000) * 100.0);
    for (int x = -10; x <= 10; x++) begin
      analog.set_pretrim(x / 100.0);
      calibrate_and_pulse(code, cycles, imbalance);
      $display("offset: code = %0d cycles = %0d imbalance_pct = %.6f pretrim_pct = %.6f", code,
               cycles, imbalance * 100.0, analog.imbalance(5'b10000) * 100.0);
    end
    $finish;
  end

endmodule
