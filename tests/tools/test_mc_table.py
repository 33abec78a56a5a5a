#!/usr/bin/env python3
"""Tests of tools/mc_table.py.

Run from the project's root: python3 tests/tools/test_mc_table.py
Each case prints 'ok' or 'FAIL'; the exit status is the count of failures.
"""
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tally import check, finish  # noqa: E402


ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "mc_table"
SCRIPT = ROOT / "tools" / "mc_table.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# a known file: each sample's three figures, signs kept, and the worst of each
result = run(CASES / "good.csv", "abc1234")
out = result.stdout
check("good: exits 0", result.returncode == 0, result.stderr)
check("good: names the file, commit, corner and count",
      f"commit abc1234, corner tt, 3 samples." in out, out)
check("good: sample 2 row, sign of the post figure kept", "| 2 | 16 | 7 | -1.240 | -0.020 | -0.400 |" in out, out)
check("good: sample 3 row, pre figure negative", "| 3 | 20 | 0 | +0.900 | +0.110 | -3.100 |" in out, out)
check("good: samples in order", out.index("| 1 |") < out.index("| 2 |") < out.index("| 3 |"), out)
check("good: worst post is the largest magnitude, negative", "worst static imbalance: -1.240 % (sample 2)" in out, out)
check("good: worst charge with fine set is the largest magnitude", "worst charge imbalance: +0.110 % (sample 3)" in out, out)
check("good: worst pre is the largest magnitude", "worst pre-trim imbalance: -3.100 % (sample 3)" in out, out)

# both orders: the file reversed, and the two largest post figures swapped between samples
lines = (CASES / "good.csv").read_text().splitlines()
with tempfile.TemporaryDirectory() as folder:
    reversed_file = Path(folder) / "reversed.csv"
    reversed_file.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    result = run(reversed_file, "abc1234")
    check("reversed file: same worst post", "worst static imbalance: -1.240 % (sample 2)" in result.stdout,
          result.stdout + result.stderr)
    swapped = Path(folder) / "swapped.csv"
    text = (CASES / "good.csv").read_text()
    text = text.replace("sample 2,-1.24,", "sample 2,X,").replace("sample 3,0.9,", "sample 3,-1.24,")
    swapped.write_text(text.replace("sample 2,X,", "sample 2,0.9,"))
    result = run(swapped, "abc1234")
    check("swapped: the worst post follows its sample", "worst static imbalance: -1.240 % (sample 3)" in result.stdout,
          result.stdout + result.stderr)
    # the charge column: its two largest magnitudes swapped, the worst follows
    text = (CASES / "good.csv").read_text()
    text = text.replace("fine_mc,tt pulses=3 sample 1,0.05,", "fine_mc,tt pulses=3 sample 1,0.11,")
    text = text.replace("fine_mc,tt pulses=3 sample 3,0.11,", "fine_mc,tt pulses=3 sample 3,0.05,")
    swapped.write_text(text)
    result = run(swapped, "abc1234")
    check("swapped: the worst charge follows its sample", "worst charge imbalance: +0.110 % (sample 1)" in result.stdout,
          result.stdout + result.stderr)

# broken inputs fail with a message and print no table
for case in ("garbled", "missing_pre", "missing_fine", "two_corners", "no_samples", "no_columns", "no_sample_number", "no_such_file"):
    result = run(CASES / f"{case}.csv", "abc1234")
    check(f"{case}: fails", result.returncode != 0 and "mc_table:" in result.stderr and "| sample |" not in result.stdout,
          result.stdout + result.stderr)
result = run(CASES / "good.csv")
check("no commit: fails", result.returncode != 0, result.stdout)

finish()
