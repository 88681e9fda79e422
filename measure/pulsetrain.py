#!/usr/bin/env python3
"""Phase charge of each pulse in a train from a transient run of the channel."""

import argparse
import os
import sys

from measure import transient
from measure.transient import MeasureError, next_rise, read_table, rises, windows

COLUMNS = ["v(cathodic)", "v(anodic)", "v(shorting)", "i(vel)"]


def phase_charge(time, current, window, sign, code, others):
    """Charge over the window and its turn-off tail, cut at the next edge of another enable."""
    return transient.phase_charge(time, current, window, sign, code,
                                limit=next_rise(window, others))


def train(table, codes):
    if not codes:
        raise MeasureError("no pulse codes given")
    if any(not 1 <= code <= 63 for code in codes):
        raise MeasureError("codes must be 1 to 63")

    time = table["time"]
    cathodic = windows(time, table["v(cathodic)"])
    anodic = windows(time, table["v(anodic)"])
    for name, found in (("cathodic", cathodic), ("anodic", anodic)):
        if len(found) != len(codes):
            raise MeasureError(f"{name}: {len(found)} pulses, expected {len(codes)}")

    starts = [rise for rise, _ in cathodic] + [time[-1]]
    for index, (phase_c, phase_a) in enumerate(zip(cathodic, anodic)):
        if not phase_c[1] < phase_a[0]:
            raise MeasureError(f"pulse {index + 1}: anodic phase does not follow the cathodic one")
        if not phase_a[1] < starts[index + 1]:
            raise MeasureError(f"pulse {index + 1}: anodic phase overlaps the next pulse")

    # shorting may still be asserted when the record ends, so only its rises are taken
    shorting_rises = rises(time, table["v(shorting)"])

    # the ammeter reads anodic current as positive, so cathodic charge is negated
    current = table["i(vel)"]
    others_c = [rise for rise, _ in anodic] + shorting_rises
    others_a = [rise for rise, _ in cathodic] + shorting_rises
    figures = {}
    errors = []
    for index, code in enumerate(codes):
        name = f"pulse{index + 1}"
        charge_c, error_c = phase_charge(time, current, cathodic[index], -1, code, others_c)
        charge_a, error_a = phase_charge(time, current, anodic[index], 1, code, others_a)
        figures[f"{name}_cathodic_nc"] = charge_c * 1e9
        figures[f"{name}_anodic_nc"] = charge_a * 1e9
        figures[f"{name}_cathodic_error_pct"] = error_c
        figures[f"{name}_anodic_error_pct"] = error_a
        errors.append((code, max(error_c, error_a)))

    # low is the worst phase of the pulses at the least code, high of all the others
    least = min(codes)
    figures["charge_error_pct_low"] = max(error for code, error in errors if code == least)
    if max(codes) > least:
        figures["charge_error_pct_high"] = max(error for code, error in errors if code > least)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", help="the deck's wrdata file is BENCH.txt in the run folder")
    parser.add_argument("--codes", type=int, nargs="+", required=True,
                        help="code of each pulse, in order")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")

    try:
        table = read_table(os.path.join(args.dir, f"{args.bench}.txt"), COLUMNS)
        figures = train(table, args.codes)
    except MeasureError as error:
        print(f"pulsetrain: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
