# Crosstalk between channels on the shared bias rails

The four channels of benstim4 take their gate rails VBN, VCN, VBP and VCP
from one bias_dist. When a channel's DAC turns on at full scale, about 140
cascode gates swing from a supply to VCN or VCP and the mirrors under them
leave the off state, so charge is drawn from the rails that every other
channel's mirrors and cascodes sit on. A channel that drives its electrode
at that moment sees its current move until the rails recover. The logic
therefore lets one channel drive at a time. A channel's span runs from the
first cycle of its cathodic dump to the first cycle of its shorting phase,
every DAC and trim gate of a channel switches only inside its own span, and
no other channel's EL is on then (DR18). This record measures on
transistors how much charge one channel's DAC edges move in another
channel's phase, which is what that rule keeps out.

## Bench

benches/crosstalk.sp holds bias_dist and the two channels of
ip/channel_pair.sp, fed from the star through the pad resistors as in
ip/benstim4.sp, with both DAC arrays as extracted from their layouts.
Channel 0 is the far channel and channel 1 the near one. Each has its own
Randles electrode (Rs 1 kOhm, Cdl 10 nF, Rct 10 MOhm to VMID). There is no
logic in the deck. Every control is a bench source at VDDL through 500 Ohm,
with 2 ns edges starting 2 ns after the edges of the 1 us clock grid, where
the logic's output register would change it. The supplies ramp in 10 us,
and channel 0's pulse starts 30 us after the ramp. Until then both channels
are in the safe state, with the comparators off and RST and SH on.

Channel 0 runs one full-scale pulse (code 31) in the sequence of
rtl/pulse_seq.sv, at trim code 16 with the centring cell and fine clear.
With the parameter kick set, channel 1's sink and then its source turn on
10 us into channel 0's phases and off again 5 cycles later, each into
channel 1's own dump path. RST stays on throughout, and channel 1's EL
stays off and its SH on.

| cycles | channel 0 | channel 1, kick = 1 |
|---|---|---|
| 0 to 1 | sink on into the dump (CAL on) | safe state |
| 2 to 21 | cathodic phase (sink and EL on) | sink on in cycles 12 to 16, CAL on in 12 to 17 |
| 22 to 26 | gap (CAL on) | safe state |
| 27 to 28 | source on into the dump (SRC 31, TRM 16, CTR, CAL on) | safe state |
| 29 to 48 | anodic phase (source and EL on) | source on (SRC 31, TRM 16, CTR) in cycles 39 to 43, CAL on in 39 to 44 |
| 49 | shorting phase starts (SH on, CAL on for one cycle) | safe state |

The deck runs twice in one ngspice process: first with kick = 0, channel 1
idle, then with kick = 1 after `alterparam` and `reset`.
benches/crosstalk.ctl, included at the end of the deck, makes both runs and
prints each run's own figures and their differences, so no script is
needed. It is tested on a stand-in deck of known charges and rail bumps
(tests/tools/test_crosstalk_ctl.py). The figures are:

| figure | definition |
|---|---|
| Q_cat, Q_an | integral of channel 0's electrode current from 0.2 us before EL rises to 0.8 us after it falls, as in the system bench |
| charge error | \|Q_an + Q_cat\| / \|Q_cat\| |
| change of a phase's charge | (\|Q\| kicked - \|Q\| idle) / \|Q\| idle |
| the on edge alone | the same change, with both charges integrated only from channel 1's on edge to its off edge (5 us), in % of the whole idle phase |
| change of the charge error | kicked minus idle, in percentage points |
| rail excursion | largest deviation of the rail at channel 0's end (VBNF, VCNF, VBPF, VCPF in channel_pair) from its mean in the microsecond before the kick, from the on edge to 0.3 us before channel 0's edge that ends the phase, with its sign |

The net changes are a few hundredths of a percent, so the deck uses a
50 ns step limit. At tt the same deck with 200 ns, 50 ns and 20 ns limits
(and 50 ns at reltol 1e-5) gave:

| step limit | cathodic change (%) | anodic change (%) | charge error change (pp) | CPU minutes |
|---|---|---|---|---|
| 200 ns | +0.0218 | +0.0120 | -0.0099 | 9.0 |
| 50 ns | +0.0191 | +0.0074 | -0.0117 | 10.4 |
| 50 ns, reltol 1e-5 | +0.0189 | +0.0068 | -0.0121 | 16.2 |
| 20 ns | +0.0182 | +0.0056 | -0.0125 | 13.5 |

