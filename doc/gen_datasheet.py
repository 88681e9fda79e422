#!/usr/bin/env python3
"""Writes doc/datasheet.md from doc/datasheet_template.md and the run folders of one signoff run."""

import argparse
import csv
import math
import struct
import sys
import tomllib
import zlib
from dataclasses import dataclass
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = "mimsy"
CORE = "mimsy_core"
CONFIGS = (CHANNEL, CORE)
MARKER = "<!-- performance -->"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout", "configured")
MODEL_BENCH = "model"
MODEL_BENCHES = (MODEL_BENCH, "model_weights")
LOGIC_BENCHES = {
    "sequencer": "RTL driving the model, Icarus",
    "reset": "RTL and Yosys gate netlist, Icarus",
    "flow": "routed netlist, OpenROAD flow at its slow and fast Liberty corners",
}
REASON_WORDS = 12
PLOTS = ("pulse", "compliance", "linearity", "balance", "loop")
UNITS = {"ohm": "Ohm"}


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    config: str
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    stretch: bool
    samples: int
    corners: tuple
    at: tuple
    cell: str

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    @property
    def figure_name(self):
        return self.figure.partition(".")[2]


@dataclass
class Config:
    name: str
    corners: dict
    rows: list
    drawn: list
    netlist: str

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise DatasheetError(f"{self.name}: no row {name} in the limits")


@dataclass(frozen=True)
class Value:
    corner: str
    sample: int | None
    condition: tuple
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma: float | None
    worst: float
    worst_sample: int


# limits and pending list

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def condition_text(value):
    try:
        return format(float(value), "g")
    except (TypeError, ValueError):
        return str(value)


def make_row(config, spec, corners, path):
    for key in ("name", "figure"):
        if key not in spec:
            raise DatasheetError(f"{path}: a [[spec]] without {key}")
    if "." not in spec["figure"]:
        raise DatasheetError(f"{path}: row {spec['name']} has figure {spec['figure']}, not BENCH.NAME")
    if "min" not in spec and "max" not in spec:
        raise DatasheetError(f"{path}: row {spec['name']} has no limit")
    own = tuple(spec.get("corners", corners))
    unknown = [corner for corner in own if corner not in corners]
    if unknown:
        raise DatasheetError(f"{path}: row {spec['name']} names unknown corners {', '.join(unknown)}")
    at = []
    for key, values in spec.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        at.append((key, tuple(condition_text(value) for value in values)))
    return Row(config=config, name=spec["name"], figure=spec["figure"], minimum=spec.get("min"),
               maximum=spec.get("max"), unit=spec.get("unit", ""), about=spec.get("about", ""),
               stretch=bool(spec.get("stretch", False)), samples=int(spec.get("samples", 0)),
               corners=own, at=tuple(sorted(at)), cell=spec.get("cell", ""))


def load_config(root, name):
    path = Path(root) / "signoff" / f"{name}.toml"
    own = read_toml(path)
    tables = []
    if "include" in own:
        included = Path(root) / own["include"]
        tables.append((included, read_toml(included)))
    tables.append((path, own))

    corners, specs = {}, []
    for source, table in tables:
        for corner in table.get("corner", []):
            corners[corner["name"]] = corner
        specs += [(source, spec) for spec in table.get("spec", [])]
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or its include")

    rows = [make_row(name, spec, corners, source) for source, spec in specs]
    names = [row.name for row in rows]
    doubled = sorted({row for row in names if names.count(row) > 1})
    if doubled:
        raise DatasheetError(f"{path}: rows {', '.join(doubled)} are given twice")

    library = own.get("library", {})
    drawn = [cell["name"] for cell in own.get("cell", []) if cell.get("layout")]
    if library.get("layout"):
        drawn += [cell for cell in library.get("cells", []) if cell not in drawn]
    netlist = "layout" if library.get("layout") else "schematic"
    return Config(name=name, corners=corners, rows=rows, drawn=drawn, netlist=netlist)


