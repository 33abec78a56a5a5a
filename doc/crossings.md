# Crossings of the operating ranges

The three sign-off corners move everything the same way: slow devices at
3.0 V and 0 C with slow passives (ss_cold), fast devices at 3.6 V and 85 C
with fast passives (ff_hot), and tt between them. The ranges allow other
combinations, and a block can fail at one of them while both ends pass. A
level shifter, for example, is at its weakest with slow pull-downs against a
high VDD, and the bias and the calibration node see their resistors and
capacitors move away from the transistors when the passives do not follow
them. Each block's shortest bench was therefore run once, outside CI,
at the eight crossings below.

| crossing | process | VDD | temperature | res, cap, hbt | VDDL | what it stresses |
|---|---|---|---|---|---|---|
| slow_cold_high | ss | 3.6 V | 0 C | wcs | 1.08 V | shifter pull-downs against the high supply, cold leakage |
| fast_hot_low | ff | 3.0 V | 85 C | bcs | 1.08 V | headroom of fast, hot devices at the low supply |
| slow_cold_fast_passives | ss | 3.0 V | 0 C | bcs | 1.08 V | ss_cold devices with the passives at the other end |
| fast_hot_slow_passives | ff | 3.6 V | 85 C | wcs | 1.32 V | ff_hot devices with the passives at the other end |
| typical_slow_passives | tt | 3.3 V | 27 C | wcs | 1.2 V | passives alone, slow |
| typical_fast_passives | tt | 3.3 V | 27 C | bcs | 1.2 V | passives alone, fast |
| slow_nmos_cold_high | sf | 3.6 V | 0 C | wcs | 1.08 V | slow NMOS against fast PMOS: shifter ratio, sink against source |
| slow_pmos_cold_low | fs | 3.0 V | 0 C | wcs | 1.08 V | slow PMOS at the low supply: source headroom, lshift_dn |

The kit has sf and fs corners for the sg13_hv devices (cornerMOShv.lib,
mos_sf is slow NMOS with fast PMOS), so the two skewed crossings use them.
The crossings are defined in benches/crossings.toml, which includes
signoff/benstim.toml and adds only corners, so every bench, cell and row is
the project's own. It lives outside signoff/ because CI runs every
configuration there.

## Benches

| block | bench | what it measures there |
|---|---|---|
| bias_dist | bias, startup | mirror floors against VDSsat; rails after 1 us and 100 us supply ramps, electrode current with VDDL absent |
| ndac, pdac_array, pdac_sw | trim, compliance | full-scale currents, trim staircase, low codes; current against output voltage |
| pdac_array alone, ndac_array alone (drawn, extracted) | array, sink_array | the source array's trim steps; the sink array's DNL and INL over the 32 codes (since 7324f89) |
| comparator, lshift_dn | comparator | decisions at both rails, offset, delay; lshift_dn carries CMPO to the logic in this bench |
| switches, lshift | switching | on-resistances and drops at 186 uA; shifter delays, make-before-break, power-up with VDDL absent |
| unit fingers | unit | gm/Id and VDSsat of the sink and source fingers |
| whole circuit | system | start-up calibration and one full-scale pulse, at two crossings only |

Each run was made with

    signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0 -j 2 --out build/crossings/BENCH_CROSSING

at commit 7f4efe7. Commit 0085075 changes only the balance bench, which none
of these runs uses. The 56 block runs took 26 minutes of wall time and 33 CPU
minutes; each system run took 5 to 5.5 CPU minutes. `make crossings` reruns
the block benches at every crossing and prints each figure with its row.

## Results

Every row was met at every crossing. One start-up run stopped before it
could measure anything (typical_slow_passives, 1 us ramp). The cause was
the bench's own reference node, which was mended in the bench and rerun (see
below). Nothing in ip/ needed a change. Compared with the three sign-off
corners, the crossings moved these figures closest to their limits:

| figure | worst at the sign-off corners | worst at the crossings | limit |
|---|---|---|---|
| make-before-break at the EL/CAL swap | 1.41 ns (ff_hot) | 0.88 ns (slow_nmos_cold_high) | at least 0 |
| sink deviation, 0.6 V to VDD - 0.6 V | 0.31 % (ff_hot) | 0.44 % (slow_nmos_cold_high) | at most 2 % |
| sink deviation from 0.45 V (stretch) | 0.48 % (ff_hot) | 0.66 % (slow_nmos_cold_high) | at most 2 % |
| sink mirror floor / VDSsat | 1.276 (ss_cold) | 1.268 (slow_pmos_cold_low) | 1.2 to 1.5 |
| pre-trim imbalance | 0.246 % | 0.264 % (slow_nmos_cold_high) | none |

