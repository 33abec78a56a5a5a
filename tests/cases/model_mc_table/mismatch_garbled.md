# Calibration under mismatch (cut-down, written for the project's tests)

| sample | trim code | post-calibration imbalance (%) | pre-trim imbalance (%) |
|---|---|---|---|
| 1 | 15 | -0.250 | +0.500 |
| 2 | 17 | -0.100 |

After the table.
