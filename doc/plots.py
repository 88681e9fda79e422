#!/usr/bin/env python3
"""Makes the datasheet's plots, doc/plot_*.png, from the run folders of one signoff run."""

import argparse
import cmath
import io
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# run as a script from any folder, so the project root goes on the path for its packages
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from doc import gen_datasheet as sheet
from measure import loopgain, static, transient
from measure.table import MeasureError
from model.fit import code_current

SIZE = (8, 5)
DPI = 100
LARGEST_FILE = 100_000
TYPICAL = "tt"
LINEARITY_SAMPLES = 3
PULSE_LEAD = 10e-6
MARKERS = ("o", "s", "^", "v", "D")
PHASE_COLOURS = {"cathodic": "tab:blue", "anodic": "tab:red", "shorting": "tab:gray"}


class PlotError(Exception):
    pass


class Run:
    def __init__(self, folder, text, root=ROOT):
        sheet.check_run(folder)
        self.folder = Path(folder)
        self.text = text
        self.config = sheet.load_config(root, sheet.CHANNEL)
        self.spec = self.folder / sheet.CHANNEL / "spec"
        self.corners = list(self.config.corners)
        if TYPICAL not in self.corners:
            raise PlotError(f"signoff/{sheet.CHANNEL}.toml has no corner {TYPICAL}")

    def source(self, bench):
        return sheet.netlist_label("schematic", sheet.extracted_cells(self.spec, bench, self.config.drawn))


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# curves

def code_dnl(currents):
    """Endpoint DNL of each code step k to k + 1, in LSB, from 64 current magnitudes."""
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if lsb <= 0:
        raise PlotError("full scale is not above code 0 (sign or phase swapped)")
    return [(currents[k + 1] - currents[k]) / lsb - 1 for k in range(len(currents) - 1)]


def code_inl(currents):
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if lsb <= 0:
        raise PlotError("full scale is not above code 0 (sign or phase swapped)")
    return [(currents[k] - currents[0]) / lsb - k for k in range(len(currents))]


def model_currents(figures, side):
    """Current of every code from the model's fitted weights, in uA."""
    try:
        zero = figures[f"fit_{side}_zero_na"] * 1e-3
        weights = [figures[f"fit_{side}_weight{bit}_ua"] for bit in range(6)]
    except KeyError as error:
        raise PlotError(f"model bench printed no {error.args[0]}") from None
    return [code_current(zero, weights, code) for code in range(static.CODES)]


def spans(time, enable):
    """Start and end of each high pulse of an enable; a pulse still high ends with the record."""
    low, high = min(enable), max(enable)
    if high - low < 0.5:
        return []
    found, start = [], None
    if enable[0] > (low + high) / 2:
        start = time[0]
    for at, rising in transient.edges(time, enable, (low + high) / 2):
        if rising:
            start = at
        elif start is not None:
            found.append((start, at))
            start = None
    if start is not None:
        found.append((start, time[-1]))
    return found


def unwrapped_phase(gain):
    phase = [math.degrees(cmath.phase(gain[0]))]
    for value in gain[1:]:
        step = math.degrees(cmath.phase(value)) - phase[-1]
        step -= 360 * round(step / 360)
        phase.append(phase[-1] + step)
    return phase


def loop_response(folder, name):
    """Frequency and loop gain of one stability case, as measure/loopgain.py takes them."""
    loop = name.split("_")[0]
    frequency, voltage = loopgain.read_complex(Path(folder) / f"{name}_v.txt",
                                               (f"v(inj_{loop})", f"v(gate_{loop})"))
    current_frequency, current = loopgain.read_complex(Path(folder) / f"{name}_i.txt",
                                                       (f"i(vdrv_{loop})", f"i(vinj_{loop})"))
    if len(frequency) != len(current_frequency):
        raise PlotError(f"{name}: voltage and current runs differ in frequency")
    gain = [loopgain.loop_gain(vd, vl, idrv, il) for vd, vl, idrv, il in zip(
        voltage[f"v(inj_{loop})"], voltage[f"v(gate_{loop})"],
        current[f"i(vdrv_{loop})"], current[f"i(vinj_{loop})"])]
    return frequency, gain


