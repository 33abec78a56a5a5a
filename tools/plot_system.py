#!/usr/bin/env python3
"""Draws doc/system_tt.png from the system bench's waveforms.

Usage: python3 tools/plot_system.py RUN_FOLDER [OUTPUT.png]
RUN_FOLDER is a system run, e.g. build/signoff/benstim/spec/system/tt.
Needs matplotlib (pip install matplotlib).
"""
import sys
from pathlib import Path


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
            sys.exit(f"plot_system: {path}:{number}: not a row of numbers")
        if len(values) != 8:
            sys.exit(f"plot_system: {path}:{number}: expected 8 columns, found {len(values)}")
        rows.append(values)
    if not rows:
        sys.exit(f"plot_system: {path}: no data")
    columns = list(zip(*rows))
    return columns[0], columns[1], columns[3], columns[5], columns[7]


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    folder = Path(sys.argv[1])
    output = Path(sys.argv[2]) if len(sys.argv) == 3 else Path("doc/system_tt.png")
    waves = folder / "system_waves.txt"
    if not waves.is_file():
        sys.exit(f"plot_system: {waves} is missing: run the system bench first")
    time, caln, el, current, done = read_waves(waves)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    us = [t * 1e6 for t in time]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5.5), sharex=True)
    top.plot(us, caln, linewidth=0.7, label="CALN")
    top.plot(us, done, linewidth=0.9, label="cal_done")
    top.set_ylabel("V")
    top.set_title("Start-up calibration and one full-scale pulse (tt)")
    top.legend(loc="upper left", fontsize=8)
    bottom.plot(us, [i * 1e6 for i in current], linewidth=0.8, label="electrode current")
    bottom.plot(us, [v * 100 for v in el], linewidth=0.6, label="EL x 100")
    bottom.set_ylabel("uA")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()
