# Calibration under mismatch

The whole circuit calibrated 20 times at tt, each time with its own
mismatch draw of every transistor (signoff's fixed seeds 1 to 20), both
DAC arrays as extracted from their layouts. Each run calibrates from the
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

    signoff sim benches/mc_balance.toml balance --corner tt -j 6 --out build/mc-balance
    python3 tools/mc_table.py build/mc-balance/spec/values.csv 7324f89

at commit 7324f89 on a clean clone, the commands of `make mc-balance` with
six runs at a time instead of eight, because two other jobs shared the
8-core machine. The rows are imbalance_post_mc, imbalance_fine_mc,
imbalance_pre_mc, trim_code_mc and trim_frac_mc (20 samples), beside the
nominal tt run of the balance bench. The 21 runs took 1 h 17 min of wall
time and 324 CPU minutes, about 15 CPU minutes a run of 295 us (8 at
commit b7b02e5, with only the source array drawn).

## Results

Every sample met its rows: the static imbalance at the kept code is within
0.5% (worst -0.460%, sample 1), the charge imbalance with fine set within
0.2% (worst -0.113%, sample 1), and the pre-trim imbalance within 10%
(worst +2.520%, sample 17). No sample missed. The nominal run (no mismatch)
kept code 16 with fraction 6/8, +0.106% static and -0.066% charge (rows
imbalance_post and imbalance_fine at tt).

| sample | trim code | fraction (eighths) | static imbalance (%) | charge imbalance, fine set (%) | pre-trim imbalance (%) |
|---|---|---|---|---|---|
| 1 | 14 | 3 | -0.460 | -0.113 | +1.202 |
| 2 | 18 | 1 | -0.220 | -0.079 | -1.806 |
| 3 | 14 | 0 | -0.044 | -0.025 | +1.583 |
| 4 | 14 | 0 | -0.116 | -0.096 | +1.627 |
| 5 | 15 | 3 | -0.359 | +0.015 | +0.492 |
| 6 | 16 | 7 | +0.085 | +0.035 | +0.085 |
| 7 | 14 | 6 | +0.173 | -0.005 | +1.832 |
| 8 | 17 | 0 | -0.096 | -0.068 | -0.908 |
| 9 | 15 | 2 | -0.195 | +0.036 | +0.629 |
| 10 | 16 | 5 | +0.197 | -0.025 | +0.197 |
| 11 | 14 | 2 | -0.252 | -0.033 | +1.408 |
| 12 | 17 | 7 | +0.053 | -0.012 | -0.738 |
| 13 | 18 | 3 | -0.408 | -0.071 | -1.986 |
| 14 | 13 | 0 | -0.038 | -0.009 | +2.484 |
| 15 | 18 | 6 | +0.090 | -0.082 | -1.507 |
| 16 | 15 | 2 | -0.201 | +0.048 | +0.671 |
| 17 | 13 | 7 | +0.041 | -0.025 | +2.520 |
| 18 | 16 | 7 | -0.005 | -0.061 | -0.005 |
| 19 | 16 | 0 | -0.123 | -0.108 | -0.123 |
| 20 | 16 | 7 | +0.013 | -0.041 | +0.013 |

worst static imbalance: -0.460 % (sample 1)
worst charge imbalance: -0.113 % (sample 1)
worst pre-trim imbalance: +2.520 % (sample 17)

## Reading

- The sink array is now drawn with one device a finger (140 mirror and 140
  cascode devices, each with its own draw), where its schematic had one
  four-finger device a unit; the seeds therefore draw other sink currents
  than in the record at commit b7b02e5, and the pre-trim figures of the
  two records differ seed by seed (-1.99% to +2.52% here, -1.67% to
  +2.47% there). The codes span 13 to 18 in both.
- The integer search keeps k, the largest code at which the source is not
  the stronger, and the fraction f is where the balance lies above k in
  eighths, truncated. The kept code is k + 1 from f = 4/8 up, so the static
  imbalance should lie between half a step below and half a step above
  zero; it spans -0.460% to +0.197%.
- Samples 6, 10, 18, 19 and 20 kept code 16, and their static and
  pre-trim figures agree to the digit: the same code gives the same current
  in both pulses.
- The static figures lean negative: samples 1 (fraction 3/8, -0.460%), 13
  (3/8, -0.408%) and 5 (3/8, -0.359%) put the balance about half a step
  above the code they kept at the nominal step of 0.806%, where a fraction
  of 3/8 puts it 3/8 to 4/8 of a step above. Either the fraction decisions
  read low there, or these samples' own steps from k to k + 1 are larger
  than nominal (0.68% to 0.95% under mismatch); each sample's own step was
  not measured in these runs, so which one was not settled.
- With fine set the charge imbalance spans -0.113% to +0.048%. The
  fraction's quantisation, centred by half its LSB, and the rounding of the
  cycle count give at most 1/16 + 1/40 of a step (0.07% at the nominal
  step); the rest is the fraction's reading above.

## Not run

- Only tt. The specification holds its mismatch rows at the typical corner,
  and each run costs about 15 CPU minutes, so the slow and fast corners
  were not run under mismatch here.