def read_pending(path):
    """Reason of each pending spec row, by (configuration, row)."""
    pending = {}
    if not Path(path).is_file():
        return pending
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, *reason = line.split(None, 1)
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            pending[(parts[0], parts[2])] = reason[0] if reason else ""
    return pending


def pending_reason(row, config, pending):
    """A stretch row gates nothing, so it is open when the row with its figure is."""
    reason = pending.get((row.config, row.name))
    if reason is None and row.stretch:
        for other in config.rows:
            if other.figure == row.figure and not other.stretch and (row.config, other.name) in pending:
                return pending[(row.config, other.name)]
    return reason


# values.csv

def parse_where(text, config, place):
    tokens = text.split()
    if not tokens or tokens[0] not in config.corners:
        raise DatasheetError(f"{place}: '{text}' does not start with a corner of {config.name}")
    corner, rest, sample = tokens[0], tokens[1:], None
    if rest[:1] == ["sample"]:
        if len(rest) < 2 or not rest[1].isdigit() or int(rest[1]) < 1:
            raise DatasheetError(f"{place}: '{text}' has no sample number")
        sample, rest = int(rest[1]), rest[2:]
    condition = []
    for token in rest:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise DatasheetError(f"{place}: '{token}' in '{text}' is not NAME=VALUE")
        condition.append((key, condition_text(value)))
    return corner, sample, tuple(sorted(condition))


def expected(row):
    """Every (corner, sample, condition) at which the row must have a figure."""
    choices = [[(key, value) for value in values] for key, values in row.at]
    conditions = [tuple(pairs) for pairs in product(*choices)]
    samples = range(1, row.samples + 1) if row.samples else [None]
    return {(corner, sample, condition)
            for corner in row.corners for sample in samples for condition in conditions}


