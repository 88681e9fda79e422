#!/usr/bin/env python3

import os
import sys
from pathlib import Path

from measure.table import MeasureError, read_columns

CODES = 64
FULL_SCALE = CODES - 1
SWEEP_MARGIN = 0.5
ANODIC, CATHODIC = 1, -1


def read_table(path, columns):
    return read_columns(path, columns)


def interpolate(xs, ys, x):
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1]:
            return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])
    raise MeasureError(f"{x} is outside the sweep {xs[0]} to {xs[-1]}")


def magnitudes(currents, polarity, what):
    # the ammeter reads anodic current as positive, so a sign error shows here
    values = [polarity * current for current in currents]
    if any(value <= 0 for value in values):
        raise MeasureError(f"{what}: current of the wrong sign or zero")
    return values


def compliance(voltages, currents, vdd, polarity):
    """Largest change of output current over the sweep against the current at vdd/2, in %."""
    if len(voltages) < 3 or len(voltages) != len(currents):
        raise MeasureError("compliance: too few points")
    if any(b <= a for a, b in zip(voltages, voltages[1:])):
        raise MeasureError("compliance: sweep does not rise")
    low, high = SWEEP_MARGIN, vdd - SWEEP_MARGIN
    tolerance = 1e-6
    if voltages[0] > low + tolerance or voltages[-1] < high - tolerance:
        raise MeasureError(f"compliance: sweep {voltages[0]} to {voltages[-1]} V does not cover {low} to {high} V")

    values = magnitudes(currents, polarity, "compliance")
    middle = interpolate(voltages, values, vdd / 2)
    inside = [value for voltage, value in zip(voltages, values) if low - tolerance <= voltage <= high + tolerance]
    return max(abs(value - middle) for value in inside) / middle * 100, middle


def endpoint_linearity(currents, polarity):
    """Endpoint DNL and INL in LSB of one phase's 64 code currents."""
    if len(currents) != CODES:
        raise MeasureError(f"linearity: {len(currents)} codes, expected {CODES}")
    values = [polarity * current for current in currents]
    lsb = (values[FULL_SCALE] - values[0]) / FULL_SCALE
    if lsb <= 0:
        raise MeasureError("linearity: full scale is not above code 0 (sign or phase swapped)")
    dnl = max(abs((values[k + 1] - values[k]) / lsb - 1) for k in range(FULL_SCALE))
    inl = max(abs((values[k] - values[0]) / lsb - k) for k in range(CODES))
    return dnl, inl, lsb


def worse(figures):
    """Largest value of each figure over the phases; figures maps phase to a tuple."""
    if not figures:
        raise MeasureError("no phase")
    return tuple(max(values) for values in zip(*figures.values()))


def balance(anodic, cathodic):
    source = magnitudes([anodic], ANODIC, "balance, anodic")[0]
    sink = magnitudes([cathodic], CATHODIC, "balance, cathodic")[0]
    return abs(source / sink - 1) * 100


# a code held for less than this is a carry glitch between two steps, not a step
SHORTEST_STEP = 200e-9
# sampled this long before the next step reaches the channel
GUARD = 20e-9
# largest change of a code's current over the last step of its hold
SETTLED_LSB = 0.01
PHASES = ("anodic", "cathodic")
# what the linearity and balance benches write of each transient
TRANSIENT_COLUMNS = ["time", "i(vout)", "v(anodic)", "v(cathodic)"] + [f"v(d{bit})" for bit in range(6)]


def channel_state(table, row, threshold):
    """The phase at the channel's inputs (None in idle, "both" with both enables high) and the code."""
    code = sum(1 << bit for bit in range(6) if table[f"v(d{bit})"][row] > threshold)
    enabled = [phase for phase in PHASES if table[f"v({phase})"][row] > threshold]
    return ("both" if len(enabled) == 2 else enabled[0] if enabled else None), code


