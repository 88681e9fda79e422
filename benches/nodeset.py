#!/usr/bin/env python3
"""Writes a runnable circuit listing with the nodesets of a saved operating point.

    python3 benches/nodeset.py OPERATING_POINT LISTING TEMPERATURE OUT

OPERATING_POINT is what ngspice's wrnodev writes (".ic v(node) = value" lines), LISTING what
"listing r" writes. ngspice's listing leaves out the deck's .temp, so the temperature is given
again and written as .temp. The stability bench re-loads the result, so that every ac run of a
group starts its operating point from the group's own and converges in a few Newton steps.
"""

import sys
from pathlib import Path


def nodesets(text):
    """The .ic lines of a wrnodev file as .nodeset lines; fails on a file with none."""
    lines = [".nodeset " + line[len(".ic "):] for line in text.splitlines() if line.startswith(".ic ")]
    if not lines:
        raise ValueError("no .ic line in the operating point")
    return lines


def with_nodesets(listing, operating_point, temperature):
    """The listing with .temp and the nodesets placed before its .end."""
    lines = listing.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise ValueError("no .end in the listing")
    float(temperature)
    added = [f".temp {temperature}"] + nodesets(operating_point)
    return "\n".join(lines[:ends[-1]] + added + lines[ends[-1]:]) + "\n"


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    operating_point, listing, temperature, out = argv
    try:
        text = with_nodesets(Path(listing).read_text(), Path(operating_point).read_text(), temperature)
    except (OSError, ValueError) as error:
        print(f"nodeset: {error}", file=sys.stderr)
        return 1
    Path(out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