def read_values(path, config):
    """Figures of each row of the configuration, from a spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    rows = {row.name: row for row in config.rows}
    found = {name: [] for name in rows}
    seen = set()
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}:1: header is not {','.join(HEADER)}")

    for number, fields in enumerate(lines[1:], start=2):
        place = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{place}: {len(fields)} fields, expected {len(HEADER)}")
        name, where, text, unit, netlist = fields
        row = rows.get(name)
        if row is None:
            raise DatasheetError(f"{place}: row {name!r} is not in the limits of {config.name}")
        corner, sample, condition = parse_where(where, config, place)
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{place}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{place}: value {text} is not finite")
        if unit != row.unit:
            raise DatasheetError(f"{place}: unit {unit!r}, the limits give {row.unit!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{place}: netlist {netlist!r} is not one of {', '.join(NETLISTS)}")
        key = (corner, sample, condition)
        if key not in expected(row):
            raise DatasheetError(f"{place}: {name} at '{where}' is not a corner, sample or condition of the row")
        if (name, key) in seen:
            raise DatasheetError(f"{place}: {name} at '{where}' is given twice")
        seen.add((name, key))
        found[name].append(Value(corner, sample, condition, value, unit, netlist))
    return found


# judging

def meets(row, value):
    if row.minimum is not None and value < row.minimum:
        return False
    if row.maximum is not None and value > row.maximum:
        return False
    # signoff fails a figure that meets a lone max only by being negative
    if row.minimum is None and value < 0 and -value > row.maximum:
        return False
    return True


def first_words(text, count=REASON_WORDS):
    words = text.split()
    return " ".join(words[:count]) + (" ..." if len(words) > count else "")


def describe_places(places, order):
    """'slow, fast' or 'slow samples 1 and 23' from (corner, sample, condition) keys."""
    by_corner = {}
    for corner, sample, condition in sorted(places, key=lambda key: (order.index(key[0]), key[1] or 0, key[2])):
        by_corner.setdefault(corner, []).append((sample, condition))
    parts = []
    for corner, items in by_corner.items():
        samples = [sample for sample, _ in items if sample is not None]
        conditions = [condition for _, condition in items if condition]
        text = corner
        if samples:
            text += f" sample{'s' if len(samples) > 1 else ''} {join_words([str(s) for s in samples])}"
        if conditions:
            text += " at " + join_words([condition_label(condition) for condition in conditions])
        parts.append(text)
    return ", ".join(parts)


def status(row, config, values, pending):
    """met, not met, not measured or open, with stretch and the pending reason marked."""
    reason = pending_reason(row, config, pending)
    if not values:
        if reason is None:
            raise DatasheetError(f"{config.name}: row {row.name} has no line in values.csv and is not "
                                 f"listed in signoff/pending")
        text = f"open: {first_words(reason)}"
        return f"{text} (stretch)" if row.stretch else text

    absent = expected(row) - {(value.corner, value.sample, value.condition) for value in values}
    if any(not meets(row, value.value) for value in values):
        text = "not met"
    elif absent:
        text = f"not measured at {describe_places(absent, list(config.corners))}"
    else:
        text = "met"
    if row.stretch:
        text += " (stretch)"
    if reason is not None:
        text += f"; open: {first_words(reason)}"
    return text


def spread(row, values):
    """Mean, sample standard deviation and worst sample of a mismatch row at one corner."""
    if not values:
        raise DatasheetError(f"{row.name}: no sample to take a spread of")
    numbers = [value.value for value in values]
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in numbers) / (len(numbers) - 1)) if len(numbers) > 1 else None
    pick = min if row.maximum is None else max
    worst = pick(values, key=lambda value: value.value)
    return Spread(len(numbers), mean, sigma, worst.value, worst.sample)


# text

def join_words(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def number(value, digits=4):
    if value == 0:
        return "0"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    magnitude = math.floor(math.log10(abs(value)))
    if magnitude >= 6 or magnitude < -7:
        return f"{value:.{digits - 1}e}"
    return f"{value:.{max(0, digits - 1 - magnitude)}f}"


def unit_text(unit):
    return UNITS.get(unit, unit)


def quantity(value, unit, digits=4):
    return f"{number(value, digits)} {unit_text(unit)}".strip()


def limit_text(row):
    unit = f" {unit_text(row.unit)}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}{unit}"
    if row.maximum is not None:
        return f"at most {row.maximum:g}{unit}"
    return f"at least {row.minimum:g}{unit}"


def condition_label(condition):
    words = []
    for key, value in condition:
        if key == "temp":
            words.append(f"{value} C")
        elif key.startswith("vdd"):
            words.append(f"{key} {value} V")
        else:
            words.append(f"{key}={value}")
    return ", ".join(words)


def cell_text(text):
    return str(text).replace("|", "\\|")


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell_text(cell) for cell in line) + " |" for line in lines]
    return "\n".join(out)


def corner_description(name, corner):
    parts = [corner.get("process", name), f"{corner['vdd']} V", f"{corner['temp']} C"]
    for key, label in (("res", "resistors"), ("cap", "capacitors")):
        if key in corner:
            parts.append(f"{label} {corner[key]}")
    for key, value in corner.get("params", {}).items():
        parts.append(f"{key} {value} V" if key.startswith("vdd") else f"{key} {value}")
    return f"{name} ({', '.join(parts)})"


def definition(row, config):
    if row.about:
        return row.about
    base = next((other for other in config.rows if other.figure == row.figure and not other.stretch), None)
    if base is not None:
        return f"as {base.name}, stretch limit"
    return row.figure


# sources

def extracted_cells(spec, bench, drawn):
    """Drawn cells that a bench's runs simulated from their extracted netlists.

    Every run folder holds the cells.spice that was simulated, which marks an extracted cell
    in its title comment, so a bench run with --schematic reads as schematic here. Without
    any cells.spice the configuration's [[cell]] layout keys decide.
    """
    found = {}
    for path in sorted(Path(spec, bench).glob("*/cells.spice")):
        marked = set()
        for line in path.read_text(errors="replace").splitlines():
            if line.startswith("* ") and ", extracted by" in line:
                marked.add(line[2:].partition(",")[0].strip())
        found.setdefault(tuple(cell for cell in drawn if cell in marked), []).append(path.parent.name)
    if len(found) > 1:
        kinds = "; ".join(f"{', '.join(cells) or 'none'} extracted in {', '.join(runs[:3])}"
                          for cells, runs in found.items())
        raise DatasheetError(f"{Path(spec, bench)}: the runs simulated different netlists ({kinds})")
    return list(next(iter(found))) if found else list(drawn)


def netlist_label(netlist, cells, cell=""):
    if netlist == "layout":
        return f"extracted layout of {cell}" if cell else "extracted layout"
    if netlist == "configured":
        return "the bench's own netlist"
    if cells:
        return f"schematic with extracted {join_words(cells)}"
    return "schematic"


def source(row, config, values, spec):
    if row.bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[row.bench]
    netlists = sorted({value.netlist for value in values}) or [config.netlist]
    cells = extracted_cells(spec, row.bench, config.drawn)
    labels = join_words([netlist_label(netlist, cells, row.cell) for netlist in netlists])
    if row.bench in MODEL_BENCHES:
        return f"model, fitted at the corner on the {labels}"
    return labels


# model bench

def read_figures(path):
    """name = value lines of a bench's printed figures; other lines are log text."""
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        name, equals, text = line.partition(" = ")
        if not equals or not name.strip().isidentifier():
            continue
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {name.strip()} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {name.strip()} is not finite")
        figures[name.strip()] = value
    return figures


