# Calibration under mismatch

The whole circuit calibrated 20 times at tt, each time with its own
mismatch draw of every transistor (signoff's fixed seeds 1 to 20), the
source array as extracted from its layout. Each run calibrates from the
supply ramp and gives three full-scale pulses with ELEC held at VMID
(benches/balance.sp with pulses = 3). The first runs with fine clear at the
code the search kept, and its settled currents give the static imbalance,
(I_anodic - I_cathodic) / I_cathodic over the second half of each phase.
The second runs with fine set, so the anodic phase carries the search's
fraction in time, and its charges give the charge imbalance,
(Q_anodic - Q_cathodic) / Q_cathodic over each whole phase. The third holds
its anodic phase at the centre code 10000 and gives the pre-trim imbalance.
So every line of the table holds one draw's trim code, fraction and three
figures. This is the transistors' reference that the real-number model is
compared with, seed by seed (doc/model_mc.md).

## Run

    make mc-balance

at commit b7b02e5, alone on the 8-core machine:
`signoff sim benches/mc_balance.toml balance --corner tt` (rows
imbalance_post_mc, imbalance_fine_mc, imbalance_pre_mc, trim_code_mc and
trim_frac_mc, 20 samples, plus the nominal tt run of the balance bench),
then `tools/mc_table.py build/mc-balance/spec/values.csv b7b02e5`, which
printed the table below. The 21 runs took 25 min 22 s of wall time and 171
CPU minutes, about 8 CPU minutes a run of 295 us.

## Results

Every sample met its rows: the static imbalance at the kept code is within
0.5% (worst +0.444%, sample 4), the charge imbalance with fine set within
0.2% (worst -0.089%, sample 1), and the pre-trim imbalance within 10%
(worst +2.466%, sample 17). No sample missed. The nominal run (no mismatch)
kept code 16 with fraction 6/8, +0.106% static and -0.058% charge (rows
imbalance_post and imbalance_fine at tt).

| sample | trim code | fraction (eighths) | static imbalance (%) | charge imbalance, fine set (%) | pre-trim imbalance (%) |
|---|---|---|---|---|---|
| 1 | 14 | 1 | -0.238 | -0.089 | +1.499 |
| 2 | 18 | 4 | +0.361 | -0.003 | -1.237 |
| 3 | 14 | 4 | +0.335 | -0.030 | +2.019 |
| 4 | 14 | 4 | +0.444 | +0.073 | +2.105 |
| 5 | 16 | 4 | +0.346 | -0.002 | +0.346 |
| 6 | 16 | 1 | -0.227 | -0.077 | -0.227 |
| 7 | 14 | 0 | -0.036 | -0.009 | +1.619 |
| 8 | 17 | 1 | -0.199 | -0.036 | -0.981 |
| 9 | 15 | 1 | -0.121 | +0.027 | +0.634 |
| 10 | 15 | 3 | -0.287 | +0.059 | +0.487 |
| 11 | 14 | 1 | -0.170 | -0.022 | +1.421 |
| 12 | 17 | 1 | -0.118 | +0.037 | -0.937 |
| 13 | 18 | 0 | -0.086 | -0.061 | -1.670 |
| 14 | 13 | 0 | -0.087 | -0.046 | +2.290 |
| 15 | 18 | 5 | +0.273 | +0.029 | -1.327 |
| 16 | 15 | 1 | -0.152 | -0.007 | +0.595 |
| 17 | 13 | 0 | -0.061 | -0.020 | +2.466 |
| 18 | 16 | 6 | +0.227 | +0.039 | +0.227 |
| 19 | 16 | 1 | -0.207 | -0.058 | -0.207 |
| 20 | 17 | 4 | +0.290 | -0.083 | -0.506 |

worst static imbalance: +0.444 % (sample 4)
worst charge imbalance: -0.089 % (sample 1)
worst pre-trim imbalance: +2.466 % (sample 17)

## Reading

- The integer search keeps k, the largest code at which the source is not
  the stronger, and the fraction f is where the balance lies above k in
  eighths, truncated. The kept code is k + 1 from f = 4/8 up, so the static
  imbalance lies between half a step below and half a step above zero:
  -0.29% to +0.44% here, against -0.71% to -0.04% with the truncating
  search alone (the record at commit 74d65f6). The same seeds give the same
  pre-trim imbalance to the digit, and every sample's k (its code, less one
  where the fraction is 4/8 or more) is the code that the truncating search
  kept then.
- Samples 5, 6, 18 and 19 kept code 16, and their static and pre-trim
  figures agree to the digit: the same code gives the same current in both
  pulses.
- With fine set the charge imbalance spans -0.089% to +0.073%. The
  fraction's quantisation, centred by half its LSB, and the rounding of the
  cycle count give at most 1/16 + 1/40 of a step (0.07% at the nominal
  step); the anodic phase's edges added +0.05% to +0.07% of its charge
  before the sub-step trim (the system bench at commit 2cd4d4e). At the
  nominal step of 0.806%, the static figures of the samples with fraction
  1/8 (1, 6, 8, 9, 11, 12, 16, 19) put their balance 0.15 to 0.30 of a step
  above k, where 1/8 to 2/8 is expected, so the fraction decisions may read
  up to about 0.05 of a step low; each sample's own step (0.68% to 0.95%
  under mismatch) was not measured in these runs, which leaves that reading
  approximate.
- The pre-trim imbalance spans -1.67% to +2.47%, inside the trim range of
  -12.9% to +12.1%; the codes span 13 to 18.

## Not run

- Only tt. The specification holds its mismatch rows at the typical corner,
  and each run costs about 8 CPU minutes, so the slow and fast corners
  were not run under mismatch here.
