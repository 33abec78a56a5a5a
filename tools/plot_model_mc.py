#!/usr/bin/env python3
"""Draws doc/model_mc.png: the real-number model's post-calibration imbalance
over the mismatch samples at each corner, against the 1.5 % limit.

Usage: python3 tools/plot_model_mc.py VALUES_CSV OUTPUT.png

VALUES_CSV is spec/values.csv of a signoff run with mismatch samples of the
model bench: columns row, where and value (unit, if there, '%'); the rows
named model_post_mc have a where of 'CORNER [settings] sample N'. Each of
tt, ss_cold and ff_hot must carry the same samples 1..N, each once, with a
number; anything else is an error (exit status 2). Other rows are ignored.
Needs matplotlib to draw.

Command for doc/model_mc.png, from the run that writes
build/model-mc/spec/values.csv:
    python3 tools/plot_model_mc.py build/model-mc/spec/values.csv doc/model_mc.png
"""
import csv
import math
import re
import sys
from pathlib import Path

import pngnote

ROW = "model_post_mc"
CORNERS = ["tt", "ss_cold", "ff_hot"]
# the main row's limit on |post-calibration imbalance|
LIMIT = 1.5


def read(path):
    """{corner: [value of sample 1, 2, ..]} in %, signs as read"""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    except csv.Error as error:
        raise ValueError(f"{path}: not a csv file ({error})") from None
    if not lines or not {"row", "where", "value"} <= set(lines[0]):
        raise ValueError(f"{path}: no row, where and value columns")
    found = {}
    for number, line in enumerate(lines, start=2):
        if line["row"] != ROW:
            continue
        where = re.fullmatch(r"(\S+)(?: .*)? sample (\d+)", line["where"] or "")
        if not where:
            raise ValueError(f"{path}:{number}: no corner and sample in '{line['where']}'")
        corner, sample = where.group(1), int(where.group(2))
        if corner not in CORNERS:
            raise ValueError(f"{path}:{number}: corner '{corner}' is not one of {', '.join(CORNERS)}")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise ValueError(f"{path}:{number}: value '{line['value']}' is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: value '{line['value']}' is not finite")
        if (line.get("unit") or "%") != "%":
            raise ValueError(f"{path}:{number}: unit '{line['unit']}', expected %")
        samples = found.setdefault(corner, {})
        if sample in samples:
            raise ValueError(f"{path}:{number}: {corner} sample {sample} read twice")
        samples[sample] = value
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ValueError(f"{path}: no {ROW} rows at {', '.join(missing)}")
    count = len(found["tt"])
    for corner in CORNERS:
        if sorted(found[corner]) != list(range(1, count + 1)):
            raise ValueError(f"{path}: {corner} has samples {sorted(found[corner])}, "
                             f"expected 1 to {count} as at tt")
    return {corner: [found[corner][s] for s in range(1, count + 1)] for corner in CORNERS}


def draw(values, output, note):
    plt = pngnote.pyplot()

    count = len(values["tt"])
    figure, axes = plt.subplots(figsize=(8.0, 5.0), dpi=90)
    for place, corner in enumerate(CORNERS):
        data = values[corner]
        # a fixed spread by sample number, so the picture is the same each time
        spread = [place + 0.25 * ((s % 9) / 8 - 0.5) for s in range(count)]
        axes.plot(spread, data, linestyle="none", marker="o", markersize=5, alpha=0.8,
                  color=pngnote.COLOURS[corner])
        worst = max(data, key=abs)
        axes.annotate(f"worst {worst:+.2f} %", (place, worst), xytext=(place + 0.2, worst),
                      fontsize=8, va="center")
    axes.axhline(LIMIT, color="black", linestyle="--", linewidth=1)
    axes.text(-0.45, LIMIT, f"limit {LIMIT:g} %", va="bottom", fontsize=8)
    if min(min(data) for data in values.values()) < 0:
        axes.axhline(-LIMIT, color="black", linestyle="--", linewidth=1)
        axes.text(-0.45, -LIMIT, f"limit -{LIMIT:g} %", va="top", fontsize=8)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_xlim(-0.5, len(CORNERS) - 0.5)
    top = max(LIMIT, max(abs(v) for data in values.values() for v in data)) * 1.2
    axes.set_ylim(-top if min(min(data) for data in values.values()) < 0 else 0, top)
    axes.set_ylabel("post-calibration imbalance (%)")
    axes.set_title(f"Real-number model after calibration, {count} mismatch samples a corner")
    axes.grid(axis="y", alpha=0.3)
    pngnote.save(figure, output, note)


def main(argv):
    source, output = map(Path, pngnote.arguments(argv,
                                                 "plot_model_mc.py VALUES_CSV OUTPUT.png", 2))
    values = pngnote.reading("plot_model_mc", read, source)
    draw(values, output, f"generated by tools/plot_model_mc.py from {source}")
    print(f"plot_model_mc: {output} from {source}")


if __name__ == "__main__":
    main(sys.argv)
