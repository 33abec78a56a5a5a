#!/usr/bin/env python3
"""Tests of tools/model_mc_table.py.

Run from the project's root: python3 tests/tools/test_model_mc_table.py
Each case prints 'ok' or 'FAIL'; the exit status is the count of failures.
"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "model_mc_table"
SCRIPT = ROOT / "tools" / "model_mc_table.py"
failures = 0


def run(values, table="mismatch.md"):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / values), str(CASES / table),
                           "abc1234"], cwd=ROOT, capture_output=True, text=True, timeout=60)


def check(name, condition, detail=""):
    global failures
    print(("ok   " if condition else "FAIL ") + name + ("" if condition else f": {detail}"))
    failures += 0 if condition else 1


result = run("good.csv")
out = result.stdout
check("good: exits 0 with misses", result.returncode == 0, result.stderr)
check("good: names the commit", "commit abc1234" in out, out)
check("good: tt sample 1 beside the transistors", "| 1 | 15 | -0.300 | +0.500 | 15 | -0.250 | +0.500 | 0.050 |"
      in out, out)
check("good: tt sample 2, 0.65 pp apart", "| 2 | 17 | -0.750 | -1.250 | 17 | -0.100 | -1.240 | 0.650 |"
      in out, out)
check("good: corners in order, not swapped", out.index("### tt") < out.index("### ss_cold")
      < out.index("### ff_hot") and "| 1 | 14 | +0.400 | +1.000 |" in out.split("### ss_cold")[1]
      .split("###")[0], out)
check("good: worst at ss_cold is the later, negative sample",
      "worst model post-calibration imbalance at ss_cold: -1.200 % (sample 2)" in out, out)
check("good: worst at ff_hot is the earlier, positive sample",
      "worst model post-calibration imbalance at ff_hot: +1.600 % (sample 1)" in out, out)
check("good: two misses listed", "misses: 2" in out and "tt sample 2: model -0.750%" in out
      and "ff_hot sample 1: model post-calibration imbalance +1.600%" in out, out)
check("good: a figure within both limits is no miss", "tt sample 1:" not in out, out)
for values, words in (("no_ff_hot.csv", "no samples at ff_hot"), ("garbled.csv", "not a number"),
                      ("missing_pre.csv", "ss_cold sample 1 has no pre"),
                      ("no_sample.csv", "no corner and sample"),
                      ("unequal_samples.csv", "ss_cold has samples [1]"),
                      ("missing.csv", "cannot read")):
    result = run(values)
    check(f"{values}: fails naming the fault", result.returncode == 2 and words in result.stderr
          and result.stdout == "", result.stderr)
for table, words in (("mismatch_garbled.md", "garbled table line"),
                     ("mismatch_no_table.md", "no seed table")):
    result = run("good.csv", table)
    check(f"{table}: fails naming the fault", result.returncode == 2 and words in result.stderr,
          result.stderr)

print(f"{failures} failed")
sys.exit(failures)
