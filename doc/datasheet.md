# benstim datasheet

benstim is one channel of a biphasic current stimulator for an implantable
neurostimulator, on IHP SG13G2 with its 3.3 V devices (sg13_hv) and the
kit's 1.2 V logic cells. A 5-bit cascoded NMOS sink and a matching 5-bit
PMOS source drive one electrode in two phases. At start-up the channel
calibrates itself: both full-scale currents drive one on-chip capacitor, a
comparator reads the sign of its drift, and a successive-approximation
search sets a centred 5-bit trim on the source, then finds where the
balance lies between two trim codes to an eighth of a step (0.1% of full
scale). The kept code is rounded, and in each pulse the anodic phase can
carry the fraction in time, part of the phase one code up, so that the
anodic and cathodic charges agree to about a tenth of a percent against the
1.5% that the specification allows, at every corner.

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
    inputs clk rst_n cmp stim fine amp[4:0]; outputs cal_done trim[4:0] frac[2:0]
```

Every analog block is a hand-written SPICE subcircuit of kit devices under
ip/; both DAC arrays are drawn (layout/pdac_array.tcl, layout/ndac_array.tcl)
and every bench of the whole circuit simulates both extractions, so every
balance figure is one drawn array against the other. The logic is synthesisable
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

The logic, `benstim_ctrl #(CHANNELS)` (rtl/benstim_ctrl.sv), drives every
control above from a flip-flop, one set a channel, and adds the pins below.
CHANNELS is 1 for the single channel that the analog benches simulate and 4
for the product; a pin marked [c] is one a channel (packed, channel 0 in the
low bits).

| pin | direction | function |
|---|---|---|
| clk | input | 1 MHz clock |
| rst_n | input | asynchronous reset, low active: the safe state at once |
| cmp[c] | input | from each channel's CMPO |
| stim[c] | input | a rising edge requests one pulse on that channel (synchronised inside) |
| amp[c][4:0] | input | pulse amplitude code, static across the stim edge; an edge at 0 is no request |
| fine | input | anodic trim of a pulse: 1 carries the fraction in time, 0 holds the kept code; latched at the stim edge |
| recal | input | a rising edge requests a recalibration of every channel (synchronised inside) |
| cal_done | output | high once the start-up search has ended, through any recal |
| busy | output | a search runs or a recal waits for the pulses to end; high in reset |
| trim[c][4:0] | output | the trim code that the last search kept, rounded by the fraction |
| frac[c][2:0] | output | the fraction in eighths of a step above k, the integer search's code |
| dropped[c] | output | sticky: a stim came while its channel held one or was in its own pulse; cleared by reset |
| refused[c] | output | sticky: a stim came while a search ran or a recal waited; cleared by reset and by a recal request |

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
RST 1, CMPEN 0, CMPCLK 0, trim 10000, on every channel. With VDDL absent the level shifters
give the same state: the shorting and reset switches power up closed and
every other switch open.

rst_n is released once VDD is in its range (3.0 V or more), as in every
whole-circuit bench, so the search's first decision comes about 25 cycles
later (table below), when the bias has settled (rows startup, for ramps of
1 to 100 us, and first_decision). Released while VDD still ramps, the
search may decide on an unsettled bias and keep wrong bits until a recal,
and nothing reports them.

**Calibration**, from reset release (rtl/cal_sar.sv; the counts are its
parameters):

| cycles | what happens |
|---|---|
| 1 to 20 | settle: CMPEN, CAL and RST on; the bias rails settle (SETTLE_CYCLES = 20); from cycle 15 both DACs at full scale into the dump path (SNK 11111, SRC 11111, CTR, TRM 10000), channel after channel (below) |
| then 5 x 6 | integer search, trim bit 4 down to 0: the trial bit set, both DACs at full scale (SNK 11111, SRC 11111, CTR, TRM the trial) into CALN, RST on for 3 cycles (RESET_CYCLES), off for 2 (WINDOW_CYCLES), one comparator cycle; the bit is cleared if CMPO is high |
| then 6 + 8 + 12 | fraction search, bits 1/2, 1/4 and 1/8 of a step (FRACTION_BITS = 3): RST on for 3 cycles at code k, then a window of 2, 4 and 8 cycles in which TRM is k + 1 for the trial share of the cycles and k for the rest, one comparator cycle; the bit is kept if CMPO is low |
| 77 | trim = k, or k + 1 when the fraction is 1/2 or more, written from the search's working copy; cal_done; the DACs, CAL and CMPEN off |

