#!/usr/bin/env python3
"""Tests of tools/pair_mc_table.py.

Run from the project's root: python3 tests/tools/test_pair_mc_table.py
Each case prints 'ok' or 'FAIL'; the exit status is the count of failures.
"""
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tally import check, finish  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "pair_mc"
SCRIPT = ROOT / "tools" / "pair_mc_table.py"


def run(name):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / name), "abc1234"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# known answers: code + eighths, channel 1 beside channel 0 against alone
result = run("good.csv")
out = result.stdout
check("good: exits 0", result.returncode == 0, result.stderr)
check("good: names commit, corner and count", "commit abc1234, corner tt, 3 samples." in out, out)
check("good: sample 1, channel 0 at 16 + 6/8, channel 1 equal both ways",
      "| 1 | 16.750 | 15.875 | 15.875 | +0 |" in out, out)
check("good: sample 2, the carry from 15 + 7/8 to 16 is one eighth, sign kept",
      "| 2 | 14.250 | 16.000 | 15.875 | +1 |" in out, out)
check("good: sample 3, one eighth the other way", "| 3 | 17.125 | 16.375 | 16.500 | -1 |" in out, out)
check("good: charges, channel 1 beside and alone in that order", "| 0.0600 / 0.0100 |" in out, out)
check("good: no miss", "miss:" not in out, out)

# a miss, in both orders of the file
for name in ("miss.csv", "miss_reversed.csv"):
    result = run(name)
    check(f"{name}: exits 1", result.returncode == 1, result.stdout + result.stderr)
    check(f"{name}: the largest distance is sample 4's",
          "largest distance: -3 eighths (sample 4), limit 1" in result.stdout, result.stdout)
    check(f"{name}: the miss is listed", "miss: sample 4, channel 1 -3 eighths" in result.stdout,
          result.stdout)

# inputs that must fail
for name, words in (("missing_alone.csv", "sample 2 has no frac1 (hold0=1)"),
                    ("garbled.csv", "is not a number"), ("no_hold.csv", "no hold0 and sample"),
                    ("two_corners.csv", "one corner a table"), ("no_such.csv", "cannot read")):
    result = run(name)
    check(f"{name}: fails with its reason", result.returncode == 2 and words in result.stderr,
          result.stdout + result.stderr)

finish()
