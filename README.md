# benstim

benstim is one channel of a biphasic current stimulator for an implantable
neurostimulator, on IHP SG13G2 with sg13_hv (3.3 V) devices. A 5-bit
cascoded NMOS sink and a matching 5-bit PMOS source drive one electrode in
two phases. At start-up the channel calibrates itself: the two full-scale
currents are compared on an on-chip capacitor, a StrongARM comparator reads
the sign of the node's drift, and a successive-approximation search in
SystemVerilog sets a centred 5-bit trim on the source, then finds where the
balance lies between two codes to an eighth of a trim step. The kept code is
rounded, and the anodic phase of each pulse can carry the fraction in time
(input fine), so the two phases' charges agree to about 0.1% against the
1.5% of the specification.

Every analog block is a hand-written SPICE subcircuit of kit devices under
ip/; both DAC arrays, the PMOS source's and the NMOS sink's, are drawn in
Magic Tcl (layout/) and simulated as extracted; the logic is synthesisable SystemVerilog under rtl/, run inside
ngspice through d_cosim (Icarus Verilog) and taken through the kit's stock
OpenROAD flow (flow/); model/ holds a real-number SystemVerilog model of the
analog part for chip-level simulation. doc/datasheet.md is the datasheet.

The product has four channels on one bias and one calibration engine. The
logic serves one channel or four from the same modules (benstim_ctrl's
parameter CHANNELS): one search calibrates every channel in lockstep within
the single channel's 77 cycles, the channels' DACs turn on one at a time so
that the shared cascode rails stay put, an arbiter lets one channel drive
at a time, and a rising edge on recal recalibrates every channel between
pulse trains. Every stim is answered by one pulse or a flag (dropped or
refused). In transistors, ip/benstim4.sp is the four-channel top: bias_dist
at a star node and four channels (ip/channel.sp), each fed from the star by
a supply branch of its own. Every CI run calibrates two of its channels
with the four-channel logic in d_cosim (the pair bench); `make four` runs
the whole top at three corners. The datasheet's section "Four channels on
one engine" has the rules and the figures.

## Block diagram

```
 IREF 6 uA     VDD 3.0-3.6 V                                 VMID = VDD/2
    |              |                                             |
 +--v---------+ VBP,VCP  +----------------------------------+    |
 | bias_dist  |--------->| pdac: pdac_array + pdac_sw       |    |
 | wide-swing |          | 124 DAC fingers + 31 trim fingers|-+  |
 | cascode    | VBN,VCN  +----------------------------------+ |  |
 +------------+--------->| ndac: 124 fingers + 16-finger    |-+ OUT
                         | centring cell (source phase)     | |  |
                         +----------------------------------+ |  |
    switches: EL (OUT-ELEC), SH (ELEC-VMID), CAL (OUT-CALN),  |  |
              RST (CALN, REFN to VMID) <----------------------+--+--> ELEC
    CALN, REFN (cap_cmim) --> comparator (preamp, StrongARM,
                              SR latch) --> lshift_dn --> CMPO
 1.2 V logic: benstim_ctrl #(CHANNELS) = cal_sar + arbiter + CHANNELS x pulse_seq
    --> 22 x lshift (1.2 V to 3.3 V) a channel: SNK[4:0] SRC[4:0] TRM[4:0]
        CTR EL SH CAL RST CMPCLK CMPEN
    inputs clk rst_n fine recal, a channel cmp stim amp[4:0];
    outputs cal_done busy, a channel trim[4:0] frac[2:0] dropped refused
```

## What the project needs

- `signoff`, the project's sign-off command. It judges every figure against
  signoff/benstim.limits.toml (an equal copy of the locked limits) at the
  corners tt, ss_cold and ff_hot, under mismatch where a row asks, and the
  drawn source and sink arrays alone in signoff/pdac_array.toml and
  signoff/ndac_array.toml (DRC, LVS, their rows on the extraction and on the
  drawn supply rail). Its last line is the verdict: only **SIGNOFF PASS** is
  signed off. SIGNOFF OPEN means that everything that failed is on the list
  signoff/pending, which CI prints.
- ngspice 45 with d_cosim (the logic runs inside the whole-circuit benches)
  and the KLU solver, which the decks of the whole circuit and the DACs ask
  for.
- Icarus Verilog 13 (iverilog, vvp): the logic in d_cosim, its benches and
  the real-number model.
