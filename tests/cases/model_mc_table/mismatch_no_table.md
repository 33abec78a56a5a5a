# Calibration under mismatch (cut-down, written for the project's tests)

