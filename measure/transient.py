#!/usr/bin/env python3
"""Phase charge and supply current from a transient run of the channel."""

import argparse
import os
import sys

from measure.table import MeasureError, read_rows

UNIT_CURRENT = 10e-6
TAIL = 1e-6
TURN_ON = 1e-6
SETTLE = 100e-9
EDGE_SPAN = 10e-9
EDGE_STEP = 1e-9


def read_table(path, columns):
    header, rows = read_rows(path)
    table = {name: [row[index] for row in rows] for index, name in enumerate(header)}
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    time = table[header[0]]
    if len(time) < 3:
        raise MeasureError(f"{path}: fewer than three points")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    table["time"] = time
    return table


def crossing(time, signal, index, threshold):
    t0, t1 = time[index - 1], time[index]
    v0, v1 = signal[index - 1], signal[index]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def edges(time, enable, threshold):
    """Times where the enable crosses the threshold, each with True for a rise."""
    found = []
    for index in range(1, len(time)):
        before, after = enable[index - 1] > threshold, enable[index] > threshold
        if before != after:
            found.append((crossing(time, enable, index, threshold), after))
    return found


def windows(time, enable, swing=0.5):
    """Rise and fall times of each high pulse, at half of the signal's range."""
    low, high = min(enable), max(enable)
    if high - low < swing:
        raise MeasureError("enable never switches")
    threshold = (low + high) / 2
    if enable[0] > threshold:
        raise MeasureError("enable starts asserted")
    if enable[-1] > threshold:
        raise MeasureError("enable still asserted at the end")

    times = [at for at, _ in edges(time, enable, threshold)]
    return list(zip(times[0::2], times[1::2]))


def rises(time, enable, swing=0.5):
    """Rising edges of an enable that may still be asserted when the record ends."""
    low, high = min(enable), max(enable)
    if high - low < swing:
        return []
    return [at for at, rising in edges(time, enable, (low + high) / 2) if rising]


def next_rise(window, others):
    """The first rise of another enable after this window's rise, or None."""
    later = [edge for edge in others if edge > window[0]]
    return max(window[1], min(later)) if later else None


def one_window(time, enable, name):
    found = windows(time, enable)
    if len(found) != 1:
        raise MeasureError(f"{name}: {len(found)} pulses, expected one")
    return found[0]


def sample(time, signal, at):
    if at <= time[0]:
        return signal[0]
    if at >= time[-1]:
        return signal[-1]
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return signal[high]
    share = (at - time[low]) / (time[high] - time[low])
    return signal[low] + share * (signal[high] - signal[low])