def model_figures(spec, corners):
    """Printed figures of the model bench at each corner that has a command.log, or None."""
    folder = Path(spec) / MODEL_BENCH
    if not folder.is_dir():
        return None
    found = {}
    for corner in corners:
        log = folder / corner / "command.log"
        if log.is_file():
            found[corner] = read_figures(log)
    return found


def model_value(figures, corner, name, scale=1.0):
    if corner not in figures:
        return None
    if name not in figures[corner]:
        raise DatasheetError(f"model/{corner}/command.log: no figure {name}")
    return figures[corner][name] * scale


MODEL_SUMMARY = (
    ("dnl_lsb", "DNL, worse phase", "LSB"),
    ("inl_lsb", "INL, worse phase", "LSB"),
    ("dnl_cathodic_lsb", "DNL, cathodic", "LSB"),
    ("dnl_anodic_lsb", "DNL, anodic", "LSB"),
    ("inl_cathodic_lsb", "INL, cathodic", "LSB"),
    ("inl_anodic_lsb", "INL, anodic", "LSB"),
    ("balance_pct", "Anodic against cathodic current, full scale", "%"),
    ("flatness_sink_pct", "Sink current change, out 0.5 V to vdd - 0.5 V", "%"),
    ("flatness_source_pct", "Source current change, out 0.5 V to vdd - 0.5 V", "%"),
    ("fit_shorting_ohm", "Shorting switch resistance", "ohm"),
    ("fit_residual_lsb", "Largest distance of a transistor code current from the fitted sum", "LSB"),
    ("model_cathodic_charge_nc", "Cathodic charge at full scale, model", "nC"),
    ("transistor_cathodic_charge_nc", "Cathodic charge at full scale, transistors", "nC"),
    ("model_anodic_charge_nc", "Anodic charge at full scale, model", "nC"),
    ("transistor_anodic_charge_nc", "Anodic charge at full scale, transistors", "nC"),
    ("charge_error_pct", "Model against transistor charge, worse phase", "%"),
)
SIDES = (("sink", "Sink"), ("source", "Source"))
EDGES = (("on_delay", "On delay"), ("on_tau", "On time constant"),
         ("off_delay", "Off delay"), ("off_tau", "Off time constant"))
HEADROOM_POINTS = 6
HEADROOM_STEP = 0.1


def model_cell(figures, corner, name, unit, digits=4, scale=1.0):
    value = model_value(figures, corner, name, scale)
    return "not measured" if value is None else quantity(value, unit, digits)


def percent_cell(figures, corner, name, unit):
    value = model_value(figures, corner, name, 100)
    if value is None:
        return "not measured"
    return f"{0.0 if round(value, 3) == 0 else value:.3f} {unit}"


