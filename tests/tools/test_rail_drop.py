#!/usr/bin/env python3
"""Tests of benches/rail_drop.py.

Run from the project's root with KLayout's Python: $PYTHON_EXE tests/tools/test_rail_drop.py
Each case prints 'ok' or 'FAIL'; the exit status is the count of failures.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tally import check, finish  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "rail_drop"
BUILD = ROOT / "build" / "tests" / "rail_drop"
SCRIPT = ROOT / "benches" / "rail_drop.py"


try:
    import klayout.db as db
except ImportError:
    check("klayout module present (run with $PYTHON_EXE)", False, sys.executable)
    finish()

LAYERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25)}


def write_gds(case, cell_name="rail_case"):
    """Case lines: LAYER x1 y1 x2 y2, LAYER polygon x1 y1 x2 y2 ..., or label LAYER NAME x y, in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for line in (CASES / case).read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "label":
            _, layer, name, x, y = words
            cell.shapes(layout.layer(*TEXTS[layer])).insert(db.DText(name, db.DTrans(float(x), float(y))))
        elif words[1] == "polygon":
            corners = list(map(float, words[2:]))
            cell.shapes(layout.layer(*LAYERS[words[0]])).insert(
                db.DPolygon([db.DPoint(x, y) for x, y in zip(corners[::2], corners[1::2])]))
        else:
            cell.shapes(layout.layer(*LAYERS[words[0]])).insert(db.DBox(*map(float, words[1:])))
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / (Path(case).stem + ".gds")
    layout.write(str(path))
    return path


def run(layout, table, *options, name=None, settings=None):
    out = BUILD / (name or Path(layout).stem + "_" + Path(table).stem + "_" + "_".join(o.strip("-") for o in options))
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(settings or {})
    result = subprocess.run([sys.executable, str(SCRIPT), str(layout), str(CASES / table), "--rail", "VDD",
                             "--out", str(out), *options],
                            cwd=ROOT, capture_output=True, text=True, timeout=600, env=environment)
    figures = {match[0]: float(match[1])
               for match in re.findall(r"^(\w+) = (-?[\d.]+)$", result.stdout, re.M)}
    return result, figures


def near(value, expected, share=0.01):
    return value is not None and abs(value - expected) <= share * abs(expected)


def uv(figures, name):
    value = figures.get(name)
    return None if value is None else value * 1e3


# One strap, 0.44 Ohm/um (0.088 Ohm/sq, 0.2 um), cuts of 9 Ohm, 1.5 uA a finger.
# Fed below: the feed cut carries 3 uA (27 uV), 5 um of strap 3 uA (6.6 uV),
# the lower finger's cut 1.5 uA (13.5 uV): 47.1 uV; 15 um more of strap at
# 1.5 uA (9.9 uV) and the upper finger's cut: 57.0 uV. Fed above, the two
# swap. A factor of 2 in any part moves one of them by 10% or more.
for case, upper, lower in (("one_strap_bottom_feed.txt", 57.0, 47.1),
                           ("one_strap_top_feed.txt", 47.1, 57.0)):
    result, figures = run(write_gds(case), "two_rows.txt")
    check(f"{case}: upper finger {upper:g} uV, lower {lower:g} uV",
          near(uv(figures, "mean_U_mv"), upper) and near(uv(figures, "mean_L_mv"), lower),
          result.stdout + result.stderr)
    check(f"{case}: spread 9.9 uV, largest drop {max(upper, lower):g} uV",
          near(uv(figures, "spread_mv"), 9.9) and near(uv(figures, "drop_max_mv"), max(upper, lower)),
          result.stdout)
    named = "largest mean U, least L" if upper > lower else "largest mean L, least U"
    row = 1 if upper > lower else 2
    check(f"{case}: {named}, largest drop in row {row}",
          named in result.stdout and f"largest drop at row {row} from the top" in result.stdout, result.stdout)
    check(f"{case}: 2 fingers, 3 uA", figures.get("fingers_on") == 2 and near(figures.get("current_ua"), 3.0),
          result.stdout)

# Corners: the high-end set (Metal2 0.103 Ohm/sq, 0.515 Ohm/um; cuts 20 Ohm):
# 60 + 7.725 + 30 = 97.725 uV and 60 + 7.725 + 11.5875 + 30 = 109.3125 uV.
# At 127 C every resistor is 1 + 0.00353 x 100 = 1.353 times its 27 C value.
bottom = write_gds("one_strap_bottom_feed.txt")
result, figures = run(bottom, "two_rows.txt", "--res", "wcs")
check("wcs: 97.725 and 109.3125 uV", near(uv(figures, "mean_L_mv"), 97.725)
      and near(uv(figures, "mean_U_mv"), 109.3125), result.stdout + result.stderr)
