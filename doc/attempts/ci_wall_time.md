# CI wall time: the plan's 25 minutes on 8 cores

The plan budgets the whole CI run at 25 minutes on the 8-core machine and
a whole-circuit run at 6 CPU minutes a corner (DR9); the specification
aims at 30 minutes. With only the source array drawn the CI run took
24 min 39 s (commit b7b02e5) and 27 min 26 s (2b1dbe4). Drawing the sink
array puts its extraction (384 transistors, 104 of them dummies, and
1,814 fF of wiring in 1,426 capacitors) into every whole-circuit run. Each attempt below is timed by
`bash .ci/run` on a clean clone under /usr/bin/time with HOME unset, or by
`signoff sim` of the changed bench at the three corners; each kept the
figures it was checked against (doc/failures.md).

## Attempt 1: the ripple deck (commit afa53fc)

Cause found: the ripple bench's square broke the time step every 50 ns
through the whole 130 us run, with a 5 ns step limit and SPARSE 1.3; with
both arrays a run took 19 to 38 CPU minutes, over its 20-minute time-out.
Change: a pulse count a ripple window, a 20 ns step limit, KLU with rshunt.
Result: 5.8 to 7.4 CPU minutes a run alone, 6.4 to 8.1 in CI. The CI run
at afa53fc passed in 31 min 50 s and 204 CPU minutes: missed by 6.8 min.

## Attempt 2: the trim and model decks (commit 861760a)

The 23 trim runs took 46 CPU minutes in that run, and the model bench
(whose transistor calibration is a whole-circuit run) about 9.5 a run,
starting after most other benches. Change: a 100 ns step limit in
benches/trim.sp, benches/model_cal.sp and benches/model_blocks.sp. Result:
trim 1.2 to 1.4 CPU minutes a run alone, the model bench 7.0.

## Attempt 3: the system and balance decks (commit 861760a)

Change: a 200 ns step limit in benches/system.sp and benches/balance.sp.
Result: 7.6 and 9.4 CPU minutes a run with six runs on the machine. The CI
run at 861760a, with attempts 2 and 3, passed in 27 min 39 s and 185 CPU
minutes: missed by 2 min 39 s, inside the specification's 30.

## Where it stands

Best figure: 27 min 39 s (861760a); the run at e3f0fd1, with only
documents, comments and a test case's name changed, took 28 min 8 s and
184 CPU minutes, and the run at 9745a3a (the layout scripts' OUT strap
drawn by one shared step, the GDS unchanged) 31 min 43 s and 213 CPU
minutes for the same work and the same table: the machine's own speed
moves the figure by about 3 minutes from run to run. In that run the benches took 179 CPU
minutes of the spec check's 22 min 23 s, so even with the 8 cores always
busy the check alone would take about 22 minutes, and the four planted
faults took 222 s after it. The whole-circuit runs
(system, balance, model, ripple) are 110 of the 179 CPU minutes; they hold
both drawn arrays, as every whole-circuit bench must, and their step
limits are as long as the figures allow (a 250 ns step in the trim deck
moved the pre-trim imbalance by 0.006 pp, past the 0.005 pp held to). What
is left: fewer devices in each whole-circuit run (the two arrays'
extractions hold 214 dummy transistors of 804), or the model
bench's transistor calibration shared with the balance bench, which runs
the same search. Neither is done; the miss stays in signoff/pending.

## The four-channel logic (commit 2a84ef3)

The four-channel engine put the engine bench and the reset test at four
channels into the logic bench, the four-channel logic into the flow bench
and three planted faults on the logic bench into CI. Measured in the CI
run at 2a84ef3 (`bash .ci/run` on a clean clone under /usr/bin/time, HOME
unset): 33 min 5 s of wall time and 211 CPU minutes, SIGNOFF PASS on all
three configurations; signoff's spec check 1478 s and its seven faults
390 s. From the run folders: the logic bench 1.5 minutes (run once), the
flow bench 4.8 to 4.9 minutes a run against 3.4 to 3.6 (run once a corner),
the logic faults about 2 minutes each, all seven faults started together,
and trim_lines_swapped's three model_alone runs ending last, 6.5 minutes
after the start. The whole-circuit benches took 8.5 to 11.3 minutes a run,
as before. The one change in this step that cut time is the shared anodic
trim unit: with the arithmetic in each channel's sequencer a flow run took
423 to 474 CPU seconds, with one unit 250 to 255 in the CI run at e01b673 (doc/failures.md). This run
misses the specification's aim of 30 minutes by 3 min 5 s. The CI run at
e01b673 (the logic benches' parameter files and the search's reference
shared between two benches, the same checks) gave the same table in
30 min 35 s and 194 CPU minutes, the spec check 1367 s and the faults
346 s: the machine's own spread is again about 3 minutes. No attempt at
this miss is recorded yet, and the row stays in signoff/pending.

## The four-channel top and the model's step charges (commit a7871ea)

The pair bench (bias_dist and two star-fed channels with the four-channel
logic in d_cosim, a ramp, the lockstep search and two pulses, 201 us) runs
at the three corners in CI, and the model's block runs now step the trim
through the level shifters. Measured in the CI run at a7871ea (`bash
.ci/run` on a clean clone under /usr/bin/time, HOME unset): 55 min 40 s of
wall time and 284 CPU minutes, SIGNOFF PASS on all three configurations;
signoff's spec check 2547 s and its seven faults 667 s. From the run
folders: a pair run 21 to 22 minutes (64 CPU minutes for the three), the
model bench 11 minutes a run against 8.2 to 8.7, and the fault
trim_lines_swapped, whose model_alone runs carry the step charges, 11.1
minutes from its first file to its last, the other six 1.1 to 3.1. signoff starts the runs in the
order in which the rows name their benches, the locked rows first, so the
pair runs started about 20 minutes into the spec check and ended it. The
miss against the specification's 30 minutes grows to 25 min 40 s. No
attempt at it is recorded for this step: the ways left are the ones above
(fewer devices in each whole-circuit run, the model bench's calibration
shared with the balance bench) and a pair bench of fewer devices or a
longer step limit, each checked against the figures it moves. The row
stays in signoff/pending.

## A document change (commit 3646ee6)

With documents alone changed since a7871ea, `bash .ci/run` on a clean
clone under `time` with HOME empty took 62 min 39 s of wall time and 306
CPU minutes, SIGNOFF PASS on all three configurations; signoff's spec check
2796 s (2547 at a7871ea) and its seven faults 844 s (667). With the same
benches, limits and faults as at a7871ea, the run took 7 minutes longer.
The clone lay outside the project's parent folder, so signoff
found no lock and reported its comparison as not applicable; the limits
file was compared with the lock's by `cmp` and is the same. The miss
against the specification's 30 minutes is 32 min 39 s; the row stays in
signoff/pending.
