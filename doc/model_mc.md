# The real-number model under mismatch

For each of signoff's 20 fixed mismatch seeds at each of the three corners,
the model bench's block runs (each sink and source group's current, each
side's current across the electrode voltage, the shorting switch, the
calibration node's capacitance and the comparator's threshold, all on the
transistors with both DAC arrays as extracted), then the logic's search
against the model with those parameters, and two full-scale pulses at VMID:
one with fine clear (the model's post-calibration imbalance at its rounded
code) and one with fine set (its phase-average imbalance, the fraction
carried in time). The transistors' own calibration under the same seeds at
tt is the table of `make mc-balance` (doc/mismatch.md, at the same commit);
each seed at tt is set beside it.

## Run

    signoff sim benches/model_mc.toml model_alone --corner tt,ss_cold,ff_hot -j 4 --out build/model-mc
    python3 tools/model_mc_table.py build/model-mc/spec/values.csv doc/mismatch.md c1b9b5f

on a clean clone at commit c1b9b5f, the commands of `make model-mc` with
four runs at a time instead of eight, because other runs shared the 8-core
machine (the bench model_alone of signoff/benstim.toml, that is `python3
benches/model.py --blocks-only`, 20 samples a corner and the three nominal
runs). The transistors' table beside it is the one of doc/mismatch.md, made
at commit 7324f89, whose circuit and benches are those of c1b9b5f. The 63
runs took 149 CPU minutes, 2.1 to 2.8 CPU minutes a run (the bench's
cpu_s; 1.5 to 2.1 at commit b7b02e5, with only the source array drawn), in
38 min of wall time. doc/model_mc.png is drawn from the same values.csv by
`python3 tools/plot_model_mc.py build/model-mc/spec/values.csv
doc/model_mc.png`.

The record before the sub-step trim (commits 8377cda and 74d65f6, the
truncating search) read every seed within -0.78% to -0.01% with no miss.
The record at b7b02e5, with the sink array still a schematic of
four-finger devices, had one miss, sample 4, 0.830 pp apart; the sink's
mismatch draws are now one a finger, so the seeds' figures are new draws.

## Results

Every seed at every corner meets the model's own rows: the post-calibration
imbalance at the rounded code lies within -0.41% to +0.37% (worst -0.410%,
tt, sample 13; row 1.5%), and the phase-average imbalance with fine set
within -0.083% to +0.040% (worst -0.083%, tt, sample 19; row 0.2%).

Against the transistors at tt, 19 of 20 seeds lie within 0.002 pp of their
static imbalance; 15 keep the transistors' code and fraction, 19 their
code. One seed misses the 0.5 pp that the agreement row (model_agree)
allows: sample 1, whose balance lies near 14.5, where the model's fraction
reads 4/8 and the transistors' 3/8, so the model rounds up to 15
(+0.361%) and the transistors keep 14 (-0.460%), 0.821 pp apart, with the
same pre-trim imbalance (+1.201% and +1.202%). The same sample's charge
figures with fine set lie 0.104 pp apart. The miss stands in
signoff/pending.

From build/model-mc/spec/values.csv, commit c1b9b5f; transistors at tt from the seed table of doc/mismatch.md.

### tt

| sample | model code | model fraction (1/8) | model post (%) | model charge (%) | model pre-trim (%) | transistors' code | transistors' fraction (1/8) | transistors' post (%) | transistors' charge (%) | transistors' pre-trim (%) | distance (pp) | charge distance (pp) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 15 | 4 | +0.361 | -0.009 | +1.201 | 14 | 3 | -0.460 | -0.113 | +1.202 | 0.821 | 0.104 |
| 2 | 18 | 1 | -0.221 | -0.059 | -1.807 | 18 | 1 | -0.220 | -0.079 | -1.806 | 0.001 | 0.020 |
| 3 | 14 | 0 | -0.045 | -0.004 | +1.582 | 14 | 0 | -0.044 | -0.025 | +1.583 | 0.001 | 0.021 |
| 4 | 14 | 0 | -0.117 | -0.075 | +1.626 | 14 | 0 | -0.116 | -0.096 | +1.627 | 0.001 | 0.021 |
| 5 | 15 | 3 | -0.360 | +0.023 | +0.491 | 15 | 3 | -0.359 | +0.015 | +0.492 | 0.001 | 0.008 |
| 6 | 16 | 6 | +0.084 | -0.068 | +0.084 | 16 | 7 | +0.085 | +0.035 | +0.085 | 0.001 | 0.103 |
| 7 | 14 | 6 | +0.171 | +0.010 | +1.831 | 14 | 6 | +0.173 | -0.005 | +1.832 | 0.002 | 0.015 |
| 8 | 17 | 0 | -0.097 | -0.057 | -0.909 | 17 | 0 | -0.096 | -0.068 | -0.908 | 0.001 | 0.011 |
| 9 | 15 | 1 | -0.196 | -0.031 | +0.628 | 15 | 2 | -0.195 | +0.036 | +0.629 | 0.001 | 0.067 |
| 10 | 16 | 5 | +0.196 | -0.010 | +0.196 | 16 | 5 | +0.197 | -0.025 | +0.197 | 0.001 | 0.015 |
| 11 | 14 | 2 | -0.254 | -0.010 | +1.407 | 14 | 2 | -0.252 | -0.033 | +1.408 | 0.002 | 0.023 |
| 12 | 17 | 7 | +0.052 | +0.012 | -0.740 | 17 | 7 | +0.053 | -0.012 | -0.738 | 0.001 | 0.024 |
| 13 | 18 | 3 | -0.410 | -0.050 | -1.987 | 18 | 3 | -0.408 | -0.071 | -1.986 | 0.002 | 0.021 |
| 14 | 13 | 0 | -0.039 | +0.002 | +2.483 | 13 | 0 | -0.038 | -0.009 | +2.484 | 0.001 | 0.011 |
| 15 | 18 | 6 | +0.089 | -0.066 | -1.508 | 18 | 6 | +0.090 | -0.082 | -1.507 | 0.001 | 0.016 |
| 16 | 15 | 1 | -0.202 | -0.028 | +0.670 | 15 | 2 | -0.201 | +0.048 | +0.671 | 0.001 | 0.076 |
| 17 | 13 | 7 | +0.040 | -0.001 | +2.519 | 13 | 7 | +0.041 | -0.025 | +2.520 | 0.001 | 0.024 |
| 18 | 16 | 0 | -0.006 | +0.034 | -0.006 | 16 | 7 | -0.005 | -0.061 | -0.005 | 0.001 | 0.095 |
| 19 | 16 | 0 | -0.124 | -0.083 | -0.124 | 16 | 0 | -0.123 | -0.108 | -0.123 | 0.001 | 0.025 |
| 20 | 16 | 7 | +0.012 | -0.028 | +0.012 | 16 | 7 | +0.013 | -0.041 | +0.013 | 0.001 | 0.013 |

