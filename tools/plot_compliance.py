#!/usr/bin/env python3
"""Draws doc/compliance.png: the full-scale sink and source currents against
the electrode voltage at three corners, each in % of its value at VMID.

Usage: python3 tools/plot_compliance.py tt=LOG ss_cold=LOG ff_hot=LOG OUTPUT.png

Each LOG is the model_blocks.log of a model bench run at that corner
(benches/model_blocks.sp): rows 'sweep: V I_SINK I_SOURCE' (A, the sink
negative) every 10 mV from 0.05 V to VDD - 0.05 V, and the measure
'vdd_v = VDD'. The run's temperature and VDD must be the corner's, and every
sweep point must be there once, in order; anything else is an error (exit
status 2). Needs matplotlib to draw.

doc/compliance.png was drawn from the model bench's block runs of the decks at
b9b9532 (tt from a run of its own; ss_cold and ff_hot from `signoff sim
signoff/benstim.toml model --corner ss_cold,ff_hot -j 2`) by
    python3 tools/plot_compliance.py tt=/work/scratch/m1/model_blocks.log \\
        ss_cold=build/signoff/benstim.sim.model/spec/model/ss_cold/model_blocks.log \\
        ff_hot=build/signoff/benstim.sim.model/spec/model/ff_hot/model_blocks.log \\
        doc/compliance.png
"""
import math
import re
import sys
from pathlib import Path

import pngnote

# each corner's supply and temperature (signoff/benstim.limits.toml)
CORNERS = {"tt": (3.3, 27.0), "ss_cold": (3.0, 0.0), "ff_hot": (3.6, 85.0)}
# the sweep: from EDGE to VDD - EDGE in STEP; the main compliance row's span
EDGE, STEP, SPAN = 0.05, 0.01, 0.6


