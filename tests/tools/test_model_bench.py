#!/usr/bin/env python3
"""Tests of benches/model.py, the model bench's reading and fitting.

Run from the project's root: python3 tests/tools/test_model_bench.py
Each case prints 'ok' or 'FAIL'; the exit status is the count of failures.
Inputs: tests/cases/model_bench/ (typed out by its make_cases.py), sweeps
drawn here from the model's own equations with known g and knees, and the
model's trim steps run alone in Icarus (step_tb.sv) on a parameter file
written here.
"""
import importlib.util
import os
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tally import check, finish  # noqa: E402


ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "model_bench"
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def fails(name, call, words):
    """the call must raise BenchError naming `words`"""
    try:
        result = call()
    except bench.BenchError as problem:
        check(name, words in str(problem), f"raised '{problem}'")
        return
    check(name, False, f"returned {result!r}")


def case(name):
    return (CASES / name).read_text()


# ---- figures: echoed lines once each; ngspice's padded measure lines are not figures ----
text = case("blocks_good.log")
found = bench.figures(text, ["r_sh", "c_caln"], "blocks_good")
check("figures: r_sh", found["r_sh"] == 350, found)
check("figures: c_caln", found["c_caln"] == 2.5e-12, found)
fails("figures: a measure line is not a figure", lambda: bench.figures(text, ["mi"], "good"), "no mi")
fails("figures: printed twice fails", lambda: bench.figures(case("blocks_twice.log"), ["c_caln"],
      "twice"), "printed twice")
fails("figures: missing fails", lambda: bench.figures(text, ["v_os"], "good"), "no v_os")
fails("figures: not a number fails", lambda: bench.figures("r_sh = 3x5", ["r_sh"], "x"),
      "not a number")
fails("figures: nan fails", lambda: bench.figures("r_sh = nan", ["r_sh"], "x"), "not finite")

# ---- states and groups ----
states = bench.rows(text, "state", 3, "blocks_good")
g = bench.groups(states, "blocks_good")
check("groups: sink bit 4 is 96 uA, positive", abs(g["i_n"][4] - 96e-6) < 1e-12, g["i_n"])
check("groups: sink bit 0 is 6 uA", abs(g["i_n"][0] - 6e-6) < 1e-12, g["i_n"])
check("groups: centring cell 24 uA", abs(g["i_ctr"] - 24e-6) < 1e-12, g["i_ctr"])
check("groups: source bit 3 is 48.8 uA", abs(g["i_p"][3] - 48.8e-6) < 1e-12, g["i_p"])
check("groups: trim bit 1 is 3 uA", abs(g["i_t"][1] - 3e-6) < 1e-12, g["i_t"])
check("groups: sink full scale 186 uA, positive", abs(g["isnk_fs"] - 186e-6) < 1e-12, g["isnk_fs"])
check("groups: source at the code 187.6 uA", abs(g["isrc_fs_code"] - 187.6e-6) < 1e-12, g)
check("groups: source at 10000 189.1 uA", abs(g["isrc_fs_mid"] - 189.1e-6) < 1e-12, g)
check("groups: settle is the largest change, 0.01%", abs(g["settle_pct"] - 0.01) < 1e-6,
      g["settle_pct"])
reordered = [list(row) for row in states]
reordered[16][1], reordered[16][2] = reordered[16][2], reordered[16][1]
check("groups: settle with the two readings the other way round",
      abs(bench.groups(reordered, "x")["settle_pct"] - 0.01) < 1e-4, "")
fails("rows: a short row fails", lambda: bench.rows(case("blocks_short_row.log"), "state", 3,
      "short"), "2 numbers")
fails("rows: a garbled row fails", lambda: bench.rows(case("blocks_garbled.log"), "state", 3,
      "garbled"), "not numbers")
fails("groups: a missing state fails", lambda: bench.groups(
      bench.rows(case("blocks_missing_state.log"), "state", 3, "m"), "missing"), "states 0 to 18")
fails("groups: a source group that sinks fails", lambda: bench.groups(
      bench.rows(case("blocks_wrong_sign.log"), "state", 3, "w"), "sign"), "state 8")

