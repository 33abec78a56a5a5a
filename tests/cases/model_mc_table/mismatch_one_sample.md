# Calibration under mismatch (cut-down, written for the project's tests)

| sample | trim code | fraction (eighths) | static imbalance (%) | charge imbalance, fine set (%) | pre-trim imbalance (%) |
|---|---|---|---|---|---|
| 1 | 15 | 2 | -0.250 | +0.040 | +0.500 |

After the table.
