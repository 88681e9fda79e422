"""Parameters of model/mimsy_model.sv from block runs of the channel."""

import math

from measure.static import ANODIC, CATHODIC, CODES, FULL_SCALE, endpoint_linearity, interpolate
from measure.table import MeasureError
from measure.transient import crossing, integral

BITS = 6
HEADROOM_STEP = 0.1
HEADROOM_POINTS = 6
# a sweep's end point counts as the rail within this
RAIL_TOLERANCE = 1e-3
# the current on each side of an edge is averaged over this long before the next edge
SETTLED_SPAN = 2e-6
# an edge's tail is integrated over this long
TAIL_SPAN = 5e-6
# least time constant, so that the model's exp(-step/tau) stays finite
SHORTEST_TAU = 0.1e-9


def bit_weights(currents, polarity):
    """Code-0 current and each bit's weight, least squares over all 64 codes.

    The 64 codes are a full two-level factorial of the six bits, so each bit's weight is the
    mean current with the bit set less the mean with it clear.
    """
    if len(currents) != CODES or any(value is None for value in currents):
        raise MeasureError(f"weights: {len(currents)} codes, expected {CODES}")
    values = [polarity * value for value in currents]
    weights = []
    for bit in range(BITS):
        high = [value for code, value in enumerate(values) if code >> bit & 1]
        low = [value for code, value in enumerate(values) if not code >> bit & 1]
        weights.append(sum(high) / len(high) - sum(low) / len(low))
    zero = sum(values) / CODES - sum(weights) / 2
    if weights[-1] <= 0:
        raise MeasureError("weights: the top bit adds no current (sign or phase swapped)")
    return zero, weights


def code_current(zero, weights, code):
    return zero + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


def residual_lsb(currents, polarity, zero, weights):
    """Largest distance of a code's current from the fitted sum, in LSB of the fit."""
    lsb = (code_current(zero, weights, FULL_SCALE) - zero) / FULL_SCALE
    return max(abs(polarity * value - code_current(zero, weights, code)) / lsb
               for code, value in enumerate(currents))


def linearity(zero, weights):
    """Endpoint DNL and INL of the fitted currents, in LSB."""
    dnl, inl, _ = endpoint_linearity([code_current(zero, weights, code) for code in range(CODES)], 1)
    return dnl, inl


def compliance(voltages, currents, vdd, polarity):
    """Current over its value at vdd/2 at each headroom point, and its slope above the last.

    The sink's headroom is out itself, the source's is vdd - out.
    """
    points = sorted(zip(voltages, currents))
    if len(points) < 10:
        raise MeasureError("compliance: too few points")
    xs = [voltage for voltage, _ in points]
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise MeasureError("compliance: repeated voltage in the sweep")
    if xs[0] > RAIL_TOLERANCE or xs[-1] < vdd - RAIL_TOLERANCE:
        raise MeasureError(f"compliance: sweep {xs[0]} to {xs[-1]} V does not reach both rails")
    ys = [polarity * current for _, current in points]
    middle = interpolate(xs, ys, vdd / 2)
    if middle <= 0:
        raise MeasureError("compliance: no current at vdd/2 (sign or phase swapped)")

    def at(headroom):
        voltage = headroom if polarity == CATHODIC else vdd - headroom
        return interpolate(xs, ys, min(max(voltage, xs[0]), xs[-1])) / middle

    relative = [at(step * HEADROOM_STEP) for step in range(HEADROOM_POINTS)]
    last = (HEADROOM_POINTS - 1) * HEADROOM_STEP
    slope = (1.0 - relative[-1]) / (vdd / 2 - last)
    return relative, slope


def rise_time(time, signal, start, level):
    """First time after start at which the signal crosses level upwards."""
    for index in range(1, len(time)):
        if time[index] > start and signal[index - 1] < level <= signal[index]:
            return crossing(time, signal, index, level)
    raise MeasureError(f"edges: no crossing of {level:.4g} after {start:.4g} s")


def fall_time(time, signal, start, level):
    for index in range(1, len(time)):
        if time[index] > start and signal[index - 1] > level >= signal[index]:
            return crossing(time, signal, index, level)
    raise MeasureError(f"edges: no crossing of {level:.4g} after {start:.4g} s")


def enable_edges(time, enable, threshold):
    """Rise and fall of the one pulse of an enable."""
    rise = rise_time(time, enable, time[0], threshold)
    fall = fall_time(time, enable, rise, threshold)
    return rise, fall


def delay_and_tau(charge, current, first, last):
    """Delay and time constant of a delayed first-order step that moves the same charge.

    The time constant comes from the 10 % and 90 % crossings (first, last); the delay makes
    the lost or added charge equal to current x (delay + tau), so the model's phase charge
    carries the edge as the transistors have it.
    """
    tau = max((last - first) / math.log(9), SHORTEST_TAU)
    delay = charge / current - tau
    if delay < 0:
        delay, tau = 0.0, max(charge / current, SHORTEST_TAU)
    return delay, tau


def edges(time, enable, current, polarity, threshold):
    """On and off delay and time constant of one phase, from its pulse into the electrode."""
    rise, fall = enable_edges(time, enable, threshold)
    if fall - rise < 2 * SETTLED_SPAN:
        raise MeasureError("edges: pulse too short to settle")
    magnitude = [polarity * value for value in current]
    settled = integral(time, magnitude, fall - SETTLED_SPAN, fall) / SETTLED_SPAN
    if settled <= 0:
        raise MeasureError("edges: no current in the phase (sign or phase swapped)")

    lost = settled * (fall - rise) - integral(time, magnitude, rise, fall)
    on = delay_and_tau(lost, settled, rise_time(time, magnitude, rise, 0.1 * settled),
                       rise_time(time, magnitude, rise, 0.9 * settled))
    tail = integral(time, magnitude, fall, fall + TAIL_SPAN)
    off = delay_and_tau(tail, settled, fall_time(time, magnitude, fall, 0.9 * settled),
                        fall_time(time, magnitude, fall, 0.1 * settled))
    return on, off


def parameters(code_currents, sweeps, edge_table, switch, vdd, vddl):
    """Every parameter of the model, by its name there, in SI units and ns for times."""
    found = {}
    for side, phase, polarity in (("SINK", "cathodic", CATHODIC), ("SOURCE", "anodic", ANODIC)):
        zero, weights = bit_weights(code_currents[phase], polarity)
        found[f"{side}_ZERO"] = zero
        for bit, weight in enumerate(weights):
            found[f"{side}_WEIGHT{bit}"] = weight

        voltages, currents = sweeps[phase]
        relative, slope = compliance(voltages, currents, vdd, polarity)
        for step, value in enumerate(relative):
            found[f"{side}_REL{step}"] = value
        found[f"{side}_SLOPE"] = slope

        on, off = edges(edge_table["time"], edge_table[f"v({phase})"], edge_table["i(vel)"],
                        polarity, vddl / 2)
        found[f"{side}_ON_DELAY"], found[f"{side}_ON_TAU"] = (value * 1e9 for value in on)
        found[f"{side}_OFF_DELAY"], found[f"{side}_OFF_TAU"] = (value * 1e9 for value in off)

    across, current = switch
    if current <= 0 or across <= 0:
        raise MeasureError("switch: no current from out into the return")
    found["SHORTING_OHM"] = across / current
    return found


def header(found):
    """The parameter list of the model, to be included between #( and )."""
    lines = [f"  .{name}({value:.9e})" for name, value in found.items()]
    return ",\n".join(lines) + "\n"