# ---- trim steps: each step's charge beyond the settled current ----
check("carry: 16 0, 17 1, 19 2, 23 3, 15 4, 0 0",
      [bench.carry(code) for code in (16, 17, 19, 23, 15, 0)] == [0, 1, 2, 3, 4, 0], "")
steps = bench.trim_steps(bench.rows(text, "step", 5, "blocks_good"), "blocks_good")
known = {("up", 0): (200, 20), ("up", 1): (-170, 40), ("up", 2): (-190, 50),
         ("up", 3): (-220, 60), ("up", 4): (-300, 80), ("dn", 0): (-210, 5),
         ("dn", 1): (120, 30), ("dn", 2): (110, 45), ("dn", 3): (85, 75), ("dn", 4): (70, 100)}
check("steps: the ten steps, the settling ones passed over", set(steps) == set(known), steps)
check("steps: known charges, first and second microsecond not swapped, signs kept",
      all(abs(steps[key][0] - first * 1e-15) < 1e-20 and abs(steps[key][1] - second * 1e-15) < 1e-20
          for key, (first, second) in known.items()),
      {key: tuple(round(q * 1e15, 3) for q in value) for key, value in steps.items()})
fails("steps: a missing step fails", lambda: bench.trim_steps(bench.rows(
      case("blocks_no_step.log"), "step", 5, "no step"), "no step"), "no step with the carry up 3")
fails("steps: a step measured twice fails", lambda: bench.trim_steps(bench.rows(
      case("blocks_step_twice.log"), "step", 5, "twice"), "twice"), "two steps up with a carry of 0")
fails("steps: a code that is not whole fails", lambda: bench.trim_steps(bench.rows(
      case("blocks_step_between.log"), "step", 5, "between"), "between"), "from 16 to 17.5")
fails("steps: a short step row fails", lambda: bench.rows(case("blocks_step_short.log"), "step", 5,
      "short"), "4 numbers")

# ---- the parameter file and the model's steps in Icarus ----
values = {"vdd": 3.3, "i_ctr": 24e-6, "g_snk": 0.0, "g_src": 0.0, "vk_snk": 0.3, "vk_src": 0.3,
          "c_caln": 2e-12, "v_os": 0.0, "r_sh": 1000.0}
for k, (sink, trim) in enumerate(zip([6e-6, 12e-6, 24e-6, 48e-6, 96e-6],
                                     [1e-15, 4e-6, 8e-6, 12e-6, 24e-6])):
    values.update({f"i_n{k}": sink, f"i_p{k}": sink, f"i_t{k}": trim})
parameters = bench.model_parameters(
    3.3, {"i_ctr": 24e-6, "i_n": [values[f"i_n{k}"] for k in range(5)],
          "i_p": [values[f"i_p{k}"] for k in range(5)], "i_t": [values[f"i_t{k}"] for k in range(5)]},
    (0.0, 0.3), (0.0, 0.3), {"c_caln": 2e-12, "r_sh": 1000.0}, 0.0, steps)
check("parameters: every name of the file, q_up4 and q_dn0_next from the steps",
      set(parameters) == set(bench.PARAMETER_NAMES) and abs(parameters["q_up4"] + 300e-15) < 1e-20
      and abs(parameters["q_dn0_next"] - 5e-15) < 1e-20, sorted(parameters))
folder = Path(tempfile.mkdtemp(prefix="step_tb_"))
compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "step_tb.vvp"), "-s", "step_tb",
                           str(ROOT / "model" / "benstim_rnm.sv"), str(CASES / "step_tb.sv")],
                          capture_output=True, text=True)
check("step_tb: compiles", compiled.returncode == 0, compiled.stdout + compiled.stderr)


def step_run(name, values):
    bench.write_parameters(folder / name, values, "test_model_bench")
    result = subprocess.run(["vvp", "-n", str(folder / "step_tb.vvp"), f"+benstim_params={folder / name}"],
                            capture_output=True, text=True, timeout=60)
    return result.stdout


output = step_run("steps.txt", parameters)
found = bench.figures(output, ["up0_half_mv", "up0_first_mv", "up0_both_mv", "dn0_first_mv",
                               "dn0_both_mv", "dn4_first_mv", "dn4_both_mv", "up4_first_mv",
                               "up4_both_mv", "elec_up0_ua", "elec_up0_next_ua", "elec_settled_ua"],
                      "step_tb")