def least_margin(spec, corners):
    """(margin, case, corner) of the loop with the least phase margin over the corners."""
    found = []
    for corner in corners:
        folder = Path(spec) / "stability" / corner
        if not folder.is_dir():
            raise PlotError(f"{folder}: no such folder")
        margin, name = loopgain.measure(str(folder), out=io.StringIO())
        found.append((margin, name, corner))
    return min(found)


def worst_samples(spec, corner, figure, count):
    """Samples of a mismatch bench at a corner whose post.log has the figure, greatest first."""
    bench, _, name = figure.partition(".")
    found = []
    for log in Path(spec, bench).glob(f"{corner}_sample_*/post.log"):
        figures = sheet.read_figures(log)
        if name in figures:
            found.append((figures[name], int(log.parent.name.rpartition("_")[2]), log.parent))
    return sorted(found, reverse=True)[:count]


# plots

def save(plt, figure, path, title, caption, run):
    from PIL import Image, PngImagePlugin

    rendered = io.BytesIO()
    figure.savefig(rendered, format="png", dpi=DPI)
    plt.close(figure)
    info = PngImagePlugin.PngInfo()
    for key, text in (("Title", title), ("Caption", caption), ("Run", run.text), ("Software", "doc/plots.py")):
        info.add_text(key, text)

    # a palette of 256 colours keeps a busy plot well under the size limit and changes
    # nothing visible in line art
    rendered.seek(0)
    Image.open(rendered).convert("RGB").quantize(colors=256).save(path, pnginfo=info, optimize=True)
    size = Path(path).stat().st_size
    if size > LARGEST_FILE:
        raise PlotError(f"{path}: {size} bytes, more than {LARGEST_FILE}")


def heading(axes, title, source, run):
    axes.set_title(f"{title}\n{source}, run {run.text}", fontsize=9)


def plot_pulse(run, path):
    plt = pyplot()
    source = run.source("channel")
    columns = ["time", "v(cathodic)", "v(anodic)", "v(shorting)", "i(vel)", "v(out)"]
    table = transient.read_table(run.spec / "channel" / TYPICAL / "channel.txt", columns)
    time = table["time"]
    phases = {phase: spans(time, table[f"v({phase})"]) for phase in PHASE_COLOURS}
    if not phases["cathodic"] or not phases["anodic"]:
        raise PlotError("channel: no cathodic or no anodic phase in the record")
    start = max(time[0], phases["cathodic"][0][0] - PULSE_LEAD)
    shown = [index for index, at in enumerate(time) if at >= start]

    figure, current_axes = plt.subplots(figsize=SIZE)
    for phase, colour in PHASE_COLOURS.items():
        for number, (rise, fall) in enumerate(phases[phase]):
            current_axes.axvspan(rise * 1e6, fall * 1e6, color=colour, alpha=0.1,
                                 label=f"{phase} asserted" if number == 0 else None)
    current_axes.plot([time[i] * 1e6 for i in shown], [table["i(vel)"][i] * 1e6 for i in shown],
                      color="black", linewidth=1, label="electrode current")
    current_axes.set_xlabel("time (us)")
    current_axes.set_ylabel("electrode current (uA), anodic positive")
    voltage_axes = current_axes.twinx()
    voltage_axes.plot([time[i] * 1e6 for i in shown], [table["v(out)"][i] for i in shown],
                      color="tab:green", linewidth=1, label="out")
    voltage_axes.set_ylabel("out (V)", color="tab:green")
    lines, labels = current_axes.get_legend_handles_labels()
    more, more_labels = voltage_axes.get_legend_handles_labels()
    current_axes.legend(lines + more, labels + more_labels, fontsize=8, loc="lower right")
    heading(current_axes, f"Full-scale pulse at {TYPICAL}", source, run)
    figure.tight_layout()

    caption = (f"Electrode current and voltage over the full-scale pulse at {TYPICAL}, from the channel "
               f"bench on the {source}, in the run {run.text}.")
    save(plt, figure, path, f"Full-scale pulse at {TYPICAL}", caption, run)