def integral(time, signal, start, end):
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the record")
    points = [(start, sample(time, signal, start))]
    points += [(t, v) for t, v in zip(time, signal) if start < t < end]
    points.append((end, sample(time, signal, end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def average(time, signal, start, end):
    return integral(time, signal, start, end) / (end - start)


def phase_charge(time, current, window, sign, code, tail=TAIL, limit=None):
    """Charge of one phase and its error against code x 10 uA x width, in percent."""
    rise, fall = window
    end = fall + tail
    if limit is not None:
        end = min(end, limit)
    charge = sign * integral(time, current, rise, end)
    nominal = code * UNIT_CURRENT * (fall - rise)
    if nominal <= 0:
        raise MeasureError("nominal charge is not positive")
    return charge, abs(charge - nominal) / nominal * 100


def channel(table, code):
    time = table["time"]
    cathodic = one_window(time, table["v(cathodic)"], "cathodic")
    anodic = one_window(time, table["v(anodic)"], "anodic")
    if not cathodic[1] < anodic[0]:
        raise MeasureError("anodic phase does not follow the cathodic one")

    # each window ends at the next enable's rise, since shorting starts on the edge that
    # ends the anodic phase and the electrode's discharge is not the phase's charge
    shorting = rises(time, table["v(shorting)"])
    current = table["i(vel)"]
    cathodic_charge, cathodic_error = phase_charge(time, current, cathodic, -1, code,
                                                   limit=next_rise(cathodic, [anodic[0]] + shorting))
    anodic_charge, anodic_error = phase_charge(time, current, anodic, 1, code,
                                               limit=next_rise(anodic, shorting))
    nominal = code * UNIT_CURRENT * (cathodic[1] - cathodic[0])
    return {
        "charge_error_pct": max(cathodic_error, anodic_error),
        "phase_imbalance_pct": abs(cathodic_charge - anodic_charge) / nominal * 100,
        "cathodic_error_pct": cathodic_error,
        "anodic_error_pct": anodic_error,
        "cathodic_charge_nc": cathodic_charge * 1e9,
        "anodic_charge_nc": anodic_charge * 1e9,
        "cathodic_width_us": (cathodic[1] - cathodic[0]) * 1e6,
        "anodic_width_us": (anodic[1] - anodic[0]) * 1e6,
        "iref_ua": average(time, table["i(viref)"], cathodic[0], anodic[1]) * 1e6,
    }


def turn_on(time, current, window, sign, name):
    """Peak of a phase's first microsecond over its settled current, and its largest error from
    SETTLE after the edge to the phase's end, both in percent. The settled current is the mean
    over the phase's second half."""
    rise, fall = window
    if fall - rise < 2 * TURN_ON:
        raise MeasureError(f"{name}: phase shorter than {2 * TURN_ON * 1e6:g} us")

    # a spike of about 10 ns must fall on several points
    edge = [rise] + [t for t in time if rise < t < rise + EDGE_SPAN] + [rise + EDGE_SPAN]
    step = max(later - earlier for earlier, later in zip(edge, edge[1:]))
    if step > EDGE_STEP:
        raise MeasureError(f"{name}: a step of {step * 1e9:.3g} ns within {EDGE_SPAN * 1e9:g} ns "
                           "of the edge is too coarse for the turn-on")

    settled = sign * average(time, current, (rise + fall) / 2, fall)
    if settled <= 0:
        raise MeasureError(f"{name}: settled current {settled:.4g} A is not positive")
    early = [sign * value for t, value in zip(time, current) if rise < t <= rise + TURN_ON]
    peak = max([sign * sample(time, current, rise)] + early)
    late = [abs(sign * value - settled) for t, value in zip(time, current)
            if rise + SETTLE < t < fall]
    late.append(abs(sign * sample(time, current, rise + SETTLE) - settled))
    return (peak / settled - 1) * 100, max(late) / settled * 100, settled


def turn_on_figures(table):
    """Turn-on peak of the worse phase, with each phase's peak, settled current and error from
    100 ns on."""
    time = table["time"]
    current = table["i(vel)"]
    figures = {}
    for phase, sign in (("cathodic", -1), ("anodic", 1)):
        window = one_window(time, table[f"v({phase})"], phase)
        peak, settle, settled = turn_on(time, current, window, sign, phase)
        figures[f"{phase}_peak_pct"] = peak
        figures[f"{phase}_settled_ua"] = settled * 1e6
        figures[f"{phase}_settle_100ns_pct"] = settle
    figures["turn_on_peak_pct"] = max(figures["cathodic_peak_pct"], figures["anodic_peak_pct"])
    return figures


def supply(table):
    """Supply current of each phase, output current excluded, over the phase's second half."""
    time = table["time"]
    drawn = [-(vdd + vddl) for vdd, vddl in zip(table["i(vvdd)"], table["i(vvddl)"])]
    figures = {}
    for phase in ("cathodic", "anodic"):
        rise, fall = one_window(time, table[f"v({phase})"], phase)
        start = (rise + fall) / 2
        current = average(time, drawn, start, fall)

        # cathodic output current returns through vss and never passes vdd
        if phase == "anodic":
            current -= average(time, table["i(vel)"], start, fall)
        if current < 0:
            raise MeasureError(f"{phase}: negative supply current {current:.4g} A")
        figures[f"{phase}_iq_ua"] = current * 1e6
    figures["iq_ua"] = max(figures["cathodic_iq_ua"], figures["anodic_iq_ua"])
    return figures


def startup(table, code=63, tolerance=0.01, tail=5e-6):
    """Time from vdd at 90 % of its final value until the sink current stays within 1 %."""
    time = table["time"]
    vdd = table["v(vdd)"]
    current = [-value for value in table["i(vout)"]]
    if time[-1] - time[0] <= tail:
        raise MeasureError("startup: record shorter than its tail")

    rising = [at for at, up in edges(time, vdd, 0.9 * vdd[-1]) if up]
    if not rising:
        raise MeasureError("startup: vdd never reaches 90 % of its final value")
    start = rising[0]
    final = average(time, current, time[-1] - tail, time[-1])

    # a bias that never starts has no final value to settle to, so it gets the whole record
    nominal = code * UNIT_CURRENT
    if abs(final - nominal) > 0.1 * nominal:
        settled = time[-1]
    else:
        outside = [t for t, value in zip(time, current)
                   if t >= start and abs(value - final) > tolerance * final]
        later = [t for t in time if outside and t > outside[-1]]
        settled = later[0] if later else start
    return {
        "settle_us": (settled - start) * 1e6,
        "final_ua": final * 1e6,
        "vdd_90_us": start * 1e6,
    }


COLUMNS = {
    "channel": ["v(cathodic)", "v(anodic)", "v(shorting)", "i(vel)", "i(viref)"],
    "supply": ["v(cathodic)", "v(anodic)", "i(vel)", "i(vvdd)", "i(vvddl)"],
    "startup": ["v(vdd)", "i(vout)"],
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(COLUMNS))
    parser.add_argument("--code", type=int, default=63)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    if not 1 <= args.code <= 63:
        parser.error("code must be 1 to 63")

    try:
        table = read_table(os.path.join(args.dir, f"{args.bench}.txt"), COLUMNS[args.bench])
        if args.bench == "channel":
            figures = channel(table, args.code)
            figures.update(turn_on_figures(table))
        elif args.bench == "startup":
            figures = startup(table, args.code)
        else:
            figures = supply(table)
    except MeasureError as error:
        print(f"transient: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