worst model post-calibration imbalance at tt: -0.410 % (sample 13)
worst model phase-average imbalance at tt: -0.083 % (sample 19)

### ss_cold

| sample | model code | model fraction (1/8) | model post (%) | model charge (%) | model pre-trim (%) |
|---|---|---|---|---|---|
| 1 | 15 | 4 | +0.336 | -0.034 | +1.177 |
| 2 | 18 | 2 | -0.311 | -0.067 | -1.895 |
| 3 | 14 | 0 | -0.046 | -0.004 | +1.580 |
| 4 | 14 | 1 | -0.128 | +0.040 | +1.619 |
| 5 | 15 | 3 | -0.366 | +0.017 | +0.486 |
| 6 | 16 | 7 | +0.038 | +0.000 | +0.038 |
| 7 | 14 | 6 | +0.172 | +0.010 | +1.833 |
| 8 | 17 | 1 | -0.165 | -0.007 | -0.977 |
| 9 | 15 | 2 | -0.224 | +0.023 | +0.600 |
| 10 | 16 | 5 | +0.174 | -0.030 | +0.174 |
| 11 | 14 | 2 | -0.246 | -0.002 | +1.416 |
| 12 | 17 | 0 | -0.010 | +0.031 | -0.800 |
| 13 | 19 | 4 | +0.315 | -0.045 | -2.061 |
| 14 | 13 | 7 | +0.002 | -0.040 | +2.526 |
| 15 | 18 | 7 | +0.004 | -0.035 | -1.591 |
| 16 | 15 | 1 | -0.224 | -0.049 | +0.651 |
| 17 | 13 | 7 | +0.061 | +0.020 | +2.542 |
| 18 | 16 | 0 | -0.070 | -0.030 | -0.070 |
| 19 | 16 | 1 | -0.165 | -0.001 | -0.165 |
| 20 | 16 | 0 | -0.021 | +0.019 | -0.021 |

worst model post-calibration imbalance at ss_cold: -0.366 % (sample 5)
worst model phase-average imbalance at ss_cold: -0.067 % (sample 2)

### ff_hot

| sample | model code | model fraction (1/8) | model post (%) | model charge (%) | model pre-trim (%) |
|---|---|---|---|---|---|
| 1 | 14 | 3 | -0.394 | -0.024 | +1.262 |
| 2 | 18 | 6 | +0.087 | -0.069 | -1.503 |
| 3 | 14 | 0 | -0.027 | +0.014 | +1.600 |
| 4 | 14 | 0 | -0.073 | -0.032 | +1.657 |
| 5 | 15 | 2 | -0.294 | -0.040 | +0.551 |
| 6 | 16 | 5 | +0.237 | +0.009 | +0.237 |
| 7 | 14 | 6 | +0.171 | +0.009 | +1.824 |
| 8 | 17 | 6 | +0.143 | -0.019 | -0.670 |
| 9 | 15 | 0 | -0.077 | -0.036 | +0.744 |
| 10 | 16 | 4 | +0.301 | -0.013 | +0.301 |
| 11 | 14 | 2 | -0.250 | -0.006 | +1.405 |
| 12 | 17 | 5 | +0.259 | +0.020 | -0.536 |
| 13 | 18 | 1 | -0.141 | +0.020 | -1.723 |
| 14 | 13 | 0 | -0.116 | -0.076 | +2.396 |
| 15 | 18 | 4 | +0.367 | +0.017 | -1.234 |
| 16 | 15 | 0 | -0.117 | -0.074 | +0.746 |
| 17 | 13 | 0 | -0.034 | +0.007 | +2.441 |
| 18 | 16 | 6 | +0.179 | +0.014 | +0.179 |
| 19 | 16 | 7 | +0.037 | -0.002 | +0.037 |
| 20 | 16 | 6 | +0.155 | -0.003 | +0.155 |

worst model post-calibration imbalance at ff_hot: -0.394 % (sample 1)
worst model phase-average imbalance at ff_hot: -0.076 % (sample 14)

misses: 1
- tt sample 1: model +0.361% against the transistors' -0.460%, 0.821 pp apart (at most 0.5)