def plot_compliance(run, path):
    plt = pyplot()
    from matplotlib.ticker import ScalarFormatter
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    sources = []
    for side, (bench, polarity) in enumerate((("sink_compliance", static.CATHODIC),
                                               ("source_compliance", static.ANODIC))):
        sources.append(run.source(bench))
        for number, corner in enumerate(run.corners):
            table = static.read_columns(run.spec / bench / corner / "compliance.txt", ["voltage", "current"])
            current = static.magnitudes(table["current"], polarity, f"{bench} at {corner}")
            axes[side].plot(table["voltage"], [value * 1e6 for value in current],
                            marker=MARKERS[number % len(MARKERS)], markersize=3, linewidth=1, label=corner)
        axes[side].set_xlabel("out (V)")
        axes[side].set_ylabel(f"{bench.partition('_')[0]} current (uA)" + (", magnitude" if side == 0 else ""))
        axes[side].yaxis.set_major_formatter(ScalarFormatter(useOffset=False))
        axes[side].legend(fontsize=8)
        axes[side].grid(alpha=0.3)
    if sources[0] != sources[1]:
        raise PlotError(f"compliance benches ran on different netlists: {sources[0]}, {sources[1]}")
    figure.suptitle(f"Full-scale sink and source current against output voltage\n{sources[0]}, run {run.text}",
                    fontsize=9)
    figure.tight_layout()

    caption = (f"Full-scale sink current (magnitude) and source current against the output voltage at "
               f"each corner, from the compliance benches on the {sources[0]}, in the run {run.text}.")
    save(plt, figure, path, "Sink and source current against output voltage", caption, run)


def plot_linearity(run, path):
    plt = pyplot()
    figures = sheet.model_figures(run.spec, run.corners)
    if not figures or TYPICAL not in figures:
        raise PlotError(f"{run.spec / 'model' / TYPICAL / 'command.log'}: no model fit in the run")

    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for number, corner in enumerate(corner for corner in run.corners if corner in figures):
        for side, style in (("sink", "-"), ("source", "--")):
            currents = model_currents(figures[corner], side)
            label = f"model {side}, {corner}"
            dnl_axes.plot(range(1, static.CODES), code_dnl(currents), style, color=f"C{number}",
                          linewidth=1, label=label)
            inl_axes.plot(range(static.CODES), code_inl(currents), style, color=f"C{number}",
                          linewidth=1, label=label)

    samples = worst_samples(run.spec, TYPICAL, run.config.row("dnl").figure, LINEARITY_SAMPLES)
    vddl = run.config.corners[TYPICAL].get("params", {}).get("vddl")
    if samples and vddl is None:
        raise PlotError(f"corner {TYPICAL} gives no vddl, which the linearity bench's threshold needs")
    for number, (_, sample, folder) in enumerate(samples):
        currents, _ = static.code_currents(folder, vddl)
        for phase, polarity, marker in (("cathodic", static.CATHODIC, "o"), ("anodic", static.ANODIC, "x")):
            magnitudes = [polarity * value for value in currents[phase]]
            dnl_axes.plot(range(1, static.CODES), code_dnl(magnitudes), marker, markersize=3,
                          color=f"C{number + 6}", label=f"sample {sample}, {phase}")

    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    for axes in (dnl_axes, inl_axes):
        axes.grid(alpha=0.3)
    transistors = run.source("linearity")
    numbers = sheet.join_words([str(sample) for _, sample, _ in samples])
    title = "The model's DNL and INL from its fitted weights (lines)"
    if samples:
        title += f",\ntransistor DNL of mismatch samples {numbers} at {TYPICAL} (points) on the {transistors}"
    figure.suptitle(f"{title}\nrun {run.text}", fontsize=9)
    figure.legend(*dnl_axes.get_legend_handles_labels(), fontsize=7, loc="center right")
    figure.tight_layout(rect=(0, 0, 0.78, 1))

    caption = (f"DNL and INL against code of the model, from its bit weights fitted at each corner on the "
               f"{run.source('model')}, in the run {run.text}.")
    if samples:
        caption += (f" The points are the transistor DNL of the mismatch samples {numbers} at {TYPICAL} "
                    f"with the greatest DNL, from the linearity bench on the {transistors}.")
    save(plt, figure, path, "DNL and INL of the model", caption, run)


