#!/usr/bin/env python3
"""model: the real-number model's parameters, its calibration, and its
agreement with the transistors' own calibration.

signoff runs this as the command of the bench `model` (signoff/benstim.toml)
once for each corner and sample, from the project's root, with the run folder
in $SIGNOFF_DIR; each deck includes $SIGNOFF_HEADER (models, corner, seed) and
$SIGNOFF_NETLIST (the blocks, the source array extracted):

 1. benches/model_cal.sp: the transistors' start-up calibration, the whole
    circuit with the logic in d_cosim; the code and fraction that their
    search kept.
 2. benches/model_blocks.sp, its tcode set to that code: each group's current,
    the output current against the electrode voltage, the shorting switch,
    the calibration node's capacitance and the charge of a trim step by one
    code across each carry; and the transistors' full-scale currents at their
    code.
 3. benches/comparator.sp: the comparator's threshold (offset_mv).
 4. model_params.txt from these, then model/balance_tb.sv in Icarus: the logic,
    unchanged, calibrates against model/benstim_rnm.sv and runs two full-scale
    pulses, fine clear and then set; then again for pre-trim offsets of -10%
    to +10%.

Prints figures as 'name = number' (signoff reads them as model.NAME):
  agree_pp               |post_model_signed_pct - post_tr_signed_pct|
  post_model_pct         |model's post-calibration imbalance|: its pulse at
                         VMID with fine clear, at the rounded code, anodic
                         against cathodic current in each phase's last cycle
  post_model_signed_pct  the same, signed; trim_code_model, frac_model (the
                         fraction in eighths above the integer search's code),
                         search_cycles_model
  charge_model_pct       |model's phase-average imbalance|: its pulse at VMID
                         with fine set, anodic against cathodic charge
  charge_model_signed_pct  the same, signed
  post_tr_pct            |transistors' post-calibration imbalance|: the code
                         that their search kept (step 1), full-scale currents
                         at that code with ELEC at VMID (step 2)
  post_tr_signed_pct     the same, signed; trim_code_tr, frac_tr
  sweep_worst_pct        the model's worst |post-calibration imbalance| over
                         pre-trim offsets -10% .. +10% in 1% steps
  sweep_charge_worst_pct the model's worst |phase-average imbalance| over the
                         same offsets
  pretrim_model_pct      the model's imbalance at the centre code 10000
  and the parameters: isnk_fs_ua, isrc_fs_ua (trim 10000, CTR on),
  c_caln_pf, v_os_mv, g_snk_pct_per_v, g_src_pct_per_v, vk_snk_v, vk_src_v,
  r_sh_ohm, settle_pct (the largest change of a state's current over its
  last microsecond), step_up0_fc .. step_up4_fc and step_dn0_fc ..
  step_dn4_fc (a step's charge over its two microseconds, by the carry's
  length), and cpu_s (this run's simulators' CPU time).
Exits non-zero when a simulation fails or a figure is missing or garbled.

With --blocks-only (the bench model_alone, and make model-mc) step 1 is left
out, and with it agree_pp and the transistors' figures: the block runs and
the model's search alone, about a third of the time.
"""
import collections
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/cal_sar.sv", "rtl/anodic_trim.sv", "rtl/pulse_seq.sv", "rtl/arbiter.sv", "rtl/benstim_ctrl.sv"]
MODEL = ["model/benstim_rnm.sv", "model/balance_tb.sv"]
# ngspice's own words for a run that went wrong
SPICE_ERRORS = re.compile(r"^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted|"
                          r"no such vector|cannot open|not found", re.MULTILINE)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
PARAMETER_NAMES = ["vdd", "i_n0", "i_n1", "i_n2", "i_n3", "i_n4", "i_ctr", "i_p0", "i_p1",
                   "i_p2", "i_p3", "i_p4", "i_t0", "i_t1", "i_t2", "i_t3", "i_t4", "g_snk",
                   "g_src", "vk_snk", "vk_src", "c_caln", "v_os", "r_sh"]
PARAMETER_NAMES += [f"q_{direction}{j}{part}" for direction in ("up", "dn")
                    for part in ("", "_next") for j in range(5)]