def staircase(table, threshold, currents, changes):
    """Output current at the end of each code's hold, for each phase, from a transient.

    The code and the phase are read from the channel's own inputs, so a step is credited to
    the code that reached the channel; a hold in idle, between phases, is no step. Fills
    currents and the change of each current over the last step of its hold, both from phase to
    a list by code.
    """
    time, current = table["time"], table["i(vout)"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError("linearity: time does not rise")

    # the run starts from zero supplies; the rows before one phase first reaches the channel
    # are the power-up, which is no step
    first = next((row for row in range(len(time)) if channel_state(table, row, threshold)[0] in PHASES), None)
    if first is None:
        raise MeasureError("linearity: no phase ever enabled")
    start, state = first, channel_state(table, first, threshold)
    for row in range(first + 1, len(time) + 1):
        following = channel_state(table, row, threshold) if row < len(time) else None
        if following == state:
            continue
        phase, code = state
        end = time[row - 1]
        if end - time[start] >= SHORTEST_STEP and phase is not None:
            if phase not in PHASES:
                raise MeasureError(f"linearity: both phases enabled from {time[start]:.4g} s")
            if currents[phase][code] is not None:
                raise MeasureError(f"linearity: {phase} code {code} held twice")
            at = end - GUARD if row < len(time) else end
            currents[phase][code] = interpolate(time, current, at)
            last = max(index for index in range(start, row) if time[index] < at)
            changes[phase][code] = abs(currents[phase][code] - current[last])
        start, state = row, following


def complete(currents):
    for phase in PHASES:
        missing = [code for code, value in enumerate(currents[phase]) if value is None]
        if missing:
            raise MeasureError(f"linearity: {phase} codes {missing} never held")


def unsettled(changes, lsb):
    """Largest change of a code's current over the last step of its hold, in LSB, and its code."""
    return max((change / lsb, code) for code, change in enumerate(changes) if change is not None)


def transient_currents(path, vddl):
    """Current and last-step change of each phase and code that one transient file holds, and
    the (phase, code) pairs held."""
    currents = {phase: [None] * CODES for phase in PHASES}
    changes = {phase: [None] * CODES for phase in PHASES}
    staircase(read_table(path, TRANSIENT_COLUMNS), vddl / 2, currents, changes)
    held = sorted((phase, code) for phase in PHASES for code, value in enumerate(currents[phase])
                  if value is not None)
    return currents, changes, held


def code_currents(folder, vddl):
    """Current and last-step change of every code in each phase, from the linearity runs."""
    currents, changes, _ = transient_currents(Path(folder) / "linearity_staircase.txt", vddl)
    # the channel clears both phases at code 0, so the one run at code 0 gives the code-0 current
    # of either phase, whichever it asks for
    zero, zero_changes, held = transient_currents(Path(folder) / "linearity_zero.txt", vddl)
    if len(held) != 1 or held[0][1] != 0:
        raise MeasureError(f"linearity: the run at code 0 held {held}, expected code 0 in one phase")
    asked = held[0][0]
    for phase in PHASES:
        if currents[phase][0] is not None:
            raise MeasureError(f"linearity: {phase} code 0 held twice")
        currents[phase][0] = zero[asked][0]
        changes[phase][0] = zero_changes[asked][0]
    complete(currents)
    return currents, changes


def supply_from_environment(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} = {text!r} is not a number") from None


def measure(bench, folder):
    folder = Path(folder)
    figures = {}

    if bench in ("sink_compliance", "source_compliance"):
        vdd = supply_from_environment("SIGNOFF_VDD")
        sink = bench == "sink_compliance"
        columns = ["voltage", "current"] + (["body_outs", "body_outc"] if sink else [])
        table = read_table(folder / "compliance.txt", columns)
        polarity = CATHODIC if sink else ANODIC
        delta, middle = compliance(table["voltage"], table["current"], vdd, polarity)
        figures["delta_pct"] = delta
        figures["current_ua"] = middle * 1e6
        if sink:
            top = vdd - SWEEP_MARGIN
            body = interpolate(table["voltage"], table["body_outs"], top)
            figures["body_ua"] = body * 1e6
            figures["body_pct"] = body / middle * 100
            figures["body_outc_ua"] = interpolate(table["voltage"], table["body_outc"], top) * 1e6

    elif bench == "linearity":
        vddl = supply_from_environment("SIGNOFF_VDDL")
        currents, changes = code_currents(folder, vddl)
        phases, settle = {}, 0.0
        for phase, polarity in (("anodic", ANODIC), ("cathodic", CATHODIC)):
            dnl, inl, lsb = endpoint_linearity(currents[phase], polarity)
            worst, code = unsettled(changes[phase], lsb)
            if worst > SETTLED_LSB:
                raise MeasureError(f"linearity: {phase} code {code} still moves {worst:.3g} LSB over its last step")
            settle = max(settle, worst)
            phases[phase] = (dnl, inl)
            figures[f"dnl_{phase}_lsb"] = dnl
            figures[f"inl_{phase}_lsb"] = inl
            figures[f"lsb_{phase}_ua"] = lsb * 1e6
        figures["dnl_lsb"], figures["inl_lsb"] = worse(phases)
        figures["settle_lsb"] = settle

    elif bench == "balance":
        # one transient at code 63, anodic then cathodic, each current at the end of its hold
        vddl = supply_from_environment("SIGNOFF_VDDL")
        currents, _, held = transient_currents(folder / "balance.txt", vddl)
        if held != [("anodic", 63), ("cathodic", 63)]:
            raise MeasureError(f"balance: the run held {held}, expected code 63 in each phase")
        anodic, cathodic = currents["anodic"][63], currents["cathodic"][63]
        figures["mismatch_pct"] = balance(anodic, cathodic)
        figures["anodic_ua"] = anodic * 1e6
        figures["cathodic_ua"] = -cathodic * 1e6

    else:
        raise MeasureError(f"unknown bench {bench}")
    return figures


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: python3 -m measure.static BENCH [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures = measure(arguments[0], folder)
    except MeasureError as error:
        print(f"static: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