result, figures = run(bottom, "two_rows.txt", "--res", "bcs")
check("bcs: Metal2 0.073 Ohm/sq, cuts 5 Ohm: 15 + 5.475 + 7.5 = 27.975 uV below",
      near(uv(figures, "mean_L_mv"), 27.975), result.stdout + result.stderr)
result, figures = run(bottom, "two_rows.txt", "--temp", "127")
check("127 C: 1.353 x 57.0 = 77.121 uV", near(uv(figures, "drop_max_mv"), 77.121), result.stdout + result.stderr)
check("127 C: 1.353 x 9.9 = 13.3947 uV of spread", near(uv(figures, "spread_mv"), 13.3947), result.stdout)
result, figures = run(bottom, "two_rows.txt", "--finger-current", "3e-6")
check("3 uA a finger doubles every drop: 114.0 uV", near(uv(figures, "drop_max_mv"), 114.0),
      result.stdout + result.stderr)

# The right finger reaches the feed through 5 um of strap (1.5 uA, 3.3 uV),
# a cut (13.5), 6 um of 1 um Metal1 (0.66 Ohm, 0.99 uV), a cut (13.5), 5 um
# of its own strap (3.3) and its cut (13.5), after the left one's common
# path of 33.6 uV: 81.69 uV against the left finger's 47.1.
result, figures = run(write_gds("two_straps.txt"), "one_row.txt")
check("two straps: left 47.1 uV, right 81.69 uV",
      near(uv(figures, "mean_A_mv"), 47.1) and near(uv(figures, "mean_B_mv"), 81.69), result.stdout + result.stderr)
check("two straps: spread 34.59 uV, largest mean B, largest drop in column 2",
      near(uv(figures, "spread_mv"), 34.59) and "largest mean B, least A" in result.stdout
      and "column 2 of the table (B)" in result.stdout, result.stdout)

# Two cuts of 9 Ohm share the finger's 1.5 uA, 0.75 uA entering the strip at
# each: the strip (0.147 Ohm) and the strap (0.176 Ohm) between them carry
# 0.0072 uA, so the cuts read 6.815 uV above the strap at 5.3 um, which sits
# at 13.5 + 1.5 x 2.112 = 16.668 uV: 23.483 uV. One cut alone would read 30.2.
result, figures = run(write_gds("two_cut_strip.txt"), "one_slot.txt")
check("two cuts in parallel: 23.483 uV", near(uv(figures, "drop_max_mv"), 23.483, 0.001),
      result.stdout + result.stderr)
check("one group: no spread", figures.get("spread_mv") == 0.0, result.stdout)

# The ring's fingers carry nothing: 1.5 uA through the feed cut (13.5 uV),
# 10 um of strap (6.6 uV) and the middle finger's cut (13.5 uV).
result, figures = run(write_gds("ring_of_dummies.txt"), "one_slot.txt")
check("ring of dummies: one finger on, 33.6 uV", figures.get("fingers_on") == 1
      and near(uv(figures, "mean_A_mv"), 33.6) and "2 dummies off" in result.stdout, result.stdout + result.stderr)

# Abutting boxes of one Metal1 shape are joined where they meet: from the
# fed rail up the side (10 squares, 1.1 Ohm), along the top rail to the cut
# (7.5 squares, 0.825 Ohm), the cut (9), 6 um of strap (2.64) and the
# finger's cut (9): 22.565 Ohm, 33.8475 uV at 1.5 uA.
result, figures = run(write_gds("tiled_rail.txt"), "one_slot.txt")
check("tiled rail: 33.8475 uV through the side and the top rail", near(uv(figures, "drop_max_mv"), 33.8475),
      result.stdout + result.stderr)

# the extracted netlist must hold as many mirror fingers as the slots that are on
result, figures = run(bottom, "two_rows.txt", "--bias", "VB", "--netlist", str(CASES / "two_mirrors.spice"))
check("netlist with two mirrors on VB and VDD agrees", result.returncode == 0 and figures.get("fingers_on") == 2,
      result.stdout + result.stderr)

