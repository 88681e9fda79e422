import io
import math
import struct
import tempfile
import unittest
import zlib
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

from doc import gen_datasheet as sheet
from doc.gen_datasheet import DatasheetError

LIMITS = """
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = -20

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 85

[[spec]]
name = "balance"
figure = "balance.mismatch_pct"
max = 2
unit = "%"
samples = 3
about = "anodic against cathodic current"

[[spec]]
name = "margin"
figure = "stability.pm_min_deg"
min = 50
unit = "deg"

[[spec]]
name = "dnl"
figure = "linearity.dnl_lsb"
max = 0.5
unit = "LSB"
samples = 3
corners = ["tt"]

[[spec]]
name = "dnl_stretch"
figure = "linearity.dnl_lsb"
max = 0.25
unit = "LSB"
samples = 3
corners = ["tt"]
stretch = true
"""

CHANNEL = """
include = "signoff/mimsy.limits.toml"

[library]
cells = ["dac", "bias"]
schematic = "cells/{cell}.sp"

[[cell]]
name = "dac"
layout = "build/layout/dac.gds"

[[spec]]
name = "switch_hot"
figure = "shorting.switch_ohm"
max = 250
unit = "ohm"
corners = ["slow"]
at = {temp = [85]}

[[spec]]
name = "failures"
figure = "sequencer.failures"
max = 0
corners = ["tt"]
"""

CORE = """
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[library]
cells = ["dac"]
layout = "build/layout/{cell}.gds"

[[spec]]
name = "full_scale"
figure = "dac_full_scale.full_scale_ua"
min = 31.2
max = 31.8
unit = "uA"
cell = "dac"
"""

HEADER = "row,where,value,unit,netlist\n"

CHANNEL_VALUES = HEADER + """balance,tt sample 1,0.2,%,schematic
balance,tt sample 2,0.9,%,schematic
balance,tt sample 3,0.4,%,schematic
balance,slow sample 1,0.4,%,schematic
balance,slow sample 2,0.2,%,schematic
balance,slow sample 3,0.9,%,schematic
balance,fast sample 1,0.9,%,schematic
balance,fast sample 2,0.4,%,schematic
margin,tt,55.96,deg,schematic
margin,slow,49.5,deg,schematic
margin,fast,57.36,deg,schematic
switch_hot,slow temp=85,226.66561294,ohm,schematic
failures,tt,0,,schematic
"""

CORE_VALUES = HEADER + "full_scale,tt,31.51861333,uA,layout\n"

PENDING = """mimsy:spec:dnl       not measured at slow samples 1, 23, 24, 26, 27 and 30 and fast sample 28, where the run stopped
fault_logic   not built yet
"""


def value(corner, sample, number):
    return sheet.Value(corner, sample, (), number, "%", "schematic")


class Project(unittest.TestCase):
    def setUp(self):
        self.root = Path(tempfile.mkdtemp())
        (self.root / "signoff").mkdir()
        (self.root / "signoff" / "mimsy.limits.toml").write_text(LIMITS)
        (self.root / "signoff" / "mimsy.toml").write_text(CHANNEL)
        (self.root / "signoff" / "mimsy_core.toml").write_text(CORE)
        (self.root / "signoff" / "pending").write_text(PENDING)
        self.run = self.root / "build" / "signoff"
        for name, text in (("mimsy", CHANNEL_VALUES), ("mimsy_core", CORE_VALUES)):
            (self.run / name / "spec").mkdir(parents=True)
            (self.run / name / "spec" / "values.csv").write_text(text)
        (self.root / "doc").mkdir()
        self.config = sheet.load_config(self.root, "mimsy")
        self.pending = sheet.read_pending(self.root / "signoff" / "pending")

    def values_file(self, text):
        path = self.root / "values.csv"
        path.write_text(text)
        return path

    def found(self):
        return sheet.read_values(self.run / "mimsy" / "spec" / "values.csv", self.config)


class Limits(Project):
    def test_rows_of_the_include_come_first(self):
        names = [row.name for row in self.config.rows]
        self.assertEqual(names, ["balance", "margin", "dnl", "dnl_stretch", "switch_hot", "failures"])

    def test_drawn_cells_from_layout_keys(self):
        self.assertEqual(self.config.drawn, ["dac"])
        self.assertEqual(sheet.load_config(self.root, "mimsy_core").drawn, ["dac"])

    def test_pending_rows_only(self):
        self.assertEqual(list(self.pending), [("mimsy", "dnl")])


