#!/usr/bin/env python3
"""Draws doc/system_tt.png from the system bench's waveforms.

Usage: python3 tools/plot_system.py RUN_FOLDER [OUTPUT.png]

RUN_FOLDER is a system run, e.g. build/signoff/benstim/spec/system/tt: the
script reads system_waves.txt there (wrdata of CALN, EL, the electrode
current and cal_done) and the bench's figures in run.log for the notes.
A missing or garbled input is an error (exit status 2). Needs matplotlib to
draw.

doc/system_tt.png was drawn from a run of the tree at b9b9532 by
    signoff sim signoff/benstim.toml system --corner tt --out build/plots/system
    python3 tools/plot_system.py build/plots/system/spec/system/tt doc/system_tt.png
"""
import math
import re
import sys
from pathlib import Path

import pngnote

# the bench's figures the notes quote
FIGURES = ["search_cycles", "trim_code", "charge_error_pct", "i_cat_ua", "i_an_ua"]


def read_waves(path):
    """Columns of ngspice's wrdata: time and value for each of four vectors."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != 8:
            raise ValueError(f"{path}:{number}: expected 8 columns, found {len(values)}")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: not finite")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data")
    columns = list(zip(*rows))
    return columns[0], columns[1], columns[3], columns[5], columns[7]


def read_figures(path):
    """{name: value} of FIGURES, each echoed once as 'name = value' in run.log"""
    if not path.is_file():
        raise ValueError(f"{path} is missing: the bench's figures are read there")
    text = path.read_text(errors="replace")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} lines '{name} = ...', expected 1")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise ValueError(f"{path}: {name} = {found[0]} is not a number") from None
    return figures


def crossing(time, values, level):
    """the first time values rise through level, or None"""
    for k in range(1, len(time)):
        if values[k - 1] < level <= values[k]:
            return time[k]
    return None


def draw(waves, figures, output, note):
    plt = pngnote.pyplot()

    time, caln, el, current, done = waves
    us = [t * 1e6 for t in time]
    high = max(done) / 2
    t_done = crossing(us, done, high)
    # the two phases: EL high
    phases, start = [], None
    for t, v in zip(us, el):
        if start is None and v >= high:
            start = t
        elif start is not None and v < high:
            phases.append((start, t))
            start = None

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5.5), dpi=90, sharex=True)
    top.plot(us, caln, linewidth=0.7, label="CALN")
    top.plot(us, done, linewidth=0.9, label="cal_done")
    top.set_ylabel("V")
    top.set_title("Start-up calibration and one full-scale pulse (tt)")
    if t_done is not None:
        top.annotate(f"search ends: {figures['search_cycles']:.0f} cycles, "
                     f"trim code {figures['trim_code']:.0f}",
                     (t_done, high), xytext=(t_done + 4, 0.55), fontsize=8,
                     arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    top.legend(loc="upper left", fontsize=8)

    bottom.plot(us, [i * 1e6 for i in current], linewidth=0.8, label="electrode current")
    for number, (t0, t1) in enumerate(phases):
        bottom.axvspan(t0, t1, color="tab:orange", alpha=0.12, label="EL closed" if number == 0 else None)
    if len(phases) == 2:
        (c0, c1), (a0, a1) = phases
        bottom.text((c0 + c1) / 2, -figures["i_cat_ua"] + 30, f"cathodic -{figures['i_cat_ua']:.1f} uA",
                    ha="center", fontsize=8)
        bottom.text((a0 + a1) / 2, figures["i_an_ua"] - 50, f"anodic +{figures['i_an_ua']:.1f} uA",
                    ha="center", fontsize=8)
        bottom.text(a1 + 2, -120, f"charge error\n{figures['charge_error_pct']:.2f} %", fontsize=8)
    bottom.set_ylabel("uA")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", fontsize=8)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    pngnote.save(figure, output, note)


def main():
    if len(sys.argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    folder = Path(sys.argv[1])
    output = Path(sys.argv[2]) if len(sys.argv) == 3 else Path("doc/system_tt.png")
    waves_path = folder / "system_waves.txt"
    try:
        if not waves_path.is_file():
            raise ValueError(f"{waves_path} is missing: run the system bench first")
        waves = read_waves(waves_path)
        figures = read_figures(folder / "run.log")
    except ValueError as error:
        print(f"plot_system: {error}", file=sys.stderr)
        sys.exit(2)
    draw(waves, figures, output,
         f"generated by tools/plot_system.py from {waves_path} and {folder / 'run.log'}")
    print(f"plot_system: {output} from {folder}")


if __name__ == "__main__":
    main()
