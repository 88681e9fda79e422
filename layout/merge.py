#!/usr/bin/env python3
"""Joins the parallel fingers of an extracted MOS array into one multi-finger device each."""

import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"not a size: {text}")
    return float(match.group(1)) * UNITS[match.group(2)]


def parameters(text):
    found = dict(field.split("=", 1) for field in text.split())
    for name in ("w", "l", "ad", "as", "pd", "ps"):
        if name not in found:
            raise MergeError(f"device without {name}: {text}")
    return found


def merge(lines):
    """The netlist with every group of equal fingers on the same nets written as one device.

    Fingers belong together when they share model, gate, bulk, width and length and join the
    same two nets, in either order; the first finger's order names drain and source, and
    each area and perimeter is summed on the net where it lies.
    """
    output, groups, order = [], {}, []
    for line in lines:
        match = MOS.match(line)
        if not match:
            output.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        sizes = parameters(rest)
        key = (model, gate, bulk, frozenset((drain, source)), sizes["w"], sizes["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate,
                           "bulk": bulk, "model": model, "w": sizes["w"], "l": sizes["l"],
                           "fingers": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            output.append(key)
        group = groups[key]
        group["fingers"] += 1
        flipped = drain != group["drain"]
        group["ad"] += number(sizes["as" if flipped else "ad"])
        group["as"] += number(sizes["ad" if flipped else "as"])
        group["pd"] += number(sizes["ps" if flipped else "pd"])
        group["ps"] += number(sizes["pd" if flipped else "ps"])

    written = []
    for item in output:
        if not isinstance(item, tuple):
            written.append(item)
            continue
        group = groups[item]
        width = number(group["w"]) * group["fingers"]
        written.append(
            f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
            f"{group['model']} w={width:.6g} l={group['l']} ng={group['fingers']} "
            f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g} "
            f"pre_layout=0")
    return written


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(arguments[0]) as handle:
            lines = handle.read().splitlines()
        if not any(MOS.match(line) for line in lines):
            raise MergeError(f"{arguments[0]}: no MOS device")
        merged = merge(lines)
    except (OSError, MergeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    with open(arguments[1], "w") as handle:
        handle.write("* written by layout/merge.py from " + arguments[0] + "\n")
        handle.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