# the sink's path in three states
def path(netlist="pair_branches.spice", gm="gm_resistor.sp", centring="U", mirrors="three_mirrors.spice"):
    return ["--bias", "VB", "--netlist", str(CASES / mirrors), "--header", str(CASES / "header_stand_in.spice"),
            "--branch", "XRVSSF", "--branch-netlist", str(CASES / netlist), "--centring", centring,
            "--gm-deck", str(CASES / gm)]


# Three fingers up one strap, 5, 10 and 15 um from the feed cut, the far one
# the centring group U; 10 Ohm of branch from the feed to the star; a 1 kOhm
# resistor from 0.125 V as the gm/I deck's array, 8 /V. Search, 4.5 uA: the
# branch 45 uV, the feed cut 40.5, the strap 9.9, 6.6 and 3.3, each finger's
# cut 13.5: 108.9, 115.5 and 118.8 uV. Cathodic, the two near fingers: 77.1
# and 80.4 uV. Anodic, the far one alone: 51.9 uV. The cathodic phase gains
# 8 x (31.8 + 35.1) / 2 uV = 0.02676%; the anodic phase loses the cell's gain,
# 8 x 66.9 uV, times one finger over two: 0.02676%. Charge error 0.05352%,
# the cathodic phase the stronger. The top-fed strap with the table upside
# down is the same circuit with the fingers in the other order.
ring = write_gds("ring_of_dummies.txt")
top_fed = write_gds("three_fingers_top_feed.txt")
for layout, table in ((ring, "three_rows.txt"), (top_fed, "centring_below.txt")):
    result, figures = run(layout, table, *path(), name=f"states_{layout.stem}")
    case = f"three states, {layout.stem}"
    check(f"{case}: gm/I 8 /V, branch 10 Ohm", near(figures.get("gm_over_i"), 8.0, 0.001)
          and near(figures.get("branch_ohm"), 10.0, 0.001), result.stdout + result.stderr)
    check(f"{case}: search mean 114.4 uV, largest 118.8 uV",
          near(uv(figures, "search_mean_mv"), 114.4) and near(uv(figures, "search_max_mv"), 118.8), result.stdout)
    check(f"{case}: cathodic mean 78.75 uV, largest 80.4 uV",
          near(uv(figures, "cathodic_mean_mv"), 78.75) and near(uv(figures, "cathodic_max_mv"), 80.4), result.stdout)
    check(f"{case}: anodic 51.9 uV", near(uv(figures, "anodic_mean_mv"), 51.9)
          and near(uv(figures, "anodic_max_mv"), 51.9), result.stdout)
    check(f"{case}: cathodic +0.02676%, anodic -0.02676%, charge error +0.05352%",
          near(figures.get("cathodic_charge_pct"), 0.02676) and near(figures.get("anodic_charge_pct"), -0.02676)
          and near(figures.get("charge_error_pct"), 0.05352), result.stdout)
    check(f"{case}: the drawn rail's rows against the feed: largest 73.8 uV, spread 73.8 - 67.2 = 6.6 uV",
          near(uv(figures, "drop_max_mv"), 73.8) and near(uv(figures, "spread_mv"), 6.6), result.stdout)

# the branch's value with a suffix on a continuation line, at the corners
# of TopMetal2 (x 15/11 high, x 7/11 low) and at 127 C (x 1.353)
result, figures = run(ring, "three_rows.txt", *path("pair_branch_milliohm.spice"), name="branch_suffix")
check("r=10000m on a continuation line: 10 Ohm, charge error 0.05352%",
      near(figures.get("branch_ohm"), 10.0, 0.001) and near(figures.get("charge_error_pct"), 0.05352),
      result.stdout + result.stderr)
for options, ohms in ((("--res", "wcs"), 13.6364), (("--res", "bcs"), 6.3636), (("--temp", "127"), 13.53)):
    result, figures = run(ring, "three_rows.txt", *path(), *options, name=f"branch_{options[1]}")
    check(f"branch at {' '.join(options)}: {ohms:g} Ohm", near(figures.get("branch_ohm"), ohms, 0.001),
          result.stdout + result.stderr)

# the product's netlist: the far channel's branch is the longer one
sys.path.insert(0, str(ROOT / "benches"))
import rail_drop  # noqa: E402

try:
    near_branch = rail_drop.read_branch(ROOT / "ip" / "channel_pair.sp", "XRVSSN")[0]
    far_branch = rail_drop.read_branch(ROOT / "ip" / "channel_pair.sp", "XRVSSF")[0]
except rail_drop.Stop as error:
    check("ip/channel_pair.sp: both VSS branches read", False, error)
