#!/usr/bin/env python3
"""Seed-by-seed table of the real-number model under mismatch.

Usage: tools/model_mc_table.py VALUES_CSV MISMATCH_MD COMMIT

VALUES_CSV is spec/values.csv of a signoff run of benches/model_mc.toml: for
each corner and sample the rows model_post_mc (the model's post-calibration
imbalance at the rounded code, signed), model_code_mc (its trim code),
model_frac_mc (its fraction in eighths of a step), model_charge_mc (its
phase-average imbalance with the fraction applied in time, signed) and
model_pretrim_mc (its imbalance at the centre code). MISMATCH_MD is
doc/mismatch.md, whose seed table (written by tools/mc_table.py from
`make mc-balance`) holds the transistors' trim code, post-calibration (static)
and pre-trim imbalance for the same seeds at tt, and, in a record made since
the sub-step trim, their fraction and charge imbalance with fine set; its
columns are read by name.

Prints a markdown table for each corner; at tt each seed also carries the
transistors' figures and the distances |model - transistors| of the
post-calibration imbalance and, where the record has it, of the charge
imbalance ('-' where it has not). Then the worst of each corner, and every
miss: a model imbalance beyond 1.5%, a phase-average imbalance beyond 0.2%,
and at tt a post-calibration distance above 0.5 pp. Misses are listed, never
dropped; they do not change the exit status, which is 2 only for an input
that can't be read (a missing file, column, sample or number).
"""
import csv
import re
import sys

from mc_table import worst  # the seed of the largest magnitude, as make mc-balance's table

LIMIT_PCT = 1.5         # the post-calibration imbalance row
CHARGE_LIMIT_PCT = 0.2  # the phase-average imbalance row
AGREE_PP = 0.5          # the model's agreement row
ROWS = {"model_post_mc": "post", "model_code_mc": "code", "model_frac_mc": "frac",
        "model_charge_mc": "charge", "model_pretrim_mc": "pre"}
CORNERS = ["tt", "ss_cold", "ff_hot"]