The integer search keeps k, the largest code whose source is not above the
sink. CALN leaves VMID at (I_src - I_snk) / C_caln, about 0.5 V/us for one
trim step into the 2.85 to 3.18 pF measured, so in the 2 us window a
hundredth of a step moves it 10 mV, against a comparator threshold within
0.15 mV of REFN at the three corners (and within 8.5 mV over 20 mismatch
seeds at tt, 0.009 of a step). The fraction search then asks where between
k and k + 1 the balance lies. In its windows the cycles at k + 1 are spread
in first-order sigma-delta order (cycle i of a window at k + 1 when
floor((i + 1) x / 8) > floor(i x / 8), x the trial in eighths), so CALN
ends the window at the average current's sign and never strays more than
about one step-cycle (0.5 V) from VMID on the way. At k = 31 there is no
code above, so the windows run at 31 and the fraction is 0 (DR21). The
output frac[2:0] is the fraction in eighths above k.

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
The anodic trim depends on fine, latched with amp at the pulse's start:

- fine = 0: TRM holds one code through the dump and the phase, the kept
  trim with its offset from the centre scaled by the amplitude,
  TRM = 16 + round((trim - 16) (amp + 4) / 35), exact at full scale (DR10).
- fine = 1: the fraction is carried in time. From k and the fraction f,
  centred by half its LSB, t = 16 + (k + f + 1/16 - 16) (amp + 4) / 35 and
  u = round(20 t), halves up; the phase runs its first u mod 20 cycles
  (and the dump before it) at code floor(u / 20) + 1 and the rest at
  floor(u / 20), so the trim switches once inside the phase, on the trim's
  cascode gates alone. At k = 31 neither the fraction nor the half LSB is
  added, and no cycle runs above code 31.

The request stage judges a stim edge two clock edges after it first
samples it, and its pulse shows at the outputs one edge later (3 cycles in
the table above). An edge judged while a search runs (before cal_done, or
during a recal) starts nothing and sets refused. One judged while its own
channel is in a pulse, before the shorting phase, starts nothing and sets
dropped. One judged in its own shorting phase is held with its amp and
fine, and its pulse starts as soon as that phase ends. An edge at amp = 0
is no request and sets no flag.

![Calibration and pulse at tt](system_tt.png)

The start-up calibration and the first full-scale pulse into the electrode
at tt: CALN leaving VMID in each of the five integer and three fraction
windows, cal_done, the electrode current in both phases, fine set. Drawn by
`python3 tools/plot_system.py build/signoff/benstim/spec/system/tt
doc/system_tt.png` from the system bench's run at tt in the CI run at
commit 861760a, before the DACs' turn-on moved into the settle wait (the
electrical table's run, at 2a84ef3, keeps the same codes and fraction).

Read from the same run's waveforms (system_waves.txt, CALN where it is
more than 5 mV from VMID after the integer search, and the electrode
current's mean over the middle 0.8 us of each anodic cycle): the integer
search kept k = 15 and the fraction 6/8. In the three fraction windows CALN
stays between 0.999 and 1.645 V (2 cycles), 1.132 and 1.645 V (4 cycles)
and 1.251 and 1.685 V (8 cycles), at least 1 V from either rail, against
0.166 V in the integer windows, where the trial code is a whole step off.
The anodic phase shows its two levels: 187.05 to 187.06 uA in its cycles 2
to 16 (trim code 16; the first, 186.92 uA, still settling) and 185.54 to
185.60 uA in the last three (code 15; the first of the four at code 15,
185.77 uA, settling), one finger apart, as u = round(20 (15 + 6/8 +
1/16)) = 316 gives 16 cycles at code 15 + 1 and four at 15.

## Four channels on one engine

The product is four channels on one bias and one block of logic,
`benstim_ctrl` with CHANNELS = 4. Each channel keeps everything that
carries or compares its own current: both DAC arrays, the switches, its
calibration node pair and comparator, its level shifters, and in the logic
its trim, fraction and pulse sequencer. The bias rails are gate lines, so
they are shared, and so are the reference current and the search's
sequence.

In transistors, ip/channel.sp is one channel without its bias, and
ip/benstim.sp, the single channel of every locked row, is bias_dist with
one channel. ip/benstim4.sp is the product: bias_dist beside a star node
fed from the VDD and VSS pads, two channels on its left and two on its
right (ip/channel_pair.sp, one side), each channel's VDD and VSS a branch
of its own from the star, and the four rails run past the channels. The
wiring is estimated, as the kit's Rparasitic and cparasitic:

| path | estimate | resistance |
|---|---|---|
| pads to star, VDD and VSS each | TopMetal2, 200 x 50 um, shared | 0.044 Ohm |
| star to the near channel (1, 2), VDD and VSS each | TopMetal2 125 x 20 um, TopMetal1 strap 100 x 20 um, vias | 0.17 Ohm |
| star to the far channel (0, 3), VDD and VSS each | TopMetal2 375 x 20 um, the same strap | 0.31 Ohm |
| each rail, star to the near channel, then on to the far one | Metal4 2 um wide, 125 um and 250 um, 0.12 fF/um | 5.5 and 11 Ohm, 15 and 30 fF |