else:
    check("ip/channel_pair.sp: XRVSSF is longer than XRVSSN", far_branch > near_branch > 0, (near_branch, far_branch))

# the real gm/I deck with a resistor as the array, on the kit's bias at
# tt: 1 kOhm from VDD/2 = 1.65 V gives 1 / 1.65 V = 0.60606 /V
kit_models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
osdi = sorted((kit_models / "osdi").glob("*.osdi"))
if not osdi:
    check("the kit's OSDI models are present", False, kit_models)
else:
    start = BUILD / "kit"
    start.mkdir(parents=True, exist_ok=True)
    (start / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {model}\n" for model in osdi))
    header = start / "header_tt.spice"
    header.write_text("".join(f".lib {kit_models / 'models' / library} {section}\n" for library, section in (
        ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")))
        + ".temp 27\n.param vdd=3.3\n")
    options = path(gm="gm_resistor.sp", mirrors="resistor_sink.spice")
    options[options.index("--gm-deck") + 1] = str(ROOT / "benches" / "rail_drop_gm.sp")
    options[options.index("--header") + 1] = str(header)
    result, figures = run(ring, "three_rows.txt", *options, name="gm_deck_kit",
                          settings={"SPICE_USERINIT_DIR": str(start)})
    check("benches/rail_drop_gm.sp, a 1 kOhm array: gm/I 0.60606 /V", near(figures.get("gm_over_i"), 0.60606, 0.001),
          result.stdout + result.stderr)

# inputs that stop the measurement: exit 2, a plain message, no figures
without_header = path()
without_header[without_header.index("--header") + 1] = ""
stopped = {
    "a missing GDS": (run(BUILD / "no_such_layout.gds", "two_rows.txt"), "no layout file"),
    "a file that is no GDS": (run(CASES / "not_a_layout.txt", "two_rows.txt"), "can't read"),
    "a bent strap": (run(write_gds("bent_strap.txt"), "one_slot.txt"), "is not a straight upright strap"),
    "a rail drawn as one polygon": (run(write_gds("drawn_polygon.txt"), "one_slot.txt"),
                                    "is neither straight rails nor a finger's source strip"),
    "an empty rail": (run(write_gds("empty_rail.txt"), "one_slot.txt"), "feeds no finger strip"),
    "no label": (run(write_gds("no_label.txt"), "two_rows.txt"), "no label VDD"),
    "a missing placement table": (run(bottom, "no_such_table.txt"), "can't read the placement table"),
    "a table that the grid can't hold": (run(bottom, "three_rows.txt"), "does not hold"),
    "one mirror in the netlist for two slots": (
        run(bottom, "two_rows.txt", "--bias", "VB", "--netlist", str(CASES / "one_mirror.spice")),
        "has 1 mirror fingers"),
    "a netlist without the cell": (
        run(bottom, "two_rows.txt", "--bias", "VB", "--netlist", str(CASES / "not_a_layout.txt")),
        "no subcircuit rail_case"),
    "a netlist without --bias": (run(bottom, "two_rows.txt", "--netlist", str(CASES / "two_mirrors.spice")),
                                 "needs --bias"),
    "an unknown resistor corner": (run(bottom, "two_rows.txt", "--res", "slow"), "unknown resistor corner"),
    "a netlist without the branch": (run(ring, "three_rows.txt", *path("pair_near_only.spice"), name="no_branch"),
                                     "no element XRVSSF"),
    "a missing branch netlist": (run(ring, "three_rows.txt", *path("no_such_pair.spice"), name="no_pair"),
                                 "can't read the netlist"),
    "a branch whose value is an expression": (
        run(ring, "three_rows.txt", *path("pair_branch_expression.spice"), name="branch_expression"),
        "no resistance that reads as a number"),
    "a branch that is no Rparasitic": (run(ring, "three_rows.txt", *path("pair_branch_rppd.spice"), name="rppd"),
                                       "is not an instance of the kit's Rparasitic"),
    "a branch with tc2": (run(ring, "three_rows.txt", *path("pair_branch_tc2.spice"), name="tc2"), "sets tc2"),
    "a branch written twice": (run(ring, "three_rows.txt", *path("pair_branch_twice.spice"), name="twice"),
                               "has 2 elements named XRVSSF"),
    "a branch without the centring group": (
        run(ring, "three_rows.txt", *path()[:-4], "--gm-deck", str(CASES / "gm_resistor.sp"), name="no_centring"),
        "--branch needs --centring"),
    "a branch without the gm/I deck": (run(ring, "three_rows.txt", *path()[:-2], name="no_gm_deck"),
                                       "--branch needs --gm-deck"),
    "a centring group with no slot": (run(ring, "three_rows.txt", *path(centring="C"), name="centring_c"),
                                      "no slot of the centring group C"),
    "a centring group that is every slot": (
        run(ring, "one_slot.txt", *path(centring="A", mirrors="one_mirror.spice"), name="centring_all"),
        "the cathodic phase has no finger"),
    "a centring group without a branch": (run(ring, "three_rows.txt", "--centring", "U"), "go with --branch"),
    "a gm/I deck without the corner's models": (run(ring, "three_rows.txt", *without_header, name="no_header"),
                                                "needs the corner's models"),
    "a missing gm/I deck": (run(ring, "three_rows.txt", *path(gm="no_such_deck.sp"), name="no_deck"),
                            "can't read the gm/I deck"),
    "a gm/I deck whose array draws nothing": (run(ring, "three_rows.txt", *path(gm="gm_dead.sp"), name="dead"),
                                              "draws no current"),
    "a gm/I deck whose current rises with VSS": (
        run(ring, "three_rows.txt", *path(gm="gm_reversed.sp"), name="reversed"), "does not fall as VSS rises"),
    "a gm/I deck with no Vsnk": (run(ring, "three_rows.txt", *path(gm="gm_no_step.sp"), name="no_step"),
                                 "ngspice failed"),
}
for name, ((result, figures), said) in stopped.items():
    check(f"stop: {name} exits 2 and says '{said}'",
          result.returncode == 2 and said in result.stderr and "rail_drop:" in result.stderr and not figures,
          f"{result.returncode}\n{result.stdout}{result.stderr}")

# the typed-in kit values against the kit's own files
kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech"
try:
    extract = (kit / "magic" / "ihp-sg13g2-extract.tech").read_text()
    models = (kit / "ngspice" / "models" / "resistors_mod.lib").read_text()
    layer_table = (kit / "klayout" / "tech" / "sg13g2.lyp").read_text()
except OSError as error:
    check("the kit's files are readable", False, error)
else:
    sets = {}
    for block in re.split(r"^variants ", extract, flags=re.M)[1:]:
        header, _, body = block.partition("\n")
        values = {f"metal{n}": int(m[1]) / 1000 for n in (1, 2)
                  for m in [re.search(rf"^\s*resist \(allm{n}\)/metal{n}\s+(\d+)", body, re.M)] if m}
        via = re.search(r"^\s*contact via1\s+(\d+)", body, re.M)
        if via:
            values["via1"] = int(via[1]) / 1000
        for name in re.findall(r"\((\w*)\)", header) if values else ():
            sets.setdefault(name, values)
    for corner, variant in (("typ", ""), ("wcs", "hrhc"), ("bcs", "lrhc")):
        check(f"kit: the {corner} set is Magic's ({variant or 'nominal'}) set",
              sets.get(variant) == rail_drop.SHEET[corner], (sets.get(variant), rail_drop.SHEET[corner]))
    top_metal = {}
    for block in re.split(r"^variants ", extract, flags=re.M)[1:]:
        header, _, body = block.partition("\n")
        sheet = re.search(r"^\s*resist \(allm7\)/metal7\s+(\d+)", body, re.M)
        for name in re.findall(r"\((\w*)\)", header) if sheet else ():
            top_metal.setdefault(name, int(sheet[1]) / 1000)
    for corner, variant in (("typ", ""), ("wcs", "hrhc"), ("bcs", "lrhc")):
        check(f"kit: TopMetal2's {corner} sheet is Magic's ({variant or 'nominal'})",
              top_metal.get(variant) == rail_drop.BRANCH_SHEET[corner],
              (top_metal.get(variant), rail_drop.BRANCH_SHEET[corner]))
    coefficient = re.search(r"\.subckt Rparasitic.*?TC1=([\d.eE+-]+)", models, re.S)
    check("kit: Rparasitic's TC1", coefficient is not None and float(coefficient[1]) == rail_drop.TC1, coefficient)
    numbers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", layer_table, re.S):
        name = re.search(r"<name>([^<]+)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            numbers[name[1]] = (int(source[1]), int(source[2]))
    for name, number in (("Metal1.drawing", rail_drop.METAL1), ("Via1.drawing", rail_drop.VIA1),
                         ("Metal2.drawing", rail_drop.METAL2)):
        check(f"kit: {name} is {number[0]}/{number[1]}", numbers.get(name) == number, numbers.get(name))

finish(summary=True)
