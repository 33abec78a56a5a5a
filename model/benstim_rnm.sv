`timescale 1ns/1ps
// benstim's analog part as a real-number model
//
// It stands where ip/benstim.sp stands, beside the same logic: its inputs are
// the controls that benstim_ctrl drives, CMPO goes back to the logic, and the
// electrode is a voltage in and a current out (positive out of the IP). Every
// figure is measured on the transistors at one corner and sample by the model
// bench (benches/model.py) and read from its parameter file; none is typed in.
//
//   sink     I_snk(V) = (sum_k SNK[k] I_n,k + CTR I_ctr) f_snk(V)
//   source   I_src(V) = (sum_k SRC[k] I_p,k + sum_k TRM[k] I_t,k) f_src(V)
//   output   I_out(V) = I_src(V) - I_snk(V), out of OUT at voltage V
//   swing    f_snk(V) = (1 + g_snk (V - VMID)) knee(V / V_k,snk)
//            f_src(V) = (1 + g_src (V - VMID)) knee((VDD - V) / V_k,src)
//   knee     knee(x) = 1 - (1 - x)^2 below x = 1, 1 above, 0 below x = 0
//   step     a step of TRM by one code, k to k + 1 (up) or back (down),
//            moves q_up,j or q_dn,j into OUT in the microsecond after it and
//            q'_up,j or q'_dn,j in the next, beyond the static currents, where
//            j is the carry's length, the trailing ones of k (bit j turns on
//            or off against bits 0 .. j - 1):
//            i_step(t) = sum over steps s of q_s / T_s while 0 <= t - t_s < T_s,
//                        and q'_s / T_s while T_s <= t - t_s < 2 T_s
//   CALN     dV/dt = (I_out(V_caln) + i_step) / C_caln while CAL is on and
//            EL off, held within 0..VDD; RST sets CALN and REFN to VMID
//   CMPO     at CMPCLK rising with CMPEN: V_caln - V_refn > V_os
//   ELEC     i_elec = EL (I_out(v_elec) + i_step) - SH (v_elec - VMID) / R_sh
//
// The centring cell (CTR) is part of the sink and draws from OUT, so the
// source's net current at trim t is sum I_p + sum I_t(t) - I_ctr.
//
// The fingers that a step turns on or off move the source's bias rails (VBP
// and VCP) for about a microsecond, and with them every source finger's
// current. The search's fraction windows step the trim inside the window, so
// their charge sits in each fraction decision; the last step back falls on
// the comparator's clock and lands after the decision. A step with SRC
// changing at the same time (a phase's start) is not one of these.
module benstim_rnm #(
  parameter realtime DT = 5.0,  // integration step, ns: 1.5 uA into 3 pF moves CALN 2.5 mV
  parameter realtime T_STEP = 1000.0,  // T_s, ns: the logic's clock period, as the bench measured
  parameter PARAMS_PLUSARG = "benstim_params"  // plusarg naming the parameter file
) (
  input  logic [4:0] snk,
  input  logic [4:0] src,
  input  logic [4:0] trm,
  input  logic       ctr,
  input  logic       el,
  input  logic       sh,
  input  logic       cal,
  input  logic       rst,
  input  logic       cmpclk,
  input  logic       cmpen,
  output logic       cmpo,
  input  real        v_elec,
  output real        i_elec
);

  // ---- parameters, from the file ----
  real vdd;          // V
  real i_n[5];       // sink bit groups at VMID, A (bit k: 4 x 2^k fingers)
  real i_ctr;        // centring cell at VMID, A (16 fingers)
  real i_p[5];       // source bit groups at VMID, A
  real i_t[5];       // trim groups at VMID, A (trim bit k: 2^k fingers)
  real g_snk;        // relative slope of the sink current, 1/V
  real g_src;        // relative slope of the source current, 1/V
  real vk_snk;       // sink knee above VSS, V
  real vk_src;       // source knee below VDD, V
  real c_caln;       // calibration node with both DACs attached, F
  real v_os;         // comparator threshold of CALN against REFN, V
  real r_sh;         // shorting switch, Ohm
  real q_up[5];      // step up whose carry ends at bit j, first microsecond, C
  real q_up_next[5]; // the same, second microsecond, C
  real q_dn[5];      // step down, C
  real q_dn_next[5];
  real i_p_measured[5];  // the source groups as read, for what-if scaling

  // ---- state ----
  real v_caln;
  real v_refn;
  real i_step = 0.0;

  // trim steps in flight: each lasts 2 T_s, and the logic steps once a cycle at most
  localparam int IN_FLIGHT = 4;
  realtime step_time[IN_FLIGHT];
  real     step_first[IN_FLIGHT];
  real     step_second[IN_FLIGHT];
  int      step_slot = 0;
  bit      stepping = 1'b0;        // a step is in flight
  realtime step_change;            // and i_step changes next here
  bit      controls_moved = 1'b0;
  logic [4:0] trm_before;
  logic [4:0] src_before;

  function automatic real vmid();
    return vdd / 2.0;
  endfunction

  function automatic real knee(real x);
    if (x >= 1.0) return 1.0;
    if (x <= 0.0) return 0.0;
    return 1.0 - (1.0 - x) * (1.0 - x);
  endfunction

  // group sums at VMID for given controls
  function automatic real sink_at_vmid(logic [4:0] code, logic centring);
    real sum = centring ? i_ctr : 0.0;
    for (int k = 0; k < 5; k++) if (code[k]) sum += i_n[k];
    return sum;
  endfunction

  function automatic real source_at_vmid(logic [4:0] code, logic [4:0] trim_code);
    real sum = 0.0;
    for (int k = 0; k < 5; k++) begin
      if (code[k]) sum += i_p[k];
      if (trim_code[k]) sum += i_t[k];
    end
    return sum;
  endfunction

  // net current out of OUT at voltage v under the present controls
  function automatic real i_out(real v);
    real f_snk = (1.0 + g_snk * (v - vmid())) * knee(v / vk_snk);
    real f_src = (1.0 + g_src * (v - vmid())) * knee((vdd - v) / vk_src);
    return source_at_vmid(src, trm) * f_src - sink_at_vmid(snk, ctr) * f_snk;
  endfunction

  // full-scale imbalance at VMID with trim code t, the calibration's figure:
  // (sum I_p + sum I_t(t) - I_ctr - sum I_n) / sum I_n
  function automatic real imbalance(logic [4:0] t);
    real sink = sink_at_vmid(5'b11111, 1'b0);
    return (source_at_vmid(5'b11111, t) - i_ctr - sink) / sink;
  endfunction

  // trailing ones of k: the carry's length of a step from k to k + 1
  function automatic int carry(logic [4:0] k);
    int j = 0;
    while (j < 5 && k[j]) j++;
    return j;
  endfunction

  // step since the last integration step
  task automatic note_step();
    int distance;
    int j;
    distance = int'(trm) - int'(trm_before);
    if (src == src_before && (distance == 1 || distance == -1)) begin
      j = carry(distance > 0 ? trm_before : trm);
      step_time[step_slot]   = $realtime;
      step_first[step_slot]  = distance > 0 ? q_up[j] : q_dn[j];
      step_second[step_slot] = distance > 0 ? q_up_next[j] : q_dn_next[j];
      step_slot = (step_slot + 1) % IN_FLIGHT;
      stepping    = 1'b1;
      step_change = $realtime;
    end
    trm_before = trm;
    src_before = src;
  endtask

  // i_step at time t, when it changes next, and whether a step is still in flight
  task automatic step_current(input realtime t, output real sum, output realtime change,
                              output bit flying);
    realtime age;
    sum    = 0.0;
    flying = 1'b0;
    change = t;
    for (int s = 0; s < IN_FLIGHT; s++) begin
      age = t - step_time[s];
      if (age >= 0.0 && age < T_STEP) begin
        sum += step_first[s] / (T_STEP * 1e-9);
        if (!flying || step_time[s] + T_STEP < change) change = step_time[s] + T_STEP;
        flying = 1'b1;
      end else if (age >= T_STEP && age < 2.0 * T_STEP) begin
        sum += step_second[s] / (T_STEP * 1e-9);
        if (!flying || step_time[s] + 2.0 * T_STEP < change) change = step_time[s] + 2.0 * T_STEP;
        flying = 1'b1;
      end
    end
  endtask

  // what-if for benches: scale the source's bit groups so that the full-scale
  // imbalance at the centre code 10000 is x (trim groups and sink as measured)
  task automatic set_pretrim(real x);
    real sink = sink_at_vmid(5'b11111, 1'b0);
    real dac = 0.0;
    real scale;
    for (int k = 0; k < 5; k++) dac += i_p_measured[k];
    scale = (sink * (1.0 + x) - i_t[4] + i_ctr) / dac;
    for (int k = 0; k < 5; k++) i_p[k] = i_p_measured[k] * scale;
  endtask

  // ---- parameter file: one "name value" a line, '#' starts a comment (the
  // corner, seed and commit that made it are comments) ----
  localparam int N_PARAMS = 44;
  string NAMES[N_PARAMS] = '{
    "vdd", "i_n0", "i_n1", "i_n2", "i_n3", "i_n4", "i_ctr", "i_p0", "i_p1", "i_p2", "i_p3",
    "i_p4", "i_t0", "i_t1", "i_t2", "i_t3", "i_t4", "g_snk", "g_src", "vk_snk", "vk_src",
    "c_caln", "v_os", "r_sh",
    "q_up0", "q_up1", "q_up2", "q_up3", "q_up4",
    "q_up0_next", "q_up1_next", "q_up2_next", "q_up3_next", "q_up4_next",
    "q_dn0", "q_dn1", "q_dn2", "q_dn3", "q_dn4",
    "q_dn0_next", "q_dn1_next", "q_dn2_next", "q_dn3_next", "q_dn4_next"};
  bit loaded = 1'b0;

  task automatic load(string path);
    int    fd;
    int    line_number = 0;
    int    index;
    bit    seen[N_PARAMS];
    real   values[N_PARAMS];
    string line, name, rest;
    real   value;
    real   bound;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "benstim_rnm: cannot open the parameter file %s", path);
    for (int i = 0; i < N_PARAMS; i++) seen[i] = 1'b0;
    while ($fgets(line, fd)) begin
      line_number++;
      for (int c = 0; c < line.len(); c++)
        if (line[c] == "#") begin
          line = line.substr(0, c - 1);
          break;
        end
      if ($sscanf(line, "%s", name) != 1) continue;  // blank or comment
      if ($sscanf(line, "%s %f %s", name, value, rest) != 2)
        $fatal(1, "benstim_rnm: %s:%0d: expected 'name value', read '%s'", path, line_number,
               line);
      index = -1;
      for (int i = 0; i < N_PARAMS; i++) if (NAMES[i] == name) index = i;
      if (index < 0)
        $fatal(1, "benstim_rnm: %s:%0d: unknown parameter %s", path, line_number, name);
      if (seen[index])
        $fatal(1, "benstim_rnm: %s:%0d: %s given twice", path, line_number, name);
      seen[index]   = 1'b1;
      values[index] = value;
    end
    $fclose(fd);
    for (int i = 0; i < N_PARAMS; i++)
      if (!seen[i]) $fatal(1, "benstim_rnm: %s: parameter %s is missing", path, NAMES[i]);
    vdd    = values[0];
    for (int k = 0; k < 5; k++) begin
      i_n[k]          = values[1 + k];
      i_p_measured[k] = values[7 + k];
      i_p[k]          = values[7 + k];
      i_t[k]          = values[12 + k];
      q_up[k]         = values[24 + k];
      q_up_next[k]    = values[29 + k];
      q_dn[k]         = values[34 + k];
      q_dn_next[k]    = values[39 + k];
    end
    i_ctr  = values[6];
    g_snk  = values[17];
    g_src  = values[18];
    vk_snk = values[19];
    vk_src = values[20];
    c_caln = values[21];
    v_os   = values[22];
    r_sh   = values[23];
    if (vdd <= 0.0 || c_caln <= 0.0 || r_sh <= 0.0 || vk_snk <= 0.0 || vk_src <= 0.0)
      $fatal(1, "benstim_rnm: %s: vdd, c_caln, r_sh and the knees must be positive", path);
    for (int k = 0; k < 5; k++)
      if (i_n[k] <= 0.0 || i_p[k] <= 0.0 || i_t[k] <= 0.0)
        $fatal(1, "benstim_rnm: %s: group %0d has no current", path, k);
    if (i_ctr <= 0.0) $fatal(1, "benstim_rnm: %s: the centring cell has no current", path);
    // a charge in C, not fC: below the whole source's charge in a microsecond
    bound = source_at_vmid(5'b11111, 5'b11111) * T_STEP * 1e-9;
    for (int k = 0; k < 5; k++)
      if (!(q_up[k] * q_up[k] < bound * bound && q_up_next[k] * q_up_next[k] < bound * bound &&
            q_dn[k] * q_dn[k] < bound * bound && q_dn_next[k] * q_dn_next[k] < bound * bound))
        $fatal(1, "benstim_rnm: %s: a step's charge at bit %0d is beyond %g C", path, k, bound);
    for (int s = 0; s < IN_FLIGHT; s++) begin
      step_time[s]   = -1.0e9;
      step_first[s]  = 0.0;
      step_second[s] = 0.0;
    end
    stepping = 1'b0;
    i_step   = 0.0;
    trm_before = trm;
    src_before = src;
    loaded = 1'b1;
    v_caln = vmid();
    v_refn = vmid();
  endtask

  initial begin
    string path;
    cmpo = 1'b0;
    i_elec = 0.0;
    if ($value$plusargs({PARAMS_PLUSARG, "=%s"}, path)) load(path);
  end

  always @(trm or src) controls_moved = 1'b1;

  // ---- calibration nodes ----
  always #(DT) begin
    if (loaded) begin
      // i_step is piecewise constant: recomputed only where a piece starts or
      // ends, because this loop sets the logic benches' run time
      if (controls_moved) begin
        controls_moved = 1'b0;
        note_step();
      end
      if (stepping && $realtime >= step_change) step_current($realtime, i_step, step_change, stepping);
      if (rst) begin
        v_caln = vmid();
        v_refn = vmid();
      end else if (cal && !el) begin
        v_caln = v_caln + (i_out(v_caln) + i_step) * DT * 1e-9 / c_caln;
        if (v_caln > vdd) v_caln = vdd;
        if (v_caln < 0.0) v_caln = 0.0;
      end
    end
  end

  // ---- comparator ----
  always @(posedge cmpclk) begin
    if (!loaded) $fatal(1, "benstim_rnm: the comparator was clocked before the parameters were read");
    if (cmpen) cmpo <= (v_caln - v_refn > v_os);
  end

  // ---- electrode ----
  always @(el or sh or v_elec or snk or src or trm or ctr or loaded or i_step) begin
    if (!loaded) i_elec = 0.0;
    else
      i_elec = (el ? i_out(v_elec) + i_step : 0.0) - (sh ? (v_elec - vmid()) / r_sh : 0.0);
  end

endmodule
