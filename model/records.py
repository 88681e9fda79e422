#!/usr/bin/env python3
"""Phase charge at every code from the model, with the parameters that the model bench fitted
at each corner. Too long for CI on transistors, so the model gives it."""

import argparse
import csv
import sys
from pathlib import Path

from measure import transient
from measure.table import MeasureError
from model import agreement

CODES = range(1, 64)


def pulse(folder, code, vdd, vddl):
    table = f"pulse_{code}.txt"
    figures = transient.channel(agreement.run_pulse(folder, code, vdd, vddl, table), code)
    (folder / table).unlink()
    return figures


def supplies(run_log):
    """vdd and vddl of the corner, from the .param lines of the model bench's header."""
    found = {}
    for line in Path(run_log).read_text().split("\n"):
        parts = line.split("=")
        if line.startswith(".param ") and len(parts) == 2:
            found[parts[0].split()[-1]] = float(parts[1])
    if "vdd" not in found or "vddl" not in found:
        raise MeasureError(f"{run_log}: no .param vdd and vddl")
    return found["vdd"], found["vddl"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the model bench's run folder, holding one folder a corner")
    parser.add_argument("--out", default="build/records", help="folder for the work and the table")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow", "fast"])
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    rows = []
    try:
        for corner in arguments.corners:
            run = Path(arguments.runs) / corner
            vdd, vddl = supplies(run / "header.spice")
            folder = out / corner
            agreement.build_pulse((run / "model" / "model_parameters.svh").read_text(), folder)
            worst = (0.0, None)
            for code in CODES:
                figures = pulse(folder, code, vdd, vddl)
                rows.append([corner, code, figures["cathodic_error_pct"], figures["anodic_error_pct"],
                             figures["phase_imbalance_pct"]])
                worst = max(worst, (figures["charge_error_pct"], code))
            print(f"{corner}_worst_charge_error_pct = {worst[0]:.6g}")
            print(f"{corner}_worst_code = {worst[1]}")
    except (MeasureError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    with open(out / "charge_by_code.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "cathodic_error_pct", "anodic_error_pct", "imbalance_pct"])
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
