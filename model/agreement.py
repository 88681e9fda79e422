#!/usr/bin/env python3
"""Fits the model at one corner from block runs, then compares its full-scale pulse with the
transistor channel's. Run by signoff as a command bench, in the project's root."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import static, transient
from measure.static import ANODIC, CATHODIC, SWEEP_MARGIN
from measure.table import MeasureError, read_columns, read_rows
from model import fit

ROOT = Path(__file__).resolve().parent.parent
PULSE_SOURCES = [ROOT / "rtl/sequencer.sv", ROOT / "model/mimsy_model.sv", ROOT / "model/pulse_bench.sv"]
FULL_SCALE = 63
INCLUDE = re.compile(r"""^\.include\s+["']?([^"'\s]+)["']?\s*$""", re.I)
BROKEN = re.compile(r"timestep too small|^error|simulation\(s\) aborted|no such vector|"
                    r"unable to open|singular matrix|^fatal", re.I | re.M)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def flatten(path, seen=()):
    """The deck's text with $ROOT resolved and the project's own includes read in."""
    text = Path(path).read_text().replace("$ROOT", str(ROOT))
    lines = []
    for line in text.split("\n"):
        match = INCLUDE.match(line.strip())
        if match and Path(match[1]).is_file() and Path(match[1]).resolve() not in seen:
            lines += flatten(match[1], (*seen, Path(path).resolve())).split("\n")
        elif line.strip().lower() != ".end":
            lines.append(line)
    return "\n".join(lines)


def simulate(deck, folder, header, netlist):
    """Runs one bench deck on the corner's models and cells; fails on any ngspice error."""
    folder.mkdir(parents=True, exist_ok=True)
    body = flatten(ROOT / deck).split("\n", 1)[1]
    title = Path(deck).stem
    text = f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n.end\n"
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text(errors="replace")
    broken = BROKEN.search(output)
    if done.returncode != 0 or broken:
        reason = broken[0] if broken else f"exit code {done.returncode}"
        raise MeasureError(f"{deck}: ngspice failed ({reason}), see {folder / 'run.log'}")


def sweeps(folder):
    """Voltage and current of each phase's sweep from rail to rail."""
    found = {}
    for phase, side in (("cathodic", "sink"), ("anodic", "source")):
        voltages, currents = [], []
        for end in ("low", "high"):
            table = read_columns(folder / f"model_{side}_{end}.txt", ["voltage", "current"])
            voltages += table["voltage"]
            currents += table["current"]
        # both sweeps hold vdd/2
        points = dict(zip(voltages, currents))
        found[phase] = (list(points), list(points.values()))
    return found


def switch(folder):
    header, rows = read_rows(folder / "model_switch.txt")
    if len(rows) != 1 or "across" not in header or "current" not in header:
        raise MeasureError("switch: expected one row of across and current")
    return rows[0][header.index("across")], rows[0][header.index("current")]


PULSE_COLUMNS = ["v(cathodic)", "v(anodic)", "v(shorting)", "i(vel)", "i(viref)"]


def icarus(command, folder, what):
    with open(folder / "icarus.log", "a") as log:
        if subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode:
            raise MeasureError(f"{what} failed, see {folder / 'icarus.log'}")


def build_pulse(parameters, folder):
    """Compiles the sequencer, the model and its pulse bench with the given parameter list."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "icarus.log").write_text("")
    (folder / "model_parameters.svh").write_text(parameters)
    icarus(["iverilog", "-g2012", "-I", ".", "-o", "pulse_bench", *map(str, PULSE_SOURCES)], folder,
           "iverilog")


def run_pulse(folder, code, vdd, vddl, name):
    """One pulse of the compiled bench at a code, into the electrode; returns its table."""
    icarus(["vvp", "-n", "pulse_bench", f"+vdd={vdd}", f"+vddl={vddl}", f"+amplitude={code}",
            f"+table={name}"], folder, f"vvp at code {code}")
    return transient.read_table(folder / name, PULSE_COLUMNS)


def model_pulse(found, folder, vdd, vddl):
    """The model's full-scale pulse with the sequencer, into the electrode, under Icarus."""
    build_pulse(fit.header(found), folder)
    return run_pulse(folder, FULL_SCALE, vdd, vddl, "model_pulse.txt")


