#!/usr/bin/env python3
"""Tests of the placement check of both arrays (layout/placement.tcl) and of the
layout scripts' refusal to draw a table that fails it (DR14).

Run from the project's root: python3 tests/layout/test_placement.py
Each case prints 'ok' or 'FAIL'; the exit status is the count of failures.
"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tally import check, finish  # noqa: E402


ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "placement"
TABLE = ROOT / "layout" / "pdac_array_placement.txt"
SINK_TABLE = ROOT / "layout" / "ndac_array_placement.txt"
OUT = ROOT / "build" / "tests" / "layout"


def placement(table, *array):
    """exit status and the lines the check printed"""
    result = subprocess.run(["tclsh", "layout/placement.tcl", str(table), *array], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def centroid_lines(text):
    return [line.strip() for line in text.splitlines() if line.strip().startswith("centroid of")]


if shutil.which("tclsh") is None:
    check("tclsh is on the path", False, "no tclsh")
    finish()

# the committed table passes
status, text = placement(TABLE)
check("the committed table passes", status == 0 and "passes" in text, text)

# T0 swapped with a corner slot: a swap that keeps the netlist, caught by the centroid
status, text = placement(CASES / "t0_swapped_to_corner.txt")
check("T0 in a corner fails", status == 1, text)
check("T0 in a corner: names T0 and its offset",
      "centroid of T0 is 5.50 columns and 6.00 rows" in text, text)
check("T0 in a corner: T0 is not central", "T0 is 8.14 pitches from the core's centre" in text, text)
check("T0 in a corner: only T0 is named", all("T0" in line for line in centroid_lines(text)), text)

# two centroids off by unequal amounts, in both orders: the worse comes first
status, text = placement(CASES / "t1_worse_than_t2.txt")
lines = centroid_lines(text)
check("T1 worse than T2 fails", status == 1, text)
check("T1 worse than T2: both named, T1 first",
      len(lines) == 2 and lines[0].startswith("centroid of T1 is 3.00 columns and 1.50 rows")
      and lines[1].startswith("centroid of T2 is 1.00 columns and 1.00 rows"), text)
status, text = placement(CASES / "t2_worse_than_t1.txt")
lines = centroid_lines(text)
check("T2 worse than T1 fails", status == 1, text)
check("T2 worse than T1: both named, T2 first",
      len(lines) == 2 and lines[0].startswith("centroid of T2 is 1.75 columns and 1.00 rows")
      and lines[1].startswith("centroid of T1 is 0.50 columns and 1.00 rows"), text)

# bit 4 in every row, each trim group over as many rows as it has fingers
status, text = placement(CASES / "g4_row_missing.txt")
check("a row without G4 fails", status == 1 and "rows without G4, counted from the top: 7" in text, text)
status, text = placement(CASES / "t3_two_in_one_row.txt")
check("T3 twice in one row fails", status == 1 and "T3 lies in 7 rows, not 8" in text, text)
check("T3 twice in one row: nothing else is named", len(text.strip().splitlines()) == 2, text)

# garbled tables
for case, says in [("wrong_count.txt", "G3 has 31 slots, not 32"),
                   ("wrong_count.txt", "G2 has 17 slots, not 16"),
                   ("unknown_group.txt", "unknown group 'G5' in row 5 from the top, column 1"),
                   ("short_row.txt", "row 8 from the top has 11 slots, not 12"),
                   ("missing_row.txt", "the table has 12 rows, not 13"),
                   ("empty.txt", "the table has 0 rows, not 13"),
                   ("no_such_table.txt", "can't read")]:
    status, text = placement(CASES / case)
    check(f"{case} fails: {says}", status == 1 and says in text, text)

# the sink array's table: the committed one passes, and each rule is its own
status, text = placement(SINK_TABLE, "ndac_array")
check("the committed sink table passes", status == 0 and "passes as a table of ndac_array" in text, text)

# an N0 swapped with a corner N4: a swap that keeps the netlist, caught by the centroid
status, text = placement(CASES / "ndac_n0_swapped_to_corner.txt", "ndac_array")
check("N0 in a corner fails", status == 1, text)
check("N0 in a corner: names N0 and its offset",
      "centroid of N0 is 1.50 columns and 1.00 rows" in text, text)
check("N0 in a corner: N0 is not central",
      "N0 is 7.91 pitches from the core's centre; the nearest 4 slots are within 0.71" in text, text)
check("N0 in a corner: only N0 is named", centroid_lines(text) and
      all("N0" in line for line in centroid_lines(text)), text)

# an N0 two columns off the centre: its centroid just passes, its slot does not
status, text = placement(CASES / "ndac_n0_beside_the_centre.txt", "ndac_array")
check("N0 beside the centre fails on its slot alone", status == 1 and not centroid_lines(text)
      and "N0 is 1.58 pitches from the core's centre" in text, text)

# C over all ten rows
status, text = placement(CASES / "ndac_c_two_in_one_row.txt", "ndac_array")
check("C twice in one row fails", status == 1 and "C lies in 9 rows, not 10" in text
      and len(text.strip().splitlines()) == 2, text)

# a table checked as the wrong array, or as none that exists
status, text = placement(SINK_TABLE)
check("the sink table fails as the source array's",
      status == 1 and "the table has 10 rows, not 13" in text, text[:2000])
status, text = placement(TABLE, "ndac_array")
check("the source table fails as the sink array's",
      status == 1 and "the table has 13 rows, not 10" in text, text[:2000])
status, text = placement(SINK_TABLE, "sink")
check("an unknown array fails", status == 1 and "no array 'sink'" in text, text)

# each layout script stops before drawing a table that fails, and draws one that passes
rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
if shutil.which("magic") is None or not rc.is_file():
    check("magic and the kit's magicrc are there", False, f"magic: {shutil.which('magic')}, {rc}")
else:
    OUT.mkdir(parents=True, exist_ok=True)
    for script, variable, case, passes, says in [
            ("pdac_array", "PDAC", CASES / "t0_swapped_to_corner.txt", False, "centroid of T0"),
            ("pdac_array", "PDAC", TABLE, True, ""),
            ("ndac_array", "NDAC", CASES / "ndac_n0_swapped_to_corner.txt", False, "centroid of N0"),
            ("ndac_array", "NDAC", SINK_TABLE, True, "")]:
        gds = OUT / f"{script}_{case.stem}.gds"
        gds.unlink(missing_ok=True)
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), f"layout/{script}.tcl"],
            cwd=ROOT, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL,
            env={**os.environ, f"{variable}_PLACEMENT": str(case), f"{variable}_GDS": str(gds)})
        text = result.stdout + result.stderr
        if passes:
            check(f"the {script} script draws the committed table",
                  result.returncode == 0 and gds.is_file() and gds.stat().st_size > 0, text[-2000:])
        else:
            check(f"the {script} script stops on a failing table",
                  result.returncode != 0 and not gds.exists() and says in text, text[-2000:])

finish()