def plot_balance(run, path):
    plt = pyplot()
    row = run.config.row("balance")
    values = sheet.read_values(run.spec / "values.csv", run.config)[row.name]
    if not values:
        raise PlotError(f"{run.spec / 'values.csv'}: no line of row {row.name}")
    source = run.source(row.bench)

    figure, axes = plt.subplots(figsize=SIZE)
    for number, corner in enumerate(run.corners):
        here = sorted((value.sample, value.value) for value in values if value.corner == corner)
        axes.plot([sample for sample, _ in here], [value for _, value in here],
                  MARKERS[number % len(MARKERS)], markersize=5, label=corner)
    if row.maximum is not None:
        axes.axhline(row.maximum, color="black", linestyle="--", linewidth=1, label=f"limit {row.maximum:g} %")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("|anodic / cathodic - 1| (%)")
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    heading(axes, f"Phase balance at full scale over {row.samples} mismatch samples", source, run)
    figure.tight_layout()

    caption = (f"Anodic against cathodic current at full scale over the mismatch samples of each corner, "
               f"from the balance bench on the {source}, in the run {run.text}.")
    save(plt, figure, path, "Phase balance over the mismatch samples", caption, run)


def plot_loop(run, path):
    plt = pyplot()
    margin, name, corner = least_margin(run.spec, run.corners)
    frequency, gain = loop_response(run.spec / "stability" / corner, name)
    check, crossover = loopgain.phase_margin(frequency, gain)
    if abs(check - margin) > 0.01:
        raise PlotError(f"{name} at {corner}: margin {check:.2f} deg here, {margin:.2f} deg in measure.loopgain")
    source = run.source("stability")

    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    gain_axes.semilogx(frequency, [20 * math.log10(abs(value)) for value in gain], color="black", linewidth=1)
    gain_axes.axhline(0, color="gray", linewidth=0.8)
    phase_axes.semilogx(frequency, unwrapped_phase(gain), color="black", linewidth=1)
    phase_axes.axhline(-180, color="gray", linewidth=0.8)
    for axes in (gain_axes, phase_axes):
        axes.axvline(crossover, color="tab:red", linestyle="--", linewidth=0.8)
        axes.grid(alpha=0.3, which="both")
    phase_axes.annotate(f"margin {margin:.2f} deg at {crossover / 1e6:.3g} MHz", (crossover, -180),
                        xytext=(8, 10), textcoords="offset points", fontsize=8, color="tab:red")
    gain_axes.set_ylabel("|T| (dB)")
    phase_axes.set_ylabel("phase of T (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    heading(gain_axes, f"Loop gain of {name} at {corner}, the least phase margin", source, run)
    figure.tight_layout()

    caption = (f"Loop gain of {name} at {corner}, the loop with the least phase margin ({margin:.2f} deg) "
               f"over the corners, from the stability bench on the {source}, in the run {run.text}.")
    save(plt, figure, path, f"Loop gain of {name} at {corner}", caption, run)


PLOTS = {
    "pulse": plot_pulse,
    "compliance": plot_compliance,
    "linearity": plot_linearity,
    "balance": plot_balance,
    "loop": plot_loop,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder that holds mimsy/ and mimsy_core/, e.g. build/signoff")
    parser.add_argument("--run", required=True, help="name of the run, e.g. '.ci/run on commit 1234abc'")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the plots")
    parser.add_argument("--only", action="append", choices=list(PLOTS),
                        help="make this plot alone; may be given more than once")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run")

    try:
        run = Run(args.folder, args.run.strip())
    except (sheet.DatasheetError, PlotError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    failed = 0
    for name in args.only or PLOTS:
        path = Path(args.out) / f"plot_{name}.png"
        try:
            PLOTS[name](run, path)
        except (sheet.DatasheetError, MeasureError, PlotError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"wrote {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
