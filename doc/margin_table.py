#!/usr/bin/env python3
"""Prints the README's table of the least phase margin of each loop in each state.

usage: python3 doc/margin_table.py [RUN_FOLDER]

RUN_FOLDER defaults to build/signoff/mimsy/spec, as `signoff run signoff/mimsy.toml` leaves
it. The figures are the stability bench's post.log at each corner. Every case that
measure/loopgain.py lists must have its margin there, or the script exits 1.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import loopgain  # noqa: E402

CORNERS = ("tt", "slow", "fast")
FIGURE = re.compile(r"^(\w+)_pm_deg = (\S+)$")


def margins(folder):
    """{(case name, corner): margin} from every corner's post.log."""
    found = {}
    for corner in CORNERS:
        path = folder / "stability" / corner / "post.log"
        if not path.is_file():
            raise SystemExit(f"margin_table: {path} is missing")
        for line in path.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                found[(match.group(1), corner)] = float(match.group(2))
    return found


def least(found):
    """{(loop, state): (margin, code, level, corner)} over every code, out level and corner."""
    table = {}
    missing = []
    for loop, state, code, level in loopgain.cases():
        name = loopgain.case_name(loop, state, code, level)
        for corner in CORNERS:
            if (name, corner) not in found:
                missing.append(f"{name} at {corner}")
                continue
            entry = (found[(name, corner)], code, level, corner)
            if (loop, state) not in table or entry[0] < table[(loop, state)][0]:
                table[(loop, state)] = entry
    if missing:
        raise SystemExit("margin_table: no margin for " + ", ".join(missing))
    return table


def main(arguments):
    folder = Path(arguments[1] if len(arguments) > 1 else "build/signoff/mimsy/spec")
    table = least(margins(folder))
    levels = {"low": "0.5 V", "mid": "vdd/2", "high": "vdd - 0.5 V"}
    print("| Loop | State | Least margin | Code | Out | Corner |")
    print("|---|---|---|---|---|---|")
    for (loop, state), (margin, code, level, corner) in table.items():
        print(f"| {loop} | {state} | {margin:.2f} deg | {code} | {levels[level]} | {corner} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