With a branch of its own, a channel's rails move with its own current
only, so the search and its pulses see the same supply drop on the source
side. The sink's branch carries 210 uA in the search, 186 uA in the
cathodic phase and 24 uA in the anodic one, so its resistance is a charge
error; it is held under 0.5 Ohm (DR28, "The sink's path to the star"
below).

The pins of `benstim4` are those of `benstim` with one ELEC and one set of
the 22 controls and CMPO a channel:

| pin | function |
|---|---|
| VDD, VDDL, VSS, IREF, VMID | as benstim's, one each |
| ELEC0 to ELEC3 | each channel's electrode |
| Cc_SNK[4:0] ... Cc_CMPEN | channel c's 22 controls, as benstim's |
| Cc_CMPO | channel c's comparator output, to cmp[c] |

**Lockstep search.** One search calibrates every channel at once (DR19):
the same settle wait, resets, windows and comparator cycles on every
channel, with each channel's own trial code, fraction pattern and decision
on its own cmp. Four searches in a row would take 245 cycles against the
120 allowed; in lockstep the four take the single channel's 77. Each
channel's kept trim and fraction are written from its working copy at the
search's end, so they never move during a search.

**Staggered turn-on.** A channel's DACs turning on at full scale kick the
shared cascode rails, about 140 source cascode gates swinging from VDD to
VCP and about as many sink gates from VSS to VCN. One channel's kick
recovers within the reset cycles before its window, but four at one edge
would take VCP close enough to VDD to cut off every PMOS cascode, the
bias's own too (DR23).
The channels' DACs therefore turn on one at a time, 2 cycles apart
(TURN_ON_SPACING), in the settle wait, the last 8 cycles (TURN_ON_LEAD)
before the first window, into the dump path with RST holding CALN. The
pair bench measures the rails as the first window opens against their idle
values: within 0.031 mV at every corner with two channels (the CI run at
a7871ea).

| CHANNELS | DACs on at start-up (settle cycle) | DACs on in a recal (settle cycle) |
|---|---|---|
| 1 | 15 | 6 |
| 4 | 9, 11, 13, 15 | 0, 2, 4, 6 |

**One driving span at a time.** A channel's span runs from the first cycle
of its cathodic dump to the first cycle of its shorting phase (50 cycles).
Inside it every DAC and trim gate of the channel switches, and no other
channel may switch or drive, because the shared rails would carry one
channel's edges into another's phase (DR18). The arbiter decides on every
request once a cycle:

| the stim edge is judged | outcome |
|---|---|
| while a search runs or a recal waits | refused: refused[c] set, no pulse |
| while its channel holds a stim or is in its own span (before its shorting phase) | dropped: dropped[c] set, no pulse |
| while no channel drives and its own channel is idle | its pulse starts at once, unless another channel wins the same cycle |
| otherwise | held, with the amp and fine of its edge; one a channel |

Held stims start in turn, round robin from the channel served last, each
as the running span ends, so a stim waits at most three spans (150 cycles)
and four busy channels can each pulse at 5 kHz. Every stim edge at a
nonzero amplitude gives exactly one pulse or one flag.

**Crosstalk on the shared rails.** One channel's DAC edge inside another
channel's phase moves that phase's charge, and this is why the spans never
overlap. With bias_dist and the two channels of ip/channel_pair.sp on
transistors (benches/crosstalk.sp, both arrays extracted, the controls
from bench sources), the near channel's sink turning on 10 us into the far
channel's cathodic phase adds 0.68% to that phase's charge at tt, and
0.58% to 0.78% over tt, ss_cold and ff_hot. Its source turning on in the
anodic phase adds 0.32% to 0.33%. Both are above the 0.2% that the
sub-step trim is held to. When the same DAC turns off again inside the
phase, the off edge gives nearly all of it back (0.006% to 0.022% net),
but a pulse started inside another channel's phase leaves its edges
unpaired. These figures are from `make crosstalk` at commit 70ceefb, at
tt, ss_cold and ff_hot (doc/crosstalk.md).

**Two and four channels in transistors.** The pair bench, in every CI
run, calibrates channels 0 and 1 of benstim4 with the four-channel logic
in d_cosim, then raises both stims at one edge. The four-channel record
(`make four`, doc/four.md) runs the whole top. From the CI run at a7871ea
and make four at 127a7ff:

| figure | pair: tt / ss_cold / ff_hot | four: tt / ss_cold / ff_hot |
|---|---|---|
| search cycles | 77 / 77 / 77 | 77 / 77 / 77 |
| codes and fractions | 16 + 6/8 / 16 + 7/8 / 16 + 5/8 and 6/8 | 16 + 7/8 / 16 + 7/8 / 16 + 6/8 |
| charge error, each channel | 0.038, 0.031 / 0.012, 0.018 / 0.014, 0.094% | 0.010 to 0.026 / 0.104 to 0.123 / 0.031 to 0.040% |
| rails at the first window against idle, largest | 0.022 / 0.031 / 0.031 mV | 0.29 / 0.91 / 0.11 mV |
| cycles the last channel is held | 50 | 150 |
| Iq between pulses | | 24.6 / 24.5 / 24.6 uA |

Four channels load the shared rails with twice the gate capacitance of
two, through the same 6 uA legs, so the rails recover more slowly from a
channel's turn-on: at ss_cold VBN and VBP lie 0.29 and 0.43 mV from their
idle values at the first window (0.1 mV allowed, as for two channels),
and each phase's edge charge grows, so the charge errors reach 0.12%. The
same load slows the bias's start-up: after a 1 us VDD ramp the rails of
benstim4 come within 1% of their final values in 15.9, 18.0 and 13.8 us
(tt, ss_cold, ff_hot) against the specification's 10 us, which one channel
meets; after a 100 us ramp in 9.3 to 9.4 us. The search is not disturbed,
because its first decision comes 23.5 to 25.5 us after VDD reaches 90%,
but the start-up row is missed for four channels (signoff/pending,
doc/attempts/startup_four.md). With each channel's supply a branch of its
own, a channel's trim does not depend on its neighbour's current: over 4
mismatch seeds (`make pair-mc`, doc/pair_mc.md) channel 1 finds its
balance point within 1/8 step with channel 0 searching beside it and
alone.

**Recalibration.** The search trims the balance at start-up only, and
what moves after it is the balance's dependence on supply and temperature.
The host knows where a pulse train ends, so a rising edge on recal
requests a new search of every channel. It is taken after cal_done: it
clears refused and raises busy, stims judged in its cycle or earlier are
served first (held stims included), and stims judged after it are
refused. The search starts once no channel runs a pulse or holds one, with
SH on and EL off on every channel, from working copies loaded with 10000
and fraction 0 (a search that kept the old bits would keep stale fraction
bits, DR25). It takes RECAL_CYCLES = 68 cycles: an 11-cycle settle wait
for the staggered turn-on, the same eight decisions, and the final cycle;
the new codes replace the old at its end and busy falls. A recal edge
during a search or while a recal waits is merged into it.

## Electrical characteristics