class TableError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TableError(f"{where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise TableError(f"{where}: '{text}' is not finite")
    return value


def read_values(path):
    """{corner: {sample: {"post", "code", "frac", "charge", "pre"}}}"""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not {"row", "where", "value"} <= set(lines[0]):
        raise TableError(f"{path}: no row, where and value columns")
    table = {}
    for count, line in enumerate(lines, start=2):
        if line["row"] not in ROWS:
            continue
        found = re.fullmatch(r"(\S+) sample (\d+)", line["where"] or "")
        if not found:
            raise TableError(f"{path}:{count}: no corner and sample in '{line['where']}'")
        corner, sample = found.group(1), int(found.group(2))
        value = number(line["value"], f"{path}:{count}")
        if ROWS[line["row"]] == "frac" and value not in range(8):
            raise TableError(f"{path}:{count}: fraction '{line['value']}' is not a whole number "
                             "of eighths from 0 to 7")
        table.setdefault(corner, {}).setdefault(sample, {})[ROWS[line["row"]]] = value
    missing = [corner for corner in CORNERS if corner not in table]
    if missing:
        raise TableError(f"{path}: no samples at {', '.join(missing)}")
    for corner, samples in table.items():
        if set(samples) != set(table["tt"]):
            raise TableError(f"{path}: {corner} has samples {sorted(samples)}, tt has "
                             f"{sorted(table['tt'])}")
        for sample, figures in samples.items():
            absent = [name for name in ROWS.values() if name not in figures]
            if absent:
                raise TableError(f"{path}: {corner} sample {sample} has no {', '.join(absent)}")
    return table


# the seed table's columns, older and newer names alike
TRANSISTOR_COLUMNS = {
    "sample": "sample",
    "trim code": "code",
    "fraction (eighths)": "frac",
    "post-calibration imbalance (%)": "post",
    "static imbalance (%)": "post",
    "charge imbalance, fine set (%)": "charge",
    "pre-trim imbalance (%)": "pre",
}


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_transistors(path):
    """{sample: {"code", "post", "pre"} and, when the table has them, "frac"
    and "charge"} from the seed table of doc/mismatch.md"""
    try:
        text = open(path).read()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    lines = text.splitlines()
    start = next((n for n, line in enumerate(lines) if line.startswith("| sample | trim code |")),
                 None)
    if start is None:
        raise TableError(f"{path}: no seed table")
    names = []
    for title in cells(lines[start]):
        if title not in TRANSISTOR_COLUMNS:
            raise TableError(f"{path}: unknown column '{title}' in the seed table")
        names.append(TRANSISTOR_COLUMNS[title])
    present = set(names)
    if len(present) != len(names) or not {"sample", "code", "post", "pre"} <= present \
            or ("frac" in present) != ("charge" in present):
        raise TableError(f"{path}: the seed table's columns are {cells(lines[start])}")
    samples = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        row = cells(line)
        if len(row) != len(names):
            raise TableError(f"{path}: garbled table line '{line}'")
        where = f"{path}: sample {row[0]}"
        figures = {name: number(cell, where) for name, cell in zip(names, row)}
        samples[int(figures.pop("sample"))] = figures
    if not samples:
        raise TableError(f"{path}: the seed table has no lines")
    return samples


def render(table, transistors, values_path, commit):
    out = [f"From {values_path}, commit {commit}; transistors at tt from the seed table of "
           "doc/mismatch.md.", ""]
    misses = []
    for corner in CORNERS:
        samples = table[corner]
        out.append(f"### {corner}")
        out.append("")
        columns = ("| sample | model code | model fraction (1/8) | model post (%) | "
                   "model charge (%) | model pre-trim (%) |")
        if corner == "tt":
            out.append(columns + " transistors' code | transistors' fraction (1/8) | "
                       "transistors' post (%) | transistors' charge (%) | "
                       "transistors' pre-trim (%) | distance (pp) | charge distance (pp) |")
            out.append("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
        else:
            out.append(columns)
            out.append("|---|---|---|---|---|---|")
        for sample, model in sorted(samples.items()):
            line = (f"| {sample} | {model['code']:.0f} | {model['frac']:.0f} | "
                    f"{model['post']:+.3f} | {model['charge']:+.3f} | {model['pre']:+.3f} |")
            if abs(model["post"]) > LIMIT_PCT:
                misses.append(f"{corner} sample {sample}: model post-calibration imbalance "
                              f"{model['post']:+.3f}% beyond {LIMIT_PCT}%")
            if abs(model["charge"]) > CHARGE_LIMIT_PCT:
                misses.append(f"{corner} sample {sample}: model phase-average imbalance "
                              f"{model['charge']:+.3f}% beyond {CHARGE_LIMIT_PCT}%")
            if corner == "tt":
                ref = transistors.get(sample)
                if ref is None:
                    line += " no figure |" + " |" * 6
                    misses.append(f"tt sample {sample}: no transistors' figure to compare with")
                else:
                    distance = abs(model["post"] - ref["post"])
                    if "charge" in ref:
                        frac = f"{ref['frac']:.0f}"
                        charge = f"{ref['charge']:+.3f}"
                        charge_distance = f"{abs(model['charge'] - ref['charge']):.3f}"
                    else:
                        frac = charge = charge_distance = "-"
                    line += (f" {ref['code']:.0f} | {frac} | {ref['post']:+.3f} | {charge} | "
                             f"{ref['pre']:+.3f} | {distance:.3f} | {charge_distance} |")
                    if distance > AGREE_PP:
                        misses.append(f"tt sample {sample}: model {model['post']:+.3f}% against "
                                      f"the transistors' {ref['post']:+.3f}%, {distance:.3f} pp "
                                      f"apart (at most {AGREE_PP})")
            out.append(line)
        sample, value = worst(samples, "post")
        out += ["", f"worst model post-calibration imbalance at {corner}: {value:+.3f} % "
                f"(sample {sample})"]
        sample, value = worst(samples, "charge")
        out += [f"worst model phase-average imbalance at {corner}: {value:+.3f} % "
                f"(sample {sample})", ""]
    out.append(f"misses: {len(misses)}")
    out += [f"- {miss}" for miss in misses]
    return "\n".join(out)


def main(argv):
    if len(argv) != 4:
        raise TableError("usage: model_mc_table.py VALUES_CSV MISMATCH_MD COMMIT")
    table = read_values(argv[1])
    transistors = read_transistors(argv[2])
    print(render(table, transistors, argv[1], argv[3]))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except TableError as problem:
        print(f"model_mc_table: {problem}", file=sys.stderr)
        sys.exit(2)