The search keeps code 15 at every crossing, and the nominal trim steps stay
between 0.785% and 0.831%. At tt, the passives alone move two figures: the
calibration node's capacitance (1.07 pF with bcs, 1.28 pF with wcs) and the
start-up time with the 1 us ramp (5.08 us with bcs, 6.48 us with wcs, as
the reference resistor and the rails' decoupling follow that corner). Every
other row moves by about 1% of its limit or less. The start-up figure with
the 100 us ramp reads 9.27 to 9.38 us everywhere, as at the sign-off
corners. That figure is set by the ramp itself: VBP and VCP follow VDD, so
they come within 1% of their final values only about 0.7 us before the ramp
ends, 10 us after VDD passes 90%.

The whole circuit ran at two crossings. slow_nmos_cold_high has the
thinnest make-before-break margin, the weakest sink compliance and the
largest pre-trim imbalance. slow_cold_fast_passives has the smallest pre-trim
imbalance (0.073%), which leaves the largest residue after the truncating
search. Both calibrate in 97 cycles to code 15, and the charge error of the
first pulse is 0.51% and 0.66% (row main, at most 1.5%).

## The start-up run that stopped

At typical_slow_passives, the start-up bench with the 1 us ramp first
stopped at 0.21 us with "Timestep too small ... trouble with node bref", so
the rows startup (1 us ramp) and electrode_powerup had no figure there. bref
is the bench's own reference node, not a node of the IP. The ideal 6 uA
source holds it 0.85 V below VDD, which is below ground until VDD passes
0.85 V. The run stopped every time at VDD = 0.70 to 0.72 V, and whether it
stopped depended on the exact time steps. Copies of the deck (not kept)
gave:

| deck | runs | stopped |
|---|---|---|
| startup.sp as it was, 1 us ramp, eight crossings | 8 | 1 (typical_slow_passives) |
| as it was, ramps of 0.5, 0.8, 0.9, 1.1, 1.2 and 2 us, typical_slow_passives and typical_fast_passives | 12 | 2 (typical_fast_passives at 0.5 us and 0.9 us) |
| as it was, ramps of 0.5 and 0.9 us, tt, ss_cold, ff_hot | 6 | 0 |
| reference current ramped with VDD, 1 us, sign-off corners and crossings | 11 | 1 (typical_fast_passives) |
| 1 pF from bref to VDD, 1 us, sign-off corners and crossings | 11 | 0 |
| 1 pF from bref to VDD, the twelve ramps above | 12 | 0 |

A bench pin that carries the reference has a picofarad or so of its own,
so benches/startup.sp now has 1 pF from bref to VDD (commit 290aef8). Where
both decks completed, the figure moved by 0.016 us at most. The rerun at
typical_slow_passives with the mended deck,

    signoff sim benches/crossings.toml startup --corner typical_slow_passives --samples 0 -j 2 --out build/crossings/startup_typical_slow_passives

at commit 290aef8, gives 6.49 us (1 us ramp) and 9.32 us (100 us ramp) for
the rails and 1.6e-5 nA for the electrode, all met. The same bare
reference also feeds the bias, trim, compliance, ripple and iq decks and the
whole-circuit harness. They ramp VDD over 10 us, and none of their runs
stopped, so they were left as they are.

The sign-off corners never reached this case, so no row at those corners
can hold it. The case stays as the typical_slow_passives crossing in
benches/crossings.toml, and `make crossings` fails if any of its runs stops.

## Not run

- No mismatch at the crossings (`--samples 0`), so the rows mc_pretrim,
  mc_step_min and mc_step_max were not judged there. The trim steps in the
  tables are nominal.
- The balance, ripple and iq benches were not run at any crossing.
- The system bench ran at slow_nmos_cold_high and slow_cold_fast_passives
  only until commit 6f3c881, and at all eight crossings there (above).
- Slow devices hot and fast devices cold were not run, nor VDDL at 1.32 V
  with slow devices. The skewed processes ran at one supply and temperature
  each, and the tt crossings at 3.3 V and 27 C only.
- The first set of figures comes from the schematic, at commit 7f4efe7.
  Of the benches on the extracted source array (since commit 290aef8),
  switching, startup and system were run again at the crossings at
  021fca4, and trim, compliance, startup and system at 530103c (above);
  bias, unit and comparator were not.

## Power-up and the search, again at 021fca4

Since the runs above, SH and RST power up closed through lshift_on, the
shorting switch is four times wider, the search waits 40 cycles instead of
66, and the start-up bench has a compliant reference and a second 1 us run
that starts with one full-scale phase's charge (0.372 V) on the double
layer. The benches these change were run again at every crossing, on a
clean clone at commit 021fca4 with the extracted source array:

    signoff sim benches/crossings.toml switching --corner CROSSING --samples 0 -j 1 --out build/crossings/switching_CROSSING
    signoff sim benches/crossings.toml startup --corner CROSSING --samples 0 -j 2 --out build/crossings/startup_CROSSING
    signoff sim benches/crossings.toml system --corner CROSSING --samples 0 -j 1 --out build/crossings/system_CROSSING

the last at slow_nmos_cold_high and slow_cold_fast_passives, as before.
Every row was met at every crossing. The figures, read from each run's log:

| crossing | rails settled, 1 us ramp | rails settled, 100 us ramp | electrode current, VDDL absent | electrode from VMID after the residual charge | shorting switch on-resistance | lshift_on OUT with VDDL absent, lowest | make-before-break |
|---|---|---|---|---|---|---|---|
| slow_cold_high | 6.91 us | 9.31 us | 0.215 nA | 4.09 mV | 313 Ohm | 3.60 V | 1.20 ns |
| fast_hot_low | 5.26 us | 9.33 us | 0.172 nA | 6.05 mV | 406 Ohm | 3.00 V | 1.78 ns |
| slow_cold_fast_passives | 5.56 us | 9.38 us | 0.218 nA | 7.95 mV | 486 Ohm | 3.00 V | 1.84 ns |
| fast_hot_slow_passives | 6.48 us | 9.27 us | 0.172 nA | 3.80 mV | 299 Ohm | 3.60 V | 1.41 ns |
| typical_slow_passives | 6.76 us | 9.32 us | 0.193 nA | 4.68 mV | 343 Ohm | 3.30 V | 1.48 ns |
| typical_fast_passives | 5.36 us | 9.32 us | 0.194 nA | 4.68 mV | 343 Ohm | 3.30 V | 1.48 ns |
| slow_nmos_cold_high | 6.76 us | 9.28 us | 0.173 nA | 3.36 mV | 274 Ohm | 3.60 V | 0.88 ns |
| slow_pmos_cold_low | 6.77 us | 9.37 us | 0.207 nA | 5.36 mV | 376 Ohm | 3.00 V | 1.65 ns |

Limits: 10 us for the rails, 25 nA for the electrode current, 50 mV for
the electrode's distance from VMID, at least 0 for make-before-break; the
shorting switch's on-resistance and lshift_on's output are printed figures
without a row. lshift_on's output stays at VDD until VDDL comes, at every
crossing.

The whole circuit at the two crossings:

| crossing | search cycles | trim code | first decision after VDD 90% | charge error (main) | settled imbalance |
|---|---|---|---|---|---|
| slow_nmos_cold_high | 71 | 15 | 43.5 us | 0.485 % | -0.518 % |
| slow_cold_fast_passives | 71 | 15 | 45.5 us | 0.643 % | -0.696 % |

Before the compliant reference, the start-up bench's 1 us ramp stopped at
0.24 us at slow_cold_high (time step too small on the bench's reference
node), at commit 4f81d19; doc/failures.md has the case. The tables of each
crossing below keep the figures of commit 7f4efe7, before these changes.

## With KLU and the 100 ns step, at 530103c

Since commit dce0a3e the decks of the whole circuit and the DACs take
ngspice's KLU solver, and the system deck a 100 ns step (doc/failures.md:
with KLU, two other decks stalled in CI). The benches that took KLU were
run again at every crossing on a clean clone at commit 530103c, the
extracted source array in each:

    signoff sim benches/crossings.toml BENCH --corner slow_cold_high,fast_hot_low,slow_cold_fast_passives,fast_hot_slow_passives,typical_slow_passives,typical_fast_passives,slow_nmos_cold_high,slow_pmos_cold_low --samples 0 -j 8 --out build/crossings/BENCH

