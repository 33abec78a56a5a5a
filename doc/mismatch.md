# Calibration under mismatch

The whole circuit calibrated 20 times at tt, each time with its own
mismatch draw of every transistor (signoff's fixed seeds 1 to 20), the
source array as extracted from its layout. Each run calibrates from the
supply ramp, gives one full-scale pulse at the trim code the search kept,
and then a second pulse whose anodic phase the bench holds at the centre
code 10000 (benches/balance.sp with tstim2 set). So every line of the table
holds one draw's trim code, its post-calibration imbalance (first pulse)
and its pre-trim imbalance (second pulse), each as
(I_anodic - I_cathodic) / I_cathodic over the settled part of the phase,
with ELEC held at VMID. This is the transistors' reference that the
real-number model is to be compared with, seed by seed.

## Run

    make mc-balance

on a clean clone at commit e656351, alone on the 8-core machine:
`signoff sim benches/mc_balance.toml balance --corner tt` (rows
imbalance_post_mc, imbalance_pre_mc and trim_code_mc, 20 samples, plus
the nominal tt run of the balance bench), then
`tools/mc_table.py build/mc-balance/spec/values.csv e656351`, which printed
the table below. The 21 runs took 35 min 32 s of wall time and 240 CPU
minutes, about 11.5 CPU minutes a run of 213 us.

Run again on a clean clone at commit 74d65f6, after the balance deck took
ngspice's KLU solver and a 100 ns step (doc/failures.md), the same command
printed the same table to every digit shown below, every sample with the
same trim code; it took 15 min 41 s of wall time and 108 CPU minutes.

## Results

Every sample met both rows: the post-calibration imbalance is within
1.5% (worst -0.713%, sample 18) and the pre-trim imbalance within 10%
(worst +2.466%, sample 17). No sample missed. The nominal run (no
mismatch) kept code 15 with -0.701% (row imbalance_post at tt).

| sample | trim code | post-calibration imbalance (%) | pre-trim imbalance (%) |
|---|---|---|---|
| 1 | 14 | -0.238 | +1.499 |
| 2 | 17 | -0.438 | -1.237 |
| 3 | 13 | -0.476 | +2.019 |
| 4 | 13 | -0.386 | +2.105 |
| 5 | 15 | -0.427 | +0.346 |
| 6 | 16 | -0.227 | -0.227 |
| 7 | 14 | -0.036 | +1.619 |
| 8 | 17 | -0.199 | -0.981 |
| 9 | 15 | -0.121 | +0.634 |
| 10 | 15 | -0.287 | +0.487 |
| 11 | 14 | -0.170 | +1.421 |
| 12 | 17 | -0.118 | -0.937 |
| 13 | 18 | -0.086 | -1.670 |
| 14 | 13 | -0.087 | +2.290 |
| 15 | 17 | -0.520 | -1.327 |
| 16 | 15 | -0.152 | +0.595 |
| 17 | 13 | -0.061 | +2.466 |
| 18 | 15 | -0.713 | +0.227 |
| 19 | 16 | -0.207 | -0.207 |
| 20 | 16 | -0.506 | -0.506 |

worst post-calibration imbalance: -0.713 % (sample 18)
worst pre-trim imbalance: +2.466 % (sample 17)

## Reading

- The search keeps the largest code at which the source is not the
  stronger (cal_sar clears a bit when CMPO says the source is stronger), so
  the imbalance after calibration is negative at every seed, between one
  trim step (about -0.8%) and zero. Seeds 6, 19 and 20 kept code 16, and
  their two figures agree to the digit: the same code gives the same
  current in both pulses.
- The pre-trim imbalance spans -1.67% to +2.47%, inside the trim range of
  -12.9% to +12.1%; the codes span 13 to 18.
- With the nominal step of 0.806% (the array bench's figure), a pre-trim
  imbalance p and a kept code t predict p - 0.806 (16 - t); every line
  lies within 0.134 percentage point of that (sample 18), the spread of
  the steps themselves under mismatch (0.68% to 0.95% in the trim bench).

## Not run

- Only tt. The specification holds its mismatch rows at the typical corner,
  and each run costs about 11.5 CPU minutes, so the slow and fast corners
  were not run under mismatch here.
- The real-number model is not built, so the seed-by-seed comparison with
  it is not made yet.
