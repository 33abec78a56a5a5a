#!/usr/bin/env python3
"""Tests of tools/model_mc_table.py.

Run from the project's root: python3 tests/tools/test_model_mc_table.py
Each case prints 'ok' or 'FAIL'; the exit status is the count of failures.
"""
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tally import check, finish  # noqa: E402


ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "model_mc_table"
SCRIPT = ROOT / "tools" / "model_mc_table.py"


def run(values, table="mismatch.md"):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / values), str(CASES / table),
                           "abc1234"], cwd=ROOT, capture_output=True, text=True, timeout=60)


result = run("good.csv")
out = result.stdout
check("good: exits 0 with misses", result.returncode == 0, result.stderr)
check("good: names the commit", "commit abc1234" in out, out)
check("good: tt sample 1 beside the transistors, an older record without their charge",
      "| 1 | 15 | 3 | -0.300 | +0.050 | +0.500 | 15 | - | -0.250 | - | +0.500 | 0.050 | - |"
      in out, out)
check("good: tt sample 2, 0.65 pp apart",
      "| 2 | 17 | 6 | -0.750 | -0.060 | -1.250 | 17 | - | -0.100 | - | -1.240 | 0.650 | - |"
      in out, out)
check("good: corners in order, not swapped", out.index("### tt") < out.index("### ss_cold")
      < out.index("### ff_hot") and "| 1 | 14 | 7 | +0.400 | -0.100 | +1.000 |"
      in out.split("### ss_cold")[1].split("###")[0], out)
check("good: worst at ss_cold is the later, negative sample",
      "worst model post-calibration imbalance at ss_cold: -1.200 % (sample 2)" in out, out)
check("good: worst at ff_hot is the earlier, positive sample",
      "worst model post-calibration imbalance at ff_hot: +1.600 % (sample 1)" in out, out)
check("good: worst charge at ss_cold is the later, positive sample",
      "worst model phase-average imbalance at ss_cold: +0.250 % (sample 2)" in out, out)
check("good: worst charge at ff_hot is the earlier, negative sample",
      "worst model phase-average imbalance at ff_hot: -0.180 % (sample 1)" in out, out)
check("good: three misses listed", "misses: 3" in out and "tt sample 2: model -0.750%" in out
      and "ff_hot sample 1: model post-calibration imbalance +1.600%" in out
      and "ss_cold sample 2: model phase-average imbalance +0.250% beyond 0.2%" in out, out)
check("good: a figure within the limits is no miss", "tt sample 1:" not in out
      and "ff_hot sample 1: model phase-average" not in out, out)
for values, words in (("no_ff_hot.csv", "no samples at ff_hot"), ("garbled.csv", "not a number"),
                      ("missing_pre.csv", "ss_cold sample 1 has no pre"),
                      ("no_sample.csv", "no corner and sample"),
                      ("unequal_samples.csv", "ss_cold has samples [1]"),
                      ("missing_charge.csv", "ss_cold sample 2 has no charge"),
                      ("frac_not_whole.csv", "fraction '2.5' is not a whole number"),
                      ("frac_range.csv", "fraction '8' is not a whole number"),
                      ("missing.csv", "cannot read")):
    result = run(values)
    check(f"{values}: fails naming the fault", result.returncode == 2 and words in result.stderr
          and result.stdout == "", result.stderr)
result = run("good.csv", "mismatch_fine.md")
out = result.stdout
check("fine record: exits 0", result.returncode == 0, result.stderr)
check("fine record: tt sample 1 with the transistors' fraction and charge, 0.01 pp apart",
      "| 1 | 15 | 3 | -0.300 | +0.050 | +0.500 | 15 | 2 | -0.250 | +0.040 | +0.500 | 0.050 | 0.010 |"
      in out, out)
check("fine record: tt sample 2, the charge 0.04 pp apart",
      "| 2 | 17 | 6 | -0.750 | -0.060 | -1.250 | 17 | 6 | -0.100 | -0.100 | -1.240 | 0.650 | 0.040 |"
      in out, out)
result = run("good.csv", "mismatch_one_sample.md")
out = result.stdout
check("one transistors' sample: the other is a miss with empty cells",
      result.returncode == 0 and "| 2 | 17 | 6 | -0.750 | -0.060 | -1.250 | no figure | | | | | | |"
      in out and "tt sample 2: no transistors' figure to compare with" in out, out)
for table, words in (("mismatch_garbled.md", "garbled table line"),
                     ("mismatch_no_table.md", "no seed table"),
                     ("mismatch_unknown_column.md", "unknown column 'charge imbalance (%)'"),
                     ("mismatch_no_charge.md", "the seed table's columns are")):
    result = run("good.csv", table)
    check(f"{table}: fails naming the fault", result.returncode == 2 and words in result.stderr,
          result.stderr)

finish(summary=True)
