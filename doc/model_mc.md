# The real-number model under mismatch

For each of signoff's 20 fixed mismatch seeds at each of the three corners,
the model bench's block runs (each sink and source group's current, each
side's current across the electrode voltage, the shorting switch, the
calibration node's capacitance, the comparator's threshold and the charge
of a trim step by one code across each carry, all on the transistors with
both DAC arrays as extracted), then the logic's search against the model
with those parameters, and two full-scale pulses at VMID: one with fine
clear (the model's post-calibration imbalance at its rounded code) and one
with fine set (its phase-average imbalance, the fraction carried in time).
The transistors' own calibration under the same seeds at tt is the table
of `make mc-balance` (doc/mismatch.md); each seed at tt is set beside it.

## Run

    signoff sim benches/model_mc.toml model_alone --corner tt,ss_cold,ff_hot -j 3 --out OUT
    python3 tools/model_mc_table.py build/model-mc/spec/values.csv doc/mismatch.md b124810

at commit b124810, the commands of `make model-mc` with
three runs at a time instead of eight, because other runs shared the 8-core
machine (the bench model_alone of signoff/benstim.toml, that is `python3
benches/model.py --blocks-only`, 20 samples a corner and the three nominal
runs). From its first minutes the tree also held the comment of
benches/model_blocks.sp committed as 706bb39, and no line that ngspice
reads changed. OUT was a folder outside the tree; its spec/values.csv was
copied to build/model-mc/spec/ for the table and the plot. The transistors' table
beside it is the one of doc/mismatch.md, made at commit 7324f89, where the
DACs turned on at the settle wait's cycle 20 (cycle 15 since). The 63 runs
took 245 CPU minutes, 3.0 to 4.8 CPU minutes a run (the bench's cpu_s;
2.1 to 2.8 at commit c1b9b5f, before the trim steps and the level
shifters of the block deck), in 84 min of wall time. doc/model_mc.png is
drawn from the same values.csv by `python3 tools/plot_model_mc.py
build/model-mc/spec/values.csv doc/model_mc.png`.

The record at commit c1b9b5f, before the model carried the trim steps'
charge, had one miss: sample 1 at tt, 0.821 pp from the transistors, where
the model's fraction read the static balance (4/8, code 15) and the
transistors' an eighth lower (3/8, code 14). Its attempts are in
doc/attempts/model_agreement_mc.md.

## Results

Every seed at every corner meets the model's own rows: the post-calibration
imbalance at the rounded code lies within -0.49% to +0.49% (worst -0.486%,
ss_cold, sample 1; row 1.5%), and the phase-average imbalance with fine set
within -0.123% to +0.106% (worst -0.123%, ss_cold, sample 1; row 0.2%).

Against the transistors at tt every seed keeps the transistors' code and
lies within 0.002 pp of their static imbalance; 18 of 20 keep their
fraction as well. Sample 1 keeps 14 with 3/8 at -0.461% against the
transistors' -0.460%. Sample 16 reads 1/8 where the transistors read 2/8,
and sample 18 reaches code 16 as 16 with 0/8 where the transistors reach it
as 15 with 7/8. With fine set the model's charge lies 0.012 to 0.020 pp
above the transistors' at the seeds whose fraction agrees (0.016 pp on
average), and 0.072 and 0.089 pp from it at samples 16 and 18. No seed
misses.

The transistors' figures beside the model were made at commit 7324f89.
At the present circuit the whole circuit's search for sample 1
(benches/model_cal.sp with signoff's header of tt sample 1, run by ngspice
at commit 0cd8996) keeps 14 with 3/8 as the table does, and for sample 5 (at commit
35a3f7d, whose circuit and model_cal deck are those of b124810) 15 with
3/8, also as the table does.
The balance bench of `make mc-balance` for samples 1 and 2 at commit
706bb39 (`signoff sim benches/mc_balance.toml balance --corner tt
--samples 2 -j 3`, with the nominal run; 16 min of wall time) gives the
same codes, fractions, static and pre-trim imbalances as the table to
0.001 pp, and charges with fine set of -0.110% and -0.080% (the table's
-0.113% and -0.079%): sample 1 keeps 14 with 3/8 at -0.460%, 0.001 pp from
the model, with the DACs turned on at cycle 15.

