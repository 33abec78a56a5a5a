#!/usr/bin/env python3
"""Tests of flow/figures.py, the flow bench's reading of its reports.

Run from the project's root: python3 tests/flow/test_figures.py
Inputs: tests/cases/flow/. Each case prints 'ok' or 'FAIL', then one closing line
'N passed, N failed'; the exit status is the count of failures.
"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "figures.py"
passed = failed = 0

GOOD = {"route": "route_good.log", "drc": "drc_three.rpt", "final": "final_good.log",
        "slow": "sta_slow_good.rpt", "fast": "sta_fast_good.rpt"}


def run(**changed):
    files = GOOD | changed
    args = ["--route-log", CASES / files["route"], "--drc-report", CASES / files["drc"],
            "--final-log", CASES / files["final"]]
    for corner in ("slow", "fast"):
        if files[corner] is not None:
            args += ["--sta", f"{corner}={CASES / files[corner]}"]
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = value
    return found


def check(name, condition, detail=""):
    global passed, failed
    print(("ok   " if condition else "FAIL ") + name + ("" if condition else f": {detail}"))
    if condition:
        passed += 1
    else:
        failed += 1


def expect(case, result, wanted):
    got = figures(result)
    check(f"{case}: exits 0", result.returncode == 0, result.stderr)
    for name, value in wanted.items():
        check(f"{case}: {name} = {value}", got.get(name) == value, f"got {got.get(name)!r}")


# known answers: the last routing pass's 3 DRC violations (not the first passes' 205 or 92),
# the last antenna check's 2 nets, 1 unrouted net; each corner's worst of setup and hold,
# signs kept; the cell area without the fillers
expect("good", run(), {
    "drc_violations": "3", "antenna_violations": "2", "unrouted_nets": "1", "violations": "6",
    "setup_slack_slow_ns": "12.5000", "hold_slack_slow_ns": "0.1370", "slack_slow_ns": "0.1370",
    "setup_slack_fast_ns": "30.2000", "hold_slack_fast_ns": "-0.0420", "slack_fast_ns": "-0.0420",
    "area_um2": "6968.46", "core_area_um2": "18199.02", "flip_flops": "48", "cells": "528"})
check("good: prints nothing on stderr", run().stderr == "", run().stderr)

# worst-of in the other order: setup worse than hold, negative at slow and positive at fast
expect("setup worse", run(slow="sta_slow_setup_worse.rpt", fast="sta_fast_setup_worse.rpt"), {
    "setup_slack_slow_ns": "-1.2500", "hold_slack_slow_ns": "0.3000", "slack_slow_ns": "-1.2500",
    "setup_slack_fast_ns": "0.0800", "hold_slack_fast_ns": "0.2000", "slack_fast_ns": "0.0800"})

# a clean routing log with the empty DRC report the flow writes then
expect("clean", run(route="route_clean.log", drc="drc_empty.rpt"), {
    "drc_violations": "0", "antenna_violations": "0", "violations": "1"})

# every broken input fails with a message and prints no figure
broken = {
    "no routing log": dict(route="no_such_file.log"),
    "no DRC report": dict(drc="no_such_file.rpt"),
    "no final log": dict(final="no_such_file.log"),
    "no slow report": dict(slow="no_such_file.rpt"),
    "slow report not given": dict(slow=None),
    "routing stopped": dict(route="route_stopped.log"),
    "routing error": dict(route="route_error.log"),
    "garbled DRC count": dict(route="route_garbled.log"),
    "no antenna check after routing": dict(route="route_no_antenna.log"),
    "clean log against a DRC report that lists violations": dict(route="route_clean.log"),
    "no cell type report": dict(final="final_no_table.log"),
    "garbled cell type row": dict(final="final_garbled.log"),
    "cell type rows short of their Total": dict(final="final_bad_sum.log"),
    "garbled hold slack": dict(slow="sta_slow_garbled.rpt"),
    "no constrained path (INF)": dict(slow="sta_slow_inf.rpt"),
    "no hold slack line": dict(slow="sta_slow_no_hold.rpt"),
    "report cut off": dict(slow="sta_slow_truncated.rpt"),
    "both corners' Liberty loaded": dict(slow="sta_slow_two_libs.rpt"),
    "no derate": dict(slow="sta_slow_no_derate.rpt"),
    "fast report timed with the slow Liberty": dict(fast="sta_fast_wrong_lib.rpt"),
    "corners swapped": dict(slow="sta_fast_good.rpt", fast="sta_slow_good.rpt"),
    "corners from different runs": dict(fast="sta_fast_other_run.rpt"),
    "a route log given as the final log": dict(final="route_good.log"),
}
for case, changed in broken.items():
    result = run(**changed)
    check(f"{case}: fails", result.returncode != 0 and result.stderr.startswith("figures: ") and result.stdout == "",
          f"exit {result.returncode}, stdout {result.stdout[:200]!r}, stderr {result.stderr[:200]!r}")

# every case file says on its first line that it is a test input
for path in sorted(CASES.iterdir()):
    first = path.read_text().splitlines()[0] if path.read_text() else ""
    check(f"{path.name}: first line names it a test input", "test input written for the benstim project" in first, first)

print(f"{passed} passed, {failed} failed")
sys.exit(min(failed, 100))
