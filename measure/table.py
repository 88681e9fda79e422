"""Tables that ngspice writes with wrdata and wr_vecnames: a header line, then numbers."""

import math
import os


class MeasureError(Exception):
    pass


def read_rows(path):
    """Header and rows of a table; a missing file, a ragged or garbled row fails."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")

    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite")
        rows.append(values)
    return header, rows


def read_columns(path, names):
    """The named columns of a table, each as a list."""
    header, rows = read_rows(path)
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (header {' '.join(header)})")
    return {name: [row[header.index(name)] for row in rows] for name in names}
