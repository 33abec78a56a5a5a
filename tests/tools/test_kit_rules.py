#!/usr/bin/env python3
"""Tests of tools/kit_rules.py.

Run from the project's root with KLayout's Python: $PYTHON_EXE tests/tools/test_kit_rules.py
Each case prints 'ok' or 'FAIL'; the exit status is the count of failures.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tally import check, finish  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "kit_rules"
BUILD = ROOT / "build" / "tests" / "kit_rules"
SCRIPT = ROOT / "tools" / "kit_rules.py"


try:
    import klayout.db as db
except ImportError:
    check("klayout module present (run with $PYTHON_EXE)", False, sys.executable)
    finish()

# case files name layers as below, or as LAYER/DATATYPE
LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}


def write_gds(case, cells=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for cell_name in cells:
        cell = layout.create_cell(cell_name)
        for line in (CASES / case).read_text().splitlines():
            words = line.split("#")[0].split()
            if not words:
                continue
            name, *corners = words
            number = LAYERS.get(name) or tuple(int(part) for part in name.split("/"))
            cell.shapes(layout.layer(*number)).insert(db.DBox(*map(float, corners)))
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / (Path(case).stem + ".gds")
    layout.write(str(path))
    return path


def run(path, *options, environment=None):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options], cwd=ROOT,
                            capture_output=True, text=True, timeout=600,
                            env={**os.environ, **(environment or {})})
    figures = {match[0]: float(match[1])
               for match in re.findall(r"^\s*(\w+\.\w+) = (-?[\d.]+)$", result.stdout, re.M)}
    return result, figures


def near(value, expected, tolerance=0.005):
    return value is not None and abs(value - expected) <= tolerance


def measure(case, *options, environment=None):
    return run(write_gds(case), *options, environment=environment)


# LU.b: the largest distance, in both orientations and with the farthest point off every corner
for case, expected, status in (("lu_square_10.txt", 10.0, 0),
                               ("lu_within_20.txt", 19.5, 0),
                               ("lu_beyond_20.txt", 20.5, 1),
                               ("lu_strip_horizontal.txt", 41.0, 1),
                               ("lu_strip_vertical.txt", 41.0, 1),
                               ("lu_strip_between_ties.txt", 21.0, 1),
                               ("lu_thick_oxide.txt", 30.0, 1),
                               ("lu_tie_in_nwell.txt", 30.0, 1)):
    result, figures = measure(case)
    distance = figures.get("lu_b.largest_distance_um")
    check(f"LU.b {case}: reads {expected:g} um", near(distance, expected), result.stdout + result.stderr)
    check(f"LU.b {case}: exit {status}", result.returncode == status, result.returncode)
    if status == 1:
        check(f"LU.b {case}: the break is listed", "LU.b breaks" in result.stdout
              and figures.get("lu_b.beyond_limit_area_um2", 0) > 0, result.stdout)

result, figures = measure("lu_strip_between_ties.txt")
check("LU.b: the farthest point of a strip between two ties is its middle",
      near(figures.get("lu_b.farthest_x_um"), 21.0, 0.01), result.stdout)
result, figures = measure("lu_strip_vertical.txt")
check("LU.b: the farthest point of the upright strip is its far end",
      near(figures.get("lu_b.farthest_y_um"), 41.0, 0.01), result.stdout)

# two ties at unequal distances, in both orders: the nearest counts
for case in ("lu_near_tie_left.txt", "lu_near_tie_right.txt"):
    result, figures = measure(case)
    check(f"LU.b {case}: the nearest tie counts (7 um)",
          near(figures.get("lu_b.largest_distance_um"), 7.0) and result.returncode == 0,
          result.stdout + result.stderr)

result, figures = measure("lu_in_nwell.txt")
check("LU.b: N+ inside NWell only is said plainly",
      "no N+ outside NWell" in result.stdout and not any(name.startswith("lu_b.") for name in figures)
      and result.returncode == 0, result.stdout + result.stderr)
result, figures = measure("lu_no_tie.txt")
check("LU.b: N+ with no tie at all breaks", result.returncode == 1 and "no substrate tie" in result.stdout
      and "lu_b.largest_distance_um" not in figures, result.stdout + result.stderr)

# wide-line space: known space, width, run and limit
for case, layer, space, width, run_length, limit, status in (
        ("m1_space_025.txt", "metal1", 0.25, 0.5, 5.0, 0.22, 0),
        ("m1_space_020.txt", "metal1", 0.20, 0.5, 5.0, 0.22, 1),
        ("m1_two_wide_020.txt", "metal1", 0.20, 0.5, 20.0, 0.22, 1),
        ("m3_space_030.txt", "metal3", 0.30, 0.5, 6.0, 0.24, 0),
        ("m3_space_022.txt", "metal3", 0.22, 0.5, 6.0, 0.24, 1),
        ("m4_wide_12.txt", "metal4", 0.50, 12.0, 12.0, 0.6, 1),
        ("m5_wide_short_run.txt", "metal5", 0.50, 12.0, 8.0, 0.24, 0),
        ("m5_narrow_long_run.txt", "metal5", 0.50, 9.0, 20.0, 0.24, 0),
        ("m2_unequal_below.txt", "metal2", 0.26, 1.0, 3.0, 0.24, 0),
        ("m2_unequal_above.txt", "metal2", 0.26, 1.0, 3.0, 0.24, 0),
        ("tm2_space_4.txt", "topmetal2", 4.0, 6.0, 60.0, 5.0, 1)):
    result, figures = measure(case)
    got = [figures.get(f"{layer}.{name}") for name in ("smallest_space_um", "width_um", "run_um", "limit_um")]
    check(f"space {case}: space {space:g}, width {width:g}, run {run_length:g}, limit {limit:g}",
          all(near(value, expected) for value, expected in zip(got, (space, width, run_length, limit))),
          f"{got}\n{result.stdout}{result.stderr}")
    check(f"space {case}: exit {status}, {status} break(s)",
          result.returncode == status and figures.get(f"{layer}.breaks") == status, result.stdout)
    if status:
        check(f"space {case}: the break is listed", re.search(r"M\d\.[ef] breaks|TM2\.bR breaks", result.stdout),
              result.stdout)

result, figures = measure("m4_wide_12.txt")
check("space: 0.5 um beside a 12 um square is judged by the 0.6 um rule",
      "M4.f breaks" in result.stdout and "M4.e breaks" not in result.stdout, result.stdout)

for case, layer, said in (("m1_narrow_020.txt", "metal1", "no Metal1 line wider than 0.3 um"),
                          ("m1_short_run.txt", "metal1", "no shape within"),
                          ("tm2_short_run.txt", "topmetal2", "no shape within")):
    result, figures = measure(case)
    check(f"space {case}: not judged, said plainly", result.returncode == 0 and said in result.stdout
          and f"{layer}.smallest_space_um" not in figures, result.stdout + result.stderr)

# inputs that stop the measurement: exit 2, and no verdict
stopped = {
    "a missing file": run(BUILD / "no_such_layout.gds"),
    "a text file": run(CASES / "garbled.txt"),
    "wrong layer numbers": measure("wrong_layers.txt"),
    "nothing on Activ or the metals": measure("no_measured_layer.txt"),
    "a missing top cell name": measure("m1_space_025.txt", "--top", "no_such_cell"),
    "two top cells": run(write_gds("m1_space_025.txt", cells=("first", "second"))),
    "a missing kit": measure("m1_space_025.txt", environment={"PDK_ROOT": str(BUILD / "nokit")}),
}
truncated = BUILD / "truncated.gds"
truncated.write_bytes(write_gds("m1_space_025.txt").read_bytes()[:150])
stopped["a truncated GDS"] = run(truncated)
empty = db.Layout()
empty.create_cell("top")
empty.write(str(BUILD / "empty.gds"))
stopped["an empty top cell"] = run(BUILD / "empty.gds")
db.Layout().write(str(BUILD / "no_cells.gds"))
stopped["a layout with no cell"] = run(BUILD / "no_cells.gds")
for name, (result, figures) in stopped.items():
    check(f"stop: {name} exits 2 with no verdict",
          result.returncode == 2 and "kit_rules:" in result.stderr and "PASS" not in result.stdout
          and not figures, f"{result.returncode}\n{result.stdout}{result.stderr}")

# the typed-in numbers against the kit's own deck
sys.path.insert(0, str(ROOT / "tools"))
import kit_rules  # noqa: E402


deck = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"
try:
    layers_def = (deck / "layers_def.drc").read_text()
    values = json.loads((deck / "sg13g2_tech_default.json").read_text())["drc_rules"]
except OSError as error:
    check("the kit's deck is readable", False, error)
else:
    deck_names = {"Activ.drawing": "activ_drw", "pSD.drawing": "psd_drw", "nSD.block": "nsd_block",
                  "NWell.drawing": "nwell_drw", "PWell.block": "pwell_block",
                  "DigiSub.drawing": "digisub_drw", "IND.drawing": "ind_drw",
                  "Metal1.drawing": "metal1_drw", "Metal2.drawing": "metal2_drw",
                  "Metal3.drawing": "metal3_drw", "Metal4.drawing": "metal4_drw",
                  "Metal5.drawing": "metal5_drw", "TopMetal2.drawing": "topmetal2_drw"}
    for name, number in kit_rules.LAYERS.items():
        found = re.search(rf"^{deck_names[name]} = get_polygons\((\d+), (\d+)\)", layers_def, re.M)
        check(f"deck: {name} is {number[0]}/{number[1]}",
              found is not None and (int(found[1]), int(found[2])) == number, found)

    def rule_values(rule):
        return (values.get(f"{rule}_w"), values.get(f"{rule}_cr"), values.get(rule))

    check("deck: LU.b is 20 um", values.get("LU_b") == kit_rules.LU_B_LIMIT, values.get("LU_b"))
    for metal, rule, wider, run_above, space in kit_rules.SPACE_RULES:
        key = {"M1": "M1", "TM2": "TM2"}.get(rule.split(".")[0], "Mn") + "_" + rule.split(".")[1]
        check(f"deck: {rule} is wider than {wider:g}, run above {run_above:g}, space {space:g}",
              rule_values(key) == (wider, run_above, space), rule_values(key))

finish(summary=True)