# the compliance fit and knee: the linear part over VMID +- 0.6 V (the main
# compliance row's span); a knee where the current is 1% below that line,
# which knee(x) = 1 - (1 - x)^2 reaches at x = 0.9
FIT_SPAN = 0.6
KNEE_DROP = 0.01
KNEE_X = 0.9


class BenchError(Exception):
    pass


# ---- reading the decks' output ----

def figures(text, names, where):
    """the value of each echoed 'name = number' line; each must appear once"""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            name, value = match.groups()
            if name in found:
                raise BenchError(f"{where}: {name} printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise BenchError(f"{where}: {name} = {value} is not a number") from None
            if not math.isfinite(found[name]):
                raise BenchError(f"{where}: {name} = {value} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: no {', '.join(missing)}")
    return found


def rows(text, tag, columns, where):
    """the numbers of each 'tag: a b c' line, each line exactly `columns` long"""
    table = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(tag + ":"):
            continue
        words = line[len(tag) + 1:].split()
        if len(words) != columns:
            raise BenchError(f"{where}:{number}: {tag} row with {len(words)} numbers, "
                             f"expected {columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{where}:{number}: {tag} row is not numbers: {line}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{where}:{number}: {tag} row is not finite: {line}")
        table.append(values)
    return table


def calibration(text, where):
    """the trim code and fraction that the transistors' search kept"""
    cal = figures(text, ["trim_code", "trim_frac", "cal_done_us"], where)
    code, frac = round(cal["trim_code"]), round(cal["trim_frac"])
    if not 0 <= code <= 31 or code != cal["trim_code"]:
        raise BenchError(f"{where}: trim code {cal['trim_code']:g}")
    if not 0 <= frac <= 7 or frac != cal["trim_frac"]:
        raise BenchError(f"{where}: trim fraction {cal['trim_frac']:g}")
    return code, frac


# ---- figures from the block runs ----

def groups(states, where):
    """group currents (A, positive) from the 19 state rows 's i_end i_before'"""
    if [round(row[0]) for row in states] != list(range(19)):
        raise BenchError(f"{where}: expected states 0 to 18 in order, read "
                         f"{[row[0] for row in states]}")
    current = [row[1] for row in states]
    sinking = list(range(0, 6)) + [16]
    for s in range(19):
        if (s in sinking) != (current[s] < 0) or current[s] == 0:
            raise BenchError(f"{where}: state {s} reads {current[s]:g} A, the wrong sign for "
                             f"{'a sink' if s in sinking else 'a source'} state")
    settle = max(abs(row[1] - row[2]) / abs(row[1]) for row in states) * 100
    return {
        "i_n": [-current[k] for k in range(5)],
        "i_ctr": -current[5],
        "i_p": [current[6 + k] for k in range(5)],
        "i_t": [current[11 + k] for k in range(5)],
        "isnk_fs": -current[16],
        "isrc_fs_mid": current[17],
        "isrc_fs_code": current[18],
        "settle_pct": settle,
    }


def line_fit(points):
    """least squares a + b x over (x, y) points"""
    n = len(points)
    if n < 3:
        raise BenchError("too few points for a line")
    sx = sum(x for x, _ in points)
    sy = sum(y for _, y in points)
    sxx = sum(x * x for x, _ in points)
    sxy = sum(x * y for x, y in points)
    b = (n * sxy - sx * sy) / (n * sxx - sx * sx)
    return (sy - b * sx) / n, b


def swing(sweep, vdd, column, where):
    """(g, knee) of one side from the sweep rows 'v i_sink i_source'.

    column 1 is the sink (read as a positive current), its knee measured up
    from VSS; column 2 the source, its knee measured down from VDD.
    g = (dI/dV) / I(VMID) of the line through VMID +- FIT_SPAN; the knee is
    the headroom at which the current first falls KNEE_DROP below that line,
    walking out from VMID, divided by KNEE_X."""
    vmid = vdd / 2
    sign = -1.0 if column == 1 else 1.0
    points = [(row[0] - vmid, sign * row[column]) for row in sweep]
    inner = [(x, y) for x, y in points if abs(x) <= FIT_SPAN + 1e-9]
    if len(inner) < 0.9 * (2 * FIT_SPAN / 0.01):
        raise BenchError(f"{where}: the sweep does not cover VMID +- {FIT_SPAN} V")
    a, b = line_fit(inner)
    if a <= 0:
        raise BenchError(f"{where}: {'sink' if column == 1 else 'source'} current at VMID "
                         f"is {a:g} A")
    # walk out from VMID towards the end that the side's headroom shrinks at
    outward = sorted((p for p in points if (p[0] <= 0 if column == 1 else p[0] >= 0)),
                     key=lambda p: abs(p[0]))
    knee_v = None
    last = None
    for x, y in outward:
        ratio = y / (a + b * x)
        if ratio < 1 - KNEE_DROP:
            if last is None:
                raise BenchError(f"{where}: the current is below its line at VMID")
            # interpolate between the last point above and this one
            x0, r0 = last
            x1 = x0 + (x - x0) * (r0 - (1 - KNEE_DROP)) / (r0 - ratio)
            knee_v = x1 + vmid
            break
        last = (x, ratio)
    if knee_v is None:
        raise BenchError(f"{where}: no knee within the sweep")
    headroom = knee_v if column == 1 else vdd - knee_v
    if headroom <= 0:
        raise BenchError(f"{where}: knee at {knee_v:g} V is outside the supply")
    return b / a, headroom / KNEE_X


def carry(code):
    """trailing ones of a code: the carry's length of a step from it up by one"""
    j = 0
    while j < 5 and code >> j & 1:
        j += 1
    return j


def trim_steps(steps, where):
    """each step's charge beyond the settled current in its first and second
    microsecond, {(direction, j): (first, second)} with direction "up" or
    "dn" and j the carry's length, from the rows 'from to q_first q_second
    q_settled' (C, each over one microsecond); steps of none or of more than
    one code settle the bench and are passed over"""
    found = {}
    for before, after, first, second, settled in steps:
        if before != round(before) or after != round(after) or not 0 <= min(before, after) \
                or max(before, after) > 31:
            raise BenchError(f"{where}: a step from {before:g} to {after:g}")
        before, after = round(before), round(after)
        if abs(after - before) != 1:
            continue
        key = ("up" if after > before else "dn", carry(min(before, after)))
        if key in found:
            raise BenchError(f"{where}: two steps {key[0]} with a carry of {key[1]}")
        found[key] = (first - settled, second - settled)
    missing = [f"{direction} {j}" for direction in ("up", "dn") for j in range(5)
               if (direction, j) not in found]
    if missing:
        raise BenchError(f"{where}: no step with the carry {', '.join(missing)}")
    return found


def model_parameters(vdd, g, snk, src, blocks, offset_v, steps):
    """the parameter file's values, by name"""
    values = {"vdd": vdd, "i_ctr": g["i_ctr"], "g_snk": snk[0], "vk_snk": snk[1],
              "g_src": src[0], "vk_src": src[1], "c_caln": blocks["c_caln"],
              "v_os": offset_v, "r_sh": blocks["r_sh"]}
    for k in range(5):
        values[f"i_n{k}"] = g["i_n"][k]
        values[f"i_p{k}"] = g["i_p"][k]
        values[f"i_t{k}"] = g["i_t"][k]
    for (direction, j), (first, second) in steps.items():
        values[f"q_{direction}{j}"] = first
        values[f"q_{direction}{j}_next"] = second
    return values


def write_parameters(path, values, provenance):
    lines = ["# benstim_rnm parameters, written by benches/model.py from the block runs",
             f"# {provenance}"]
    lines += [f"{name} {values[name]:.9e}" for name in PARAMETER_NAMES]
    path.write_text("\n".join(lines) + "\n")


Run = collections.namedtuple("Run", "code frac cycles imbalance charge pretrim")


def balance_runs(text, where):
    """the model's nominal run and its 21 pre-trim offsets from balance_tb's
    lines, each a Run: code, frac, cycles, imbalance (fine clear, %), charge
    (fine set, %) and pretrim (%)"""
    pattern = re.compile(r"^(measured|offset): code = (\d+) frac = (\d+) cycles = (\d+) "
                         r"imbalance_pct = (\S+) charge_pct = (\S+) pretrim_pct = (\S+)$")
    runs = {"measured": [], "offset": []}
    for line in text.splitlines():
        if line.startswith(("measured:", "offset:")):
            match = pattern.match(line.strip())
            if not match:
                raise BenchError(f"{where}: garbled line: {line}")
            kind, code, frac, cycles, imbalance, charge, pretrim = match.groups()
            try:
                run = Run(int(code), int(frac), int(cycles), float(imbalance), float(charge),
                          float(pretrim))
            except ValueError:
                raise BenchError(f"{where}: garbled line: {line}") from None
            if not all(math.isfinite(value) for value in run[3:]):
                raise BenchError(f"{where}: not a finite number: {line}")
            if run.code > 31 or run.frac > 7:
                raise BenchError(f"{where}: code {run.code} or frac {run.frac} out of range: "
                                 f"{line}")
            runs[kind].append(run)
    if len(runs["measured"]) != 1 or len(runs["offset"]) != 21:
        raise BenchError(f"{where}: expected one measured run and 21 offsets, read "
                         f"{len(runs['measured'])} and {len(runs['offset'])}")
    offsets = [round(run.pretrim) for run in runs["offset"]]
    if offsets != list(range(-10, 11)):
        raise BenchError(f"{where}: pre-trim offsets {offsets}, expected -10 .. 10")
    return runs["measured"][0], runs["offset"]


def balance_figures(measured, offsets):
    """the model's own figures from its balance runs"""
    return {
        "post_model_pct": abs(measured.imbalance),
        "post_model_signed_pct": measured.imbalance,
        "trim_code_model": measured.code,
        "frac_model": measured.frac,
        "search_cycles_model": measured.cycles,
        "charge_model_pct": abs(measured.charge),
        "charge_model_signed_pct": measured.charge,
        "sweep_worst_pct": abs(worst([run.imbalance for run in offsets])),
        "sweep_charge_worst_pct": abs(worst([run.charge for run in offsets])),
        "pretrim_model_pct": measured.pretrim,
    }


def worst(values):
    """the largest magnitude of a list, with its sign"""
    if not values:
        raise BenchError("no values")
    return max(values, key=abs)


# ---- running the simulators ----

def spiceinit(folder):
    """ngspice's start-up file: the kit's OSDI models, one thread, the project's
    root on the source path"""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice"
    osdi = sorted((kit / "osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError(f"no OSDI models under {kit / 'osdi'}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck_text(deck, header, netlist, replace=None):
    """the run's deck: title, header, netlist, then the bench deck with its
    bench includes written in, theirs too, and $ROOT given"""
    text = (ROOT / deck).read_text()
    title, body = text.split("\n", 1)

    def include(match):
        path = match.group(1)
        if path.startswith("benches/"):
            return re.sub(r"^\.include (\S+)$", include, (ROOT / path).read_text(),
                          flags=re.MULTILINE)
        return match.group(0)

    body = re.sub(r"^\.include (\S+)$", include, body, flags=re.MULTILINE)
    body = body.replace("$ROOT", str(ROOT))
    for old, new in (replace or {}).items():
        if body.count(old) != 1:
            raise BenchError(f"{deck}: expected one line '{old}'")
        body = body.replace(old, new)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT).returncode
    output = log.read_text()
    if code != 0:
        raise BenchError(f"ngspice {deck} stopped with exit code {code}; see {log}")
    bad = SPICE_ERRORS.search(output)
    if bad:
        raise BenchError(f"ngspice {deck}: '{bad.group(0).strip()}'; see {log}")
    return output


def icarus(folder, parameters):
    binary = folder / "balance.vvp"
    log = folder / "balance_tb.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "balance_tb"]
                              + [str(ROOT / path) for path in RTL + MODEL],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog: {compiled.stdout}{compiled.stderr}")
    with open(log, "w") as out:
        code = subprocess.run(["vvp", "-n", str(binary), f"+benstim_params={parameters}"],
                              cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              timeout=600).returncode
    output = log.read_text()
    if code != 0 or "FATAL" in output:
        raise BenchError(f"the model's balance run stopped (exit code {code}); see {log}")
    return output


def main(blocks_only):
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        raise BenchError(f"run by signoff: SIGNOFF_HEADER, _NETLIST, _DIR and _VDD are needed "
                         f"({problem})") from None
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED") or "none (nominal)"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    # 1. the transistors' calibration
    code_tr, frac_tr = 16, 0
    if not blocks_only:
        text = ngspice(folder, "model_cal", deck_text("benches/model_cal.sp", header, netlist))
        code_tr, frac_tr = calibration(text, "model_cal")

    # 2. the blocks, the source also at the transistors' code
    text = ngspice(folder, "model_blocks",
                   deck_text("benches/model_blocks.sp", header, netlist,
                             {".param tcode=16\n": f".param tcode={code_tr}\n"}))
    g = groups(rows(text, "state", 3, "model_blocks"), "model_blocks")
    sweep = rows(text, "sweep", 3, "model_blocks")
    snk = swing(sweep, vdd, 1, "model_blocks sink sweep")
    src = swing(sweep, vdd, 2, "model_blocks source sweep")
    blocks = figures(text, ["r_sh", "c_caln"], "model_blocks")
    if blocks["r_sh"] <= 0 or blocks["c_caln"] <= 0:
        raise BenchError(f"model_blocks: r_sh {blocks['r_sh']:g}, c_caln {blocks['c_caln']:g}")
    steps = trim_steps(rows(text, "step", 5, "model_blocks"), "model_blocks")

    # 3. the comparator's threshold
    text = ngspice(folder, "comparator", deck_text("benches/comparator.sp", header, netlist))
    offset_v = figures(text, ["offset_mv"], "comparator")["offset_mv"] * 1e-3

    # 4. the model
    values = model_parameters(vdd, g, snk, src, blocks, offset_v, steps)
    parameters = folder / "model_params.txt"
    write_parameters(parameters, values, f"corner {corner}, mismatch seed {seed}, "
                     f"VDD {vdd:g} V")
    text = icarus(folder, parameters)
    measured, offsets = balance_runs(text, "balance_tb")

    post_tr = (g["isrc_fs_code"] - g["isnk_fs"]) / g["isnk_fs"] * 100
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    out = {
        "agree_pp": abs(measured.imbalance - post_tr),
        **balance_figures(measured, offsets),
        "post_tr_pct": abs(post_tr),
        "post_tr_signed_pct": post_tr,
        "trim_code_tr": code_tr,
        "frac_tr": frac_tr,
        "isnk_fs_ua": g["isnk_fs"] * 1e6,
        "isrc_fs_ua": g["isrc_fs_mid"] * 1e6,
        "c_caln_pf": values["c_caln"] * 1e12,
        "v_os_mv": offset_v * 1e3,
        "g_snk_pct_per_v": values["g_snk"] * 100,
        "g_src_pct_per_v": values["g_src"] * 100,
        "vk_snk_v": values["vk_snk"],
        "vk_src_v": values["vk_src"],
        "r_sh_ohm": values["r_sh"],
        "settle_pct": g["settle_pct"],
        **{f"step_{direction}{j}_fc": (first + second) * 1e15
           for (direction, j), (first, second) in sorted(steps.items())},
        "cpu_s": cpu.ru_utime + cpu.ru_stime,
    }
    if blocks_only:
        for name in ("agree_pp", "post_tr_pct", "post_tr_signed_pct", "trim_code_tr", "frac_tr"):
            del out[name]
    for name, value in out.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print("model: post_model_pct and post_model_signed_pct: the logic's search against the "
          f"model with {parameters.name} (balance_tb.log), then a full-scale pulse with ELEC at "
          "VMID and fine clear, anodic against cathodic current; charge_model_pct and "
          "charge_model_signed_pct: a second pulse with fine set, anodic against cathodic "
          "charge", file=sys.stderr)
    if not blocks_only:
        print(f"model: post_tr_pct and post_tr_signed_pct: code {code_tr} (fraction {frac_tr}/8), "
              "kept by the transistors' own search in the whole circuit (model_cal.log), and the "
              "full-scale currents at that code on the transistors with ELEC at VMID "
              "(model_blocks.log, states 16 and 18)", file=sys.stderr)
    print("model: offsets (pre-trim %, code, frac, post %, charge %): "
          + "; ".join(f"{run.pretrim:+.0f} {run.code} {run.frac} {run.imbalance:+.3f} "
                      f"{run.charge:+.3f}" for run in offsets), file=sys.stderr)


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["--blocks-only"]):
        sys.exit("usage: python3 benches/model.py [--blocks-only]")
    try:
        main(sys.argv[1:] == ["--blocks-only"])
    except (BenchError, OSError, subprocess.SubprocessError) as problem:
        sys.exit(f"model: {problem}")