for trim, compliance and startup, and the system bench at
slow_nmos_cold_high and slow_cold_fast_passives (-j 2). No run stopped, and
every row was met at every crossing; the 34 runs took 1.2, 1.0, 2.7 and 4.5
minutes of wall time (trim, compliance, startup, system) and 43 CPU minutes.
The figures, read from each run's log:

| crossing | sink full scale | pre-trim imbalance | trim code | nominal trim steps | low codes, worst | source deviation | sink deviation | rails settled, 1 us ramp | rails settled, 100 us ramp | electrode from VMID after the residual charge |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 186.9 uA | +0.209 % | 15 | 0.796 to 0.822 % | 0.023 uA | 0.072 % | 0.427 % | 6.91 us | 9.31 us | 4.09 mV |
| fast_hot_low | 186.9 uA | +0.079 % | 15 | 0.795 to 0.821 % | 0.034 uA | 0.020 % | 0.071 % | 5.26 us | 9.33 us | 6.05 mV |
| slow_cold_fast_passives | 186.7 uA | +0.075 % | 15 | 0.801 to 0.814 % | 0.014 uA | 0.023 % | 0.112 % | 5.56 us | 9.38 us | 7.95 mV |
| fast_hot_slow_passives | 187.1 uA | +0.257 % | 15 | 0.785 to 0.833 % | 0.079 uA | 0.056 % | 0.306 % | 6.48 us | 9.27 us | 3.80 mV |
| typical_slow_passives | 186.9 uA | +0.122 % | 15 | 0.794 to 0.822 % | 0.007 uA | 0.034 % | 0.171 % | 6.76 us | 9.32 us | 4.68 mV |
| typical_fast_passives | 186.9 uA | +0.116 % | 15 | 0.799 to 0.817 % | 0.033 uA | 0.034 % | 0.171 % | 5.36 us | 9.32 us | 4.68 mV |
| slow_nmos_cold_high | 187.0 uA | +0.266 % | 15 | 0.795 to 0.822 % | 0.036 uA | 0.072 % | 0.438 % | 6.76 us | 9.28 us | 3.36 mV |
| slow_pmos_cold_low | 186.8 uA | +0.086 % | 15 | 0.797 to 0.818 % | 0.034 uA | 0.024 % | 0.116 % | 6.77 us | 9.37 us | 5.36 mV |

Deviations are from the mid-rail current, output from 0.6 V to VDD - 0.6 V
(limit 2%); low codes is the largest anodic against cathodic difference at
amplitude codes 1, 2 and 4 (limit 1.5 uA). The start-up figures are those
of the table above to the digits shown. The whole circuit:

| crossing | search cycles | trim code | first decision after VDD 90% | charge error (main) | settled imbalance |
|---|---|---|---|---|---|
| slow_nmos_cold_high | 71 | 15 | 43.5 us | 0.488 % | -0.518 % |
| slow_cold_fast_passives | 71 | 15 | 45.5 us | 0.637 % | -0.696 % |

## The whole circuit with the sub-step trim, at 6f3c881

