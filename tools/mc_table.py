#!/usr/bin/env python3
"""Seed-by-seed table of the whole circuit's calibration under mismatch.

Usage: tools/mc_table.py VALUES_CSV COMMIT

Reads spec/values.csv of a signoff run of benches/mc_balance.toml (one line a
row and sample) and prints, for each mismatch sample, the trim code and the
fraction the search kept, the static imbalance at that code (fine clear), the
charge imbalance with the fraction in time (fine set) and the same sample's
pre-trim imbalance, then the worst of the three imbalances by magnitude with
its sample. Every sample must carry all five rows with a number; anything
else is an error (exit 2).
"""
import csv
import re
import sys

ROWS = {
    "trim_code_mc": "code",
    "trim_frac_mc": "frac",
    "imbalance_post_mc": "post",
    "imbalance_fine_mc": "fine",
    "imbalance_pre_mc": "pre",
}
HEADER = ("| sample | trim code | fraction (eighths) | static imbalance (%) "
          "| charge imbalance, fine set (%) | pre-trim imbalance (%) |")


def fail(message):
    print(f"mc_table: {message}", file=sys.stderr)
    sys.exit(2)


def read(path):
    """{sample: {"code": .., "frac": .., "post": .., "fine": .., "pre": ..}} and the corner."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    if not lines or not {"row", "where", "value"} <= set(lines[0]):
        fail(f"{path}: no row, where and value columns")
    samples, corners = {}, set()
    for number, line in enumerate(lines, start=2):
        if line["row"] not in ROWS:
            continue
        found = re.fullmatch(r"(\S+)(?: .*)? sample (\d+)", line["where"] or "")
        if not found:
            fail(f"{path}:{number}: no sample in '{line['where']}'")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            fail(f"{path}:{number}: value '{line['value']}' is not a number")
        corners.add(found.group(1))
        samples.setdefault(int(found.group(2)), {})[ROWS[line["row"]]] = value
    if not samples:
        fail(f"{path}: no sample of {', '.join(ROWS)}")
    if len(corners) != 1:
        fail(f"{path}: samples from corners {', '.join(sorted(corners))}; one corner a table")
    for sample, figures in sorted(samples.items()):
        missing = [name for row, name in ROWS.items() if name not in figures]
        if missing:
            fail(f"{path}: sample {sample} has no {', '.join(missing)}")
    return samples, corners.pop()


def worst(samples, name):
    """Sample and value of the largest magnitude; the first such sample on a tie."""
    sample = max(sorted(samples), key=lambda s: abs(samples[s][name]))
    return sample, samples[sample][name]


def main(argv):
    if len(argv) != 3:
        fail("usage: mc_table.py VALUES_CSV COMMIT")
    samples, corner = read(argv[1])
    print(f"From {argv[1]}, commit {argv[2]}, corner {corner}, {len(samples)} samples.")
    print()
    print(HEADER)
    print("|---|---|---|---|---|---|")
    for sample, figures in sorted(samples.items()):
        print(f"| {sample} | {figures['code']:.0f} | {figures['frac']:.0f} | {figures['post']:+.3f} "
              f"| {figures['fine']:+.3f} | {figures['pre']:+.3f} |")
    print()
    for name, words in (("post", "static"), ("fine", "charge"), ("pre", "pre-trim")):
        sample, value = worst(samples, name)
        print(f"worst {words} imbalance: {value:+.3f} % (sample {sample})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
