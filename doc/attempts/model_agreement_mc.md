# Model against the transistors under mismatch: sample 1 at tt

The record of `make model-mc` at commit c1b9b5f had one miss of the
agreement row's 0.5 pp: at tt sample 1 the model kept code 15 with the
fraction 4/8 (+0.361%) and the transistors code 14 with 3/8 (-0.460%),
0.821 pp apart. The static figures put that sample's balance 0.56 of a
step above code 14, so the model's fraction read the static balance and the
transistors' read an eighth low. Each attempt below says what changed, the
figure it gave and the run that made it.

## The cause, measured

Whole circuit, sample 1 at tt: benches/model_cal.sp at commit 0cd8996, run
by ngspice with signoff's header and netlist of that sample (seed 1, both
arrays extracted) and CALN, REFN, VBP, VCP and the trim lines saved. The
integer decisions at codes 14 and 15 end their two-cycle windows at
-432.8 mV and +354.0 mV (CALN against REFN). The first fraction window,
trial 4/8, runs its first cycle at 14 and its second at 15; it ends at
+13.9 mV, where the mean of the two static windows is -39.4 mV. The step
from 14 to 15 adds 53 mV, so the source reads stronger and the search
keeps 3/8. Right after the step CALN rises at 0.68 V/us and settles to its
static 0.19 V/us over about 300 ns, while VBP dips by 0.7 mV and VCP rises
by 4.4 mV and takes microseconds to recover. The model of c1b9b5f ended
the same window at -43 mV and kept 4/8.

Block decks, the same seed: decks written by hand around the circuit of
benches/model_blocks.sp at 0cd8996 (bias, both DACs, switches, comparator)
with signoff's header of the seed, not kept in the tree. Driven through the
same windows, the blocks end them at -439.2, +357.3 and +7.3 mV, so the
blocks alone carry the effect. With
ELEC held at VMID, a step from 14 to 15 moves +214 fC beyond the static
currents over 3 us (+199 fC in its first microsecond) and the step back
-203 fC. Each trim bit stepped alone from code 16 moves about the same
charge whatever its size: +221 and -209 fC for bit 0, +81 and -71 fC for
bit 1, +158 and -148 fC for bit 2, +313 and -299 fC for bit 3, +537 and
-485 fC for bit 4 (on and off). So the charge is the bias rails', not the fingers' own.
Bit 0's one finger moves an eighth of a step's charge over a cycle.

A fraction window steps the trim up inside the window, and its last step
back falls on the comparator's clock, after the decision. So a window
carries one step's charge more than its static currents, and where the
balance lies less than about an eighth above a fraction threshold the
search reads the eighth below it.

The CALN windows also move about 20% less than C_caln and the static
currents predict (a step's current over a cycle moves CALN by about
400 mV, against 512 mV in the model at tt sample 1). This scales the static
currents and the steps' charges alike and leaves every decision as it was,
so the model keeps C_caln from its +-20 uA windows.

## Attempt 1: the step's charge in the model (commit 35a3f7d)

Change: benstim_rnm.sv adds to OUT, after each step of the trim by one
code, the step's charge spread over one microsecond and then the rest over
the next, by direction and carry's length (ten pairs, q_up0 to q_dn4_next).
The block deck measures them at the end of its run, both DACs at full
scale into ELEC at VMID while the trim steps across each carry, with the
trim lines driven directly by 20 ns edges through 1 kOhm.

Result: the three nominal corners keep their codes and fractions
(`signoff sim signoff/benstim.toml model --corner tt`, ss_cold, ff_hot,
model.agree_pp 0.0016, 0.0004 and 0.0084). `make model-mc`'s commands at
tt (the run was stopped after tt): sample 1 now keeps 14 with 3/8,
-0.461% against the transistors' -0.460% (0.001 pp), samples 6 and 9 keep
the transistors' fractions too, 18 of the 20 seeds keep their code and
fraction. Sample 5 missed instead: the model kept 16 with 4/8 (+0.491%)
and the transistors 15 with 3/8 (-0.359%), 0.850 pp apart. Its balance
lies 0.42 of a step above 15, and the model's step across the carry into
bit 4 (15 to 16, -300 fC in its first microsecond) pushed the 4/8 window
over.

The whole circuit of sample 5 (model_cal.sp at 35a3f7d, 100 ns and
200 ns step limits alike) ends that window at +6.4 mV against a static
mean of +71.5 mV: the carry step adds -65 mV there, and the block deck
-90 mV. The block deck's trim lines all crossed together. Driven through
the IP's own level shifters from 20 ns edges the block deck read -26 mV,
and from 1 ns edges, as the logic's bridges drive them in the whole
circuit, +4.0 mV: the shifters' rising and falling delays differ, and the
charge of a step across a carry depends on it.

## Attempt 2: the trim lines as the logic drives them (commit b124810)

Change: the block deck drives the trim lines at 1.2 V with 1 ns edges
through 500 Ohm into five lshift cells, as the harness does; the bench
model_alone lists lshift among its cells. At tt nominal the carry into bit
4 now moves -222 and +39 fC in its two microseconds (-301 and +77 fC
before), bit 0 +216 and +13 fC; every other block figure is unchanged.
Sample 5's parameters then give 15 with 3/8, and tt nominal 16 with 6/8,
in the model's search alone.

Result: `make model-mc`'s commands at commit b124810 (doc/model_mc.md,
three runs at a time, 245 CPU minutes): no miss. At tt every seed keeps
the transistors' code and lies within 0.002 pp of their static imbalance,
sample 1 at -0.461% against -0.460% and sample 5 at -0.360% against
-0.359%; 18 of 20 keep the transistors' fraction too (samples 16 and 18
read an eighth from it and keep the same code). Every seed at every corner
ends within 0.49% at its rounded code and within 0.123% with fine set.
The nominal corners keep 16 with 6/8, 7/8 and 5/8, as the transistors do
(`signoff sim signoff/benstim.toml model --corner tt`, ss_cold and ff_hot
at commit 706bb39, whose deck differs from b124810's in a comment alone:
model.agree_pp 0.0016, 0.0004 and 0.0084, as before), and every row of
model and model_alone is met at the three corners (model_post 0.237%,
model_sweep 0.465%, model_charge 0.053%, model_sweep_charge 0.106% at
their worst corner).

## Where it stands

Closed: the row is out of signoff/pending. The model's search now reads
the fraction as the transistors' windows do, not the static balance. The
transistors' balance bench at commit 706bb39, with the DACs' turn-on at
cycle 15, keeps 14 with 3/8 at -0.460% for sample 1, as the table made at
7324f89 does (doc/model_mc.md). What
it does not carry: the charge of a phase's start and end (with fine set
the model's charge lies 0.012 to 0.020 pp above the transistors' where the
fraction agrees), and its step charges are those of the trim lines'
edges in the block deck, so a change of the logic's output timing or of
the level shifters moves them. The block deck with the steps and the
shifters takes 3.0 to 4.8 CPU minutes a model_alone run against 2.1 to
2.8 before.