From build/model-mc/spec/values.csv, commit b124810; transistors at tt from the seed table of doc/mismatch.md.

### tt

| sample | model code | model fraction (1/8) | model post (%) | model charge (%) | model pre-trim (%) | transistors' code | transistors' fraction (1/8) | transistors' post (%) | transistors' charge (%) | transistors' pre-trim (%) | distance (pp) | charge distance (pp) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 14 | 3 | -0.461 | -0.097 | +1.201 | 14 | 3 | -0.460 | -0.113 | +1.202 | 0.001 | 0.016 |
| 2 | 18 | 1 | -0.221 | -0.065 | -1.807 | 18 | 1 | -0.220 | -0.079 | -1.806 | 0.001 | 0.014 |
| 3 | 14 | 0 | -0.045 | -0.010 | +1.582 | 14 | 0 | -0.044 | -0.025 | +1.583 | 0.001 | 0.015 |
| 4 | 14 | 0 | -0.117 | -0.081 | +1.626 | 14 | 0 | -0.116 | -0.096 | +1.627 | 0.001 | 0.015 |
| 5 | 15 | 3 | -0.360 | +0.027 | +0.491 | 15 | 3 | -0.359 | +0.015 | +0.492 | 0.001 | 0.012 |
| 6 | 16 | 7 | +0.084 | +0.048 | +0.084 | 16 | 7 | +0.085 | +0.035 | +0.085 | 0.001 | 0.013 |
| 7 | 14 | 6 | +0.171 | +0.013 | +1.831 | 14 | 6 | +0.173 | -0.005 | +1.832 | 0.002 | 0.018 |
| 8 | 17 | 0 | -0.097 | -0.054 | -0.909 | 17 | 0 | -0.096 | -0.068 | -0.908 | 0.001 | 0.014 |
| 9 | 15 | 2 | -0.196 | +0.055 | +0.628 | 15 | 2 | -0.195 | +0.036 | +0.629 | 0.001 | 0.019 |
| 10 | 16 | 5 | +0.196 | -0.007 | +0.196 | 16 | 5 | +0.197 | -0.025 | +0.197 | 0.001 | 0.018 |
| 11 | 14 | 2 | -0.254 | -0.016 | +1.407 | 14 | 2 | -0.252 | -0.033 | +1.408 | 0.002 | 0.017 |
| 12 | 17 | 7 | +0.052 | +0.006 | -0.740 | 17 | 7 | +0.053 | -0.012 | -0.738 | 0.001 | 0.018 |
| 13 | 18 | 3 | -0.410 | -0.055 | -1.987 | 18 | 3 | -0.408 | -0.071 | -1.986 | 0.002 | 0.016 |
| 14 | 13 | 0 | -0.039 | +0.005 | +2.483 | 13 | 0 | -0.038 | -0.009 | +2.484 | 0.001 | 0.014 |
| 15 | 18 | 6 | +0.089 | -0.062 | -1.508 | 18 | 6 | +0.090 | -0.082 | -1.507 | 0.001 | 0.020 |
| 16 | 15 | 1 | -0.202 | -0.024 | +0.670 | 15 | 2 | -0.201 | +0.048 | +0.671 | 0.001 | 0.072 |
| 17 | 13 | 7 | +0.040 | -0.007 | +2.519 | 13 | 7 | +0.041 | -0.025 | +2.520 | 0.001 | 0.018 |
| 18 | 16 | 0 | -0.006 | +0.028 | -0.006 | 16 | 7 | -0.005 | -0.061 | -0.005 | 0.001 | 0.089 |
| 19 | 16 | 0 | -0.124 | -0.089 | -0.124 | 16 | 0 | -0.123 | -0.108 | -0.123 | 0.001 | 0.019 |
| 20 | 16 | 7 | +0.012 | -0.025 | +0.012 | 16 | 7 | +0.013 | -0.041 | +0.013 | 0.001 | 0.016 |

