# benstim datasheet

benstim is one channel of a biphasic current stimulator for an implantable
neurostimulator, on IHP SG13G2 with its 3.3 V devices (sg13_hv) and the
kit's 1.2 V logic cells. A 5-bit cascoded NMOS sink and a matching 5-bit
PMOS source drive one electrode in two phases. At start-up the channel
calibrates itself: both full-scale currents drive one on-chip capacitor, a
comparator reads the sign of its drift, and a successive-approximation
search sets a centred 5-bit trim on the source until the anodic and cathodic
currents agree within one trim step (0.81% of full scale), inside the 1.5%
that the specification allows, at every corner.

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
 1.2 V logic: benstim_ctrl = cal_sar + pulse_seq
    --> 22 x lshift (1.2 V to 3.3 V): SNK[4:0] SRC[4:0] TRM[4:0]
        CTR EL SH CAL RST CMPCLK CMPEN
```

Every analog block is a hand-written SPICE subcircuit of kit devices under
ip/; the PMOS source array is drawn (layout/pdac_array.tcl) and every bench
of the whole circuit simulates its extraction. The logic is synthesisable
SystemVerilog under rtl/. model/benstim_rnm.sv is a real-number model of the
analog part for chip-level simulation beside the same logic.

## Pins

The analog part, `benstim` (ip/benstim.sp):

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | stimulator supply |
| VDDL | supply | 1.08 to 1.32 V | logic supply, feeds the level shifters' inputs; may be absent at power-up |
| VSS | supply | 0 V | ground |
| IREF | input | 6 uA into the pin | reference current (a PMOS mirror on the bench, with real compliance) |
| VMID | input | VDD / 2 | mid-supply reference: shorting and reset level |
| ELEC | analog | 0 to VDD | electrode |
| SNK[4:0] | input | 1.2 V logic | sink code, bit k = 2^k units of 4 fingers |
| SRC[4:0] | input | 1.2 V logic | source code |
| TRM[4:0] | input | 1.2 V logic | source trim, trim bit k = 2^k fingers |
| CTR | input | 1.2 V logic | centring cell: 16 sink fingers against the trim's centre code |
| EL, SH, CAL, RST | input | 1.2 V logic | electrode, shorting, calibration and reset switches |
| CMPCLK, CMPEN | input | 1.2 V logic | comparator clock and enable |
| CMPO | output | 1.2 V logic | high when CALN is above REFN: the source is the stronger |

The logic, `benstim_ctrl` (rtl/benstim_ctrl.sv), drives every control above
from a flip-flop and adds:

| pin | direction | function |
|---|---|---|
| clk | input | 1 MHz clock |
| rst_n | input | asynchronous reset, low active: the safe state at once |
| cmp | input | from CMPO |
| stim | input | a rising edge starts one pulse (synchronised inside) |
| amp[4:0] | input | pulse amplitude code, static across the stim edge; 0 starts nothing |
| cal_done | output | high once the start-up search has ended |
| trim[4:0] | output | the trim code that the search kept |

## Operating conditions

| quantity | range | sign-off corners (signoff/benstim.limits.toml) |
|---|---|---|
| VDD | 3.0 to 3.6 V | tt 3.3 V, ss_cold 3.0 V, ff_hot 3.6 V |
| VDDL | 1.08 to 1.32 V | 1.2, 1.08, 1.32 V |
| temperature | 0 to 85 C | 27, 0, 85 C |
| process | kit corners | tt; ss with resistors and capacitors at wcs; ff with bcs |
| IREF | 6 uA | bench mirror |
| clock | 1 MHz | |
| electrode | Randles: Rs 1 kOhm, Cdl 10 nF, Rct 10 MOhm to VMID | system bench |

Beyond the three corners, each block's shortest bench and the whole
circuit's calibration ran once at the crossings of the ranges (slow and cold
at 3.6 V, fast and hot at 3.0 V, and the passives against the transistors):
doc/crossings.md.

## Sequences

Safe state, held while rst_n is low: EL 0, SH 1, every DAC control 0, CAL 0,
RST 1, CMPEN 0, CMPCLK 0, trim 10000. With VDDL absent the level shifters
give the same state: the shorting and reset switches power up closed and
every other switch open.

**Calibration**, from reset release (rtl/cal_sar.sv; the counts are its
parameters):

| cycles | what happens |
|---|---|
| 1 to 40 | settle: CMPEN, CAL and RST on; the bias rails settle (SETTLE_CYCLES = 40) |
| then 5 x 6 | for trim bit 4 down to 0: the trial bit set, both DACs at full scale (SNK 11111, SRC 11111, CTR, TRM the trial) into CALN, RST on for 3 cycles (RESET_CYCLES), off for 2 (WINDOW_CYCLES), one comparator cycle; the bit is cleared if CMPO is high |
| 71 | cal_done; the DACs, CAL and CMPEN off |

CALN leaves VMID at (I_src - I_snk) / C_caln, about 0.6 V/us for one trim
step into the 2.4 to 2.7 pF measured: over the 2 us window a hundredth of a
step moves it 12 mV, against a comparator threshold within 0.15 mV of REFN
at the three corners (and within 8.5 mV over 20 mismatch seeds at tt, which
is 0.007 of a step). The search keeps the
largest code whose source is not above the sink: the residue lies between
-1 step and 0. The search ends 71 cycles after release (120 allowed), and
its first decision comes 43.5 to 45.5 us after VDD reaches 90% (system
bench, the CI run below).

**Pulse**, on a stim edge after cal_done, amplitude amp (rtl/pulse_seq.sv):

| cycles | phase | controls |
|---|---|---|
| 3 | stim synchronised | |
| 2 | sink into the dump path | SNK = amp, CAL on |
| 20 | cathodic | EL on, CAL off at one edge |
| 5 | interphase | CAL on, EL off; sink off |
| 2 | source into the dump path | SRC = amp, TRM scaled, CTR, CAL on |
| 20 | anodic | EL on, CAL off at one edge |
| 20 | shorting | SH on (CAL held for the first cycle) |

No DAC switches while it drives the electrode: a DAC turns on into the dump
path, and each phase starts and ends when EL and CAL swap at one clock edge.
In the anodic phase the trim's offset from the centre is scaled with the
amplitude, TRM = 16 + round((trim - 16) (amp + 4) / 35), exact at full scale
(DR10). A stim edge before cal_done, during a pulse, or with amp = 0 starts
nothing.

![Calibration and pulse at tt](system_tt.png)

The start-up calibration and the first full-scale pulse into the electrode
at tt: CALN railing in each bit's window, the search's code, the electrode
current. Drawn by `python3 tools/plot_system.py build/plots/system/spec/system/tt
doc/system_tt.png` from `signoff sim signoff/benstim.toml system --corner tt
--out build/plots/system`.

## Electrical characteristics

The table is signoff's own (spec/table.md of the CI run named above it); the
last column says what each figure was measured on: the transistors with the
extracted source array (every bench that holds the source DAC), the
transistors' schematics (benches of other blocks alone), the real-number
model, the logic in Icarus, or the routed logic. "met on the schematic" is
signoff's word for a bench that holds any block not drawn.

<!-- results: generated by tools/results_table.py, do not edit by hand -->
<!-- end of results -->

## Unit sizing

Every mirror is built from one unit finger a side, each carrying 1.5 uA at
full scale; a DAC unit is four fingers, a trim cell one. With the length
fixed, square law turns each bound into a linear inequality on the width
(doc/sizing.md has the derivation in full):

| bound | square law | on W |
|---|---|---|
| VDSsat ceiling | VDSsat = sqrt(2 I L / (k' W)) <= V_max | W >= 2 I L / (k' V_max^2) |
| gm floor | gm = sqrt(2 k' (W/L) I) >= gm_min | W >= gm_min^2 L / (2 k' I) |
| matching | sigma_I / I = A_vt sqrt(2 k' / I) / L | sets L, not W |

With k' read from the kit's models at the working point (69 uA/V^2 sink,
24 uA/V^2 source at tt) and A_vt of 7 and 4.5 mV um, the 2.2% finger budget
gives L >= 3.1 um (sink, taken 4 um) and >= 1.15 um (source, taken 2 um);
the 0.27 V ceiling then gives W >= 2.4 um and >= 3.5 um: fingers of
3 um / 4 um and 4 um / 2 um. Checked against ngspice (the unit bench,
`signoff sim signoff/benstim.toml unit --schematic --corner <corner>` at
commit 17e60f5):

| corner | gm/Id sink (1/V) | VDSsat sink (V) | gm/Id source (1/V) | VDSsat source (V) | sigma sink | sigma source |
|---|---|---|---|---|---|---|
| tt | 8.33 | 0.206 | 7.94 | 0.187 | 1.68% | 1.26% |
| ss_cold | 8.52 | 0.199 | 8.25 | 0.177 | 1.72% | 1.31% |
| ff_hot | 7.66 | 0.226 | 7.17 | 0.210 | 1.55% | 1.14% |

The square-law overdrive 2/(gm/Id) (0.24 V and 0.25 V at tt) lies above the
models' own VDSsat in moderate inversion, so the mirror floors are set
against the models' VDSsat: 1.28 to 1.42 times it over the corners (rows
floor_n, floor_p).

![Trim staircase](trim_staircase.png)

The source's full-scale current against the trim code at each corner, with
the sink's. Drawn by tools/plot_trim.py from the trim bench (its header
names the run).

![Compliance](compliance.png)

Each output's full-scale current against the electrode voltage at each
corner, relative to its value at VMID; the shaded span is the compliance
row's (0.6 V to VDD - 0.6 V). Drawn by tools/plot_compliance.py from the
model bench's block deck (its header names the run).

## Real-number model

model/benstim_rnm.sv stands where ip/benstim.sp stands, beside the same
logic; its equations:

    I_snk(V) = (sum_k SNK[k] I_n,k + CTR I_ctr) (1 + g_snk (V - VMID)) knee(V / V_k,snk)
    I_src(V) = (sum_k SRC[k] I_p,k + sum_k TRM[k] I_t,k) (1 + g_src (V - VMID)) knee((VDD - V) / V_k,src)
    knee(x)  = 1 - (1 - x)^2 below x = 1
    dV_caln/dt = (I_src - I_snk) / C_caln  while CAL is on, within 0..VDD; RST sets VMID
    CMPO = V_caln - V_refn > V_os  at CMPCLK rising

The model bench (`model`, benches/model.py) measures every parameter on the
transistors at the corner of its run: each of the six sink and ten source
groups alone with ELEC at VMID, each side's current across the electrode
voltage, the shorting switch, C_caln with both DACs attached (from two
windows with a bench current of +-20 uA), and the comparator's threshold.
The logic then calibrates against the model, and the model's
post-calibration imbalance is compared with the transistors' own: their
search in the whole circuit (d_cosim), their full-scale currents at the code
it kept. Parameters and figures at each corner (the CI run named in the
electrical table):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sink at full scale, sum of its five groups (uA) | 186.88 | 186.70 | 187.08 |
| source at full scale, trim 10000 with the centring cell (uA) | 187.08 | 186.81 | 187.51 |
| pre-trim imbalance in the model (%) | +0.105 | +0.068 | +0.237 |
| g_snk, g_src: relative slope of the current (%/V) | +0.076, -0.015 | +0.088, -0.009 | +0.063, -0.012 |
| V_k,snk above VSS, V_k,src below VDD (V) | 0.327, 0.309 | 0.311, 0.300 | 0.367, 0.341 |
| C_caln, both DACs attached (pF) | 2.53 | 2.68 | 2.38 |
| comparator threshold V_os (mV) | -0.15 | -0.05 | -0.15 |
| shorting switch R_sh (Ohm) | 349 | 498 | 302 |
| largest change of a group's current over its state's last microsecond (%) | 0.014 | 0.041 | 0.004 |
| model: trim code, post-calibration imbalance (%) | 15, -0.702 | 15, -0.739 | 15, -0.569 |
| transistors: trim code, post-calibration imbalance (%) | 15, -0.701 | 15, -0.738 | 15, -0.580 |
| agreement, model.agree_pp (pp; row at most 0.5) | 0.0012 | 0.0006 | 0.0119 |
| model's worst over pre-trim offsets -10% .. +10% (%; row at most 1.5) | 0.807 | 0.807 | 0.805 |

Source: the model bench's command.log at each corner in the CI run named in
the electrical table (`signoff run signoff/benstim.toml`, bench `model`;
`signoff sim signoff/benstim.toml model --corner tt` repeats one corner).
The transistors' imbalance is their full-scale currents at the code their
search kept, with ELEC at VMID, measured in the block deck; the balance
bench's pulse at the same code reads -0.701%, -0.736% and -0.581% (row
imbalance_post), within 0.002 pp of it. The offsets' sweep is the figure
that only the model reaches in CI time: 21 calibrations a corner, each a
1% step of the source's bit groups; every one ends within one trim step
below zero, as the search's truncation puts it.

Under mismatch, `make model-mc` repeats the block runs and the model's
search for 20 fixed seeds at each corner (doc/model_mc.md, at commit
8377cda): every seed ends within -0.78% to -0.01% after calibration, and at
tt every seed keeps the transistors' own trim code (doc/mismatch.md) and
lies within 0.002 pp of their post-calibration imbalance.

![Model under mismatch](model_mc.png)

Drawn by `python3 tools/plot_model_mc.py build/model-mc/spec/values.csv
doc/model_mc.png` from that run.

## Logic

benstim_ctrl (rtl/) is 55 flip-flops: the search (cal_sar), the pulse
sequencer (pulse_seq) and the output register that holds every control.
The `flow` bench (flow/run_flow.sh) takes it through the kit's stock
OpenROAD flow (platform ihp-sg13g2), repaired at the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty corners, and times the routed design at
each corner alone with a 5% derate on cells and nets (flow/sta.tcl); the
clock is 1 MHz and every input and output has a budget in
flow/constraint.sdc. The `logic` bench runs the self-checking bench around
the model (every trim code, the cycle count from the RTL's parameters, the
safe state, stim before cal_done, a reset in every pulse phase, amplitude 0,
the anodic trim) and the reset test from an unknown state in Icarus. Their
figures are rows of the electrical table: LOGIC_FIGURES.

## What these figures are not

- Noise: ngspice's devices are silent in transient, and no noise figure is
  given.
- Only the PMOS source array is drawn. The sink, the bias, the comparator,
  the switches and the level shifters are simulated as schematics with
  estimated wire loads.
- The model's post-calibration imbalance is compared with the transistors'
  at the three corners in CI and under mismatch at tt (doc/model_mc.md);
  its pulse shapes, the electrode's charge and the switches' edges are not
  modelled.
