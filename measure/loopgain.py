#!/usr/bin/env python3
"""Phase margin of the regulated-cascode loops from the stability bench's double injection."""

import argparse
import cmath
import math
import os
import sys

from measure.table import MeasureError, read_rows

OUT_TOLERANCE = 0.010
DRAIN_TOLERANCE = 0.050
LOGIC_FRACTION = 0.1
# a phase asked for at code 0 must leave the output off; one lsb of output is 10 uA
GATED_OUT_LIMIT = 0.1e-6

STATES = ("cathodic", "anodic", "idle")
CODES = (0, 1, 63)
LEVELS = ("low", "mid", "high")

# the input loops regulate in every state, each output loop in its own phase at codes above 0
INPUT_LOOPS = ("sinkin", "srcin", "srcturn")
OUTPUT_LOOPS = {"cathodic": "sinkout", "anodic": "srcout"}

# regulated drains of each loop and the reference that each one follows
DRAINS = {
    "sinkin": ("snk_xin", "vrn"),
    "srcin": ("src_xin", "vrp"),
    "srcturn": ("src_xturn", "vrp"),
    "sinkout": ("snk_xout", "vrn"),
    "srcout": ("src_xout", "vrp"),
}
ENABLES = {"cathodic": "v(cath)", "anodic": "v(anod)"}


LoopGainError = MeasureError


def closed_loops(state, code):
    """Loops that the channel closes in a state and at a code."""
    loops = list(INPUT_LOOPS)
    if state in OUTPUT_LOOPS and code != 0:
        loops.append(OUTPUT_LOOPS[state])
    return loops


def broken_loops(state, code, level):
    """Loops that the bench breaks at one out level: the input loops at vdd/2 only."""
    return [loop for loop in closed_loops(state, code) if level == "mid" or loop not in INPUT_LOOPS]


def groups():
    """Every (state, code, level) that closes at least one loop, with its loops."""
    found = []
    for state in STATES:
        for code in CODES:
            for level in LEVELS:
                loops = broken_loops(state, code, level)
                if loops:
                    found.append((state, code, level, loops))
    return found


def cases():
    return [(loop, state, code, level) for state, code, level, loops in groups() for loop in loops]


def case_name(loop, state, code, level):
    return f"{loop}_{state}_c{code}_{level}"


def read_table(path):
    return read_rows(path)


def read_complex(path, names):
    """Frequency and complex vectors from an ac table; each vector is a re, im column pair."""
    header, rows = read_table(path)
    if header[0] != "frequency":
        raise LoopGainError(f"{path}: first column is {header[0]}, not frequency")

    columns = {}
    for name in names:
        index = [i for i, field in enumerate(header) if field == name]
        if len(index) != 2 or index[1] != index[0] + 1:
            raise LoopGainError(f"{path}: no complex column {name}")
        columns[name] = [complex(row[index[0]], row[index[1]]) for row in rows]

    frequency = [row[0] for row in rows]
    if len(frequency) < 2 or frequency[0] <= 0:
        raise LoopGainError(f"{path}: frequency sweep too short or not positive")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise LoopGainError(f"{path}: frequency not rising")
    return frequency, columns


def read_operating_point(path, names):
    header, rows = read_table(path)
    if len(rows) != 1:
        raise LoopGainError(f"{path}: {len(rows)} rows, expected one")
    missing = [name for name in names if name not in header]
    if missing:
        raise LoopGainError(f"{path}: no column {', '.join(missing)}")
    return {name: value for name, value in zip(header, rows[0])}


def loop_gain(v_driver, v_load, i_driver, i_load):
    """Middlebrook's double injection at one frequency.

    v_driver, v_load: voltages either side of the series source in the voltage run.
    i_driver: current out of the driver into the break, i_load: current from the break into
    the load, both from the current run.
    """
    if v_load == 0 or i_load == 0:
        raise LoopGainError("zero response at the load side of the break")
    tv = -v_driver / v_load
    ti = -i_driver / i_load
    denominator = tv + ti + 2
    if denominator == 0:
        raise LoopGainError("double injection is singular")
    return (tv * ti - 1) / denominator


def phase_margin(frequency, gain):
    """Margin in degrees and crossover frequency where |T| first falls through 1."""
    if len(frequency) != len(gain) or len(gain) < 2:
        raise LoopGainError("frequency and gain differ in length or are too short")
    magnitude = [abs(value) for value in gain]
    if any(value == 0 for value in magnitude):
        raise LoopGainError("loop gain is zero at some frequency")
    if magnitude[0] < 1:
        raise LoopGainError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below 1")

    phase = [math.degrees(cmath.phase(gain[0]))]
    for value in gain[1:]:
        step = math.degrees(cmath.phase(value)) - phase[-1]
        step -= 360 * round(step / 360)
        phase.append(phase[-1] + step)

    # a negative-feedback loop starts near 0 deg, so a start near 180 deg is a sign error
    if abs(phase[0]) > 90:
        raise LoopGainError(f"loop gain phase is {phase[0]:.1f} deg at {frequency[0]:.3g} Hz")

    for k in range(1, len(gain)):
        if magnitude[k] < 1 <= magnitude[k - 1]:
            m0, m1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
            fraction = m0 / (m0 - m1)
            f0, f1 = math.log(frequency[k - 1]), math.log(frequency[k])
            crossover = math.exp(f0 + fraction * (f1 - f0))
            crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
            return 180 + crossing_phase, crossover
    raise LoopGainError(f"|T| stays above 1 up to {frequency[-1]:.3g} Hz")