def model_section(figures, corners, transistors):
    lines = []
    summary = [[label] + [model_cell(figures, corner, name, unit) for corner in corners]
               for name, label, unit in MODEL_SUMMARY]
    lines += [table(["Figure of the model"] + list(corners), summary), ""]

    weights = []
    for bit in range(6):
        weights.append([f"bit {bit} (d{bit})"] + [
            model_cell(figures, corner, f"fit_{side}_weight{bit}_ua", "uA", 5)
            for side, _ in SIDES for corner in corners])
    weights.append(["code 0"] + [model_cell(figures, corner, f"fit_{side}_zero_na", "nA", 4)
                                 for side, _ in SIDES for corner in corners])
    header = ["Fitted weight"] + [f"{label} {corner}" for _, label in SIDES for corner in corners]
    lines += [f"The model's output current is the code-0 current plus the weight of each set bit, "
              f"fitted by least squares over all 64 codes of the {transistors}.", "",
              table(header, weights), ""]

    edges = []
    for side, label in SIDES:
        for name, name_label in EDGES:
            edges.append([f"{label}, {name_label.lower()}"] + [
                model_cell(figures, corner, f"fit_{side}_{name}_ns", "ns") for corner in corners])
    lines += ["An edge of the model's current is a delayed first-order step from the enable's crossing "
              "of vddl/2. The delay is chosen so that the step moves the same charge as the "
              "transistors' edge.", "",
              table(["Edge"] + list(corners), edges), ""]

    headroom = []
    for point in range(HEADROOM_POINTS):
        headroom.append([f"{point * HEADROOM_STEP:.1f} V"] + [
            percent_cell(figures, corner, f"fit_{side}_rel{point}", "%")
            for side, _ in SIDES for corner in corners])
    headroom.append(["slope above 0.5 V"] + [
        model_cell(figures, corner, f"fit_{side}_slope_per_v", "%/V", 3, scale=100)
        for side, _ in SIDES for corner in corners])
    lines += ["The model's compliance is its current in percent of the current at vdd/2, against "
              "headroom (out for the sink, vdd - out for the source).", "",
              table(["Headroom"] + header[1:], headroom), ""]
    return lines


# post.log fallback for mismatch rows

def post_log_samples(spec, row, corner):
    """Figures of each sample run at a corner from its post.log, and the samples without one."""
    folder = Path(spec) / row.bench
    values, stopped = [], []
    for sample in range(1, row.samples + 1):
        log = folder / f"{corner}_sample_{sample}" / "post.log"
        figures = read_figures(log) if log.is_file() else {}
        if row.figure_name in figures:
            values.append(Value(corner, sample, (), figures[row.figure_name], row.unit, "schematic"))
        else:
            stopped.append(sample)
    return values, stopped


# plots

def png_text(path):
    """tEXt and iTXt entries of a PNG file."""
    data = Path(path).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{path}: not a PNG file")
    entries, offset = {}, 8
    while offset + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        if kind == b"tEXt":
            key, _, text = body.partition(b"\0")
            entries[key.decode("latin-1")] = text.decode("latin-1")
        elif kind == b"iTXt":
            key, _, rest = body.partition(b"\0")
            compressed, rest = rest[0], rest[2:]
            _, _, rest = rest.partition(b"\0")
            _, _, text = rest.partition(b"\0")
            entries[key.decode("latin-1")] = (zlib.decompress(text) if compressed else text).decode("utf-8")
        elif kind == b"IEND":
            break
        offset += 12 + length
    return entries


def plot_lines(folder, run_text):
    """Links to the plots beside the datasheet that name this run; others are left out with a warning."""
    lines = []
    for name in PLOTS:
        path = Path(folder) / f"plot_{name}.png"
        if not path.is_file():
            print(f"gen_datasheet: {path} is not made, left out", file=sys.stderr)
            continue
        entries = png_text(path)
        if entries.get("Run") != run_text:
            print(f"gen_datasheet: {path} is from run {entries.get('Run')!r}, left out", file=sys.stderr)
            continue
        lines += [f"![{entries.get('Title', name)}](plot_{name}.png)", "",
                  f"{entries.get('Caption', entries.get('Title', name))}", ""]
    return lines


