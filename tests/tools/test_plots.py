#!/usr/bin/env python3
"""Tests of the readers of the plot scripts in tools/ (nothing is drawn, so
matplotlib is not needed) and of tools/pngnote.py.

Run from the project's root: python3 tests/tools/test_plots.py
Each case prints 'ok' or 'FAIL'; the exit status is the count of failures.
Inputs: tests/cases/plots/ (see its README); the broken ones are made from
those in a temporary folder.
"""
import shutil
import struct
import subprocess
import sys
import tempfile
import zlib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tally import check, finish  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "plots"
TOOLS = ROOT / "tools"
sys.path.insert(0, str(TOOLS))
import plot_compliance  # noqa: E402  (matplotlib is imported only when drawing)
import plot_model_mc  # noqa: E402
import plot_system  # noqa: E402
import plot_trim  # noqa: E402
import pngnote  # noqa: E402


def fails(name, reader, *args, says=""):
    """the reader raises ValueError whose message holds says"""
    try:
        reader(*args)
    except ValueError as error:
        check(name, says in str(error), f"message: {error}")
        return
    check(name, False, "read without an error")


def run(script, *args):
    return subprocess.run([sys.executable, str(TOOLS / script), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def edit(source, target, change):
    """copy of a text file with change(lines) applied"""
    lines = Path(source).read_text().splitlines()
    Path(target).write_text("\n".join(change(lines)) + "\n")


def near(a, b):
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b))