worst model post-calibration imbalance at tt: -0.461 % (sample 1)
worst model phase-average imbalance at tt: -0.097 % (sample 1)

### ss_cold

| sample | model code | model fraction (1/8) | model post (%) | model charge (%) | model pre-trim (%) |
|---|---|---|---|---|---|
| 1 | 14 | 3 | -0.486 | -0.123 | +1.177 |
| 2 | 18 | 2 | -0.311 | -0.073 | -1.895 |
| 3 | 14 | 0 | -0.046 | -0.010 | +1.580 |
| 4 | 14 | 0 | -0.128 | -0.092 | +1.619 |
| 5 | 16 | 4 | +0.486 | +0.106 | +0.486 |
| 6 | 16 | 7 | +0.038 | +0.003 | +0.038 |
| 7 | 14 | 6 | +0.172 | +0.014 | +1.833 |
| 8 | 17 | 1 | -0.165 | -0.003 | -0.977 |
| 9 | 15 | 2 | -0.224 | +0.027 | +0.600 |
| 10 | 16 | 6 | +0.174 | +0.041 | +0.174 |
| 11 | 14 | 1 | -0.245 | -0.089 | +1.416 |
| 12 | 17 | 0 | -0.010 | +0.035 | -0.800 |
| 13 | 19 | 4 | +0.315 | -0.051 | -2.061 |
| 14 | 13 | 7 | +0.002 | -0.046 | +2.526 |
| 15 | 18 | 7 | +0.004 | -0.031 | -1.591 |
| 16 | 15 | 2 | -0.224 | +0.042 | +0.651 |
| 17 | 13 | 7 | +0.061 | +0.014 | +2.542 |
| 18 | 16 | 0 | -0.070 | -0.036 | -0.070 |
| 19 | 16 | 1 | -0.165 | -0.007 | -0.165 |
| 20 | 16 | 0 | -0.021 | +0.013 | -0.021 |

worst model post-calibration imbalance at ss_cold: -0.486 % (sample 1)
worst model phase-average imbalance at ss_cold: -0.123 % (sample 1)

### ff_hot

| sample | model code | model fraction (1/8) | model post (%) | model charge (%) | model pre-trim (%) |
|---|---|---|---|---|---|
| 1 | 14 | 3 | -0.394 | -0.029 | +1.262 |
| 2 | 18 | 6 | +0.087 | -0.066 | -1.503 |
| 3 | 14 | 0 | -0.027 | +0.008 | +1.600 |
| 4 | 14 | 0 | -0.073 | -0.037 | +1.657 |
| 5 | 15 | 2 | -0.294 | -0.036 | +0.551 |
| 6 | 16 | 5 | +0.237 | +0.013 | +0.237 |
| 7 | 14 | 6 | +0.171 | +0.012 | +1.824 |
| 8 | 17 | 6 | +0.143 | -0.025 | -0.670 |
| 9 | 15 | 0 | -0.077 | -0.032 | +0.744 |
| 10 | 16 | 4 | +0.301 | -0.009 | +0.301 |
| 11 | 14 | 1 | -0.250 | -0.093 | +1.405 |
| 12 | 17 | 5 | +0.259 | +0.015 | -0.536 |
| 13 | 18 | 1 | -0.141 | +0.014 | -1.723 |
| 14 | 13 | 1 | -0.116 | +0.049 | +2.396 |
| 15 | 18 | 4 | +0.367 | +0.020 | -1.234 |
| 16 | 15 | 0 | -0.117 | -0.070 | +0.746 |
| 17 | 13 | 0 | -0.034 | +0.011 | +2.441 |
| 18 | 16 | 6 | +0.179 | +0.018 | +0.179 |
| 19 | 16 | 7 | +0.037 | -0.000 | +0.037 |
| 20 | 16 | 6 | +0.155 | +0.001 | +0.155 |

worst model post-calibration imbalance at ff_hot: -0.394 % (sample 1)
worst model phase-average imbalance at ff_hot: -0.093 % (sample 11)

misses: 0