# the generated part

def check_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    for name in CONFIGS:
        if not (folder / name).is_dir():
            raise DatasheetError(f"{folder / name}: no such run folder")


def figure_text(row, value):
    text = quantity(value.value, row.unit)
    return f"{text} at {condition_label(value.condition)}" if value.condition else text


def main_rows(config, rows, found, pending, spec):
    lines = []
    corners = list(config.corners)
    for row in rows:
        values = found[row.name]
        cells = []
        for corner in corners:
            here = [value for value in values if value.corner == corner]
            if corner not in row.corners:
                cells.append("n/a")
            elif not here:
                cells.append("not measured")
            elif row.samples:
                worst = spread(row, here)
                cells.append(f"{quantity(worst.worst, row.unit)} (sample {worst.worst_sample})")
            else:
                cells.append(", ".join(figure_text(row, value)
                                       for value in sorted(here, key=lambda value: value.condition)))
        lines.append([row.name, definition(row, config), limit_text(row)] + cells
                     + [status(row, config, values, pending), source(row, config, values, spec)])
    return lines


def mismatch_lines(config, found, spec):
    lines, fallback = [], False
    for row in config.rows:
        if not row.samples or row.stretch:
            continue
        for corner in row.corners:
            here = [value for value in found[row.name] if value.corner == corner]
            origin = "values.csv"
            if here:
                absent = sorted(set(range(1, row.samples + 1)) - {value.sample for value in here})
            else:
                here, absent = post_log_samples(spec, row, corner)
                origin = "post.log, not judged"
                fallback = True
            if not here:
                lines.append([row.name, corner, f"0 of {row.samples}", "not measured", "not measured",
                              "not measured", join_words(map(str, absent)), origin])
                continue
            result = spread(row, here)
            sigma = "n/a" if result.sigma is None else quantity(result.sigma, row.unit, 3)
            lines.append([row.name, corner, f"{result.count} of {row.samples}", quantity(result.mean, row.unit, 3),
                          sigma, f"{quantity(result.worst, row.unit, 3)} ({result.worst_sample})",
                          join_words(map(str, absent)) or "none", origin])
    return lines, fallback


