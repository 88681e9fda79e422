#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db

# gds layers, from the PDK's libs.tech/klayout/tech/sg13g2.map for the metals and from
# tech/sg13g2.lyp for the front-end layers, which that map does not list
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# values from tech/drc/rule_decks/sg13g2_tech_default.json
LU_B_UM = 20.0

# rule, layer, width above, run above, least space (um), as in rules M1.e and M1.f
# (beol/5_16_metal1.drc), Mn.e and Mn.f (beol/5_17_metaln.drc) and TM2.bR (beol/5_25_topmetal2.drc)
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for level in range(2, 6):
    WIDE_RULES.append((f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24))
    WIDE_RULES.append((f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.60))
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# the disk is inscribed, so distances read at most 0.008 % long
DISK_SIDES = 256


class InputError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable ({str(error).splitlines()[0]})")

    name = path.stem
    cell = layout.cell(name)
    if cell is None:
        raise InputError(f"{path}: no cell named {name}")
    tops = [top.name for top in layout.top_cells()]
    if tops != [name]:
        raise InputError(f"{path}: expected the one top cell {name}, found {', '.join(tops)}")
    if all(region(layout, cell, (info.layer, info.datatype)).is_empty() for info in layout.layer_infos()):
        raise InputError(f"{path}: cell {name} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def um(layout, value):
    return int(round(value / layout.dbu))


# latch-up, LU.b

def substrate(layout, cell):
    """N+ active and substrate ties in the p-well, derived as in tech/drc/ihp-sg13g2.drc."""
    def get(layer):
        return region(layout, cell, layer)

    digisub = get(DIGISUB)
    digisub_gap = digisub - digisub.sized(-um(layout, 0.001))
    pwell = db.Region(cell.bbox()) - get(PWELL_BLOCK) - get(NWELL) - digisub_gap

    activ = get(ACTIV)
    psd = get(PSD)
    nplus = (activ - (psd + get(NSD_BLOCK))) & pwell
    ties = activ & psd & pwell
    return nplus.merged(), ties.merged()


def disk(radius):
    points = []
    for k in range(DISK_SIDES):
        angle = 2 * math.pi * k / DISK_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(area, ties, radius):
    grown = ties.dup()

    # growing edge by edge is far faster than Region.minkowski_sum on guard rings
    if radius > 0:
        shape = disk(radius)
        for edge in ties.edges().each():
            grown.insert(shape.minkowski_sum(edge, False))
    return area - grown


def farthest(area, ties, low, high):
    """Smallest radius in dbu, to one dbu, at which the grown ties cover the area."""
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(area, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout, cell):
    nplus, ties = substrate(layout, cell)
    if nplus.is_empty():
        return 0.0, []
    if ties.is_empty():
        return math.inf, [(piece.bbox(), math.inf) for piece in nplus.each()]

    # every part of the N+ area is measured, in euclidean distance. The deck's LU.b flags only
    # an N+ area that lies wholly beyond ties grown in octagon steps, so it passes a long area
    # whose far end is out of reach and reaches up to 8 % farther on the diagonals.
    span = nplus.bbox() + ties.bbox()
    reach = int(math.hypot(span.width(), span.height())) + 2
    worst = farthest(nplus, ties, 0, reach)

    limit = um(layout, LU_B_UM)
    violations = []
    for piece in uncovered(nplus, ties, limit).merged().each():
        distance = farthest(db.Region(piece), ties, limit, worst)
        violations.append((piece.bbox(), distance * layout.dbu))
    violations.sort(key=lambda item: (-item[1], item[0].left, item[0].bottom))
    return worst * layout.dbu, violations


# wide-line spacing

def run_length(pair):
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0
    direction = (first.dx() / length, first.dy() / length)

    def along(point):
        return (point.x - first.p1.x) * direction[0] + (point.y - first.p1.y) * direction[1]

    ends = sorted((along(second.p1), along(second.p2)))
    return max(0.0, min(length, ends[1]) - max(0.0, ends[0]))


def wide_spacing(layout, cell):
    violations = []
    inductor = region(layout, cell, IND)
    for rule, layer, width, run, space in WIDE_RULES:
        metal = region(layout, cell, METALS[layer])
        if metal.is_empty():
            continue

        # wide parts survive an opening by half the width, strictly wider lines only
        half = um(layout, width / 2)
        lines = metal - inductor if rule == "TM2.bR" else metal
        wide = lines.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # the deck asks for a run of at least run + 0.001 um. Its own check is shielded, which
        # lets each wide line's copy hide it from a facing wide line (two 12 um Metal3 lines
        # 0.5 um apart pass), so this check is transparent.
        pairs = metal.separation_check(wide, um(layout, space), min_projection=um(layout, run + 0.001),
                                       shielded=False)
        seen = set()
        for pair in pairs.each():
            key = frozenset(tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))
                            for edge in (pair.first, pair.second))
            if key in seen:
                continue
            seen.add(key)
            box = pair.bbox()
            violations.append((rule, box.center().x * layout.dbu, box.center().y * layout.dbu,
                               pair.distance() * layout.dbu, run_length(pair) * layout.dbu, space))
    violations.sort()
    return violations


def check(path):
    layout, cell = load(path)
    name = cell.name
    broken = False

    worst, regions = latchup(layout, cell)
    print(f"{name} lu_b_max_um = {worst:.3f}")
    for box, distance in regions:
        print(f"{name}   LU.b N+ area ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) to "
              f"({box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) um reaches {distance:.3f} um "
              f"from a substrate tie, limit {LU_B_UM:g} um")
    broken |= bool(regions)

    violations = wide_spacing(layout, cell)
    print(f"{name} wide_space_violations = {len(violations)}")
    for rule, x, y, distance, run, space in violations:
        print(f"{name}   {rule} at ({x:.3f}, {y:.3f}) um: space {distance:.3f} um over a run of "
              f"{run:.3f} um, limit {space:g} um")
    broken |= bool(violations)
    return broken


def main(paths):
    if not paths:
        print("usage: rules.py CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            if check(path):
                status = max(status, 1)
        except InputError as error:
            print(f"rules: {error}", file=sys.stderr)
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