class Sources(Project):
    def cells(self, run, text):
        folder = self.run / "mimsy" / "spec" / "balance" / run
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text)

    def test_extracted_cells_from_the_runs(self):
        spec = self.run / "mimsy" / "spec"
        self.assertEqual(sheet.extracted_cells(spec, "balance", ["dac"]), ["dac"])
        self.cells("tt_sample_1", "* The cells of bench balance\n* dac\n.subckt dac a b\n")
        self.assertEqual(sheet.extracted_cells(spec, "balance", ["dac"]), [])
        self.cells("tt_sample_2", "* The cells of bench balance\n* dac, extracted by Magic\n.subckt dac a b\n")
        with self.assertRaisesRegex(DatasheetError, "different netlists"):
            sheet.extracted_cells(spec, "balance", ["dac"])


class Spread(Project):
    def test_mean_sigma_worst(self):
        row = self.config.row("balance")
        result = sheet.spread(row, [value("tt", 1, 0.2), value("tt", 2, 0.9), value("tt", 3, 0.4)])
        self.assertAlmostEqual(result.mean, 0.5)
        self.assertAlmostEqual(result.sigma, math.sqrt(0.13))
        self.assertEqual((result.worst, result.worst_sample), (0.9, 2))

    def test_other_order_moves_the_worst_sample(self):
        row = self.config.row("balance")
        result = sheet.spread(row, [value("tt", 3, 0.9), value("tt", 1, 0.4), value("tt", 2, 0.2)])
        self.assertAlmostEqual(result.mean, 0.5)
        self.assertAlmostEqual(result.sigma, math.sqrt(0.13))
        self.assertEqual((result.worst, result.worst_sample), (0.9, 3))

    def test_worst_of_a_min_row_is_the_least(self):
        row = self.config.row("margin")
        result = sheet.spread(row, [value("tt", 1, 57.0), value("tt", 2, 55.5), value("tt", 3, 58.0)])
        self.assertEqual((result.worst, result.worst_sample), (55.5, 2))

    def test_single_sample_has_no_sigma(self):
        result = sheet.spread(self.config.row("balance"), [value("tt", 4, 0.3)])
        self.assertIsNone(result.sigma)


class Values(Project):
    def test_reads_samples_and_conditions(self):
        found = self.found()
        self.assertEqual(len(found["balance"]), 8)
        hot = found["switch_hot"][0]
        self.assertEqual((hot.corner, hot.sample, hot.condition), ("slow", None, (("temp", "85"),)))
        self.assertEqual(found["dnl"], [])

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(DatasheetError, "no such file"):
            sheet.read_values(self.root / "nowhere.csv", self.config)

    def garbled(self, line, message):
        path = self.values_file(HEADER + "margin,tt,55.96,deg,schematic\n" + line + "\n")
        with self.assertRaisesRegex(DatasheetError, message):
            sheet.read_values(path, self.config)

    def test_garbled_lines_fail(self):
        self.garbled("margin,slow,fifty,deg,schematic", "values.csv:3: value 'fifty' is not a number")
        self.garbled("margin,slow,nan,deg,schematic", "not finite")
        self.garbled("margin,slow,55.96,deg", "4 fields")
        self.garbled("margin,hot,55.96,deg,schematic", "does not start with a corner")
        self.garbled("balance,tt sample x,0.2,%,schematic", "no sample number")
        self.garbled("balance,tt sample 4,0.2,%,schematic", "not a corner, sample or condition")
        self.garbled("balance,tt,0.2,%,schematic", "not a corner, sample or condition")
        self.garbled("margin,tt,55.96,deg,schematic", "given twice")
        self.garbled("margin,slow,55.96,%,schematic", "unit")
        self.garbled("margin,slow,55.96,deg,spice", "netlist")
        self.garbled("gain,tt,40,dB,schematic", "not in the limits")
        self.garbled("switch_hot,slow temp,200,ohm,schematic", "NAME=VALUE")
        self.garbled("", "0 fields")

    def test_wrong_header_fails(self):
        path = self.values_file("row,where,value,unit\nmargin,tt,55.96,deg\n")
        with self.assertRaisesRegex(DatasheetError, "header"):
            sheet.read_values(path, self.config)


class Status(Project):
    def status(self, name, found=None):
        found = found or self.found()
        return sheet.status(self.config.row(name), self.config, found[name], self.pending)

    def test_met_and_not_met(self):
        self.assertEqual(self.status("balance"), "not measured at fast sample 3")
        self.assertEqual(self.status("margin"), "not met")
        self.assertEqual(self.status("switch_hot"), "met")
        self.assertEqual(self.status("failures"), "met")

    def test_limit_itself_is_met(self):
        row = self.config.row("margin")
        self.assertTrue(sheet.meets(row, 50.0))
        self.assertFalse(sheet.meets(row, 49.999))
        self.assertFalse(sheet.meets(self.config.row("balance"), 2.001))

    def test_negative_figure_under_a_lone_max(self):
        row = self.config.row("failures")
        self.assertTrue(sheet.meets(row, 0))
        self.assertFalse(sheet.meets(row, -1))

    def test_pending_row_without_a_line_is_open(self):
        self.assertEqual(self.status("dnl"),
                         "open: not measured at slow samples 1, 23, 24, 26, 27 and 30 ...")

    def test_stretch_row_is_open_with_its_row(self):
        self.assertTrue(self.status("dnl_stretch").startswith("open: not measured at slow"))
        self.assertTrue(self.status("dnl_stretch").endswith("(stretch)"))

    def test_row_without_a_line_or_reason_fails(self):
        self.pending.clear()
        with self.assertRaisesRegex(DatasheetError, "dnl has no line in values.csv and is not listed"):
            self.status("dnl")


