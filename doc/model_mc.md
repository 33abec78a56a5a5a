# The real-number model under mismatch

For each of signoff's 20 fixed mismatch seeds at each of the three corners,
the model bench's block runs (each sink and source group's current, each
side's current across the electrode voltage, the shorting switch, the
calibration node's capacitance and the comparator's threshold, all on the
transistors with the source array as extracted) and then the logic's search
against the model with those parameters, and one full-scale pulse. The
transistors' own calibration under the same seeds at tt is the table of
`make mc-balance` (doc/mismatch.md, commit e656351, whose circuit and logic
are those of this run); each seed at tt is set beside it.

## Run

    make model-mc

alone on the 8-core machine at commit 8377cda (the working tree differed
from it only in the whole-circuit harness and the transistors' calibration
deck, which this record does not run, and in documents): `signoff sim
benches/model_mc.toml model_alone --corner tt,ss_cold,ff_hot -j 8 --out
build/model-mc` (the bench model_alone of signoff/benstim.toml, that is
`python3 benches/model.py --blocks-only`, 20 samples a corner and the three
nominal runs), then `tools/model_mc_table.py build/model-mc/spec/values.csv
doc/mismatch.md 8377cda`, which printed the tables below. The 63 runs took
127 CPU minutes, 1.7 to 2.3 CPU minutes a run (the bench's cpu_s), in
18 minutes of wall time, three other simulations sharing the machine for
five of them. doc/model_mc.png is drawn from the same
values.csv by `python3 tools/plot_model_mc.py build/model-mc/spec/values.csv
doc/model_mc.png`.

Run again on a clean clone at commit 74d65f6, after the block deck took
ngspice's KLU solver (doc/failures.md), `make model-mc` printed the same
tables to every digit shown below, with no miss, in 12 min 38 s of wall
time and 98 CPU minutes, alone on the machine.

The first `make model-mc`, at commit 3004c3c, lost 23 of its 60 runs to a
time step too small at the block deck's control edges (doc/failures.md);
its 37 other runs are not recorded here.

## Results

Every seed at every corner meets the post-calibration row: the worst is
-0.779% (ss_cold, sample 18), against 1.5%. At tt every seed keeps the same
trim code as the transistors did and lies within 0.002 percentage points of
their post-calibration imbalance (the row model_agree allows 0.5): no miss.
The model's pre-trim imbalance matches the transistors' within 0.001 pp,
so the block runs and the whole-circuit calibration see the same mismatch
draw. Compared at tt only: the transistors' calibration under mismatch was
recorded at tt alone (doc/mismatch.md), so at ss_cold and ff_hot the model's
figures stand alone.

From build/model-mc/spec/values.csv, commit 8377cda; transistors at tt from the seed table of doc/mismatch.md.

### tt

| sample | model code | model post (%) | model pre-trim (%) | transistors' code | transistors' post (%) | transistors' pre-trim (%) | distance (pp) |
|---|---|---|---|---|---|---|---|
| 1 | 14 | -0.238 | +1.499 | 14 | -0.238 | +1.499 | 0.000 |
| 2 | 17 | -0.440 | -1.238 | 17 | -0.438 | -1.237 | 0.002 |
| 3 | 13 | -0.477 | +2.019 | 13 | -0.476 | +2.019 | 0.001 |
| 4 | 13 | -0.386 | +2.104 | 13 | -0.386 | +2.105 | 0.000 |
| 5 | 15 | -0.428 | +0.346 | 15 | -0.427 | +0.346 | 0.001 |
| 6 | 16 | -0.228 | -0.228 | 16 | -0.227 | -0.227 | 0.001 |
| 7 | 14 | -0.037 | +1.618 | 14 | -0.036 | +1.619 | 0.001 |
| 8 | 17 | -0.200 | -0.982 | 17 | -0.199 | -0.981 | 0.001 |
| 9 | 15 | -0.121 | +0.633 | 15 | -0.121 | +0.634 | 0.000 |
| 10 | 15 | -0.288 | +0.486 | 15 | -0.287 | +0.487 | 0.001 |
| 11 | 14 | -0.171 | +1.420 | 14 | -0.170 | +1.421 | 0.001 |
| 12 | 17 | -0.119 | -0.938 | 17 | -0.118 | -0.937 | 0.001 |
| 13 | 18 | -0.087 | -1.671 | 18 | -0.086 | -1.670 | 0.001 |
| 14 | 13 | -0.088 | +2.289 | 13 | -0.087 | +2.290 | 0.001 |
| 15 | 17 | -0.521 | -1.327 | 17 | -0.520 | -1.327 | 0.001 |
| 16 | 15 | -0.153 | +0.594 | 15 | -0.152 | +0.595 | 0.001 |
| 17 | 13 | -0.062 | +2.465 | 13 | -0.061 | +2.466 | 0.001 |
| 18 | 15 | -0.714 | +0.226 | 15 | -0.713 | +0.227 | 0.001 |
| 19 | 16 | -0.208 | -0.208 | 16 | -0.207 | -0.207 | 0.001 |
| 20 | 16 | -0.507 | -0.507 | 16 | -0.506 | -0.506 | 0.001 |

worst model post-calibration imbalance at tt: -0.714 % (sample 18)

### ss_cold

| sample | model code | model post (%) | model pre-trim (%) |
|---|---|---|---|
| 1 | 14 | -0.259 | +1.482 |
| 2 | 17 | -0.512 | -1.310 |
| 3 | 13 | -0.465 | +2.032 |
| 4 | 13 | -0.379 | +2.112 |
| 5 | 15 | -0.440 | +0.331 |
| 6 | 16 | -0.285 | -0.285 |
| 7 | 14 | -0.044 | +1.612 |
| 8 | 17 | -0.266 | -1.047 |
| 9 | 15 | -0.144 | +0.608 |
| 10 | 15 | -0.301 | +0.472 |
| 11 | 14 | -0.157 | +1.432 |
| 12 | 17 | -0.187 | -1.006 |
| 13 | 18 | -0.151 | -1.734 |
| 14 | 13 | -0.048 | +2.326 |
| 15 | 17 | -0.598 | -1.404 |
| 16 | 15 | -0.172 | +0.572 |
| 17 | 13 | -0.043 | +2.486 |
| 18 | 15 | -0.779 | +0.164 |
| 19 | 16 | -0.250 | -0.250 |
| 20 | 16 | -0.553 | -0.553 |

worst model post-calibration imbalance at ss_cold: -0.779 % (sample 18)

### ff_hot

| sample | model code | model post (%) | model pre-trim (%) |
|---|---|---|---|
| 1 | 14 | -0.190 | +1.537 |
| 2 | 17 | -0.185 | -0.987 |
| 3 | 13 | -0.493 | +1.996 |
| 4 | 13 | -0.395 | +2.090 |
| 5 | 15 | -0.349 | +0.425 |
| 6 | 16 | -0.047 | -0.047 |
| 7 | 14 | -0.017 | +1.634 |
| 8 | 16 | -0.744 | -0.744 |
| 9 | 15 | -0.013 | +0.745 |
| 10 | 15 | -0.208 | +0.568 |
| 11 | 14 | -0.178 | +1.416 |
| 12 | 16 | -0.715 | -0.715 |
| 13 | 17 | -0.634 | -1.438 |
| 14 | 13 | -0.160 | +2.223 |
| 15 | 17 | -0.264 | -1.073 |
| 16 | 15 | -0.072 | +0.678 |
| 17 | 13 | -0.127 | +2.391 |
| 18 | 15 | -0.527 | +0.399 |
| 19 | 16 | -0.042 | -0.042 |
| 20 | 16 | -0.323 | -0.323 |

worst model post-calibration imbalance at ff_hot: -0.744 % (sample 8)

misses: 0