def case_margin(folder, name, loop):
    frequency, voltage = read_complex(os.path.join(folder, f"{name}_v.txt"),
                                      (f"v(inj_{loop})", f"v(gate_{loop})"))
    current_frequency, current = read_complex(os.path.join(folder, f"{name}_i.txt"),
                                              (f"i(vdrv_{loop})", f"i(vinj_{loop})"))
    if len(frequency) != len(current_frequency) or any(
            abs(a - b) > 1e-6 * a for a, b in zip(frequency, current_frequency)):
        raise LoopGainError(f"{name}: voltage and current runs differ in frequency")

    gain = [loop_gain(vd, vl, idrv, il) for vd, vl, idrv, il in zip(
        voltage[f"v(inj_{loop})"], voltage[f"v(gate_{loop})"],
        current[f"i(vdrv_{loop})"], current[f"i(vinj_{loop})"])]
    return phase_margin(frequency, gain)


def out_target(level, vdd):
    return {"low": 0.5, "mid": vdd / 2, "high": vdd - 0.5}[level]


def check_operating_point(point, state, code, level):
    """Figures and errors for the operating point of one state, code and out level."""
    vdd = point["v(vdd)"]
    figures = []
    errors = []

    target = out_target(level, vdd)
    figures.append(("out_v", point["v(out)"]))
    figures.append(("out_error_mv", 1e3 * (point["v(out)"] - target)))
    if abs(point["v(out)"] - target) > OUT_TOLERANCE:
        errors.append(f"out at {point['v(out)']:.4f} V, target {target:.4f} V")

    # code 0 gates the phase off, so both enables stay low
    enabled = ENABLES.get(state) if code != 0 else None
    for name in ENABLES.values():
        value = point[name]
        if name == enabled and value < (1 - LOGIC_FRACTION) * vdd:
            errors.append(f"{name} at {value:.3f} V in the {state} state at code {code}")
        if name != enabled and value > LOGIC_FRACTION * vdd:
            errors.append(f"{name} at {value:.3f} V in the {state} state at code {code}")

    if state in OUTPUT_LOOPS and code == 0:
        current = point["i(lhold)"]
        figures.append(("gated_out_na", 1e9 * current))
        if abs(current) > GATED_OUT_LIMIT:
            errors.append(f"output current {1e9 * current:.1f} nA with the phase asked for at code 0")

    for loop in closed_loops(state, code):
        drain, reference = DRAINS[loop]
        value = point[f"v({drain})"]
        goal = point[f"v({reference})"]
        figures.append((f"{drain}_v", value))
        figures.append((f"{drain}_error_mv", 1e3 * (value - goal)))
        if abs(value - goal) > DRAIN_TOLERANCE:
            errors.append(f"{drain} at {value:.4f} V, target {reference} {goal:.4f} V")
    return figures, errors


def operating_point_names():
    names = ["v(vdd)", "v(out)", "i(lhold)", "v(vrn)", "v(vrp)", *ENABLES.values()]
    return names + [f"v({drain})" for drain, _ in DRAINS.values()]


def measure(folder, out=None):
    """Prints every case's figures and returns the least margin; raises on any failed case."""
    out = out or sys.stdout
    margins = []
    errors = []
    for loop, state, code, level in cases():
        name = case_name(loop, state, code, level)
        try:
            point = read_operating_point(os.path.join(folder, f"{name}_op.txt"),
                                         operating_point_names())
            figures, op_errors = check_operating_point(point, state, code, level)
            for figure, value in figures:
                print(f"{name}_{figure} = {value:.6g}", file=out)
            if op_errors:
                raise LoopGainError("; ".join(op_errors))
            margin, crossover = case_margin(folder, name, loop)
        except LoopGainError as error:
            errors.append(f"{name}: {error}")
            continue
        print(f"{name}_pm_deg = {margin:.2f}", file=out)
        print(f"{name}_crossover_mhz = {crossover / 1e6:.4g}", file=out)
        margins.append((margin, name))

    if errors:
        raise LoopGainError("\n".join(errors))
    return min(margins)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("loopgain: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        margin, name = measure(args.folder)
    except LoopGainError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    print(f"least margin in {name}", file=sys.stderr)
    print(f"pm_min_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