These runs were made by hand on the deck as first written, before commit
13f000b (the same circuit and sources, without the on-edge figures), with
`ngspice -b run.sp` on the netlist that `signoff sim` wrote at tt and only
the .tran or .option line changed, two or three at a time beside other
jobs. The net figures at 50 ns lie within 0.002 pp of the 20 ns run.

## Run

    make crosstalk

which runs

    signoff sim benches/crosstalk.toml crosstalk --corner tt,ss_cold,ff_hot -j 3 --out build/crosstalk

at commit 70ceefb, the three corners at once beside other jobs on the
8-core machine. The target took 10 min 28 s of wall time, and each corner
took 9.6 to 10.0 CPU minutes for its two runs. No run stopped.
Every row is a stretch, because no row of the specification judges two
channels at once. The charge changes carry the sub-step trim's 0.2% budget
(the main_fine row) only to show which of them would break it.

## Results

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| Q_cat, channel 1 idle | -3.73566 | -3.73360 | -3.73869 | nC |
| Q_an, channel 1 idle | 3.73966 | 3.73533 | 3.74747 | nC |
| charge error, channel 1 idle | 0.1071 | 0.0462 | 0.2349 | % |
| Q_cat, kicked | -3.73637 | -3.73442 | -3.73917 | nC |
| Q_an, kicked | 3.73994 | 3.73561 | 3.74771 | nC |
| charge error, kicked | 0.0954 | 0.0319 | 0.2283 | % |
| change of Q_cat, sink on and off | +0.0191 | +0.0219 | +0.0129 | % |
| change of Q_an, source on and off | +0.0074 | +0.0077 | +0.0063 | % |
| change of Q_cat, the sink's on edge alone | +0.683 | +0.776 | +0.579 | % |
| change of Q_an, the source's on edge alone | +0.323 | +0.328 | +0.328 | % |
| change of the charge error | -0.0117 | -0.0143 | -0.0066 | pp |
| VBN, sink kick | -19.9 | -18.7 | -21.9 | mV |
| VCN, sink kick | -124.1 | -119.3 | -132.4 | mV |
| VBP, sink kick | +11.2 | +11.1 | +11.5 | mV |
| VCP, sink kick | -20.9 | -20.5 | -21.4 | mV |
| VBN, source kick | +2.9 | -2.8 | +3.2 | mV |
| VCN, source kick | -30.3 | -28.8 | -32.4 | mV |
| VBP, source kick | +15.5 | +14.4 | +17.5 | mV |
| VCP, source kick | +163.9 | +160.9 | +165.5 | mV |

In the idle run no rail at channel 0's end moved by more than 0.005 mV in
the same windows.

## Reading

- One DAC turning on inside another channel's phase moves 0.58% to 0.78%
  of that phase's charge (the sink, in the cathodic phase) or 0.32% to
  0.33% (the source, in the anodic phase). Either is more than the 0.2%
  that the sub-step trim is held to, and the sink's edge is nearly four
  times it at ss_cold. That is the figure behind the rule of one span at a
  time.
- In both cases channel 0's charge grows. The on edge moves the cascode
  rail most (VCN down 124 mV, VCP up 164 mV at tt), but a cascode gate
  pulled towards the mirror would lower the current, not raise it. A
  50 ns run at tt with the waveforms written out (wrdata added by hand to
  the same netlist) shows VBN 16 mV up right after the sink's on edge and
  VBP 12 mV down after the source's, both back within about 3 us. Channel
  0's current is then 11% and 7% above the idle run's at its peak. The
  drains of channel 1's mirrors, which leave their supply rail as its
  cascodes turn on, likely couple into the mirror gates, so the
  mirror-gate rails carry the kick into the charge more than the cascode
  rails that DR18 names. This was not isolated further.
- The off edge gives the charge back: with both edges inside one phase
  the net change is 0.006% to 0.022%, and the charge error moves by less
  than 0.015 pp. The rule cannot count on such pairs. A pulse that starts
  inside another channel's phase keeps its sink on for 22 cycles and turns
  its source on 27 cycles after its start, so its edges fall into the other
  channel's phases unpaired.
- The idle charge errors (0.05% to 0.23%) are channel 0's own imbalance at
  trim code 16 without calibration and without the fraction in time. They
  are no part of the crosstalk.

## Not run

- Channel 1 is the near channel and channel 0 the far one. The reverse
  (the far channel kicking the near one) and channels on the other side of
  the star were not run.
- Only one kick position (10 us into each phase) and one length (5
  cycles). A kick near a phase's end, where the rails would not recover
  before EL opens, was not run.
- No mismatch, and none of the crossings of doc/crossings.md.
- The logic is not in the deck. The pair bench, with the four-channel logic
  in d_cosim, is what shows that the arbiter keeps the edges apart.