# 200 fC into 2 pF is 100 mV
expected = {"up0_half_mv": 50, "up0_first_mv": 100, "up0_both_mv": 110, "dn0_first_mv": 5,
            "dn0_both_mv": 7.5, "dn4_first_mv": 35, "dn4_both_mv": 85, "up4_first_mv": -65,
            "up4_both_mv": -25, "elec_up0_ua": 0.2, "elec_up0_next_ua": 0.02, "elec_settled_ua": 0}
check("step_tb: CALN and ELEC by the steps' known charges",
      all(abs(found[name] - value) < 0.01 for name, value in expected.items()),
      {name: found[name] for name, value in expected.items() if abs(found[name] - value) >= 0.01})
missing = {name: value for name, value in parameters.items() if name != "q_dn4_next"}
lines = "\n".join(f"{name} {value:.9e}" for name, value in missing.items())
(folder / "missing.txt").write_text(lines + "\n")
result = subprocess.run(["vvp", "-n", str(folder / "step_tb.vvp"), f"+benstim_params={folder / 'missing.txt'}"],
                        capture_output=True, text=True, timeout=60)
check("step_tb: a missing step charge stops the model", "q_dn4_next is missing" in result.stdout
      and "up0_half_mv" not in result.stdout, result.stdout)
output = step_run("femto.txt", {**parameters, "q_up2": 200.0})
check("step_tb: a charge in fC, not C, stops the model",
      "beyond" in output and "up0_half_mv" not in output, output)

# ---- the swing: g and the knees from a sweep drawn with the model's equations ----
def knee(x):
    return 1.0 if x >= 1 else (0.0 if x <= 0 else 1 - (1 - x) ** 2)


def sweep(vdd, g_snk, vk_snk, g_src, vk_src):
    table = []
    vmid = vdd / 2
    v = 0.05
    while v <= vdd - 0.05 + 1e-9:
        i_snk = 187e-6 * (1 + g_snk * (v - vmid)) * knee(v / vk_snk)
        i_src = 211e-6 * (1 + g_src * (v - vmid)) * knee((vdd - v) / vk_src)
        table.append([v, -i_snk, i_src])
        v += 0.01
    return table


table = sweep(3.3, 0.002, 0.30, -0.001, 0.50)
g_snk, vk_snk = bench.swing(table, 3.3, 1, "sink")
g_src, vk_src = bench.swing(table, 3.3, 2, "source")
check("swing: sink g 0.2%/V, sign kept", abs(g_snk - 0.002) < 2e-5, g_snk)
check("swing: source g -0.1%/V, sign kept", abs(g_src + 0.001) < 2e-5, g_src)
check("swing: sink knee 0.30 V above VSS", abs(vk_snk - 0.30) < 0.01, vk_snk)
check("swing: source knee 0.50 V below VDD", abs(vk_src - 0.50) < 0.01, vk_src)
table = sweep(3.0, 0.001, 0.45, -0.003, 0.25)
g_snk, vk_snk = bench.swing(table, 3.0, 1, "sink")
g_src, vk_src = bench.swing(table, 3.0, 2, "source")
check("swing, the knees the other way: sink 0.45 V", abs(vk_snk - 0.45) < 0.01, vk_snk)
check("swing, the knees the other way: source 0.25 V", abs(vk_src - 0.25) < 0.01, vk_src)
check("swing, the slopes the other way", abs(g_snk - 0.001) < 2e-5 and abs(g_src + 0.003) < 2e-5,
      (g_snk, g_src))
fails("swing: a sweep that misses VMID +- 0.6 V fails",
      lambda: bench.swing([row for row in table if row[0] < 1.2], 3.0, 1, "cut"), "does not cover")
flat = [[row[0], -187e-6, 211e-6] for row in table]
fails("swing: no knee within the sweep fails", lambda: bench.swing(flat, 3.0, 1, "flat"), "no knee")

# ---- the model's balance run ----
measured, offsets = bench.balance_runs(case("balance_good.log"), "balance_good")
check("balance: code 15, frac 6, 77 cycles", (measured.code, measured.frac, measured.cycles)
      == (15, 6, 77), measured)
