#!/usr/bin/env python3
"""Tests of the array benches: benches/array.sp (the source array's trim
steps) and benches/sink_array.sp (the sink array's DNL and INL).

Run from the project's root: python3 tests/tools/test_array_benches.py
Each stand-in array in tests/cases/array/ and tests/cases/sink_array/ is
simulated by its bench through `signoff sim` at tt, and the printed figures
are compared with the ones its header gives. Each case prints 'ok' or
'FAIL'; the exit status is the count of failures.
"""
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tally import check, finish  # noqa: E402


ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "tests"


def run(bench, case):
    """A bench on one stand-in: its exit status, its figures and its ngspice log."""
    out = BUILD / bench / case
    proc = subprocess.run(["signoff", "sim", f"tests/cases/{bench}/cases.toml", bench,
                           "--corner", "tt",
                           "-D", f"case={case}", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in proc.stdout.splitlines():
        if line.startswith(f"{bench} tt: ") and "=" in line:
            for item in line.split(": ", 1)[1].split(", "):
                key, value = item.split("=")
                figures[key] = float(value)
    log = out / "spec" / bench / "tt" / "run.log"
    return proc.returncode, figures, log.read_text() if log.exists() else ""


def near(figures, key, want, tol=1e-3):
    return key in figures and abs(figures[key] - want) <= tol


# the two orders of the same worst: +0.3 at code 5 before -0.2 at 20, and
# +0.2 at 5 before -0.3 at 20; each figure's sign is printed only by
# dnl_15_16_lsb, the step into the centre code
for case, dnl_code, inl_code, mid in (("worst_first", 5, 5, 0.05),
                                      ("worst_last", 20, 20, -0.05)):
    rc, fig, _ = run("sink_array", case)
    check(f"{case}: the bench ends without an error", rc == 0, f"exit {rc}")
    check(f"{case}: LSB 6 uA (a factor of 2 in the LSB moves every figure)",
          near(fig, "lsb_ua", 6.0), fig.get("lsb_ua"))
    check(f"{case}: full scale 189 uA", near(fig, "full_scale_ua", 189.0, 0.01),
          fig.get("full_scale_ua"))
    check(f"{case}: worst |DNL| 0.3 LSB", near(fig, "dnl_lsb", 0.3), fig.get("dnl_lsb"))
    check(f"{case}: worst DNL at code {dnl_code}", fig.get("dnl_code") == dnl_code,
          fig.get("dnl_code"))
    check(f"{case}: worst |INL| 0.3 LSB", near(fig, "inl_lsb", 0.3), fig.get("inl_lsb"))
    check(f"{case}: worst INL at code {inl_code}", fig.get("inl_code") == inl_code,
          fig.get("inl_code"))
    check(f"{case}: the step into code 16 is {mid:+} LSB, sign kept",
          near(fig, "dnl_15_16_lsb", mid), fig.get("dnl_15_16_lsb"))

# an array with no current and one that sources instead of sinking have no
# LSB to measure in: the bench must stop with its own message
for case in ("dead", "reversed"):
    rc, fig, log = run("sink_array", case)
    check(f"{case}: the bench fails", rc != 0, f"exit {rc}")
    check(f"{case}: for want of an LSB", "full scale is not above code 0" in log,
          log[-300:])
    check(f"{case}: no figure printed", "dnl_lsb" not in fig, fig)

# the source array's bench: the largest step before the least and after it,
# each a share of the current at trim 0
for case, mid, span in (("max_first", 0.9, 24.9), ("max_last", 0.7, 24.7)):
    rc, fig, _ = run("array", case)
    check(f"array {case}: the bench ends without an error", rc == 0, f"exit {rc}")
    check(f"array {case}: 186 uA at trim 0, 1.5 uA a finger",
          near(fig, "full_scale_ua", 186.0, 0.01) and near(fig, "finger_ua", 1.5),
          (fig.get("full_scale_ua"), fig.get("finger_ua")))
    check(f"array {case}: least step 0.5%", near(fig, "step_min_pct", 0.5), fig.get("step_min_pct"))
    check(f"array {case}: largest step 1.1%", near(fig, "step_max_pct", 1.1), fig.get("step_max_pct"))
    check(f"array {case}: the step into code 16 is {mid}%",
          near(fig, "step_15_16_pct", mid), fig.get("step_15_16_pct"))
    check(f"array {case}: trim range {span}%", near(fig, "trim_range_pct", span),
          fig.get("trim_range_pct"))

rc, fig, log = run("array", "dead")
check("array dead: the bench fails", rc != 0, f"exit {rc}")
check("array dead: for want of a trim range",
      "trim code 31 gives no more current than trim 0" in log, log[-300:])
check("array dead: no figure printed", "step_min_pct" not in fig, fig)

# a stand-in that is not there: each run must fail, not print figures
for bench in ("sink_array", "array"):
    rc, fig, _ = run(bench, "missing")
    check(f"{bench} missing: a case with no array fails", rc != 0 and not fig,
          f"exit {rc}, {fig}")

finish()