- Magic and netgen (the arrays' layout, extraction and LVS), KLayout with
  its Python module in $PYTHON_EXE (DRC, tools/kit_rules.py and the GDS
  reader of benches/rail_drop.py).
- The OpenROAD flow scripts at $FLOW_HOME with the ihp-sg13g2 platform,
  OpenROAD and Yosys with read_slang (the `flow` bench).
- The IHP SG13G2 kit under PDK_ROOT; make, python3, tclsh, patch.
- matplotlib, only to draw the plots under doc/ (nothing in CI draws them).

`.ci/run` checks each of these, installs the Debian packages it can, builds
the logic and the layout from source, runs `make test` (the project's own
tests, then `signoff run` on each configuration in signoff/) and passes with
an empty HOME.

## Results

Both DAC arrays are drawn (layout/pdac_array.tcl, layout/ndac_array.tcl)
and every bench that holds a DAC simulates its extracted netlist, so the
balance rows judge one drawn array against the other; the other blocks are
the SPICE netlists of ip/ with the kit's models and estimated wire loads.
The last column of the table says what each row was measured on. signoff
calls a bench that holds any block not drawn "on the schematic", so its
status column reads so for the extracted-array rows too.

<!-- results: generated by tools/results_table.py, do not edit by hand -->
Run: `bash .ci/run` (`signoff run signoff/benstim.toml`) at commit a7871ea, verdict SIGNOFF PASS; the table is signoff's own (spec/table.md of that run).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Made on |
|---|---|---|---|---|---|---|---|---|
| Main function at typical: \|Q_anodic - Q_cathodic\| / Q_cathodic of the first full-scale biphasic pulse after start-up calibration, into the Randles electrode | at most 1.5 | 0.0077638 | % | tt | 0.0077638 | 0.0077638 | met on the schematic | transistors, both arrays extracted |
| Main function at every corner: \|Q_anodic - Q_cathodic\| / Q_cathodic of the first full-scale biphasic pulse after start-up calibration | at most 1.5 | 0.084029 | % | ss_cold | 0.0077638 | 0.084029 | met on the schematic | transistors, both arrays extracted |
| Clock cycles of the 1 MHz clock from reset release until the trim search ends (transistors) | at most 120 | 77 | cycles | tt | 77 | 77 | met on the schematic | transistors, both arrays extracted |
| Post-calibration imbalance \|I_src - I_snk\| / I_snk at full scale, both outputs at mid-supply (transistors) | at most 1.5 | 0.22755 | % | ff_hot | 0.070649 | 0.22755 | met on the schematic | transistors, both arrays extracted |
| Pre-trim imbalance (I_src - I_snk) / I_snk at full scale, trim at mid-code, outputs at mid-supply: printed, no limit (transistors) | no limit | 0.11799 | % | tt | 0.078734 | 0.24668 | measured on the schematic (stretch) | transistors, both arrays extracted |
| \|Pre-trim imbalance\| over 20 mismatch seeds (transistors, extracted array) | at most 10 | 2.533 | % | tt sample 17 | 0.0066795 | 2.533 | met on the schematic | transistors, both arrays extracted |
| Smallest trim step I_src(k+1) - I_src(k), k = 0..30, as a share of the full-scale sink current, over 20 mismatch seeds; a non-monotonic step is negative (transistors, extracted array) | at least 0.4 | 0.69815 | % | tt sample 10 | 0.69815 | 0.80573 | met on the schematic | transistors, both arrays extracted |
| Largest trim step, as a share of the full-scale sink current, over 20 mismatch seeds (transistors, extracted array) | at most 1.2 | 0.9183 | % | tt sample 4 | 0.81395 | 0.9183 | met on the schematic | transistors, both arrays extracted |
| Full-scale sink current, 186 uA within 10% (transistors) | at least 167.4, at most 204.6 | 187.08 | uA | ff_hot | 186.71 | 187.08 | met on the schematic | transistors, both arrays extracted |
| Largest deviation of the full-scale source current from its mid-rail value, output from 0.6 V to VDD - 0.6 V (transistors, extracted array) | at most 2 | 0.055725 | % | ff_hot | 0.023228 | 0.055725 | met on the schematic | transistors, both arrays extracted |
| Largest deviation of the full-scale sink current from its mid-rail value, output from 0.6 V to VDD - 0.6 V (transistors, extracted array) | at most 2 | 0.30621 | % | ff_hot | 0.11187 | 0.30621 | met on the schematic | transistors, both arrays extracted |
| Change of the 20 us phase-average source current under a 100 mV, 10 MHz square ripple with 1 ns edges on VDD (transistors) | at most 0.5 | 0.0059728 | % | ff_hot | 0.00032071 | 0.0059728 | met on the schematic | transistors, both arrays extracted |
| Change of the 20 us phase-average sink current under the same ripple (transistors) | at most 0.5 | 0.020944 | % | ss_cold | 0.0050301 | 0.020944 | met on the schematic | transistors, both arrays extracted |
| Quiescent current from the 3.3 V supply between pulses, reference current included, taken from a transient (transistors) | at most 60 | 24.556 | uA | tt | 24.556 | 24.556 | met on the schematic | transistors, both arrays extracted |
| Start-up of the bias: time from VDD reaching 90% until VBN, VCN, VBP and VCP are within 1% of their final values, for VDD ramps of 1 us and 100 us (transistors) | at most 10 | 9.3879 | us | ss_cold ramp=100u | 5.3297 | 9.3879 | met on the schematic | transistors, both arrays extracted |
| Stretch: post-calibration imbalance at most 0.75% | at most 0.75 | 0.22755 | % | ff_hot | 0.070649 | 0.22755 | met on the schematic (stretch) | transistors, both arrays extracted |
| Stretch: source within 2% of its mid-rail current from 0.45 V to VDD - 0.45 V | at most 2 | 0.091133 | % | ff_hot | 0.033612 | 0.091133 | met on the schematic (stretch) | transistors, both arrays extracted |
| Stretch: sink within 2% of its mid-rail current from 0.45 V to VDD - 0.45 V | at most 2 | 0.4792 | % | ff_hot | 0.14882 | 0.4792 | met on the schematic (stretch) | transistors, both arrays extracted |
| \|post-calibration imbalance of the real-number model - that of the transistors\|, model parameters from block runs at the same corner | at most 0.5 | 0.0083924 | pp | ff_hot | 0.00038611 | 0.0083924 | met on the schematic | model against transistors |
| Failed checks of the self-checking bench of the search logic around the model | at most 0 | 0 | checks | tt | 0 | 0 | met | logic in Icarus |
| Checks that bench made: at least one search for each of the 32 trim codes | at least 32 | 7441 | checks | tt | 7441 | 7441 | met | logic in Icarus |
| Outputs of the logic that are unknown after reset, in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met | logic in Icarus |
| DRC, antenna and unrouted-net violations of the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met | routed logic |
| Worst setup or hold slack of the routed logic at the kit's slow corner, 5% derate | at least 0 | 0.3819 | ns | tt | 0.3819 | 0.3819 | met | routed logic |
| Worst setup or hold slack of the routed logic at the kit's fast corner, 5% derate | at least 0 | 0.1318 | ns | tt | 0.1318 | 0.1318 | met | routed logic |
| Area of the drawn PMOS source array with its trim cells and dummies (reported) | no limit | 11893 | um2 | the bounding box of pdac_array | 11893 | 11893 | measured (stretch) | drawn source array |
| Core area of the routed logic (reported) | no limit | 38874 | um2 | tt | 38874 | 38874 | measured (stretch) | routed logic |
| Clock cycles from reset release until the lockstep search of two star-fed channels ends, the four-channel logic in d_cosim (pair, DR19) | at most 120 | 77 | cycles | tt | 77 | 77 | met on the schematic | transistors, both arrays extracted |
| Time from VDD reaching 90% to the lockstep search's first decision, two channels' DACs turned on in the settle wait (pair) | at least 10 | 23.504 | us | ff_hot | 23.504 | 25.504 | met on the schematic | transistors, both arrays extracted |
| VBN as the first window opens against its idle value, two channels' DACs turned on one at a time in the settle wait (pair, DR23) | at least -0.1, at most 0.1 | 0.0308 | mV | ff_hot | 0.0207 | 0.0308 | met on the schematic | transistors, both arrays extracted |
| VBP as the first window opens against its idle value (pair, DR23) | at least -0.1, at most 0.1 | -0.022 | mV | ss_cold | -0.022 | -0.019 | met on the schematic | transistors, both arrays extracted |
| VCN as the first window opens against its idle value (pair, DR23) | at least -5, at most 5 | 0.031 | mV | ss_cold | 0.021 | 0.031 | met on the schematic | transistors, both arrays extracted |
| VCP as the first window opens against its idle value (pair, DR23) | at least -5, at most 5 | -0.027 | mV | ss_cold | -0.027 | -0.018 | met on the schematic | transistors, both arrays extracted |
| Charge error of channel 0's first full-scale pulse after the lockstep calibration, into its own Randles electrode, its supply a branch of its own from the star (pair, DR24, DR28) | at most 0.2 | 0.038281 | % | tt | 0.012267 | 0.038281 | met on the schematic | transistors, both arrays extracted |
| Charge error of channel 1's first full-scale pulse, its stim at the same edge as channel 0's, so that it runs after channel 0's span (pair, DR18, DR24) | at most 0.2 | 0.093649 | % | ff_hot | 0.018478 | 0.093649 | met on the schematic | transistors, both arrays extracted |
| Clock cycles that channel 1's stim is held, its stim at the same edge as channel 0's: its latency from the stim edge to its first dump cycle less channel 0's, the request stage's own (pair, DR18: at most three spans) | at most 150 | 50 | cycles | tt | 50 | 50 | met on the schematic | transistors, both arrays extracted |
| Wrong comparator decisions with CALN at 0, 0.3 V, VMID -+ 25 mV, VDD - 0.3 V and VDD, REFN at VMID (DR1) | at most 0 | 0 | decisions | tt | 0 | 0 | met on the schematic | transistors, schematic |
| Systematic comparator threshold against REFN (DR1 budget: 20 mV) | at least -20, at most 20 | -0.14649 | mV | tt | -0.14649 | -0.048828 | met on the schematic | transistors, schematic |
| Wrong comparator decisions with CALN at either rail and near VMID, REFN at VMID, over 20 mismatch seeds (DR1) | at most 0 | 0 | decisions | tt sample 1 | 0 | 0 | met on the schematic | transistors, schematic |
| Comparator threshold against REFN over 20 mismatch seeds (DR1 budget: 20 mV) | at least -20, at most 20 | -8.5449 | mV | tt sample 4 | -8.5449 | 7.0801 | met on the schematic | transistors, schematic |
| Electrode current after a VDD ramp with VDDL absent and every logic input low (DR6, DC safety limit) | at most 25 | 0.21798 | nA | ss_cold ramp=1u | 0.17244 | 0.21798 | met on the schematic | transistors, both arrays extracted |
| Electrode's distance from VMID 40 us after a 1 us VDD ramp with VDDL absent, the double layer starting 0.372 V below VMID (one full-scale phase's charge): SH and RST power up closed (DR17) | at most 50 | 7.95 | mV | ss_cold ramp=1u | 3.799 | 7.95 | met on the schematic | transistors, both arrays extracted |
| Sink mirror floor (VDS) as a multiple of its VDSsat (DR2) | at least 1.2, at most 1.5 | 1.2764 | x VDSsat | ss_cold | 1.2764 | 1.4202 | met on the schematic | transistors, schematic |
| Source mirror floor (VSD) as a multiple of its VDSsat (DR2) | at least 1.2, at most 1.5 | 1.3788 | x VDSsat | ss_cold | 1.3251 | 1.3788 | met on the schematic | transistors, schematic |
| Sink mirror floor as a multiple of its VDSsat over 20 mismatch seeds (DR2) | at least 1.2, at most 1.5 | 1.4099 | x VDSsat | tt sample 12 | 1.3002 | 1.4099 | met on the schematic | transistors, schematic |
| Source mirror floor as a multiple of its VDSsat over 20 mismatch seeds (DR2) | at least 1.2, at most 1.5 | 1.3174 | x VDSsat | tt sample 4 | 1.3174 | 1.3804 | met on the schematic | transistors, schematic |
| Level shifter delay, IN rising to OUT, into 150 fF (budget: 20 ns at ss_cold) | at most 20 | 2.276 | ns | ss_cold | 1.22 | 2.276 | met on the schematic | transistors, schematic |
| Level shifter delay, IN falling to OUT, into 150 fF (budget: 20 ns at ss_cold) | at most 20 | 3.314 | ns | ss_cold | 2.065 | 3.314 | met on the schematic | transistors, schematic |
| Make-before-break margin when EL and CAL swap at one clock edge: one shifter rising while the other falls (DR3) | at least 0 | 1.414 | ns | ff_hot | 1.414 | 1.841 | met on the schematic | transistors, schematic |
| Largest electrode switch drop at 186 uA, switched node swept from 0.6 V to VDD - 0.6 V, both directions (compliance budget) | at most 50 | 34.286 | mV | ss_cold | 20.445 | 34.286 | met on the schematic | transistors, schematic |
| On-resistance of each reset switch carrying 186 uA (dump path) | at most 1000 | 520.46 | Ohm | ss_cold | 301.15 | 520.46 | met on the schematic | transistors, schematic |
| Largest \|I_anodic - I_cathodic\| at amplitude codes 1, 2 and 4 with the trim offset scaled by amplitude as the logic scales it: at most one finger, and never a reversed anodic phase | at most 1.5 | 0.09495 | uA | ff_hot | 0.005 | 0.09495 | met on the schematic | transistors, both arrays extracted |
| Time from VDD reaching 90% to the search's first decision: no earlier than the 10 us that the startup row allows the bias rails to settle from that moment, since a wrong first bit cannot be undone | at least 10 | 23.504 | us | ff_hot | 23.504 | 25.504 | met on the schematic | transistors, both arrays extracted |
| Charge error of the first full-scale pulse after start-up calibration, the search's fraction carried in time in the anodic phase (fine set): the main row's figure, held to the sub-step trim's budget | at most 0.2 | 0.084029 | % | ss_cold | 0.0077638 | 0.084029 | met on the schematic | transistors, both arrays extracted |
| \|Q_anodic - Q_cathodic\| / Q_cathodic of a full-scale pulse with fine set, both outputs at mid-supply (balance bench, second pulse) | at most 0.2 | 0.068529 | % | tt | 0.0030516 | 0.068529 | met on the schematic | transistors, both arrays extracted |
| Post-calibration imbalance at the code rounded by the fraction search, fine clear: at most half the largest trim step under mismatch (0.48%) | at most 0.5 | 0.22755 | % | ff_hot | 0.070649 | 0.22755 | met on the schematic | transistors, both arrays extracted |
| Post-calibration imbalance of the real-number model, its parameters from the block runs at the corner: the logic calibrates against the model, then one full-scale pulse at VMID (DR15) | at most 1.5 | 0.23664 | % | ff_hot | 0.067636 | 0.23664 | met on the schematic | model |
| Worst post-calibration imbalance of the real-number model over pre-trim offsets of -10% to +10% in 1% steps, the source's bit groups scaled (DR15) | at most 1.5 | 0.46482 | % | ff_hot | 0.4555 | 0.46482 | met on the schematic | model |
| Phase-average imbalance of the real-number model with fine set: the logic calibrates against the model, then a full-scale pulse at VMID carries the fraction in time, anodic against cathodic charge | at most 0.2 | 0.052654 | % | tt | 0.000989 | 0.052654 | met on the schematic | model |
| Worst phase-average imbalance of the real-number model with fine set over pre-trim offsets of -10% to +10% in 1% steps, the source's bit groups scaled | at most 0.2 | 0.10647 | % | ff_hot | 0.098503 | 0.10647 | met on the schematic | model |
<!-- end of results -->