The table is signoff's own (spec/table.md of the CI run named above it); the
last column says what each figure was measured on: the transistors with
both extracted arrays (every bench that holds both DACs), or with one of
them (a bench of one DAC), the
transistors' schematics (benches of other blocks alone), the real-number
model, the logic in Icarus, or the routed logic. "met on the schematic" is
signoff's word for a bench that holds any block not drawn.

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
the sink's, and the imbalance around the crossing: at each corner the
crossing lies between codes 15 and 16, nearer 16, so the search keeps 16
(the trim bench's own reading of the rounding rule). Drawn by `python3
tools/plot_trim.py build/signoff/benstim doc/trim_staircase.png` from the
trim bench's runs in the CI run named above.

![Compliance](compliance.png)

Each output's full-scale current against the electrode voltage at each
corner, relative to its value at VMID (the sink alone; the source alone at
trim 10000 without the centring cell, hence its 211 uA); grey is within 2%,
the dotted lines the compliance row's span from 0.6 V to VDD - 0.6 V. Each
side is swept towards its knee from the working side in 15 us, so these are
quasi-static curves; the compliance bench's slower sweep gives the rows.
Drawn by `python3 tools/plot_compliance.py
tt=build/signoff/benstim/spec/model/tt/model_blocks.log
ss_cold=build/signoff/benstim/spec/model/ss_cold/model_blocks.log
ff_hot=build/signoff/benstim/spec/model/ff_hot/model_blocks.log
doc/compliance.png` from the model bench's runs in the same CI run.

## DAC array layouts

Both arrays are one-finger stacks (a mirror finger under its own cascode,
joined by its own mid node) in a common-centroid core inside a ring of
dummy slots, every group's centroid within half a pitch of the core's
centre (layout/*_placement.txt, checked by layout/placement.tcl before
anything is drawn). A tie stripe runs under every row's supply rail, the
gate lines are Metal3 tracks over each row and OUT Metal2 columns to a
Metal4 bus; every route is straight.

| | source (pdac_array) | sink (ndac_array) |
|---|---|---|
| stacks | 155: 4 um / 2 um PMOS mirror, 8 um / 1 um cascode | 140: 3 um / 4 um NMOS mirror, 6 um / 1 um cascode |
| core | 12 x 13, trim bit 0 beside the centre, bit 4's 64 fingers in every row | 10 x 14, bit 0's four fingers at the centre, the upper five rows the lower five turned by 180 degrees |
| ties | N-well stripe under every VDD rail, substrate ring round the well | substrate stripe under every VSS rail, ring round the whole |
| supply feed | VDD along the bottom rail | VSS along the ring's bottom and top sides |
| size | 49.2 um x 241.8 um, 11,893 um2 (row area_array) | 90.2 um x 160.4 um, 14,470 um2 |
| wiring, every net (OUT) | 2155 fF (501 fF) | 1814 fF (336 fF) |
| LU.b, N+ outside a well to a tie | no N+ outside the well | 5.9 um (limit 20 um) |

signoff/pdac_array.toml and signoff/ndac_array.toml pass DRC (the kit's
deck), LVS and their rows on the extraction in the CI run named above;
`make kit-rules` measures LU.b and the wide-line spaces on both GDS files
(doc/design_review.rst, DR13 and DR16).

### Supply rail at full scale (DR22)

benches/rail_drop.py reads each drawn supply rail from the GDS (the Metal1
rails and ring, the Metal2 straps and the Via1 cuts between them), makes a
resistor of each strap and rail segment from its drawn width and length and
the kit's sheet resistances (Metal1 0.110, Metal2 0.088 Ohm a square, Via1
9 Ohm a cut, at 27 C; the wcs and bcs sets at the other corners, TC1
3.53e-3/K), puts each finger's 1.5 uA at its slot, and solves the DC drop
with ngspice. The row is the spread of the groups' mean drops, at most
0.2 mV.

| | source, VDD | sink, VSS |
|---|---|---|
| fingers on at full scale | 155 (DAC and trim), 232.5 uA | 140 (DAC and centring cell), 210 uA |
| strap per column | Metal2 0.2 um x 234 um, 1170 squares, 103 Ohm | Metal2 2 um x 158 um, 79 squares, 6.9 Ohm |
| feed | the bottom rail | the ring's bottom and top sides |
| column current, estimate of the largest drop | 13 fingers, 19.5 uA; fed at one end, I R / 2 = 1.0 mV | 10 fingers, 15 uA; fed at both ends, I R / 8 = 0.013 mV |
| largest drop, deck, tt (ss_cold, ff_hot) | 0.96 mV, top row (1.17, 0.90) | 0.020 mV, centre (0.026, 0.018) |
| groups' mean drops, tt | 0.709 (T4) to 0.777 mV (T0) | 0.0157 (C) to 0.0197 mV (N0) |
| spread, row source_rail_spread / sink_rail_spread (0.2 mV) | 0.068 mV (0.073, 0.067) | 0.0039 mV (0.0043, 0.0039) |

The estimate takes a column's strap alone, its fingers' current drawn
evenly along it. The deck also holds the Metal1 rails that join the columns
in every row, the ring and the Via1 cuts: on the source it reads a little
below the estimate, and on the sink 0.007 mV above it, the part of the
drop that the estimate leaves out. A drop of 1 mV lowers a source finger's
VSG by 1 mV, which at its gm/Id of about 8 /V (the unit bench, doc/crossings.md) lowers its
current by about 0.8%. The calibration trims away what is common to every
finger; what the balance keeps is the difference between groups, which the
placement keeps small: every source group has fingers in every row, and
each sink group other than bit 0's four has the core's mean squared
distance from its centre, where the drop peaks. The spread, 0.068 mV on
the source, is about 0.06% of a group's current, against the trim step of
0.8%; on the sink 0.004 mV is about 0.003%.

Figures from `signoff run signoff/pdac_array.toml` and `signoff run
signoff/ndac_array.toml` in the CI run named above (bench rail_drop, one
run a corner; the groups' means from its log at tt, for example `python3
benches/rail_drop.py build/layout/ndac_array.gds
layout/ndac_array_placement.txt --rail VSS --bias VBN`).

### The sink's path to the star (DR28)

The trim balances the source against the whole sink in the search, when
the sink's VSS path carries 210 uA. In the cathodic phase the path carries
the DAC's 186 uA, and in the anodic phase only the centring cell's 24 uA, so
the fingers' sources sit lower in both phases than where the balance was
trimmed. The DAC fingers then run stronger in the cathodic phase, and the
centring cell runs stronger in the anodic phase, which makes that phase
weaker because the cell's current is taken from the source's. For a lumped
resistance R between the fingers' sources and the star, each phase moves
by gm/I x R x 24 uA and the charge error is twice that, with the cathodic
phase the stronger at every corner. The whole path, strap and branch, is
held to 0.5 Ohm, which is 0.02% of charge at 8 /V.

The same deck (bench rail_drop of signoff/ndac_array.toml) adds the far
channel's VSS branch from the array's pin to the star, XRVSSF of
ip/channel_pair.sp (0.31 Ohm as written, the longer of the two), and solves
the drawn rail with the search's 140 fingers, the DAC's 124 and the
centring cell's 16 on. The kit's Rparasitic has no resistor corner, so the
branch is scaled by TopMetal2's sheet in the kit's Magic extraction rules
(11, 15 and 7 mOhm a square) and by its TC1. gm/I is measured at each
corner by benches/rail_drop_gm.sp, the extracted array at full scale on
bias_dist with its VSS stepped 1 mV either side of the star. Drops are
against the star.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| branch XRVSSF | 0.310 Ohm | 0.382 Ohm | 0.238 Ohm |
| gm/I of the sink, measured | 8.29 /V | 8.49 /V | 7.64 /V |
| search (210 uA): mean drop, largest | 0.0810, 0.0848 mV | 0.1025, 0.1067 mV | 0.0638, 0.0675 mV |
| cathodic (186 uA): mean drop, largest | 0.0721, 0.0754 mV | 0.0914, 0.0950 mV | 0.0567, 0.0600 mV |
| anodic (24 uA): mean drop, largest | 0.0115, 0.0118 mV | 0.0158, 0.0161 mV | 0.0089, 0.0093 mV |
| cathodic phase against the trimmed balance | +0.0074% | +0.0095% | +0.0054% |
| anodic phase against the trimmed balance | -0.0074% | -0.0095% | -0.0054% |
| charge error, row sink_path_charge (at most 0.02%) | +0.0148% | +0.0190% | +0.0108% |
| the path as a lumped R, error / (2 gm/I x 24 uA) | 0.373 Ohm | 0.465 Ohm | 0.294 Ohm |

The two phases move by equal and opposite amounts, as they must in a
network of resistors with one gm/I. The drawn rail adds 0.056 to
0.083 Ohm to the branch. ss_cold is the tight corner, with 5% of margin,
because gm/I is highest there and Magic's high-end TopMetal2 sheet is
rounded up from 14.5 to 15 mOhm a square. The figure is first order, with
one gm/I for every finger and the bias's lines held at the star.

Figures from `signoff run signoff/ndac_array.toml` at commit 2f7eca5
(SIGNOFF PASS), one run of bench rail_drop a corner, read from each
corner's command.log under build/signoff/ndac_array/spec/rail_drop/. The
lumped R is worked out from the printed figures.

![Source array layout](pdac_array_layout.png)

![Sink array layout](ndac_array_layout.png)

Drawn by `$PYTHON_EXE tools/plot_layout.py build/layout/NAME.gds
doc/NAME_layout.png` from the GDS that `make layout` writes.

## Real-number model

model/benstim_rnm.sv stands where ip/benstim.sp stands, beside the same
logic; its equations:

    I_snk(V) = (sum_k SNK[k] I_n,k + CTR I_ctr) (1 + g_snk (V - VMID)) knee(V / V_k,snk)
    I_src(V) = (sum_k SRC[k] I_p,k + sum_k TRM[k] I_t,k) (1 + g_src (V - VMID)) knee((VDD - V) / V_k,src)
    knee(x)  = 1 - (1 - x)^2 below x = 1
    i_step(t) = q_s / T_s for T_s after a trim step s, then q'_s / T_s for T_s more (T_s = 1 us)
    dV_caln/dt = (I_src - I_snk + i_step) / C_caln  while CAL is on, within 0..VDD; RST sets VMID
    i_elec = EL (I_src - I_snk + i_step) - SH (V_elec - VMID) / R_sh
    CMPO = V_caln - V_refn > V_os  at CMPCLK rising

A trim step is TRM moving by one code with SRC unchanged, k to k + 1 (up)
or back (down). Its charges q and q' are those of a step up or down whose
carry has the length j of the trailing ones of k (bit j turns on or off
against bits 0 to j - 1), so ten pairs cover every step: q_up,j, q'_up,j,
q_dn,j and q'_dn,j. The fingers that turn on or off move the source's bias
rails, and with them every source finger, for about a microsecond. In the
search's fraction windows the trim steps to k + 1 and back inside the
window, and the last step back falls on the comparator's clock, after the
decision, so a window of trial share x carries one more step's charge than
its static currents. At bit 0 that is about +0.2 pC, an eighth of a step's
charge over a cycle, so where the balance lies within an eighth above a
fraction threshold the search reads the eighth below it.

The model bench (`model`, benches/model.py) measures every parameter on the
transistors at the corner of its run: each of the six sink and ten source
groups alone with ELEC at VMID, each side's current across the electrode
voltage, the shorting switch, C_caln with both DACs attached (from two
windows with a bench current of +-20 uA), the comparator's threshold, and
the step charges: both DACs at full scale into ELEC at VMID while the trim
steps 16-17-18-17-16-15-16, 19-20-19 and 23-24-23, 4 us a step, each
step's charge in its first and second microsecond less the settled
current's. The trim lines reach the source through the IP's own level
shifters from 1.2 V edges of 1 ns, as the logic drives them, because the
charge of a step across a carry depends on the shifters' rising and
falling delays.
The logic then calibrates against the model, and the model's
post-calibration imbalance is compared with the transistors' own: their
search in the whole circuit (d_cosim), their full-scale currents at the code
it kept. Parameters and figures at each corner (the runs are named below
the table):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sink at full scale, sum of its five groups (uA) | 186.88 | 186.70 | 187.08 |
| source at full scale, trim 10000 with the centring cell (uA) | 187.08 | 186.81 | 187.51 |
| pre-trim imbalance in the model (%) | +0.105 | +0.068 | +0.237 |
| g_snk, g_src: relative slope of the current (%/V) | +0.076, -0.016 | +0.080, -0.012 | +0.065, -0.012 |
| V_k,snk above VSS, V_k,src below VDD (V) | 0.330, 0.310 | 0.313, 0.301 | 0.369, 0.342 |
| C_caln, both DACs attached (pF) | 3.02 | 3.18 | 2.85 |
| comparator threshold V_os (mV) | -0.15 | -0.05 | -0.15 |
| shorting switch R_sh (Ohm) | 349 | 498 | 302 |
| largest change of a group's current over its state's last microsecond (%) | 0.017 | 0.047 | 0.005 |
| step up at bit 0, q + q' (fC) | +228.6 | +234.6 | +222.8 |
| step down at bit 0, q + q' (fC) | -221.6 | -228.6 | -214.4 |
| step up with the carry into bit 4 (15 to 16), q + q' (fC) | -182.7 | -262.8 | -125.2 |
| step down from bit 4 (16 to 15), q + q' (fC) | +146.6 | +139.3 | +147.9 |
| model: trim code, fraction, imbalance at the code with fine clear (%) | 16, 6/8, +0.105 | 16, 7/8, +0.068 | 16, 5/8, +0.237 |
| transistors: trim code, fraction, imbalance at the code (%) | 16, 6/8, +0.106 | 16, 7/8, +0.068 | 16, 5/8, +0.228 |
| agreement, model.agree_pp (pp; row at most 0.5) | 0.0016 | 0.0004 | 0.0084 |
| model: phase-average imbalance with fine set (%; row at most 0.2) | -0.053 | +0.030 | -0.001 |
| model's worst over pre-trim offsets -10% .. +10%, fine clear (%; row at most 1.5) | 0.458 | 0.456 | 0.465 |
| the same with fine set (%; row at most 0.2) | 0.104 | 0.099 | 0.106 |

Source: at commit b124810, the nominal runs of model_alone at each corner
in the `make model-mc` record (doc/model_mc.md) for the step charges and
the model's own figures, and `signoff sim signoff/benstim.toml model
--corner tt` (and ss_cold, ff_hot) at commit 706bb39, the same deck but
for a comment, for the transistors' code, fraction and the agreement.
Every other figure is as in the CI run named in the electrical table,
whose model figures without the step charges were -0.057%, +0.027% and
-0.005% with fine set, and 0.386% and 0.075% to 0.080% over the offsets.
The transistors' imbalance is their full-scale currents at the code their
search kept, with ELEC at VMID, measured in the block deck; the balance
bench's first pulse at the same code reads +0.106%, +0.071% and +0.228%
(row imbalance_post), within 0.002 pp of it. The offsets' sweep is the
figure that only the model reaches in CI time: 21 calibrations a corner,
each a 1% step of the source's bit groups, each followed by a pulse with
fine clear and one with fine set. With fine clear every one ends within
0.47%: rounding puts the code within half a step (0.40%) of the static
balance, and the step charges move the fraction by up to an eighth, as
they do the transistors' (at +6% the model keeps code 8 with 3/8 and ends
at -0.458% at tt). With fine set every one ends within 0.106%.
The model's charge with fine set sums its electrode current once a cycle,
which is exact for a model whose currents are constant through each cycle,
as the step's current is; the transistors' own figure is the balance
bench's second pulse (row imbalance_fine).

Under mismatch, `make model-mc` repeats the block runs and the model's
search for 20 fixed seeds at each corner (doc/model_mc.md, at commit
b124810, both arrays extracted): every seed ends within -0.49% to +0.49%
at its rounded code and within 0.123% with fine set. At tt every seed keeps
the transistors' code and lies within 0.002 pp of their static imbalance
(doc/mismatch.md), 18 of 20 with their fraction as well. Before the model
carried the trim steps' charge (commit c1b9b5f) one seed, whose balance
lay 0.56 of a step above its code, rounded up where the transistors kept
the code below, 0.82 pp from their figure.

![Model under mismatch](model_mc.png)

Drawn by `python3 tools/plot_model_mc.py build/model-mc/spec/values.csv
doc/model_mc.png` from that run.

## Logic

benstim_ctrl (rtl/) holds the lockstep search with its working copies
(cal_sar), the request stage and arbiter (arbiter), one pulse sequencer a
channel (pulse_seq), one anodic trim unit (anodic_trim) and one output
register a channel that holds every control. At four channels it is 264
flip-flops, at one channel 79 (58 before the recal and the request stage,
against the plan's 60 for the single channel). The anodic trim's
arithmetic, t x 560 split into a code and a count of cycles by two
five-stage restoring divisions, is the largest block; only the channel that
drives needs it, and one channel drives at a time, so one unit serves all
four. With one unit a channel the routed four-channel logic was 5,315
cells and 60,430 um2; with one shared unit it is 3,001 cells and 38,874
um2 (before: a run of the flow bench on the working tree, not committed;
after: the flow bench in the CI run at e01b673).

The `flow` bench (flow/run_flow.sh) takes the product's logic, CHANNELS =
4, through the kit's stock OpenROAD flow (platform ihp-sg13g2), repaired
at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, and
times the routed design at each corner alone with a 5% derate on cells and
nets (flow/sta.tcl); the clock is 1 MHz and every input and output has a
budget in flow/constraint.sdc (stim and recal through their synchronisers,
amp and fine as a neighbour's register outputs, cmp half a cycle). The
`logic` bench runs the self-checking benches around the model, one channel
(balance points inside an eighth for every trim code and beyond both ends
of the range, the cycle count from the RTL's parameters, the safe state,
stims refused before cal_done, a reset in every pulse phase, amplitude 0,
the anodic trim cycle by cycle with fine set and clear, the charge of a
full-scale pulse) and four channels (four model channels at different
balance points, the staggered turn-on, every cycle checked for one span at
a time, stims swept around each span's end and the recal's edge, every
stim edge one pulse or one flag, recals that follow moved balance points,
a reset in every phase of every channel), and the reset test from an
unknown state at one and at four channels, in Icarus. Their figures are
rows of the electrical table: no failed check of 7441, no output unknown
after reset, no DRC, antenna or unrouted-net violation after routing, and
a worst slack of +0.382 ns at the slow corner and +0.132 ns at the fast
one, both hold (setup has 497 ns to spare at 1 MHz). The routed logic is
3,001 cells, 38,874 um2 of them in a 101,657 um2 core (flow.area_um2 is the
cells' area; the single channel's logic was 14,109 um2). The flow bench
takes about 5 CPU minutes; with a row that has no corner list (area_logic)
signoff runs it once a corner.

## What these figures are not

- Noise: ngspice's devices are silent in transient, and no noise figure is
  given.
- Only the two DAC arrays are drawn. The bias, the DACs' switches, the
  comparator, the switches and the level shifters are simulated as
  schematics with estimated wire loads of the routes between blocks
  (ip/channel.sp): OUT 50 fF from the arrays' buses to the switches, VBN and
  VBP 75 fF from the bias, VCN and VCP 150 fF along the cascode-gate
  switches. The four-channel top's supply branches and the rails' run past
  the channels are estimates too (ip/channel_pair.sp), and not drawn.
- Four channels in transistors are judged in CI two at a time (the pair
  bench, channels 0 and 1); the whole top runs in the record `make four`,
  outside CI, without mismatch, and no recal runs on transistors yet.
- The model's post-calibration imbalance is compared with the transistors'
  at the three corners in CI and under mismatch at tt (doc/model_mc.md);
  its pulse shapes, the electrode's charge and the switches' edges are not
  modelled, and its trim steps' charges are those of steps by one code at
  full scale, with the trim lines' edges of the block deck.
- The anodic time trim (fine set) runs on the transistors at full scale
  only (system and balance benches). Below full scale its scaling is
  checked in the logic's benches, cycle by cycle, and not on the
  transistors; the trim bench's low_codes row judges the code-only trim
  (fine clear).