def performance(folder, run_text, root=ROOT, plots=None):
    folder = Path(folder)
    check_run(folder)
    pending = read_pending(Path(root) / "signoff" / "pending")
    channel = load_config(root, CHANNEL)
    core = load_config(root, CORE)
    channel_spec, core_spec = folder / CHANNEL / "spec", folder / CORE / "spec"
    channel_found = read_values(channel_spec / "values.csv", channel)
    core_found = read_values(core_spec / "values.csv", core)
    corners = list(channel.corners)

    transistor_rows = [row for row in channel.rows
                       if row.bench not in LOGIC_BENCHES and row.bench not in MODEL_BENCHES]
    model_rows = [row for row in channel.rows if row.bench in MODEL_BENCHES]
    logic_rows = [row for row in channel.rows if row.bench in LOGIC_BENCHES]
    header = ["Row", "Definition", "Limit"] + corners + ["Status", "Source"]
    drawn = join_words(channel.drawn)

    lines = [
        "## Performance", "",
        f"This section is generated by doc/gen_datasheet.py from the run folder {folder} of {run_text}, "
        f"with the limits of signoff/{CHANNEL}.toml and signoff/{CORE}.toml and the reasons of "
        f"signoff/pending. Every figure below is from that run.", "",
        f"Corners: {join_words(corner_description(*item) for item in channel.corners.items())}.", "",
        "A row is met when its figure at every corner, and at every mismatch sample, is within its limit, "
        "and not met when any figure misses the limit. A row is not measured at a corner that gave no "
        "figure. An open row gave no figure and is listed in signoff/pending, whose reason is shown "
        "in part. A stretch row gates nothing. n/a marks a corner at which the row is not judged.", "",
        "### Channel", "",
        f"The channel benches simulate the schematic with the drawn {drawn} replaced by their "
        f"extracted netlists, as the cells.spice of every run records. For a mismatch row, a corner "
        f"gives its worst sample.", "",
        table(header, main_rows(channel, transistor_rows, channel_found, pending, channel_spec)), "",
    ]

    mismatch, fallback = mismatch_lines(channel, channel_found, channel_spec)
    lines += ["### Mismatch", "",
              "Each mismatch row is run at fixed seeds at every corner. Sigma is the sample standard "
              "deviation over the samples that gave a figure.", ""]
    if fallback:
        lines += ["Where values.csv holds no figure of a row at a corner, because one of its runs "
                  "stopped, the figures are read from each run's own post.log. These are not judged.", ""]
    lines += [table(["Row", "Corner", "Samples with a figure", "Mean", "Sigma", "Worst (sample)",
                     "Samples without a figure", "Read from"], mismatch), ""]

    core_header = ["Row", "Cell", "Definition", "Limit"] + list(core.corners) + ["Status", "Source"]
    core_lines = [[line[0], row.cell] + line[1:]
                  for row, line in zip(core.rows, main_rows(core, core.rows, core_found, pending, core_spec))]
    lines += ["### Drawn cells", "",
              f"Each drawn cell has a row of its own, simulated from its extracted layout "
              f"(signoff/{CORE}.toml).", "",
              table(core_header, core_lines), ""]

    transistors = netlist_label("schematic", extracted_cells(channel_spec, MODEL_BENCH, channel.drawn))
    lines += ["### Model", "",
              "The real-number model (model/mimsy_model.sv) is fitted at each corner from block runs of "
              f"the channel on the {transistors}, and its full-scale pulse is compared with the "
              "transistors' pulse.", "",
              table(header, main_rows(channel, model_rows, channel_found, pending, channel_spec)), ""]
    figures = model_figures(channel_spec, corners)
    if figures is None:
        lines += ["The run has no model bench folder (spec/model), so the model's own figures are not given.", ""]
    else:
        lines += ["The model's own figures, as the model bench printed them at each corner:", ""]
        lines += model_section(figures, corners, transistors)

    logic = []
    for row in logic_rows:
        values = channel_found[row.name]
        value = ", ".join(quantity(item.value, row.unit) for item in values) or "not measured"
        logic.append([row.name, row.figure, limit_text(row), value, status(row, channel, values, pending),
                      source(row, channel, values, channel_spec)])
    lines += ["### Logic", "",
              "The sequencer's testbench, its reset test and its layout flow run once, at tt.", "",
              table(["Row", "Figure", "Limit", "Value", "Status", "Source"], logic), ""]

    shown = plot_lines(Path(root) / "doc" if plots is None else plots, run_text)
    if shown:
        lines += ["### Plots", "", "The plots are made by doc/plots.py from the same run.", ""] + shown
    return "\n".join(lines).rstrip() + "\n"


def generate(template, folder, run_text, root=ROOT, plots=None):
    text = Path(template).read_text()
    if text.count(MARKER) != 1:
        raise DatasheetError(f"{template}: needs the line {MARKER} exactly once")
    notice = (f"<!-- generated by doc/gen_datasheet.py from doc/datasheet_template.md and the run "
              f"folder {folder} ({run_text}); edit those, not this file -->\n")
    return notice + text.replace(MARKER, performance(folder, run_text, root, plots).rstrip())


def main(argv=None, root=ROOT):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder that holds mimsy/ and mimsy_core/, e.g. build/signoff")
    parser.add_argument("--run", required=True, help="name of the run, e.g. '.ci/run on commit 1234abc'")
    parser.add_argument("--template", default=str(ROOT / "doc" / "datasheet_template.md"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run")

    try:
        text = generate(args.template, args.folder, args.run.strip(), root, Path(args.out).parent)
    except DatasheetError as error:
        print(f"gen_datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
