#!/usr/bin/env python3
"""Draws doc/trim_staircase.png: the source's full-scale current against the
trim code at three corners, against the sink's full scale.

Usage: python3 tools/plot_trim.py RUN_FOLDER OUTPUT.png

RUN_FOLDER is a signoff run of the trim bench at tt, ss_cold and ff_hot; the
script reads spec/trim/<corner>/run.log there, whose rows benches/trim.sp
echoes: 'staircase: K I_SRC' for K = 0..31 and 'staircase_sink: I_SNK' (A,
both positive). Every corner must carry all 32 codes and its sink row once;
anything else is an error (exit status 2). Needs matplotlib to draw.

doc/trim_staircase.png was drawn from a run at commit 727be9e (the mismatch
samples left out) by
    signoff sim signoff/benstim.toml trim --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
        --out build/plots/trim
    python3 tools/plot_trim.py build/plots/trim doc/trim_staircase.png
"""
import math
import re
import sys
from pathlib import Path

import pngnote

CORNERS = ["tt", "ss_cold", "ff_hot"]
# each corner's temperature (signoff/benstim.limits.toml), checked against the log
TEMPS = {"tt": 27.0, "ss_cold": 0.0, "ff_hot": 85.0}
CODES = 32


def number(word, where):
    """a finite float, or ValueError naming where it was read"""
    try:
        value = float(word)
    except ValueError:
        raise ValueError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: '{word}' is not finite")
    return value


def read_log(path, corner):
    """(source currents at codes 0..31, sink current (A), the code the bench's
    rule keeps) from one run.log"""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    temps = set(re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", text))
    if len(temps) != 1 or abs(float(temps.pop()) - TEMPS[corner]) > 0.01:
        raise ValueError(f"{path}: not a run at {corner} ({TEMPS[corner]:g} C)")
    steps, sink = {}, []
    for count, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{count}"
        if line.startswith("staircase:"):
            words = line.split()[1:]
            if len(words) != 2:
                raise ValueError(f"{where}: staircase row with {len(words)} numbers, expected 2")
            code, current = number(words[0], where), number(words[1], where)
            if code != round(code) or not 0 <= code < CODES:
                raise ValueError(f"{where}: code {words[0]} is not one of 0..{CODES - 1}")
            if int(code) in steps:
                raise ValueError(f"{where}: code {int(code)} read twice")
            steps[int(code)] = current
        elif line.startswith("staircase_sink:"):
            words = line.split()[1:]
            if len(words) != 1:
                raise ValueError(f"{where}: staircase_sink row with {len(words)} numbers, expected 1")
            sink.append(number(words[0], where))
    missing = [code for code in range(CODES) if code not in steps]
    if missing:
        raise ValueError(f"{path}: {len(missing)} of {CODES} codes missing "
                         f"(first {missing[0]}); run the trim bench with its staircase rows")
    if len(sink) != 1:
        raise ValueError(f"{path}: {len(sink)} staircase_sink rows, expected 1")
    source = [steps[code] for code in range(CODES)]
    if min(source + sink) <= 0:
        raise ValueError(f"{path}: a full-scale current is not positive")
    codes = re.findall(r"^trim_code = (\S+)$", text, re.MULTILINE)
    if len(codes) != 1:
        raise ValueError(f"{path}: {len(codes)} trim_code figures, expected 1")
    code = number(codes[0], f"{path}: trim_code")
    if code != round(code) or not 0 <= code < CODES:
        raise ValueError(f"{path}: trim_code {codes[0]} is not one of 0..{CODES - 1}")
    return source, sink[0], int(code)


def read_run(folder):
    """{corner: (source currents, sink current, kept code)} from a trim run folder"""
    if not Path(folder).is_dir():
        raise ValueError(f"no run folder {folder}")
    return {corner: read_log(Path(folder) / "spec" / "trim" / corner / "run.log", corner)
            for corner in CORNERS}


def draw(runs, output, note):
    plt = pngnote.pyplot()

    # the right-hand panel: the codes around the crossing, each corner a little
    # to the side so that the three stay apart
    near = range(11, 21)
    shift = {"tt": 0.0, "ss_cold": -0.18, "ff_hot": 0.18}
    figure, (left, right) = plt.subplots(1, 2, figsize=(9.6, 5.0), dpi=90)
    for corner in CORNERS:
        source, sink, code = runs[corner]
        colour = pngnote.COLOURS[corner]
        left.step(range(CODES), [i * 1e6 for i in source], where="mid", color=colour,
                  linewidth=1.1, label=f"{corner} source")
        left.axhline(sink * 1e6, color=colour, linestyle="--", linewidth=0.9,
                     label=f"{corner} sink {sink * 1e6:.1f} uA")
        imbalance = [(i - sink) / sink * 100 for i in source]
        right.plot([k + shift[corner] for k in near], [imbalance[k] for k in near], marker="o",
                   markersize=4, linestyle="none", color=colour,
                   label=f"{corner}: code {code} kept, {imbalance[code]:+.2f} %")
        right.plot([code + shift[corner]], [imbalance[code]], marker="o", markersize=10,
                   markerfacecolor="none", color=colour)
    left.set_xlabel("trim code TRM")
    left.set_ylabel("full-scale current (uA)")
    left.set_title("Source full scale against trim code")
    left.legend(fontsize=7, loc="upper left")
    left.set_xticks(range(0, CODES, 4))
    right.axhline(0, color="black", linewidth=0.6)
    right.set_xlabel("trim code TRM")
    right.set_ylabel("(I_source - I_sink) / I_sink (%)")
    right.set_title("Around the crossing (ringed: the code kept)")
    right.legend(fontsize=7, loc="upper left")
    right.set_xticks(list(near))
    for axes in (left, right):
        axes.grid(alpha=0.3)
    pngnote.save(figure, output, note)


def main(argv):
    folder, output = map(Path, pngnote.arguments(argv,
                                                 "plot_trim.py RUN_FOLDER OUTPUT.png", 2))
    runs = pngnote.reading("plot_trim", read_run, folder)
    logs = ", ".join(str(folder / "spec" / "trim" / corner / "run.log") for corner in CORNERS)
    draw(runs, output, f"generated by tools/plot_trim.py from {logs}")
    print(f"plot_trim: {output} from {folder}")


if __name__ == "__main__":
    main(sys.argv)
