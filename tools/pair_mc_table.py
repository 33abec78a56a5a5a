#!/usr/bin/env python3
"""Seed-by-seed table of the pair bench under mismatch (make pair-mc).

Usage: tools/pair_mc_table.py VALUES_CSV COMMIT

Reads spec/values.csv of a signoff run of benches/pair_mc.toml and prints,
for each mismatch sample, channel 0's code and fraction, channel 1's with
channel 0 searching beside it (hold0 = 0) and with channel 0's DACs held off
(hold0 = 1), the distance between the two in eighths of a step, and each
pulse's charge error. A distance above one eighth is a miss, listed under
the table; the exit status is then 1. A sample that lacks a figure, or a
figure that is not a number, is an error (exit 2).
"""
import csv
import re
import sys

# row -> (name, the hold0 runs that carry it)
ROWS = {
    "pair_mc_code_0": ("code0", ("0",)),
    "pair_mc_frac_0": ("frac0", ("0",)),
    "pair_mc_charge_0": ("charge0", ("0",)),
    "pair_mc_code_1": ("code1", ("0", "1")),
    "pair_mc_frac_1": ("frac1", ("0", "1")),
    "pair_mc_charge_1": ("charge1", ("0", "1")),
}
LIMIT_EIGHTHS = 1
HEADER = ("| sample | channel 0, code + eighths | channel 1 beside it | channel 1 alone "
          "| distance (eighths) | channel 0 charge (%) | channel 1 charge, beside / alone (%) |")


def fail(message):
    print(f"pair_mc_table: {message}", file=sys.stderr)
    sys.exit(2)


def read(path):
    """{sample: {(name, hold0): value}} and the corner."""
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
        where = line["where"] or ""
        found = re.fullmatch(r"(\S+) (?:.* )?hold0=(\d)(?: .*)? sample (\d+)", where)
        if not found:
            fail(f"{path}:{number}: no hold0 and sample in '{where}'")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            fail(f"{path}:{number}: value '{line['value']}' is not a number")
        corners.add(found.group(1))
        samples.setdefault(int(found.group(3)), {})[(ROWS[line["row"]][0], found.group(2))] = value
    if not samples:
        fail(f"{path}: no sample of {', '.join(ROWS)}")
    if len(corners) != 1:
        fail(f"{path}: samples from corners {', '.join(sorted(corners))}; one corner a table")
    for sample, figures in sorted(samples.items()):
        missing = [f"{name} (hold0={hold})" for name, holds in ROWS.values() for hold in holds
                   if (name, hold) not in figures]
        if missing:
            fail(f"{path}: sample {sample} has no {', '.join(missing)}")
    return samples, corners.pop()


def eighths(figures, channel, hold):
    return round(figures[(f"code{channel}", hold)] * 8 + figures[(f"frac{channel}", hold)])


def main(argv):
    if len(argv) != 3:
        fail("usage: pair_mc_table.py VALUES_CSV COMMIT")
    samples, corner = read(argv[1])
    print(f"From {argv[1]}, commit {argv[2]}, corner {corner}, {len(samples)} samples.")
    print()
    print(HEADER)
    print("|---|---|---|---|---|---|---|")
    misses = []
    for sample, figures in sorted(samples.items()):
        beside, alone = eighths(figures, 1, "0"), eighths(figures, 1, "1")
        distance = beside - alone
        if abs(distance) > LIMIT_EIGHTHS:
            misses.append((sample, distance))
        print(f"| {sample} | {eighths(figures, 0, '0') / 8:.3f} | {beside / 8:.3f} | {alone / 8:.3f} "
              f"| {distance:+d} | {figures[('charge0', '0')]:.4f} "
              f"| {figures[('charge1', '0')]:.4f} / {figures[('charge1', '1')]:.4f} |")
    print()
    worst = max(sorted(samples), key=lambda s: abs(eighths(samples[s], 1, "0") - eighths(samples[s], 1, "1")))
    print(f"largest distance: {eighths(samples[worst], 1, '0') - eighths(samples[worst], 1, '1'):+d} "
          f"eighths (sample {worst}), limit {LIMIT_EIGHTHS}")
    for sample, distance in misses:
        print(f"miss: sample {sample}, channel 1 {distance:+d} eighths with channel 0 beside it")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
