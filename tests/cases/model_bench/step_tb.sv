`timescale 1ns/1ps
// The real-number model's trim steps alone, for tests/tools/test_model_bench.py
//
// Its parameter file (+benstim_params=FILE, written by the test) balances the
// source against the sink at trim 15, 16 and 17 to a femtoamp, so CALN moves
// only by a step's charge. Prints CALN against VMID (mV) and the electrode
// current (uA) as 'name = number'. Steps fall 2.5 ns after an integration
// step and readings 1 ns after one, so no two events share a time.
module step_tb;

  logic [4:0] trm = 5'd16;
  logic       el = 1'b0, cal = 1'b1, rst = 1'b1;
  real        v_elec = 1.65;
  real        i_elec;

  benstim_rnm analog (.snk(5'b11111), .src(5'b11111), .trm, .ctr(1'b1), .el, .sh(1'b0), .cal,
                      .rst, .cmpclk(1'b0), .cmpen(1'b0), .cmpo(), .v_elec, .i_elec);

  task automatic at(input realtime t);
    #(t - $realtime);
  endtask

  task automatic show(input realtime t, input string name);
    at(t);
    $display("%s = %.6f", name, (analog.v_caln - analog.vmid()) * 1e3);
  endtask

  initial begin
    #1;
    if (!analog.loaded) $fatal(1, "step_tb: no parameters");
    at(10002.5);
    rst = 1'b0;

    // up, carry 0, then down
    at(11002.5);
    trm = 5'd17;
    show(11501, "up0_half_mv");
    show(12001, "up0_first_mv");
    show(13001, "up0_both_mv");
    at(14002.5);
    trm = 5'd16;
    show(15001, "dn0_first_mv");
    show(17001, "dn0_both_mv");

    // down and up, carry 4
    at(18002.5);
    rst = 1'b1;
    at(19002.5);
    rst = 1'b0;
    at(20002.5);
    trm = 5'd15;
    show(21001, "dn4_first_mv");
    show(22001, "dn4_both_mv");
    at(23002.5);
    trm = 5'd16;
    show(24001, "up4_first_mv");
    show(25001, "up4_both_mv");

    // into the electrode, a step up with the carry 0
    at(26002.5);
    cal = 1'b0;
    el  = 1'b1;
    at(27002.5);
    trm = 5'd17;
    at(27501);
    $display("elec_up0_ua = %.6f", i_elec * 1e6);
    at(28501);
    $display("elec_up0_next_ua = %.6f", i_elec * 1e6);
    at(29501);
    $display("elec_settled_ua = %.6f", i_elec * 1e6);
    $finish;
  end

endmodule