Since commit b7b02e5 the search keeps a three-bit fraction after the
integer code, rounds the code, and carries the fraction in time in the
anodic phase (fine set). The system bench was run at all eight crossings
on a clean clone at commit 6f3c881 (the product as at b7b02e5; the commits
between changed benches' printing and documents only), the extracted source
array in each:

    signoff sim benches/crossings.toml system --corner slow_cold_high,fast_hot_low,slow_cold_fast_passives,fast_hot_slow_passives,typical_slow_passives,typical_fast_passives,slow_nmos_cold_high,slow_pmos_cold_low --samples 0 -j 8 --out build/crossings/system

No run stopped and every row was met at every crossing: the charge error
of the first full-scale pulse at most 0.087 % (main_fine, at most 0.2 %),
77 search cycles (at most 120), the first decision at least 23.5 us after
VDD reached 90 % (at least 10 us; the plan asks for at least 20). The eight
runs took 8 min 36 s of wall time and 60 CPU minutes. The figures, read
from the run's log:

| crossing | search cycles | kept code | fraction | first decision after VDD 90% | charge error (main_fine) | settled imbalance |
|---|---|---|---|---|---|---|
| slow_cold_high | 77 | 16 | 6/8 | 23.5 us | 0.071 % | -0.026 % |
| fast_hot_low | 77 | 16 | 7/8 | 25.5 us | 0.063 % | +0.087 % |
| slow_cold_fast_passives | 77 | 16 | 7/8 | 25.5 us | 0.087 % | +0.111 % |
| fast_hot_slow_passives | 77 | 16 | 5/8 | 23.5 us | 0.021 % | -0.191 % |
| typical_slow_passives | 77 | 16 | 6/8 | 24.5 us | 0.014 % | -0.123 % |
| typical_fast_passives | 77 | 16 | 6/8 | 24.5 us | 0.001 % | -0.123 % |
| slow_nmos_cold_high | 77 | 16 | 5/8 | 23.5 us | 0.047 % | -0.149 % |
| slow_pmos_cold_low | 77 | 16 | 7/8 | 25.5 us | 0.075 % | +0.120 % |

The settled imbalance is the anodic phase's mean current from 10 us after
its start to 1 us before its end against the cathodic phase's. With fine
set the anodic phase runs its first cycles at the code above the lower one,
so this figure mixes the two codes and is not the static imbalance at the
kept code, which the balance bench prints (imbalance_post, fine clear). The balance, ripple and iq benches were not run at
the crossings.

## Both arrays drawn, at c1b9b5f

Since commit 7324f89 the sink array is drawn as well, and the trim,
compliance and array benches simulate the extraction of both arrays (trim,
compliance) or of one array alone (array for the source, sink_array for
the sink). Each was run at all eight crossings on a clean clone at commit
c1b9b5f (the circuit and benches of 7324f89; the commits between changed
documents and a results-table label):

    signoff sim benches/crossings.toml BENCH --corner slow_cold_high,fast_hot_low,slow_cold_fast_passives,fast_hot_slow_passives,typical_slow_passives,typical_fast_passives,slow_nmos_cold_high,slow_pmos_cold_low --samples 0 -j 2 --out build/crossings/BENCH

for BENCH in trim, compliance, array and sink_array, one after another,
with four to six other runs on the 8-core machine. No run stopped and every row was
met at every crossing (isink_fs, low_codes, compliance_snk, compliance_src
and the stretch rows compliance45_snk and compliance45_src; the array rows
judge 20 mismatch seeds at tt and are printed here nominal). The trim runs
took 7 min 30 s of wall time and 14.8 CPU minutes, compliance 6 min 36 s and
12.7, array and sink_array 10 and 12 s each. The figures, read from the
runs' logs:

| crossing | full-scale sink | pre-trim imbalance | kept code | trim steps, nominal | low codes | compliance 0.6 V, sink / source | from 0.45 V (stretch) | source array alone, trim step | sink array alone, worst DNL or INL |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 186.94 uA | +0.209 % | 16 | 0.795 to 0.822 % | 0.0090 uA | 0.427 / 0.071 % | 0.646 / 0.107 % | 0.8064 % | 6.4e-07 LSB |
| fast_hot_low | 186.87 uA | +0.079 % | 16 | 0.795 to 0.821 % | 0.0267 uA | 0.071 / 0.020 % | 0.109 / 0.037 % | 0.8064 % | 1.5e-08 LSB |
| slow_cold_fast_passives | 186.71 uA | +0.075 % | 16 | 0.801 to 0.814 % | 0.0043 uA | 0.112 / 0.023 % | 0.149 / 0.034 % | 0.8064 % | 5.7e-07 LSB |
| fast_hot_slow_passives | 187.08 uA | +0.257 % | 16 | 0.785 to 0.834 % | 0.0631 uA | 0.306 / 0.056 % | 0.479 / 0.091 % | 0.8064 % | 1.6e-08 LSB |
| typical_slow_passives | 186.89 uA | +0.122 % | 16 | 0.794 to 0.822 % | 0.0293 uA | 0.171 / 0.034 % | 0.261 / 0.053 % | 0.8064 % | 1.2e-06 LSB |
| typical_fast_passives | 186.89 uA | +0.116 % | 16 | 0.798 to 0.817 % | 0.0221 uA | 0.171 / 0.034 % | 0.261 / 0.053 % | 0.8064 % | 1.2e-06 LSB |
| slow_nmos_cold_high | 187.02 uA | +0.265 % | 16 | 0.795 to 0.823 % | 0.0168 uA | 0.438 / 0.072 % | 0.663 / 0.106 % | 0.8064 % | 6.6e-07 LSB |
| slow_pmos_cold_low | 186.78 uA | +0.086 % | 16 | 0.797 to 0.818 % | 0.0579 uA | 0.116 / 0.024 % | 0.155 / 0.034 % | 0.8064 % | 6.3e-07 LSB |

Limits: full-scale sink 167.4 to 204.6 uA, low codes at most 1.5 uA,
compliance at most 2% in both spans; the pre-trim imbalance, the kept code
and the nominal trim steps are printed (the step rows, 0.4% to 1.2%, judge
20 seeds at tt). The kept code is the trim bench's reading of the search's
rounded code. With the sink drawn the figures hardly moved from the
schematic sink's: at slow_cold_high the full-scale sink reads 186.94 uA
and the sink's compliance 0.427%, as in the table below for that
crossing. The arrays alone have no mismatch in a nominal run, so their
DNL and INL read a few millionths of an LSB at every crossing: the rail
drop and the wiring leave no step of their own (the DNL and INL rows are
judged over 20 seeds at tt in CI).

## Each crossing

The value is the bench's figure at that crossing, as its run.log prints
it. The limit is the row's, where one applies. A trim step limit in
parentheses belongs to a row over 20 mismatch seeds at tt and is not judged
on a nominal run.

### slow_cold_high

| bench | figure | value | limit | status |
|---|---|---|---|---|
| bias | sink mirror floor / VDSsat | 1.29 x | 1.2 to 1.5 | met |
| bias | source mirror floor / VDSsat | 1.39 x | 1.2 to 1.5 | met |
| startup | rails settled after VDD 90%, 1 us ramp | 6.63 us | at most 10 | met |
| startup | rails settled after VDD 90%, 100 us ramp | 9.31 us | at most 10 | met |
| startup | electrode current, VDDL absent | 5.5e-06 nA | at most 25 | met |
| trim | full-scale sink current | 186.9 uA | 167.4 to 204.6 | met |
| trim | pre-trim imbalance | 0.207 % | none | printed |
| trim | code the search keeps | 15 | none | printed |
| trim | smallest trim step, nominal | 0.797 % | (0.4 over 20 seeds) | printed |
| trim | largest trim step, nominal | 0.818 % | (1.2 over 20 seeds) | printed |
| trim | anodic against cathodic at codes 1, 2, 4 | 0.0180 uA | at most 1.5 | met |
| compliance | sink deviation, 0.6 V to VDD - 0.6 V | 0.427 % | at most 2 | met |
| compliance | source deviation, 0.6 V to VDD - 0.6 V | 0.0715 % | at most 2 | met |
| compliance | sink deviation from 0.45 V (stretch) | 0.647 % | at most 2 | met (stretch) |
| compliance | source deviation from 0.45 V (stretch) | 0.107 % | at most 2 | met (stretch) |
| comparator | wrong decisions, inputs at the rails | 0 | at most 0 | met |
| comparator | threshold against REFN | -0.146 mV | -20 to 20 | met |
| comparator | output high while disabled | 0 | none | printed |
| comparator | clock to CMPO, worst test | 1.65 ns | none | printed |
| comparator | lshift_dn delay | 1.05 ns | none | printed |
| switching | lshift delay, IN rising | 2.83 ns | at most 20 | met |
| switching | lshift delay, IN falling | 3.35 ns | at most 20 | met |
| switching | make-before-break at the EL/CAL swap | 1.20 ns | at least 0 | met |
| switching | lshift OUT with VDDL absent, highest | 0.0272 V | none | printed |
| switching | electrode switch drop at 186 uA | 24.7 mV | at most 50 | met |
| switching | reset switch on-resistance | 320 Ohm | at most 1000 | met |
| switching | shorting switch on-resistance | 1170 Ohm | none | printed |
| unit | sink finger gm/Id | 8.52 1/V | none | printed |
| unit | source finger gm/Id | 8.25 1/V | none | printed |
| unit | sink finger VDSsat | 0.199 V | none | printed |
| unit | source finger VDSsat | 0.177 V | none | printed |

### fast_hot_low

| bench | figure | value | limit | status |
|---|---|---|---|---|
| bias | sink mirror floor / VDSsat | 1.41 x | 1.2 to 1.5 | met |
| bias | source mirror floor / VDSsat | 1.32 x | 1.2 to 1.5 | met |
| startup | rails settled after VDD 90%, 1 us ramp | 5.00 us | at most 10 | met |
| startup | rails settled after VDD 90%, 100 us ramp | 9.33 us | at most 10 | met |
| startup | electrode current, VDDL absent | 0.013 nA | at most 25 | met |
| trim | full-scale sink current | 186.9 uA | 167.4 to 204.6 | met |
| trim | pre-trim imbalance | 0.0765 % | none | printed |
| trim | code the search keeps | 15 | none | printed |
| trim | smallest trim step, nominal | 0.796 % | (0.4 over 20 seeds) | printed |
| trim | largest trim step, nominal | 0.818 % | (1.2 over 20 seeds) | printed |
| trim | anodic against cathodic at codes 1, 2, 4 | 0.0293 uA | at most 1.5 | met |
| compliance | sink deviation, 0.6 V to VDD - 0.6 V | 0.0712 % | at most 2 | met |
| compliance | source deviation, 0.6 V to VDD - 0.6 V | 0.0198 % | at most 2 | met |
| compliance | sink deviation from 0.45 V (stretch) | 0.110 % | at most 2 | met (stretch) |
| compliance | source deviation from 0.45 V (stretch) | 0.0363 % | at most 2 | met (stretch) |
| comparator | wrong decisions, inputs at the rails | 0 | at most 0 | met |
| comparator | threshold against REFN | -0.146 mV | -20 to 20 | met |
| comparator | output high while disabled | 0 | none | printed |
| comparator | clock to CMPO, worst test | 1.32 ns | none | printed |
| comparator | lshift_dn delay | 0.621 ns | none | printed |
| switching | lshift delay, IN rising | 1.58 ns | at most 20 | met |
| switching | lshift delay, IN falling | 2.68 ns | at most 20 | met |
| switching | make-before-break at the EL/CAL swap | 1.78 ns | at least 0 | met |
| switching | lshift OUT with VDDL absent, highest | 0.0155 V | none | printed |
| switching | electrode switch drop at 186 uA | 26.5 mV | at most 50 | met |
| switching | reset switch on-resistance | 415 Ohm | at most 1000 | met |
| switching | shorting switch on-resistance | 1588 Ohm | none | printed |
| unit | sink finger gm/Id | 7.66 1/V | none | printed |
| unit | source finger gm/Id | 7.17 1/V | none | printed |
| unit | sink finger VDSsat | 0.226 V | none | printed |
| unit | source finger VDSsat | 0.210 V | none | printed |

### slow_cold_fast_passives

| bench | figure | value | limit | status |
|---|---|---|---|---|
| bias | sink mirror floor / VDSsat | 1.28 x | 1.2 to 1.5 | met |
| bias | source mirror floor / VDSsat | 1.38 x | 1.2 to 1.5 | met |
| startup | rails settled after VDD 90%, 1 us ramp | 5.24 us | at most 10 | met |
| startup | rails settled after VDD 90%, 100 us ramp | 9.38 us | at most 10 | met |
| startup | electrode current, VDDL absent | 4.2e-06 nA | at most 25 | met |
| trim | full-scale sink current | 186.7 uA | 167.4 to 204.6 | met |
| trim | pre-trim imbalance | 0.0727 % | none | printed |
| trim | code the search keeps | 15 | none | printed |
| trim | smallest trim step, nominal | 0.803 % | (0.4 over 20 seeds) | printed |
| trim | largest trim step, nominal | 0.811 % | (1.2 over 20 seeds) | printed |
| trim | anodic against cathodic at codes 1, 2, 4 | 0.00959 uA | at most 1.5 | met |
| compliance | sink deviation, 0.6 V to VDD - 0.6 V | 0.112 % | at most 2 | met |
| compliance | source deviation, 0.6 V to VDD - 0.6 V | 0.0232 % | at most 2 | met |
| compliance | sink deviation from 0.45 V (stretch) | 0.149 % | at most 2 | met (stretch) |
| compliance | source deviation from 0.45 V (stretch) | 0.0336 % | at most 2 | met (stretch) |
| comparator | wrong decisions, inputs at the rails | 0 | at most 0 | met |
| comparator | threshold against REFN | -0.0488 mV | -20 to 20 | met |
| comparator | output high while disabled | 0 | none | printed |
| comparator | clock to CMPO, worst test | 1.82 ns | none | printed |
| comparator | lshift_dn delay | 1.04 ns | none | printed |
| switching | lshift delay, IN rising | 2.28 ns | at most 20 | met |
| switching | lshift delay, IN falling | 3.31 ns | at most 20 | met |
| switching | make-before-break at the EL/CAL swap | 1.84 ns | at least 0 | met |
| switching | lshift OUT with VDDL absent, highest | 0.0272 V | none | printed |
| switching | electrode switch drop at 186 uA | 34.3 mV | at most 50 | met |
| switching | reset switch on-resistance | 520 Ohm | at most 1000 | met |
| switching | shorting switch on-resistance | 1735 Ohm | none | printed |
| unit | sink finger gm/Id | 8.52 1/V | none | printed |
| unit | source finger gm/Id | 8.25 1/V | none | printed |
| unit | sink finger VDSsat | 0.199 V | none | printed |
| unit | source finger VDSsat | 0.177 V | none | printed |
| system | charge error of the first pulse (row main) | 0.660 % | at most 1.5 | met |
| system | search cycles | 97 | at most 120 | met |
| system | first decision after VDD 90% | 71.5 us | at least 10 | met |
| system | trim code; settled imbalance | 15; -0.689 % | none | printed |

### fast_hot_slow_passives

| bench | figure | value | limit | status |
|---|---|---|---|---|
| bias | sink mirror floor / VDSsat | 1.42 x | 1.2 to 1.5 | met |
| bias | source mirror floor / VDSsat | 1.33 x | 1.2 to 1.5 | met |
| startup | rails settled after VDD 90%, 1 us ramp | 6.24 us | at most 10 | met |
| startup | rails settled after VDD 90%, 100 us ramp | 9.27 us | at most 10 | met |
| startup | electrode current, VDDL absent | 0.024 nA | at most 25 | met |
| trim | full-scale sink current | 187.1 uA | 167.4 to 204.6 | met |
| trim | pre-trim imbalance | 0.254 % | none | printed |
| trim | code the search keeps | 15 | none | printed |
| trim | smallest trim step, nominal | 0.785 % | (0.4 over 20 seeds) | printed |
| trim | largest trim step, nominal | 0.831 % | (1.2 over 20 seeds) | printed |
| trim | anodic against cathodic at codes 1, 2, 4 | 0.0738 uA | at most 1.5 | met |
| compliance | sink deviation, 0.6 V to VDD - 0.6 V | 0.306 % | at most 2 | met |
| compliance | source deviation, 0.6 V to VDD - 0.6 V | 0.0557 % | at most 2 | met |
| compliance | sink deviation from 0.45 V (stretch) | 0.479 % | at most 2 | met (stretch) |
| compliance | source deviation from 0.45 V (stretch) | 0.0907 % | at most 2 | met (stretch) |
| comparator | wrong decisions, inputs at the rails | 0 | at most 0 | met |
| comparator | threshold against REFN | -0.146 mV | -20 to 20 | met |
| comparator | output high while disabled | 0 | none | printed |
| comparator | clock to CMPO, worst test | 0.974 ns | none | printed |
| comparator | lshift_dn delay | 0.412 ns | none | printed |
| switching | lshift delay, IN rising | 1.22 ns | at most 20 | met |
| switching | lshift delay, IN falling | 2.06 ns | at most 20 | met |
| switching | make-before-break at the EL/CAL swap | 1.42 ns | at least 0 | met |
| switching | lshift OUT with VDDL absent, highest | 0.0158 V | none | printed |
| switching | electrode switch drop at 186 uA | 20.4 mV | at most 50 | met |
| switching | reset switch on-resistance | 301 Ohm | at most 1000 | met |
| switching | shorting switch on-resistance | 1183 Ohm | none | printed |
| unit | sink finger gm/Id | 7.66 1/V | none | printed |
| unit | source finger gm/Id | 7.17 1/V | none | printed |
| unit | sink finger VDSsat | 0.226 V | none | printed |
| unit | source finger VDSsat | 0.210 V | none | printed |

### typical_slow_passives

| bench | figure | value | limit | status |
|---|---|---|---|---|
| bias | sink mirror floor / VDSsat | 1.33 x | 1.2 to 1.5 | met |
| bias | source mirror floor / VDSsat | 1.36 x | 1.2 to 1.5 | met |
| startup | rails settled after VDD 90%, 1 us ramp | 6.49 us | at most 10 | met, with the mended bench (see above) |
| startup | rails settled after VDD 90%, 100 us ramp | 9.32 us | at most 10 | met |
| startup | electrode current, VDDL absent | 1.6e-05 nA | at most 25 | met, with the mended bench |
| trim | full-scale sink current | 186.9 uA | 167.4 to 204.6 | met |
| trim | pre-trim imbalance | 0.119 % | none | printed |
| trim | code the search keeps | 15 | none | printed |
| trim | smallest trim step, nominal | 0.795 % | (0.4 over 20 seeds) | printed |
| trim | largest trim step, nominal | 0.819 % | (1.2 over 20 seeds) | printed |
| trim | anodic against cathodic at codes 1, 2, 4 | 0.0130 uA | at most 1.5 | met |
| compliance | sink deviation, 0.6 V to VDD - 0.6 V | 0.171 % | at most 2 | met |
| compliance | source deviation, 0.6 V to VDD - 0.6 V | 0.0342 % | at most 2 | met |
| compliance | sink deviation from 0.45 V (stretch) | 0.261 % | at most 2 | met (stretch) |
| compliance | source deviation from 0.45 V (stretch) | 0.0524 % | at most 2 | met (stretch) |
| comparator | wrong decisions, inputs at the rails | 0 | at most 0 | met |
| comparator | threshold against REFN | -0.146 mV | -20 to 20 | met |
| comparator | output high while disabled | 0 | none | printed |
| comparator | clock to CMPO, worst test | 1.18 ns | none | printed |
| comparator | lshift_dn delay | 0.570 ns | none | printed |
| switching | lshift delay, IN rising | 1.52 ns | at most 20 | met |
| switching | lshift delay, IN falling | 2.35 ns | at most 20 | met |
| switching | make-before-break at the EL/CAL swap | 1.48 ns | at least 0 | met |
| switching | lshift OUT with VDDL absent, highest | 0.0217 V | none | printed |
| switching | electrode switch drop at 186 uA | 23.5 mV | at most 50 | met |
| switching | reset switch on-resistance | 350 Ohm | at most 1000 | met |
| switching | shorting switch on-resistance | 1304 Ohm | none | printed |
| unit | sink finger gm/Id | 8.33 1/V | none | printed |
| unit | source finger gm/Id | 7.94 1/V | none | printed |
| unit | sink finger VDSsat | 0.206 V | none | printed |
| unit | source finger VDSsat | 0.187 V | none | printed |

### typical_fast_passives

| bench | figure | value | limit | status |
|---|---|---|---|---|
| bias | sink mirror floor / VDSsat | 1.33 x | 1.2 to 1.5 | met |
| bias | source mirror floor / VDSsat | 1.36 x | 1.2 to 1.5 | met |
| startup | rails settled after VDD 90%, 1 us ramp | 5.09 us | at most 10 | met |
| startup | rails settled after VDD 90%, 100 us ramp | 9.32 us | at most 10 | met |
| startup | electrode current, VDDL absent | 1.6e-05 nA | at most 25 | met |
| trim | full-scale sink current | 186.9 uA | 167.4 to 204.6 | met |
| trim | pre-trim imbalance | 0.114 % | none | printed |
| trim | code the search keeps | 15 | none | printed |
| trim | smallest trim step, nominal | 0.800 % | (0.4 over 20 seeds) | printed |
| trim | largest trim step, nominal | 0.815 % | (1.2 over 20 seeds) | printed |
| trim | anodic against cathodic at codes 1, 2, 4 | 0.0293 uA | at most 1.5 | met |
| compliance | sink deviation, 0.6 V to VDD - 0.6 V | 0.171 % | at most 2 | met |
| compliance | source deviation, 0.6 V to VDD - 0.6 V | 0.0342 % | at most 2 | met |
| compliance | sink deviation from 0.45 V (stretch) | 0.261 % | at most 2 | met (stretch) |
| compliance | source deviation from 0.45 V (stretch) | 0.0524 % | at most 2 | met (stretch) |
| comparator | wrong decisions, inputs at the rails | 0 | at most 0 | met |
| comparator | threshold against REFN | -0.146 mV | -20 to 20 | met |
| comparator | output high while disabled | 0 | none | printed |
| comparator | clock to CMPO, worst test | 1.18 ns | none | printed |
| comparator | lshift_dn delay | 0.570 ns | none | printed |
| switching | lshift delay, IN rising | 1.52 ns | at most 20 | met |
| switching | lshift delay, IN falling | 2.35 ns | at most 20 | met |
| switching | make-before-break at the EL/CAL swap | 1.48 ns | at least 0 | met |
| switching | lshift OUT with VDDL absent, highest | 0.0216 V | none | printed |
| switching | electrode switch drop at 186 uA | 23.5 mV | at most 50 | met |
| switching | reset switch on-resistance | 350 Ohm | at most 1000 | met |
| switching | shorting switch on-resistance | 1304 Ohm | none | printed |
| unit | sink finger gm/Id | 8.33 1/V | none | printed |
| unit | source finger gm/Id | 7.94 1/V | none | printed |
| unit | sink finger VDSsat | 0.206 V | none | printed |
| unit | source finger VDSsat | 0.187 V | none | printed |

### slow_nmos_cold_high

| bench | figure | value | limit | status |
|---|---|---|---|---|
| bias | sink mirror floor / VDSsat | 1.29 x | 1.2 to 1.5 | met |
| bias | source mirror floor / VDSsat | 1.38 x | 1.2 to 1.5 | met |
| startup | rails settled after VDD 90%, 1 us ramp | 6.51 us | at most 10 | met |
| startup | rails settled after VDD 90%, 100 us ramp | 9.29 us | at most 10 | met |
| startup | electrode current, VDDL absent | 5.9e-05 nA | at most 25 | met |
| trim | full-scale sink current | 187.0 uA | 167.4 to 204.6 | met |
| trim | pre-trim imbalance | 0.264 % | none | printed |
| trim | code the search keeps | 15 | none | printed |
| trim | smallest trim step, nominal | 0.796 % | (0.4 over 20 seeds) | printed |
| trim | largest trim step, nominal | 0.820 % | (1.2 over 20 seeds) | printed |
| trim | anodic against cathodic at codes 1, 2, 4 | 0.0319 uA | at most 1.5 | met |
| compliance | sink deviation, 0.6 V to VDD - 0.6 V | 0.438 % | at most 2 | met |
| compliance | source deviation, 0.6 V to VDD - 0.6 V | 0.0715 % | at most 2 | met |
| compliance | sink deviation from 0.45 V (stretch) | 0.663 % | at most 2 | met (stretch) |
| compliance | source deviation from 0.45 V (stretch) | 0.106 % | at most 2 | met (stretch) |
| comparator | wrong decisions, inputs at the rails | 0 | at most 0 | met |
| comparator | threshold against REFN | -0.146 mV | -20 to 20 | met |
| comparator | output high while disabled | 0 | none | printed |
| comparator | clock to CMPO, worst test | 1.28 ns | none | printed |
| comparator | lshift_dn delay | 0.747 ns | none | printed |
| switching | lshift delay, IN rising | 2.46 ns | at most 20 | met |
| switching | lshift delay, IN falling | 2.80 ns | at most 20 | met |
| switching | make-before-break at the EL/CAL swap | 0.882 ns | at least 0 | met |
| switching | lshift OUT with VDDL absent, highest | 0.0268 V | none | printed |
| switching | electrode switch drop at 186 uA | 18.7 mV | at most 50 | met |
| switching | reset switch on-resistance | 278 Ohm | at most 1000 | met |
| switching | shorting switch on-resistance | 1031 Ohm | none | printed |
| unit | sink finger gm/Id | 8.62 1/V | none | printed |
| unit | source finger gm/Id | 8.52 1/V | none | printed |
| unit | sink finger VDSsat | 0.198 V | none | printed |
| unit | source finger VDSsat | 0.174 V | none | printed |
| system | charge error of the first pulse (row main) | 0.506 % | at most 1.5 | met |
| system | search cycles | 97 | at most 120 | met |
| system | first decision after VDD 90% | 69.5 us | at least 10 | met |
| system | trim code; settled imbalance | 15; -0.511 % | none | printed |

### slow_pmos_cold_low

| bench | figure | value | limit | status |
|---|---|---|---|---|
| bias | sink mirror floor / VDSsat | 1.27 x | 1.2 to 1.5 | met |
| bias | source mirror floor / VDSsat | 1.38 x | 1.2 to 1.5 | met |
| startup | rails settled after VDD 90%, 1 us ramp | 6.46 us | at most 10 | met |
| startup | rails settled after VDD 90%, 100 us ramp | 9.37 us | at most 10 | met |
| startup | electrode current, VDDL absent | 4.3e-06 nA | at most 25 | met |
| trim | full-scale sink current | 186.8 uA | 167.4 to 204.6 | met |
| trim | pre-trim imbalance | 0.0834 % | none | printed |
| trim | code the search keeps | 15 | none | printed |
| trim | smallest trim step, nominal | 0.799 % | (0.4 over 20 seeds) | printed |
| trim | largest trim step, nominal | 0.815 % | (1.2 over 20 seeds) | printed |
| trim | anodic against cathodic at codes 1, 2, 4 | 0.0395 uA | at most 1.5 | met |
| compliance | sink deviation, 0.6 V to VDD - 0.6 V | 0.116 % | at most 2 | met |
| compliance | source deviation, 0.6 V to VDD - 0.6 V | 0.0239 % | at most 2 | met |
| compliance | sink deviation from 0.45 V (stretch) | 0.154 % | at most 2 | met (stretch) |
| compliance | source deviation from 0.45 V (stretch) | 0.0343 % | at most 2 | met (stretch) |
| comparator | wrong decisions, inputs at the rails | 0 | at most 0 | met |
| comparator | threshold against REFN | -0.146 mV | -20 to 20 | met |
| comparator | output high while disabled | 0 | none | printed |
| comparator | clock to CMPO, worst test | 1.42 ns | none | printed |
| comparator | lshift_dn delay | 0.789 ns | none | printed |
| switching | lshift delay, IN rising | 1.66 ns | at most 20 | met |
| switching | lshift delay, IN falling | 2.60 ns | at most 20 | met |
| switching | make-before-break at the EL/CAL swap | 1.65 ns | at least 0 | met |
| switching | lshift OUT with VDDL absent, highest | 0.0195 V | none | printed |
| switching | electrode switch drop at 186 uA | 27.9 mV | at most 50 | met |
| switching | reset switch on-resistance | 390 Ohm | at most 1000 | met |
| switching | shorting switch on-resistance | 1379 Ohm | none | printed |
| unit | sink finger gm/Id | 8.84 1/V | none | printed |
| unit | source finger gm/Id | 8.34 1/V | none | printed |
| unit | sink finger VDSsat | 0.195 V | none | printed |
| unit | source finger VDSsat | 0.176 V | none | printed |