The main job, start-up calibration and one full-scale pulse with fine set,
from the same run (`system` bench, figures from each corner's run.log), and
the balance bench's two pulses at mid-supply (fine clear, then set):

| corner | search_cycles | first decision after VDD 90% | trim code, fraction | charge_error_pct | static imbalance at the kept code (balance) | charge imbalance, fine set (balance) |
|---|---|---|---|---|---|---|
| tt | 77 | 24.5 us | 16, 6/8 | 0.008 % | +0.106 % | -0.069 % |
| ss_cold | 77 | 25.5 us | 16, 7/8 | 0.084 % | +0.071 % | -0.003 % |
| ff_hot | 77 | 23.5 us | 16, 5/8 | 0.041 % | +0.228 % | -0.019 % |

The integer search keeps code 15 at each corner, the balance lies 5/8 to
7/8 of a step above it, so the rounded code is 16; with fine set the
anodic phase runs 14 to 19 of its 20 cycles at code 16 and the rest at 15.
Before the sub-step trim (the CI run at commit 2cd4d4e) the same bench read
a charge error of 0.51% to 0.65% at code 15. The search waits 20 cycles
after reset release, with both DACs on into the dump path from cycle 15
(8 cycles before the first window, as each of the four channels' will be,
DR23; at cycle 20 before, in the CI run at 861760a: charge errors 0.007%,
0.083% and 0.042%, the same codes and fractions), ends at cycle 77 of the
120 allowed, and, with rst_n released once VDD reaches 3.0 V as in every
bench, its first decision comes more than twice the 10 us that the bias is
allowed to settle (doc/design_review.rst, DR11). With VDDL absent the
shorting and reset switches power up closed (DR17): from one full-scale
phase's charge left on the electrode, the start-up bench finds the electrode
3.8 to 8.0 mV from VMID 40 us after a 1 us ramp. With the sink drawn as
well the DC figures kept at least three digits (the static imbalance, the full-scale currents
and the compliance: the extraction adds wiring capacitance only), and the
charge figures moved by a few hundredths of a percent at most.

Under mismatch, `make mc-balance` calibrated the whole circuit with 20
fixed seeds at tt with both arrays extracted (commit 7324f89): the static
imbalance at the kept code lies within -0.46% to +0.20% (row at most 0.5),
and with fine set the charge imbalance within -0.113% to +0.048% (row at
most 0.2),
from pre-trim imbalances of -1.99% to +2.52% (doc/mismatch.md, the
seed-by-seed table).

Two channels of the four-channel top calibrate in every CI run (the pair
bench): bias_dist and channels 0 and 1 of ip/benstim4.sp, star-fed, with
the four-channel logic in d_cosim. In the run above both searches end at
cycle 77 at every corner, with the same codes and fractions as the single
channel; as the first window opens the four rails lie within 0.031 mV of
their idle values, after both channels' DACs have turned on in the settle
wait (DR23); both stims rise at one edge, channel 1 is held for channel
0's 50-cycle span, and the charge errors are 0.038% and 0.031% at tt,
0.012% and 0.018% at ss_cold, 0.014% and 0.094% at ff_hot (row 0.2%).
`make four` runs the whole top at the three corners (commit 127a7ff,
doc/four.md): every channel calibrates within 77 cycles and pulses within
0.123% of charge, a stim behind three spans is held 150 cycles, and Iq is
24.6 uA for the four channels. It also finds what four channels' load does
to the shared bias: its rails settle to 1% in 13.8 to 18.0 us after a 1 us
VDD ramp against the specification's 10 us, and at ss_cold VBN and VBP
have not recovered from the turn-on to 0.1 mV by the first window. These
misses are listed in signoff/pending (doc/attempts/startup_four.md). `make
pair-mc` (doc/pair_mc.md) shows each channel's trim independent of its
neighbour's current within 1/8 step over 4 seeds, and `make crosstalk`
(doc/crosstalk.md) the reason that one channel drives at a time: a DAC
edge inside another channel's phase moves 0.3 to 0.8% of its charge.

The real-number model (model/benstim_rnm.sv) takes its parameters from
block runs at the corner of each run (benches/model.py), among them the
charge that a step of the trim by one code moves beyond the static
currents: the fingers that turn on or off move the source's bias rails for
about a microsecond, and the search's fraction windows step the trim
inside the window. In the CI run above, the logic calibrated against the
model keeps code 16 with the transistors' own fraction at tt, ss_cold and
ff_hot (6/8, 7/8, 5/8), ends at +0.105%, +0.068% and +0.237% with fine
clear against the transistors' +0.106%, +0.068% and +0.228% (model.agree_pp
0.0016, 0.0004 and 0.0084 percentage points, row at most 0.5), and with
fine set its phase-average imbalance is -0.053%, +0.030% and -0.001% (row
model_charge, at most 0.2). Over pre-trim offsets of -10% to +10% the
model's rounded code ends within 0.47% (row model_sweep) and its charge
with fine set within 0.107% (row model_sweep_charge, at most 0.2). Under
mismatch, `make model-mc` ran the block runs and the model's search for 20
seeds at each corner (commit b124810): every seed ends within 0.49% at its
rounded code and within 0.123% with fine set, and at tt every seed keeps
the transistors' code and lies within 0.002 pp of their static imbalance,
18 of 20 with their fraction as well (doc/model_mc.md). The record before
the step charges (commit c1b9b5f) missed at tt sample 1 by 0.82 pp, where
the model's fraction read the static balance and the transistors' an
eighth lower (doc/attempts/model_agreement_mc.md). doc/datasheet.md has
the model's parameters at each corner.

