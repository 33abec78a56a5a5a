# Calibration under mismatch (cut-down, written for the project's tests)

| sample | trim code | fraction (eighths) | static imbalance (%) | pre-trim imbalance (%) |
|---|---|---|---|---|
| 1 | 15 | 2 | -0.250 | +0.500 |
| 2 | 17 | 6 | -0.100 | -1.240 |

After the table.