with tempfile.TemporaryDirectory() as scratch:
    scratch = Path(scratch)

    # ---- trim: the staircase of each corner from its own folder ----
    runs = plot_trim.read_run(CASES / "trim_run")
    tt, ss, ff = runs["tt"], runs["ss_cold"], runs["ff_hot"]
    check("trim: 32 codes at each corner", all(len(runs[c][0]) == 32 for c in runs), runs.keys())
    check("trim: tt code 5 is 176 uA", near(tt[0][5], 176e-6), tt[0][5])
    check("trim: ss_cold sink is 175 uA", near(ss[1], 175e-6), ss[1])
    check("trim: ff_hot code 31 is 220.3 uA", near(ff[0][31], 220.3e-6), ff[0][31])
    check("trim: codes in order", all(tt[0][k] < tt[0][k + 1] for k in range(31)), tt[0])
    check("trim: kept codes 13, 13, 15", (tt[2], ss[2], ff[2]) == (13, 13, 15), (tt[2], ss[2], ff[2]))

    def trim_case(name, corner, change, says):
        folder = scratch / f"trim_{name}"
        shutil.copytree(CASES / "trim_run", folder)
        log = folder / "spec" / "trim" / corner / "run.log"
        edit(log, log, change)
        fails(f"trim: {name} fails", plot_trim.read_run, folder, says=says)

    trim_case("code missing", "ss_cold", lambda ls: [x for x in ls if x != "staircase: 7 0.0001677"],
              "codes missing")
    trim_case("code twice", "tt", lambda ls: ls + ["staircase: 3 0.0001736"], "read twice")
    trim_case("garbled current", "ff_hot",
              lambda ls: [x.replace("staircase: 9 ", "staircase: 9 abc") for x in ls], "not a number")
    trim_case("row with three numbers", "tt",
              lambda ls: [x + " 1" if x.startswith("staircase: 4 ") else x for x in ls], "expected 2")
    trim_case("code out of range", "tt",
              lambda ls: [x.replace("staircase: 31 ", "staircase: 32 ") for x in ls], "not one of")
    trim_case("sink row missing", "ss_cold", lambda ls: [x for x in ls if "staircase_sink" not in x],
              "staircase_sink")
    trim_case("negative current", "tt",
              lambda ls: [x.replace("staircase_sink: ", "staircase_sink: -") for x in ls], "not positive")
    trim_case("kept code missing", "ff_hot", lambda ls: [x for x in ls if "trim_code" not in x],
              "trim_code")
    # the tt log in the ss_cold folder: its temperature gives it away
    folder = scratch / "trim_swapped"
    shutil.copytree(CASES / "trim_run", folder)
    shutil.copy(CASES / "trim_run/spec/trim/tt/run.log", folder / "spec/trim/ss_cold/run.log")
    fails("trim: corners swapped fail", plot_trim.read_run, folder, says="not a run at ss_cold")
    folder = scratch / "trim_two_corners"
    shutil.copytree(CASES / "trim_run", folder)
    shutil.rmtree(folder / "spec/trim/ff_hot")
    fails("trim: a corner missing fails", plot_trim.read_run, folder, says="ff_hot")
    result = run("plot_trim.py", scratch / "no_such_run", scratch / "out.png")
    check("trim: a missing run exits 2 and draws nothing",
          result.returncode == 2 and "plot_trim:" in result.stderr and not (scratch / "out.png").exists(),
          result.stderr)
    result = run("plot_trim.py", folder, scratch / "out.png")
    check("trim: a missing corner exits 2", result.returncode == 2 and "ff_hot" in result.stderr,
          result.stderr)

    # ---- compliance: each corner's sweep, signs as logged ----
    logs = [f"{c}={CASES / f'blocks_{c}.log'}" for c in ("tt", "ss_cold", "ff_hot")]
    sweeps, _ = plot_compliance.read_all(logs)
    vdd, sweep = sweeps["tt"]
    check("compliance: tt at 3.3 V with 321 points", vdd == 3.3 and len(sweep) == 321, (vdd, len(sweep)))
    check("compliance: ss_cold 291 points, ff_hot 351",
          (len(sweeps["ss_cold"][1]), len(sweeps["ff_hot"][1])) == (291, 351),
          (len(sweeps["ss_cold"][1]), len(sweeps["ff_hot"][1])))
    check("compliance: tt row at VMID, sink negative", sweep[160] == (1.65, -186e-6, 210e-6), sweep[160])
    check("compliance: ff_hot first row", sweeps["ff_hot"][1][0] == (0.05, -20e-6, 230e-6),
          sweeps["ff_hot"][1][0])
    rows, mid = plot_compliance.normalised(*sweeps["ss_cold"])
    check("compliance: ss_cold VMID is 1.5 V", mid == (1.5, -170e-6, 190e-6), mid)
    check("compliance: sink at 50 % 0.25 V from VSS", near(rows[20][1], 50) and rows[20][0] == 0.25, rows[20])
    check("compliance: source at 50 % 0.25 V from VDD", near(rows[-21][2], 50) and rows[-21][0] == 2.75,
          rows[-21])
    # the order of the words does not matter, the corner names do
    again, _ = plot_compliance.read_all(logs[::-1])
    check("compliance: words in any order", again == sweeps)

    def blocks_case(name, corner, change, says):
        log = scratch / f"blocks_{name.replace(' ', '_')}.log"
        edit(CASES / f"blocks_{corner}.log", log, change)
        words = [w if not w.startswith(corner + "=") else f"{corner}={log}" for w in logs]
        fails(f"compliance: {name} fails", plot_compliance.read_all, words, says=says)

    blocks_case("point missing", "tt", lambda ls: [x for x in ls if not x.startswith("sweep: 1 ")],
                "320 sweep rows, expected 321")
    blocks_case("point out of place", "tt",
                lambda ls: [x.replace("sweep: 1 ", "sweep: 1.005 ") for x in ls], "expected 1 V")
    blocks_case("end missing", "ff_hot", lambda ls: ls[:-1], "350 sweep rows, expected 351")
    blocks_case("garbled row", "ss_cold",
                lambda ls: [x.replace("sweep: 0.5 ", "sweep: 0.5 x") for x in ls], "not numbers")
    blocks_case("short row", "tt",
                lambda ls: [" ".join(x.split()[:3]) if x.startswith("sweep: 2 ") else x for x in ls],
                "expected 3")
    blocks_case("no vdd_v", "tt", lambda ls: [x for x in ls if not x.startswith("vdd_v")], "vdd_v")
    fails("compliance: sides swapped fail", plot_compliance.normalised, 3.3,
          [(v, b, a) for v, a, b in sweep], says="sink must be negative")
    fails("compliance: corners swapped fail", plot_compliance.read_all,
          [logs[0], f"ss_cold={CASES / 'blocks_ff_hot.log'}", logs[2]], says="not a run at ss_cold")
    fails("compliance: a corner missing fails", plot_compliance.read_all, logs[:2], says="no log for ff_hot")
    fails("compliance: a corner twice fails", plot_compliance.read_all, logs + logs[:1], says="twice")
    fails("compliance: an unknown corner fails", plot_compliance.read_all, logs[:2] + [f"fs={CASES}"],
          says="not CORNER=LOG")
    result = run("plot_compliance.py", logs[0], logs[1], f"ff_hot={scratch / 'none.log'}",
                 scratch / "out.png")
    check("compliance: a missing log exits 2 and draws nothing",
          result.returncode == 2 and "plot_compliance: cannot read" in result.stderr
          and not (scratch / "out.png").exists(), result.stderr)

    # ---- model under mismatch: samples by corner, signs kept ----
    values = plot_model_mc.read(CASES / "model_mc.csv")
    check("model_mc: three corners of four samples", {c: len(v) for c, v in values.items()}
          == {"tt": 4, "ss_cold": 4, "ff_hot": 4}, values)
    check("model_mc: tt in sample order", values["tt"] == [0.42, -0.87, 1.12, 0.05], values["tt"])
    check("model_mc: ss_cold sample 1 negative", values["ss_cold"][0] == -1.31, values["ss_cold"])
    check("model_mc: ff_hot from its settings' where, out of order",
          values["ff_hot"] == [0.9, 1.62, -0.3, 0.11], values["ff_hot"])

    def csv_case(name, change, says):
        path = scratch / f"mc_{name.replace(' ', '_')}.csv"
        edit(CASES / "model_mc.csv", path, change)
        fails(f"model_mc: {name} fails", plot_model_mc.read, path, says=says)

    csv_case("corner missing", lambda ls: [x for x in ls if ",ff_hot " not in x], "no model_post_mc rows at ff_hot")
    csv_case("sample missing", lambda ls: [x for x in ls if "ss_cold sample 3," not in x], "expected 1 to 4")
    csv_case("sample twice", lambda ls: ls + ["model_post_mc,tt sample 2,0.3,%,schematic"], "read twice")
    csv_case("garbled value", lambda ls: [x.replace(",-0.87,", ",-0.8x7,") for x in ls], "not a number")
    csv_case("no sample number", lambda ls: [x.replace("tt sample 4", "tt") for x in ls], "no corner and sample")
    csv_case("unknown corner", lambda ls: [x.replace("tt sample 4", "fs sample 4") for x in ls], "corner 'fs'")
    csv_case("wrong unit", lambda ls: [x.replace("0.05,%", "0.05,pp") for x in ls], "unit")
    csv_case("no columns", lambda ls: ls[1:], "no row, where and value")
    csv_case("no rows of its own", lambda ls: [x for x in ls if "model_post_mc" not in x], "no model_post_mc")
    result = run("plot_model_mc.py", scratch / "none.csv", scratch / "out.png")
    check("model_mc: a missing file exits 2 and draws nothing",
          result.returncode == 2 and "plot_model_mc: cannot read" in result.stderr
          and not (scratch / "out.png").exists(), result.stderr)

    # ---- system: the waveform reader's failures exit 2 ----
    result = run("plot_system.py", scratch, scratch / "out.png")
    check("system: a folder without waves exits 2", result.returncode == 2 and "missing" in result.stderr,
          result.stderr)
    shutil.copy(ROOT / "tests/cases/waves_garbled.txt", scratch / "system_waves.txt")
    result = run("plot_system.py", scratch, scratch / "out.png")
    check("system: garbled waves exit 2", result.returncode == 2 and "plot_system:" in result.stderr,
          result.stderr)

    # ---- pngnote: the chunk goes in after the header and reads back ----
    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))
    png = scratch / "one.png"
    png.write_bytes(pngnote.SIGNATURE + chunk(b"IHDR", struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0))
                    + chunk(b"IDAT", zlib.compress(b"\0\0")) + chunk(b"IEND", b""))
    pngnote.note(png, "generated by test_plots.py")
    data = png.read_bytes()
    check("pngnote: the note reads back", pngnote.read_notes(png) == {"Description": "generated by test_plots.py"},
          pngnote.read_notes(png))
    check("pngnote: the note follows the header", data[33 + 4:33 + 8] == b"tEXt", data[33:41])
    fails("pngnote: not a PNG fails", pngnote.note, CASES / "README", "x", says="not a PNG")

finish(summary=True)