The CI run above took 55 min 40 s of wall time and 284 CPU minutes on the
8-core machine (`bash .ci/run` on a clean clone, HOME unset, timed by
/usr/bin/time): signoff's spec check 2547 s, its seven planted faults
667 s, signoff/ndac_array.toml and signoff/pdac_array.toml about half a
minute each. That is far over the specification's aim of 30 minutes and
the plan's 25 (DR9, DR27; listed in signoff/pending, with its attempts in
doc/attempts/ci_wall_time.md). The pair bench adds three runs of 21 to 22
minutes each; signoff starts them after the runs of the locked rows, about
20 minutes into the spec check, so they set its end. With every core busy
a system run took 8 minutes, a balance run 10 and the model bench 11, over
the 6 CPU minutes of the budget: both arrays are extracted in every
whole-circuit run, and the model's block runs now step the trim through
the level shifters. The CI run at e01b673, before the four-channel top in
transistors and the model's step charges, took 30 min 35 s and 194 CPU
minutes; the run at 861760a, before the four-channel logic, 27 min 39 s
and 185 CPU minutes (doc/attempts/ci_wall_time.md).

![start-up calibration and one pulse at tt](doc/system_tt.png)

doc/system_tt.png: CALN leaves VMID in each of the eight comparison windows
(up in the first, where trial code 16 makes the source the stronger, down to
the rail in the next three and less far at code 15, then a few hundred mV
in the fraction windows, where the trim alternates between 15 and 16),
cal_done rises at the end of the search, and the pulse follows: cathodic
phase, interphase gap, anodic phase. Drawn by `python3 tools/plot_system.py
build/signoff/benstim/spec/system/tt doc/system_tt.png` from the system
bench's run at tt in the CI run at commit 861760a, before the DACs' turn-on
moved into the settle wait; the CI run above gives the same codes and
fraction at tt and a charge error of 0.008% against 0.007%. doc/datasheet.md
has the other plots.

