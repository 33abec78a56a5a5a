# Start-up of the shared bias with four channels

The specification's start-up row holds the bias rails within 1% of their
final values 10 us after VDD reaches 90%, for 1 us and 100 us ramps. The
startup bench judges it on one channel (5.3 to 9.4 us). On benstim4 the
same bias feeds four channels, and the startup4 bench of `make four` runs
the startup bench's ramps on it: with the 100 us ramp the rails settle in
9.3 to 9.4 us, with the 1 us ramp in 13.8 to 18.0 us (row four_startup of
benches/four.toml, in signoff/pending).

The 1 us ramp's waveforms at tt (ngspice on signoff's netlist of that run,
the rails written out) show the cause. IREF's 6 uA charges VBN, whose
capacitance is the bias's 5 pF and four channels' 560 sink mirror gates,
about 25 pF by estimate against about 10 pF with one channel. The
reference's cascode (gate VCN) stays off until the VCN leg starts, so VBN
runs on to 1.55 V at 8 us against its 0.79 V; the VCP leg's NMOS copy of
VBN then pulls VCP to 0.5 V, and every rail rings back over the next 8 us.
With the pair bench's two channels the bias settles in time: at tt its
rails 7 us after VDD reaches 90% lie within 0.2 mV of their values at the
first window (`signoff sim signoff/benstim.toml pair --corner tt` on the
working tree at 18decb4, before the pair deck was committed, the rails
written out).

## Attempts 1 to 3: a wider start-up device

The start-up device (gate VBN, source VCN, drain VBP) pulls VBP down and
VCN up while the bias carries no current. Widened from 0.5 um to 2, 4 and 8
um (length 1 um), in a copy of the netlist of the startup4 run at tt with
the 1 us ramp (commit 127a7ff), the rails settled in 15.2, 15.0 and 15.9 us
against 15.9 us. VBN still reached 1.45 to 1.55 V at 8 us: the start-up
device is not what limits the start-up, IREF charging the four channels'
gate capacitance on VBN is. No attempt was kept in ip/bias_dist.sp.

## Where it stands

Best figure: 13.8 us at ff_hot, 15.9 us at tt and 18.0 us at ss_cold (1 us
ramp, make four at 127a7ff); the 100 us ramp meets the row at every corner
(9.3 to 9.4 us). The search starts later than the rails settle: its first
decision comes 23.5 to 25.5 us after VDD reaches 90%. The same load slows
the rails' recovery from each channel's turn-on, so that at ss_cold VBN and
VBP lie 0.29 and 0.43 mV from their idle values at the first window and
each phase's edge charge grows (doc/four.md). A fix changes the bias: legs
that drive four channels' rails as fast as one channel's, or a start-up
current into VBN that stops once the cascodes conduct, with every row of
the single channel rerun.
