# The real-number model under mismatch

For each of signoff's 20 fixed mismatch seeds at each of the three corners,
the model bench's block runs (each sink and source group's current, each
side's current across the electrode voltage, the shorting switch, the
calibration node's capacitance and the comparator's threshold, all on the
transistors with the source array as extracted), then the logic's search
against the model with those parameters, and two full-scale pulses at VMID:
one with fine clear (the model's post-calibration imbalance at its rounded
code) and one with fine set (its phase-average imbalance, the fraction
carried in time). The transistors' own calibration under the same seeds at
tt is the table of `make mc-balance` (doc/mismatch.md, at the same commit);
each seed at tt is set beside it.

## Run

    make model-mc

alone on the 8-core machine at commit b7b02e5 (the working tree differed
from it only in documents and the trim bench, which this record does not
run): `signoff sim benches/model_mc.toml model_alone --corner
tt,ss_cold,ff_hot -j 8 --out build/model-mc` (the bench model_alone of
signoff/benstim.toml, that is `python3 benches/model.py --blocks-only`, 20
samples a corner and the three nominal runs), then
`tools/model_mc_table.py build/model-mc/spec/values.csv doc/mismatch.md
b7b02e5`, which printed the tables below. The 63 runs took 113 CPU minutes,
1.5 to 2.1 CPU minutes a run (the bench's cpu_s), in 14 min 48 s of wall
time. doc/model_mc.png is drawn from the same values.csv by `python3
tools/plot_model_mc.py build/model-mc/spec/values.csv doc/model_mc.png`.

The record before the sub-step trim (commits 8377cda and 74d65f6, the
truncating search) read every seed within -0.78% to -0.01% with no miss.

## Results

Every seed at every corner meets the model's own rows: the post-calibration
imbalance at the rounded code lies within -0.40% to +0.40% (worst +0.399%,
ff_hot, sample 18; row 1.5%), and the phase-average imbalance with fine set
within -0.085% to +0.029% (worst -0.085%, ff_hot, sample 17; row 0.2%).

Against the transistors at tt, 19 of 20 seeds lie within 0.002 pp of their
static imbalance; 13 keep the transistors' code and fraction, 19 their
code. One seed misses the 0.5 pp that the agreement row (model_agree)
allows: sample 4, whose balance lies near 13.5, where the model's fraction
reads 3/8 and the transistors' 4/8, so the model rounds down to 13
(-0.386%) and the transistors up to 14 (+0.444%), 0.830 pp apart. The same
sample's charge figures with fine set lie 0.086 pp apart. The miss stands
in signoff/pending.

From build/model-mc/spec/values.csv, commit b7b02e5; transistors at tt from the seed table of doc/mismatch.md.

### tt

| sample | model code | model fraction (1/8) | model post (%) | model charge (%) | model pre-trim (%) | transistors' code | transistors' fraction (1/8) | transistors' post (%) | transistors' charge (%) | transistors' pre-trim (%) | distance (pp) | charge distance (pp) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 14 | 2 | -0.238 | +0.000 | +1.499 | 14 | 1 | -0.238 | -0.089 | +1.499 | 0.000 | 0.089 |
| 2 | 18 | 4 | +0.359 | -0.000 | -1.238 | 18 | 4 | +0.361 | -0.003 | -1.237 | 0.002 | 0.003 |
| 3 | 14 | 4 | +0.334 | -0.031 | +2.019 | 14 | 4 | +0.335 | -0.030 | +2.019 | 0.001 | 0.001 |
| 4 | 13 | 3 | -0.386 | -0.013 | +2.104 | 14 | 4 | +0.444 | +0.073 | +2.105 | 0.830 | 0.086 |
| 5 | 16 | 4 | +0.346 | -0.002 | +0.346 | 16 | 4 | +0.346 | -0.002 | +0.346 | 0.000 | 0.000 |
| 6 | 16 | 2 | -0.228 | +0.016 | -0.228 | 16 | 1 | -0.227 | -0.077 | -0.227 | 0.001 | 0.093 |
| 7 | 14 | 0 | -0.037 | +0.004 | +1.618 | 14 | 0 | -0.036 | -0.009 | +1.619 | 0.001 | 0.013 |
| 8 | 17 | 1 | -0.200 | -0.037 | -0.982 | 17 | 1 | -0.199 | -0.036 | -0.981 | 0.001 | 0.001 |
| 9 | 15 | 1 | -0.121 | +0.029 | +0.633 | 15 | 1 | -0.121 | +0.027 | +0.634 | 0.000 | 0.002 |
| 10 | 15 | 2 | -0.288 | -0.056 | +0.486 | 15 | 3 | -0.287 | +0.059 | +0.487 | 0.001 | 0.115 |
| 11 | 14 | 1 | -0.171 | -0.008 | +1.420 | 14 | 1 | -0.170 | -0.022 | +1.421 | 0.001 | 0.014 |
| 12 | 17 | 0 | -0.119 | -0.079 | -0.938 | 17 | 1 | -0.118 | +0.037 | -0.937 | 0.001 | 0.116 |
| 13 | 18 | 0 | -0.087 | -0.047 | -1.671 | 18 | 0 | -0.086 | -0.061 | -1.670 | 0.001 | 0.014 |
| 14 | 13 | 0 | -0.088 | -0.048 | +2.289 | 13 | 0 | -0.087 | -0.046 | +2.290 | 0.001 | 0.002 |
| 15 | 18 | 4 | +0.273 | -0.084 | -1.327 | 18 | 5 | +0.273 | +0.029 | -1.327 | 0.000 | 0.113 |
| 16 | 15 | 1 | -0.153 | -0.003 | +0.594 | 15 | 1 | -0.152 | -0.007 | +0.595 | 0.001 | 0.004 |
| 17 | 13 | 0 | -0.062 | -0.019 | +2.465 | 13 | 0 | -0.061 | -0.020 | +2.466 | 0.001 | 0.001 |
| 18 | 16 | 5 | +0.226 | -0.056 | +0.226 | 16 | 6 | +0.227 | +0.039 | +0.227 | 0.001 | 0.095 |
| 19 | 16 | 1 | -0.208 | -0.046 | -0.208 | 16 | 1 | -0.207 | -0.058 | -0.207 | 0.001 | 0.012 |
| 20 | 17 | 4 | +0.289 | -0.069 | -0.507 | 17 | 4 | +0.290 | -0.083 | -0.506 | 0.001 | 0.014 |

worst model post-calibration imbalance at tt: -0.386 % (sample 4)
worst model phase-average imbalance at tt: -0.084 % (sample 15)

### ss_cold

| sample | model code | model fraction (1/8) | model post (%) | model charge (%) | model pre-trim (%) |
|---|---|---|---|---|---|
| 1 | 14 | 2 | -0.259 | -0.020 | +1.482 |
| 2 | 18 | 4 | +0.287 | -0.072 | -1.310 |
| 3 | 14 | 4 | +0.346 | -0.019 | +2.032 |
| 4 | 13 | 3 | -0.379 | -0.006 | +2.112 |
| 5 | 16 | 4 | +0.331 | -0.016 | +0.331 |
| 6 | 16 | 2 | -0.285 | -0.040 | -0.285 |
| 7 | 14 | 0 | -0.044 | -0.003 | +1.612 |
| 8 | 17 | 2 | -0.266 | -0.022 | -1.047 |
| 9 | 15 | 1 | -0.144 | +0.006 | +0.608 |
| 10 | 15 | 2 | -0.301 | -0.069 | +0.472 |
| 11 | 14 | 1 | -0.157 | +0.006 | +1.432 |
| 12 | 17 | 1 | -0.187 | -0.029 | -1.006 |
| 13 | 18 | 1 | -0.151 | +0.009 | -1.734 |
| 14 | 13 | 0 | -0.048 | -0.008 | +2.326 |
| 15 | 18 | 5 | +0.195 | -0.043 | -1.404 |
| 16 | 15 | 1 | -0.172 | -0.023 | +0.572 |
| 17 | 13 | 0 | -0.043 | -0.001 | +2.486 |
| 18 | 16 | 6 | +0.164 | -0.025 | +0.164 |
| 19 | 16 | 2 | -0.250 | -0.006 | -0.250 |
| 20 | 17 | 5 | +0.243 | +0.005 | -0.553 |

worst model post-calibration imbalance at ss_cold: -0.379 % (sample 4)
worst model phase-average imbalance at ss_cold: -0.072 % (sample 2)

### ff_hot

| sample | model code | model fraction (1/8) | model post (%) | model charge (%) | model pre-trim (%) |
|---|---|---|---|---|---|
| 1 | 14 | 1 | -0.190 | -0.031 | +1.537 |
| 2 | 17 | 1 | -0.185 | -0.025 | -0.987 |
| 3 | 14 | 4 | +0.319 | -0.046 | +1.996 |
| 4 | 13 | 3 | -0.395 | -0.022 | +2.090 |
| 5 | 15 | 3 | -0.349 | -0.001 | +0.425 |
| 6 | 16 | 0 | -0.047 | -0.006 | -0.047 |
| 7 | 14 | 0 | -0.017 | +0.024 | +1.634 |
| 8 | 17 | 7 | +0.042 | +0.002 | -0.744 |
| 9 | 15 | 0 | -0.013 | +0.025 | +0.745 |
| 10 | 15 | 1 | -0.208 | -0.053 | +0.568 |
| 11 | 14 | 1 | -0.178 | -0.015 | +1.416 |
| 12 | 17 | 6 | +0.105 | -0.059 | -0.715 |
| 13 | 18 | 6 | +0.151 | -0.006 | -1.438 |
| 14 | 13 | 1 | -0.160 | -0.002 | +2.223 |
| 15 | 17 | 2 | -0.264 | -0.026 | -1.073 |
| 16 | 15 | 0 | -0.072 | -0.035 | +0.678 |
| 17 | 13 | 0 | -0.127 | -0.085 | +2.391 |
| 18 | 16 | 4 | +0.399 | -0.017 | +0.399 |
| 19 | 16 | 0 | -0.042 | -0.002 | -0.042 |
| 20 | 16 | 2 | -0.323 | -0.083 | -0.323 |

worst model post-calibration imbalance at ff_hot: +0.399 % (sample 18)
worst model phase-average imbalance at ff_hot: -0.085 % (sample 17)

misses: 1
- tt sample 4: model -0.386% against the transistors' +0.444%, 0.830 pp apart (at most 0.5)

## Reading

- The model's fraction differs from the transistors' by one eighth in seven
  seeds at tt (1, 4, 6, 10, 12, 15 and 18), higher in 1 and 6 and lower in
  the others. Its static figure at a given
  code agrees with the transistors' to 0.002 pp, so the difference lies in
  the fraction windows. There the transistors switch the trim between k and
  k + 1 every cycle or two. A likely cause, not measured in these runs, is
  the charge that each trim finger turning on passes from its mid node to
  OUT, which the model does not have; where the balance lies within a few
  hundredths of a step of a fraction threshold, such a charge is enough to
  move a decision.
- A fraction that differs by one eighth moves the charge with fine set by
  up to 0.12 pp (charge distance column), well inside the 0.2% of the
  rows, but at the rounding threshold (a fraction of 3/8 against 4/8) it
  moves the rounded code by one step and the static figure by a step, as
  in sample 4.
- At ss_cold and ff_hot the model's figures stand alone: the transistors'
  calibration under mismatch was recorded at tt only (doc/mismatch.md).