## DAC array layouts

Both DAC arrays are drawn in Magic Tcl from the kit's sg13_hv generators
(layout/pdac_array.tcl, layout/ndac_array.tcl), and every whole-circuit
bench simulates both extractions. Each array's core is a common-centroid
table of one-finger stacks (a mirror finger under its own cascode, with its
own mid node, so each finger takes its own mismatch draw), point-symmetric
about the core's centre and checked by layout/placement.tcl before anything
is drawn, inside a ring of dummy slots; every row has a tie stripe under its
supply rail, the cascode gate lines run as Metal3 tracks over each row and
OUT as Metal2 columns to a Metal4 bus. Only straight routes are drawn.

- Source (pdac_array): 155 stacks of a 4u/2u PMOS mirror finger and an
  8u/1u cascode in a 12 x 13 core (the DAC bits' 4 to 64 fingers and the
  trim bits' 1 to 16), trim bit 0 beside the centre and bit 4's 64 fingers
  in every row; an N-well tie stripe under every row's VDD rail and a
  substrate tie ring round the well; VDD fed along its bottom rail.
- Sink (ndac_array): 140 stacks of a 3u/4u NMOS mirror finger and a 6u/1u
  cascode in a 10 x 14 core (the DAC bits' 4 to 64 fingers and the 16 of
  the centring cell), bit 0 at the centre; a substrate tie stripe under
  every row's VSS rail and a tie ring round the whole; VSS fed along the
  ring's bottom and top sides.

| figure | source array | sink array |
|---|---|---|
| size | 49.2 x 241.8 um, 11,893 um2 | 90.2 x 160.4 um, 14,470 um2 |
| wiring, every net (OUT) | 2155 fF (501 fF) | 1814 fF (336 fF) |
| trim step of the array alone, nominal, tt / ss_cold / ff_hot | 0.806 % at each | |
| trim step over 20 mismatch seeds, tt (0.4 % to 1.2 %) | 0.704 % to 1.002 % | |
| worst DNL / INL of the array alone, nominal, any corner (0.25 LSB) | | 1.2e-6 / 1.1e-6 LSB |
| worst DNL / INL over 20 mismatch seeds, tt (0.25 LSB) | | 0.087 / 0.056 LSB |
| supply rail at full scale: spread of the groups' mean drops (0.2 mV) / largest drop, tt | 0.068 / 0.96 mV | 0.0039 / 0.020 mV |
| the same, worst corner | 0.073 / 1.17 mV (ss_cold) | 0.0043 / 0.026 mV (ss_cold) |
| LU.b, N+ outside a well to the nearest substrate tie (20 um) | no N+ outside the well | 5.9 um |

Limits in parentheses. The figures come from `signoff run
signoff/pdac_array.toml` and `signoff run signoff/ndac_array.toml` in the
CI run at commit 861760a (drc, lvs,
the array benches on the extraction, benches/array.sp and
benches/sink_array.sp, and the rail-drop deck of each drawn supply rail,
benches/rail_drop.py), and `make kit-rules` on the same GDS files
(tools/kit_rules.py, LU.b and the wide-line spaces: the smallest Metal1
space beside a wide line is 0.295 um in both against 0.22 um, the sink's
Metal2 straps 0.600 um apart against 0.24 um); the sizes and wiring are the
GDS's bounding boxes and the sums of the extracted capacitors. The rows that judge
the balance between the arrays (system, balance, model, trim, compliance,
ripple) run on both extracted arrays, and the results table above says so
row by row.

![source array layout](doc/pdac_array_layout.png)

![sink array layout](doc/ndac_array_layout.png)

Each is drawn by `$PYTHON_EXE tools/plot_layout.py build/layout/NAME.gds
doc/NAME_layout.png` from the GDS that `make layout` writes.

## Commands

    make            # builds the logic that the decks load, its counts and both arrays' GDS
    make system     # start-up calibration and one full-scale pulse at tt; prints its figures
    make model      # the real-number model against the transistors at tt (benches/model.py)
    make logic      # the logic's benches around the model (one channel and four) and its reset test
    make flow       # the logic through the stock OpenROAD flow (build/flow/)
    make layout     # build/layout/pdac_array.gds and ndac_array.gds from layout/*.tcl (Magic, batch)
    make kit-rules  # the project's own measurement of LU.b and the wide-line spaces on both
    make test       # the project's tests and `signoff run` on each configuration in signoff/
    bash .ci/run    # what CI runs: checks the tools, builds from source, make test

Six records are kept outside CI, because they take longer than CI's aim;
each prints its table, misses included:

    make crossings  # each block's shortest bench at eight crossings of the ranges (doc/crossings.md)
    make mc-balance # 20 whole-circuit calibrations under mismatch at tt, seed by seed (doc/mismatch.md)
    make model-mc   # the model's block runs and search for 20 seeds at each corner (doc/model_mc.md)
    make crosstalk  # one channel's DAC edges inside another's phases, at three corners (doc/crosstalk.md)
    make four       # the four-channel top at three corners, and its bias's start-up (doc/four.md)
    make pair-mc    # the pair bench over 4 mismatch seeds, channel 0 searching beside channel 1 and not (doc/pair_mc.md)

One bench at one corner, while working:

    signoff sim signoff/benstim.toml trim --corner tt

## Layout of the tree

| folder | what it holds |
|---|---|
| ip/ | one block a file: bias_dist, ndac_array, ndac_sw, pdac_array, pdac_sw, comparator, switches, lshift, lshift_dn, and the parents ndac, pdac, lshift_on (the SH and RST shifter, which powers up closed), channel (one channel without its bias), benstim (bias_dist and one channel), channel_pair (two channels with their supply branches) and benstim4 (the four-channel top). ndac_array.sp and pdac_array.sp are generated by ip/gen_arrays.py |
| rtl/ | cal_sar (the lockstep search), arbiter (the request stage and arbiter), anodic_trim, pulse_seq (one a channel), benstim_ctrl (top, CHANNELS a parameter) and benstim_cosim, its d_cosim wrapper for one to four channels |
| model/ | benstim_rnm.sv, the real-number model of one channel's analog part; benstim_channels_rnm.sv, the logic and CHANNELS model channels, the top that a chip simulation drops in; balance_tb.sv, the model's calibration and pulse that the model bench runs |
| layout/ | pdac_array.tcl and ndac_array.tcl (the source and sink arrays in Magic Tcl), their placement tables, placement.tcl (the tables' check) and draw.tcl (the painting steps both scripts share) |
| flow/ | the logic's OpenROAD flow: config.mk, constraint.sdc, run_flow.sh (the `flow` bench), sta.tcl (timing at one corner) and figures.py (the reports' reader) |
| benches/ | ngspice decks: system, balance, trim, compliance, ripple, iq, startup, comparator, switching, bias, unit, array, sink_array; rail_drop.py, the DC deck of a drawn array's supply rail and of the sink's path to the star, with rail_drop_gm.sp, the sink's gm/I at the corner; model.py with model_cal.sp and model_blocks.sp (the `model` bench); logic.sh (the `logic` bench); harness.inc, the single channel's whole-circuit decks' common part, supplies.inc, the supplies and logic inputs that it shares with the multi-channel decks, cosim1.inc and cosim4.inc, the logic's d_cosim hookup for one channel and four (typed out by gen_cosim.py), and counts.sv, which `make` runs into build/rtl/counts.inc so that the decks take their stim and stop times from the logic's own counts; pair.sp and four.sp, two and four channels with the four-channel logic, with channels.ctl, their figures; startup4.sp, the bias's start-up with four channels; crosstalk.sp with crosstalk.ctl, the two-channel deck of make crosstalk; crossings.toml, mc_balance.toml, model_mc.toml, crosstalk.toml, four.toml and pair_mc.toml, the configurations of the records kept outside CI |
| signoff/ | benstim.toml (the project's configuration), benstim.limits.toml (an equal copy of the locked limits), pdac_array.toml and ndac_array.toml (each drawn array alone), pending (open items) |
| tests/ | rtl/ and logic/: the logic's unit bench and its benches around the model, one channel and four; flow/: the flow reader's tests; faults/: planted faults that signoff applies to a copy; layout/: the placement check's tests; tools/ and cases/: tests of the scripts and benches and their inputs; tally.py, the Python tests' shared check |
| tools/ | results_table.py puts signoff's own results table into this README and the datasheet; plot_*.py draw the PNGs under doc/; kit_rules.py measures LU.b and the wide-line spaces of a GDS; mc_table.py, model_mc_table.py and pair_mc_table.py print the seed tables of `make mc-balance`, `make model-mc` and `make pair-mc` |
| doc/ | datasheet.md; design_review.rst (the findings on the plan, their status today and the bench times); sizing.md (unit sizing); crossings.md, mismatch.md, model_mc.md, crosstalk.md, four.md and pair_mc.md (the records outside CI); failures.md; attempts/ (a budget still missed, with its three attempts); the PNG plots |
