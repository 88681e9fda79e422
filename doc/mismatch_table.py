#!/usr/bin/env python3
"""Prints the README's table of the mismatch rows from the run folders that signoff leaves.

usage: python3 doc/mismatch_table.py [RUN_FOLDER]

RUN_FOLDER defaults to build/signoff/mimsy/spec, as `signoff run signoff/mimsy.toml` leaves
it. For each row, corner and the samples that gave a figure, it prints the mean, the sample
standard deviation and the worst sample; a sample whose post script wrote nothing is listed
as stopped. Exits 1 when a corner has no sample at all.
"""

import math
import re
import sys
from pathlib import Path

ROWS = (("balance", "balance", "mismatch_pct", "%"),
        ("dnl", "linearity", "dnl_lsb", "LSB"),
        ("inl", "linearity", "inl_lsb", "LSB"))
CORNERS = ("tt", "slow", "fast")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")


def figures(path):
    found = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name.strip()] = float(value)
    return found


def collect(folder, bench, name):
    """{corner: ({sample: value}, [stopped samples])} of one bench's mismatch runs."""
    result = {corner: ({}, []) for corner in CORNERS}
    if not (folder / bench).is_dir():
        raise SystemExit(f"mismatch_table: {folder / bench} has no runs")
    for run in sorted((folder / bench).iterdir()):
        match = SAMPLE.match(run.name)
        if not match or match.group(1) not in result:
            continue
        values, stopped = result[match.group(1)]
        sample = int(match.group(2))
        post = run / "post.log"
        value = figures(post).get(name) if post.is_file() else None
        if value is None:
            stopped.append(sample)
        else:
            values[sample] = value
    return result


def main(arguments):
    folder = Path(arguments[1] if len(arguments) > 1 else "build/signoff/mimsy/spec")
    print("| Row | Corner | Samples with a figure | Mean | Sigma | Worst (sample) | Stopped |")
    print("|---|---|---|---|---|---|---|")
    status = 0
    for row, bench, name, unit in ROWS:
        for corner, (values, stopped) in collect(folder, bench, name).items():
            if not values:
                print(f"{row}: no sample at {corner}", file=sys.stderr)
                status = 1
                continue
            numbers = list(values.values())
            mean = sum(numbers) / len(numbers)
            sigma = math.sqrt(sum((x - mean) ** 2 for x in numbers) / (len(numbers) - 1)) if len(numbers) > 1 else 0.0
            worst = max(values, key=values.get)
            total = len(values) + len(stopped)
            print(f"| {row} | {corner} | {len(values)} of {total} | {mean:.3f} {unit} | {sigma:.3f} {unit} "
                  f"| {values[worst]:.3f} {unit} ({worst}) | {', '.join(map(str, sorted(stopped))) or 'none'} |")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