class Text(unittest.TestCase):
    def test_numbers(self):
        self.assertEqual(sheet.number(159.993), "160.0")
        self.assertEqual(sheet.number(19.99969202), "20.00")
        self.assertEqual(sheet.number(0.000572995), "0.0005730")
        self.assertEqual(sheet.number(-0.13), "-0.1300")
        self.assertEqual(sheet.number(0), "0")
        self.assertEqual(sheet.number(3.0), "3")

    def test_limits(self):
        row = sheet.Row("c", "r", "b.f", 31.2, 31.8, "uA", "", False, 0, ("tt",), (), "")
        self.assertEqual(sheet.limit_text(row), "31.2 to 31.8 uA")

    def test_png_text(self):
        def chunk(kind, body):
            return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))
        path = Path(tempfile.mkdtemp()) / "plot.png"
        path.write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"tEXt", b"Run\0.ci/run on commit 1234abc")
                         + chunk(b"iTXt", b"Title\0\0\0\0\0pulse") + chunk(b"IEND", b""))
        self.assertEqual(sheet.png_text(path), {"Run": ".ci/run on commit 1234abc", "Title": "pulse"})


class Performance(Project):
    def performance(self, run_text):
        errors = io.StringIO()
        with redirect_stderr(errors):
            text = sheet.performance(self.run, run_text, self.root)
        self.assertIn("plot_pulse.png is not made, left out", errors.getvalue())
        return text

    def test_tables(self):
        text = self.performance("test run 1234abc")
        self.assertIn("run folder " + str(self.run) + " of test run 1234abc", text)
        self.assertIn("| balance | tt | 3 of 3 | 0.500 % | 0.361 % | 0.900 % (2) | none | values.csv |", text)
        self.assertIn("| balance | slow | 3 of 3 | 0.500 % | 0.361 % | 0.900 % (3) | none | values.csv |", text)
        self.assertIn("| balance | fast | 2 of 3 | 0.650 % | 0.354 % | 0.900 % (1) | 3 | values.csv |", text)
        self.assertIn("| 0.9000 % (sample 2) | 0.9000 % (sample 3) | 0.9000 % (sample 1) |", text)
        self.assertIn("| n/a | 226.7 Ohm at 85 C | n/a | met | schematic with extracted dac |", text)
        self.assertIn("| full_scale | dac |", text)
        self.assertIn("| met | extracted layout of dac |", text)
        self.assertIn("| failures | sequencer.failures | at most 0 | 0 | met | RTL driving the model, Icarus |", text)

    def test_mismatch_row_without_lines_reads_post_logs(self):
        for sample, text in ((1, "dnl_lsb = 0.1\n"), (2, None), (3, "dnl_lsb = 0.3\n")):
            folder = self.run / "mimsy" / "spec" / "linearity" / f"tt_sample_{sample}"
            folder.mkdir(parents=True)
            if text:
                (folder / "post.log").write_text(text)
        text = self.performance("test run")
        self.assertIn("| dnl | tt | 2 of 3 | 0.200 LSB | 0.141 LSB | 0.300 LSB (3) | 2 | post.log, not judged |", text)

    def test_template_needs_the_marker(self):
        template = self.root / "doc" / "template.md"
        template.write_text("# mimsy\n")
        with self.assertRaisesRegex(DatasheetError, "exactly once"):
            sheet.generate(template, self.run, "test run", self.root, self.root / "doc")

    def test_missing_run_folder_fails(self):
        with self.assertRaisesRegex(DatasheetError, "no such run folder"):
            sheet.performance(self.root / "build" / "other", "test run", self.root)

    def test_main_fails_on_a_missing_values_file(self):
        (self.run / "mimsy_core" / "spec" / "values.csv").unlink()
        (self.root / "doc" / "template.md").write_text("# mimsy\n\n<!-- performance -->\n")
        arguments = [str(self.run), "--run", "test run", "--template", str(self.root / "doc" / "template.md"),
                     "--out", str(self.root / "doc" / "out.md")]
        errors = io.StringIO()
        with redirect_stderr(errors), redirect_stdout(io.StringIO()):
            status = sheet.main(arguments, self.root)
        self.assertEqual(status, 1)
        self.assertIn("values.csv: no such file", errors.getvalue())
        self.assertFalse((self.root / "doc" / "out.md").exists())


if __name__ == "__main__":
    unittest.main()