def model_compliance(found, vdd, side, polarity):
    """Largest change of the model's full-scale current from 0.5 V to vdd - 0.5 V, in %."""
    relative = [found[f"{side}_REL{step}"] for step in range(fit.HEADROOM_POINTS)]
    slope = found[f"{side}_SLOPE"]
    last = (fit.HEADROOM_POINTS - 1) * fit.HEADROOM_STEP

    def at(voltage):
        headroom = voltage if polarity == CATHODIC else vdd - voltage
        if headroom >= last:
            return relative[-1] + slope * (headroom - last)
        index = int(headroom / fit.HEADROOM_STEP)
        share = headroom / fit.HEADROOM_STEP - index
        return relative[index] + share * (relative[index + 1] - relative[index])

    points = [SWEEP_MARGIN + (vdd - 2 * SWEEP_MARGIN) * step / 100 for step in range(101)]
    return max(abs(at(voltage) - at(vdd / 2)) / at(vdd / 2) for voltage in points) * 100


def weights():
    """The model's bit weights from the linearity staircase alone, and their DNL and INL."""
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vddl = float(environment("SIGNOFF_VDDL"))
    simulate("benches/linearity.sp", folder / "linearity", header, netlist)
    currents, _ = static.code_currents(folder / "linearity", vddl)

    figures = {}
    for side, phase, polarity in (("sink", "cathodic", CATHODIC), ("source", "anodic", ANODIC)):
        zero, found = fit.bit_weights(currents[phase], polarity)
        for bit, weight in enumerate(found):
            figures[f"fit_{side}_weight{bit}_ua"] = weight * 1e6
        figures[f"dnl_{phase}_lsb"], figures[f"inl_{phase}_lsb"] = fit.linearity(zero, found)
    figures["dnl_lsb"] = max(figures["dnl_cathodic_lsb"], figures["dnl_anodic_lsb"])
    figures["inl_lsb"] = max(figures["inl_cathodic_lsb"], figures["inl_anodic_lsb"])
    return figures


def run():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd, vddl = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VDDL"))

    # block runs
    for deck, name in (("benches/linearity.sp", "linearity"), ("benches/model_compliance.sp", "compliance"),
                       ("benches/model_edges.sp", "edges"), ("benches/channel.sp", "channel")):
        simulate(deck, folder / name, header, netlist)

    # fit
    currents, _ = static.code_currents(folder / "linearity", vddl)
    edge_table = transient.read_table(folder / "edges/model_edges.txt", ["v(cathodic)", "v(anodic)", "i(vel)"])
    found = fit.parameters(currents, sweeps(folder / "compliance"), edge_table,
                           switch(folder / "compliance"), vdd, vddl)
    figures = {}
    units = {"ZERO": ("na", 1e9), "WEIGHT": ("ua", 1e6), "REL": ("", 1), "SLOPE": ("per_v", 1),
             "DELAY": ("ns", 1), "TAU": ("ns", 1), "OHM": ("", 1)}
    for name, value in found.items():
        unit, scale = next(units[key] for key in units if key in name)
        figures["_".join(filter(None, ("fit", name.lower(), unit)))] = value * scale

    residual, full = 0.0, {}
    for side, phase, polarity in (("SINK", "cathodic", CATHODIC), ("SOURCE", "anodic", ANODIC)):
        zero = found[f"{side}_ZERO"]
        weights = [found[f"{side}_WEIGHT{bit}"] for bit in range(fit.BITS)]
        full[phase] = fit.code_current(zero, weights, FULL_SCALE)
        residual = max(residual, fit.residual_lsb(currents[phase], polarity, zero, weights))
        dnl, inl = fit.linearity(zero, weights)
        figures[f"dnl_{phase}_lsb"], figures[f"inl_{phase}_lsb"] = dnl, inl
        figures[f"flatness_{side.lower()}_pct"] = model_compliance(found, vdd, side, polarity)
    figures["fit_residual_lsb"] = residual
    figures["dnl_lsb"] = max(figures["dnl_cathodic_lsb"], figures["dnl_anodic_lsb"])
    figures["inl_lsb"] = max(figures["inl_cathodic_lsb"], figures["inl_anodic_lsb"])
    figures["balance_pct"] = abs(full["anodic"] / full["cathodic"] - 1) * 100

    # the same pulse on the model and on the transistors
    model = transient.channel(model_pulse(found, folder / "model", vdd, vddl), FULL_SCALE)
    transistors = transient.channel(transient.read_table(folder / "channel/channel.txt", transient.COLUMNS["channel"]),
                                    FULL_SCALE)
    errors = {}
    for phase in ("cathodic", "anodic"):
        ours, theirs = model[f"{phase}_charge_nc"], transistors[f"{phase}_charge_nc"]
        figures[f"model_{phase}_charge_nc"] = ours
        figures[f"transistor_{phase}_charge_nc"] = theirs
        errors[phase] = abs(ours - theirs) / theirs * 100
        figures[f"{phase}_agreement_pct"] = errors[phase]
    figures["charge_error_pct"] = max(errors.values())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--weights", action="store_true",
                        help="only the bit weights from the linearity staircase, with their DNL and INL")
    args = parser.parse_args(argv)
    try:
        figures = weights() if args.weights else run()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