def read_log(path, corner):
    """(vdd, [(v, i_sink, i_source)]) from one model_blocks.log, signs as logged"""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    vdd, temp = CORNERS[corner]
    temps = set(re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", text))
    if len(temps) != 1 or abs(float(temps.pop()) - temp) > 0.01:
        raise ValueError(f"{path}: not a run at {corner} ({temp:g} C)")
    supplies = re.findall(r"^vdd_v\s*=\s*(\S+)", text, re.MULTILINE)
    try:
        logged = float(supplies[0]) if len(supplies) == 1 else None
    except ValueError:
        logged = None
    if logged is None or abs(logged - vdd) > 1e-3:
        raise ValueError(f"{path}: no single vdd_v of {vdd:g} V ({corner})")
    sweep = []
    for count, line in enumerate(text.splitlines(), 1):
        if not line.startswith("sweep:"):
            continue
        words = line.split()[1:]
        if len(words) != 3:
            raise ValueError(f"{path}:{count}: sweep row with {len(words)} numbers, expected 3")
        try:
            row = tuple(float(word) for word in words)
        except ValueError:
            raise ValueError(f"{path}:{count}: sweep row is not numbers: {line}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{count}: sweep row is not finite: {line}")
        sweep.append(row)
    points = round((vdd - 2 * EDGE) / STEP) + 1
    if len(sweep) != points:
        raise ValueError(f"{path}: {len(sweep)} sweep rows, expected {points} "
                         f"({EDGE:g} V to {vdd - EDGE:g} V in {STEP * 1e3:g} mV)")
    for k, row in enumerate(sweep):
        if abs(row[0] - (EDGE + k * STEP)) > STEP / 10:
            raise ValueError(f"{path}: sweep row {k + 1} is at {row[0]:g} V, "
                             f"expected {EDGE + k * STEP:g} V")
    return vdd, sweep


def normalised(vdd, sweep):
    """(v, sink %, source %): each current in % of its own value at VMID"""
    mid = min(sweep, key=lambda row: abs(row[0] - vdd / 2))
    if abs(mid[0] - vdd / 2) > STEP / 10:
        raise ValueError(f"no sweep point at VMID {vdd / 2:g} V")
    if not mid[1] < 0 < mid[2]:
        raise ValueError(f"at VMID the sink reads {mid[1]:g} A and the source {mid[2]:g} A: "
                         f"the sink must be negative and the source positive")
    return [(v, snk / mid[1] * 100, src / mid[2] * 100) for v, snk, src in sweep], mid


def read_all(pairs):
    """{corner: (vdd, sweep)} from 'corner=path' words, one for each corner"""
    logs = {}
    for pair in pairs:
        corner, equals, path = pair.partition("=")
        if not equals or corner not in CORNERS:
            raise ValueError(f"'{pair}' is not CORNER=LOG with CORNER one of {', '.join(CORNERS)}")
        if corner in logs:
            raise ValueError(f"corner {corner} given twice")
        logs[corner] = path
    missing = [corner for corner in CORNERS if corner not in logs]
    if missing:
        raise ValueError(f"no log for {', '.join(missing)}")
    return {corner: read_log(logs[corner], corner) for corner in CORNERS}, logs


def draw(runs, output, note):
    plt = pngnote.pyplot()

    figure, (whole, close) = plt.subplots(2, 1, figsize=(9.6, 6.1), dpi=90, sharex=True,
                                          gridspec_kw={"height_ratios": [1, 1.3]})
    for corner in CORNERS:
        vdd, sweep = runs[corner]
        rows, mid = normalised(vdd, sweep)
        volts = [row[0] for row in rows]
        colour = pngnote.COLOURS[corner]
        for axes in (whole, close):
            axes.plot(volts, [row[1] for row in rows], color=colour, linewidth=1.1,
                      label=f"{corner} sink, {-mid[1] * 1e6:.1f} uA at VMID")
            axes.plot(volts, [row[2] for row in rows], color=colour, linewidth=1.1, linestyle="--",
                      label=f"{corner} source, {mid[2] * 1e6:.1f} uA at VMID")
        # the main row's span at this corner's supply
        close.axvline(vdd - SPAN, color=colour, linestyle=":", linewidth=1)
    close.axvline(SPAN, color="black", linestyle=":", linewidth=1)
    close.axhspan(98, 102, color="grey", alpha=0.15)
    close.text(SPAN + 0.03, 97.3, f"compliance row from {SPAN:g} V to VDD - {SPAN:g} V "
               f"(dotted, VDD of each corner); grey: within 2 % of VMID", fontsize=8)
    close.set_ylim(96.8, 104)
    whole.set_ylim(0, 110)
    whole.set_xlim(0, max(vdd for vdd, _ in runs.values()))
    close.set_xlabel("electrode voltage ELEC (V)")
    whole.set_ylabel("% of the value at VMID")
    close.set_ylabel("% of the value at VMID")
    whole.set_title("Full-scale sink (solid) and source (dashed; trim 16, centring cell off) "
                    "against the electrode voltage", fontsize=11)
    whole.legend(fontsize=7, loc="lower center", ncol=3)
    for axes in (whole, close):
        axes.grid(alpha=0.3)
    pngnote.save(figure, output, note)


def checked(pairs):
    """the three logs read, and each sweep normalised once to find its faults"""
    runs, logs = read_all(pairs)
    for vdd, sweep in runs.values():
        normalised(vdd, sweep)
    return runs, logs


def main(argv):
    *pairs, output = pngnote.arguments(argv,
                                       "plot_compliance.py tt=LOG ss_cold=LOG ff_hot=LOG OUTPUT.png", 4)
    runs, logs = pngnote.reading("plot_compliance", checked, pairs)
    draw(runs, Path(output), "generated by tools/plot_compliance.py from "
         + ", ".join(f"{corner}={logs[corner]}" for corner in CORNERS))
    print(f"plot_compliance: {output}")


if __name__ == "__main__":
    main(sys.argv)
