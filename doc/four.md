# The four-channel top in transistors

ip/benstim4.sp is the product's analog part: bias_dist beside a star node,
channels 1 and 0 on its left and 2 and 3 on its right, each channel's VDD
and VSS a branch of its own from the star, and the bias rails run past the
channels (the wiring as estimated in ip/channel_pair.sp). The record runs
it with the four-channel logic in d_cosim at the three corners: supply
ramp, lockstep calibration of all four channels with their DACs turned on
one at a time in the settle wait, then all four stims at one edge, so that
the pulses run one span after another, and the supply current once every
channel is idle. It also runs the startup bench's two ramps on benstim4
with the logic unpowered (startup4), because the bias now feeds four
channels.

## Run

    make four

that is `signoff sim benches/four.toml four startup4 --corner
tt,ss_cold,ff_hot -j 4 --out build/four`, at commit 127a7ff, with other
runs on the 8-core machine. A run of four took 58 to 62 minutes of wall
time, a startup4 run 4 to 12 minutes. The figures below are from
build/four/spec/table.md and each run's run.log. The target ends with an
error because rows are missed; they are listed in signoff/pending.

## Calibration and pulses

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| search cycles | 77 | 77 | 77 | 120 |
| first decision after VDD at 90% | 24.5 us | 25.5 us | 23.5 us | at least 10 us |
| every channel's code + fraction | 16 + 7/8 | 16 + 7/8 | 16 + 6/8 | |
| charge error, channels 0 / 1 / 2 / 3 | 0.026 / 0.012 / 0.010 / 0.016% | 0.123 / 0.104 / 0.106 / 0.109% | 0.031 / 0.040 / 0.040 / 0.036% | 0.2% |
| static imbalance of each pulse, channels 0 to 3 | +0.156 to +0.160% | +0.134 to +0.138% | -0.001 to +0.003% | |
| cycles held, channels 1 / 2 / 3 | 50 / 100 / 150 | 50 / 100 / 150 | 50 / 100 / 150 | 150 |
| VBN, VBP at the first window against idle | +0.096, -0.138 mV | +0.285, -0.431 mV | +0.063, -0.057 mV | 0.1 mV |
| VCN, VCP at the first window against idle | +0.29, -0.23 mV | +0.91, -0.77 mV | +0.11, -0.07 mV | 5 mV |
| Iq between pulses, reference included | 24.6 uA | 24.5 uA | 24.6 uA | 60 uA at tt |

Every channel calibrates within the single channel's 77 cycles, every
pulse's charge error lies within 0.2%, and a stim that finds three spans
ahead of it is held for exactly those 150 cycles. Four channels draw the
same Iq as one, 24.6 uA: the comparators are off between calibrations and
the shifters draw nothing static.

## Where four channels differ from two

The pair bench runs channels 0 and 1 of the same top, and at ss_cold its
charge errors are 0.012% and 0.018% with the same code and fraction as here
(the CI run at a7871ea). In this record channel 0's cathodic charge at
ss_cold is 0.16% larger than in the pair (3.7396 against 3.7335 nC) with
the same settled current (186.46 uA), and its anodic charge 0.03% larger
(3.7350 against 3.7340 nC): the excess comes in the first microseconds of
the phase. The rails have twice the gate capacitance of the pair on them,
driven by the same 6 uA legs, so they recover more slowly from a channel's
turn-on in its 2-cycle dump, and slowest at ss_cold. The same load explains
the rails at the first window: VBN and VBP there lie 0.29 and 0.43 mV from
their idle values at ss_cold and VBP 0.14 mV at tt, where the pair bench
reads within 0.031 mV at every corner (the CI run at a7871ea); these rows
are missed. The start-up shows it most plainly: with the 1 us ramp the
rails come within 1% of their final values 15.9, 18.0 and 13.8 us after VDD
reaches 90% (tt, ss_cold, ff_hot), against the specification's 10 us, which
the single channel meets (5.3 to 9.4 us); with the 100 us ramp they take
9.3, 9.4 and 9.3 us. IREF's 6 uA charges four channels' sink mirror gates
on VBN while the reference's cascode is still off, and VBN runs to 1.55 V
before the VCN leg starts (doc/attempts/startup_four.md, with three
attempts on the start-up device that did not help).

These misses are in signoff/pending. The fix is in the bias: rails that
settle from a four-channel load as fast as from one, which changes every
row of the single channel and is not made yet.