check("balance: -0.5% with fine clear, -0.08% with fine set, not swapped",
      measured.imbalance == -0.5 and measured.charge == -0.08, measured)
check("balance: 21 offsets in order", [round(run.pretrim) for run in offsets] == list(range(-10, 11)),
      "")
check("balance: each offset's fraction", [run.frac for run in offsets]
      == [(x + 10) % 8 for x in range(-10, 11)], [run.frac for run in offsets])
check("balance: worst magnitude is -1.1 (not +0.9)",
      bench.worst([run.imbalance for run in offsets]) == -1.1, "")
check("worst: the other order", bench.worst([1.1, -0.9]) == 1.1 and bench.worst([-0.9, 1.1]) == 1.1, "")
found = bench.balance_figures(measured, offsets)
expected = {"post_model_pct": 0.5, "post_model_signed_pct": -0.5, "trim_code_model": 15,
            "frac_model": 6, "search_cycles_model": 77, "charge_model_pct": 0.08,
            "charge_model_signed_pct": -0.08, "sweep_worst_pct": 1.1,
            "sweep_charge_worst_pct": 0.15, "pretrim_model_pct": 0.3}
check("figures: known answers", found == expected,
      {name: value for name, value in found.items() if expected.get(name) != value})
later = bench.balance_figures(*bench.balance_runs(case("balance_charge_later.log"), "later"))
check("figures: worst charge later and negative, 0.15 (not 0.12)",
      later["sweep_charge_worst_pct"] == 0.15 and later["sweep_worst_pct"] == 1.1, later)
fails("balance: a short run fails", lambda: bench.balance_runs(case("balance_short.log"), "short"),
      "21 offsets")
fails("balance: no measured run fails", lambda: bench.balance_runs(case("balance_no_measured.log"),
      "no measured"), "expected one measured run")
fails("balance: nan fails", lambda: bench.balance_runs(case("balance_garbled.log"), "garbled"),
      "not a finite")
fails("balance: a garbled charge fails", lambda: bench.balance_runs(
      case("balance_charge_garbled.log"), "charge garbled"), "garbled line")
fails("balance: a line without its charge fails", lambda: bench.balance_runs(
      case("balance_no_charge.log"), "no charge"), "garbled line")
fails("balance: a fraction of 9 fails", lambda: bench.balance_runs(
      case("balance_frac_range.log"), "frac range"), "out of range")

# ---- the transistors' calibration ----
check("calibration: code 15, fraction 6", bench.calibration(case("cal_good.log"), "cal") == (15, 6),
      bench.calibration(case("cal_good.log"), "cal"))
fails("calibration: no fraction fails", lambda: bench.calibration(case("cal_no_frac.log"), "no"),
      "no trim_frac")
fails("calibration: a fraction of 8 fails", lambda: bench.calibration(case("cal_frac_range.log"),
      "range"), "trim fraction 8")
fails("calibration: a fraction of 2.5 fails", lambda: bench.calibration(
      case("cal_frac_garbled.log"), "garbled"), "trim fraction 2.5")

# ---- the decks and the command ----
fails("deck: a missing tcode line fails", lambda: bench.deck_text(
      "benches/model_blocks.sp", "h.spice", "n.spice", {".param tcode=99\n": "x"}), "expected one line")
deck = bench.deck_text("benches/model_cal.sp", "h.spice", "n.spice")
check("deck: the harness is written in, $ROOT given",
      ".include benches/harness.inc" not in deck and "$ROOT" not in deck and str(ROOT) in deck, "")
check("deck: the harness's own bench includes are written in too",
      ".include benches/" not in deck and "Rrecal recal 0 1k" in deck and "actrl [" in deck, "")
check("deck: model_cal's stop and read times come from the logic's counts",
      "search_cycles" in deck and "74u" not in deck and "73.9u" not in deck and "71u" not in deck, "")
check("deck: header and netlist follow the title",
      deck.split("\n")[1:3] == [".include h.spice", ".include n.spice"], deck[:200])
env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, env=env,
                        capture_output=True, text=True, timeout=60)
check("command: without signoff's variables it fails", result.returncode != 0 and
      "SIGNOFF_HEADER" in result.stderr, result.stderr)
check("command: and prints no figure", "=" not in result.stdout, result.stdout)

finish(summary=True)
