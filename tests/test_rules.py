import io
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import klayout.db as db

from layout import rules

ROOT = Path(__file__).resolve().parent.parent
NPLUS = [rules.ACTIV]
TIE = [rules.ACTIV, rules.PSD]


class Cell:
    def __init__(self, name="dac"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.cell = self.layout.create_cell(name)

    def box(self, layers, left, bottom, right, top):
        for layer in layers:
            index = self.layout.layer(*layer)
            self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))
        return self

    def metal(self, name, left, bottom, right, top):
        return self.box([rules.METALS[name]], left, bottom, right, top)

    def write(self, folder):
        path = Path(folder) / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


def run(*paths):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = rules.main([str(path) for path in paths])
    return status, out.getvalue(), err.getvalue()


def figure(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[1] == name:
            return float(words[3])
    raise AssertionError(f"no {name} in\n{text}")


class Base(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def check(self, cell):
        return run(cell.write(self.folder.name))

    def assertPasses(self, cell):
        status, out, err = self.check(cell)
        self.assertEqual(status, 0, out + err)
        return out

    def assertBreaks(self, cell):
        status, out, err = self.check(cell)
        self.assertEqual(status, 1, out + err)
        return out


class Clean(Base):
    def test_clean_cell_passes(self):
        cell = Cell().box(TIE, 0, 0, 1, 1).box(NPLUS, 5, 0, 7, 1)
        cell.metal("Metal1", 0, 5, 0.5, 7).metal("Metal1", 0.72, 5, 0.92, 7)
        cell.metal("Metal3", 0, 10, 12, 22).metal("Metal3", 12.6, 10, 24.6, 22)
        cell.metal("TopMetal2", 0, 30, 6, 90).metal("TopMetal2", 11, 30, 17, 90)
        out = self.assertPasses(cell)
        self.assertAlmostEqual(figure(out, "lu_b_max_um"), 6.0, delta=0.003)
        self.assertEqual(figure(out, "wide_space_violations"), 0)
        self.assertIn("dac lu_b_max_um = ", out)


class Latchup(Base):
    def distance(self, out):
        return figure(out, "lu_b_max_um")

    def test_far_nplus_is_found(self):
        out = self.assertBreaks(Cell().box(TIE, 0, 0, 1, 1).box(NPLUS, 26, 0, 27, 1))
        self.assertAlmostEqual(self.distance(out), 26.0, delta=0.003)
        self.assertIn("LU.b N+ area (26.000, 0.000) to (27.000, 1.000) um reaches 26.000 um", out)

    def test_just_inside_passes(self):
        out = self.assertPasses(Cell().box(TIE, 0, 0, 1, 1).box(NPLUS, 18, 0, 20.9, 1))
        self.assertAlmostEqual(self.distance(out), 19.9, delta=0.003)

    def test_just_outside_breaks(self):
        out = self.assertBreaks(Cell().box(TIE, 0, 0, 1, 1).box(NPLUS, 18, 0, 21.1, 1))
        self.assertAlmostEqual(self.distance(out), 20.1, delta=0.003)

    def test_distance_is_euclidean(self):
        inside = Cell().box(TIE, 0, 0, 1, 1).box(NPLUS, 14.5, 14.5, 15, 15)
        self.assertAlmostEqual(self.distance(self.assertPasses(inside)), 19.799, delta=0.003)
        outside = Cell().box(TIE, 0, 0, 1, 1).box(NPLUS, 15, 15, 15.5, 15.5)
        self.assertAlmostEqual(self.distance(self.assertBreaks(outside)), 20.506, delta=0.003)

    def test_worst_area_wins_in_either_order(self):
        for left, right in ((12, 18), (18, 12)):
            cell = Cell().box(TIE, 0, 0, 1, 1)
            cell.box(NPLUS, -left, 0, 1 - left, 1).box(NPLUS, right, 0, right + 1, 1)
            self.assertAlmostEqual(self.distance(self.assertPasses(cell)), 18.0, delta=0.003)

    def test_nearest_tie_counts(self):
        cell = Cell().box(TIE, 0, 0, 1, 1).box(TIE, 40, 0, 41, 1).box(NPLUS, 25, 0, 26, 1)
        self.assertAlmostEqual(self.distance(self.assertPasses(cell)), 15.0, delta=0.003)

    def test_every_part_of_a_long_area(self):
        cell = Cell().box(TIE, 0, 0, 1, 1).box(NPLUS, 2, 0, 30, 1)
        out = self.assertBreaks(cell)
        self.assertAlmostEqual(self.distance(out), 29.0, delta=0.003)
        self.assertIn("LU.b N+ area (21.000, 0.000) to (30.000, 1.000) um reaches 29.000 um", out)

    def test_inside_a_guard_ring(self):
        cell = Cell().box(TIE, 0, 0, 50, 1).box(TIE, 0, 49, 50, 50).box(TIE, 0, 0, 1, 50).box(TIE, 49, 0, 50, 50)
        cell.box(NPLUS, 20, 20, 30, 30)
        self.assertAlmostEqual(self.distance(self.assertBreaks(cell)), 24.0, delta=0.003)

    def test_shapes_in_subcells_count(self):
        cell = Cell()
        unit = cell.layout.create_cell("unit")
        unit.shapes(cell.layout.layer(*rules.ACTIV)).insert(db.DBox(0, 0, 1, 1))
        cell.cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(30, 0))))
        cell.box(TIE, 0, 0, 1, 1)
        self.assertAlmostEqual(self.distance(self.assertBreaks(cell)), 30.0, delta=0.003)

    def test_nplus_in_nwell_is_exempt(self):
        cell = Cell().box(TIE, 0, 0, 1, 1).box(NPLUS + [rules.NWELL], 26, 0, 27, 1)
        self.assertAlmostEqual(self.distance(self.assertPasses(cell)), 0.0)

    def test_tie_in_nwell_does_not_count(self):
        cell = Cell().box(TIE + [rules.NWELL], 0, 0, 1, 1).box(NPLUS, 5, 0, 6, 1)
        out = self.assertBreaks(cell)
        self.assertEqual(self.distance(out), float("inf"))

    def test_nsd_block_is_not_nplus(self):
        cell = Cell().box(TIE, 0, 0, 1, 1).box(NPLUS + [rules.NSD_BLOCK], 26, 0, 27, 1)
        self.assertPasses(cell)


class WideSpacing(Base):
    def count(self, out):
        return figure(out, "wide_space_violations")

    def pair(self, layer, width, gap, run, neighbour=0.2):
        cell = Cell().metal(layer, 0, 0, width, run)
        return cell.metal(layer, width + gap, 0, width + gap + neighbour, run)

    def test_metal1_gap_is_found(self):
        out = self.assertBreaks(self.pair("Metal1", 0.5, 0.20, 2))
        self.assertEqual(self.count(out), 1)
        self.assertIn("M1.e at (0.600, 1.000) um: space 0.200 um over a run of 2.000 um, limit 0.22 um", out)

    def test_metal1_limits(self):
        self.assertPasses(self.pair("Metal1", 0.5, 0.22, 2))
        self.assertBreaks(self.pair("Metal1", 0.5, 0.21, 2))
        self.assertPasses(self.pair("Metal1", 0.30, 0.20, 2))
        self.assertBreaks(self.pair("Metal1", 0.31, 0.20, 2))
        self.assertPasses(self.pair("Metal1", 0.5, 0.20, 1.0))
        self.assertBreaks(self.pair("Metal1", 0.5, 0.20, 1.1))

    def test_metal2_to_5_limits(self):
        for level in range(2, 6):
            layer = f"Metal{level}"
            with self.subTest(layer=layer):
                self.assertIn(f"M{level}.e", self.assertBreaks(self.pair(layer, 0.5, 0.23, 2)))
                self.assertPasses(self.pair(layer, 0.5, 0.24, 2))
                self.assertPasses(self.pair(layer, 0.39, 0.23, 2))
                self.assertBreaks(self.pair(layer, 0.40, 0.23, 2))

    def test_metal3_wide_and_long_is_found(self):
        out = self.assertBreaks(self.pair("Metal3", 12, 0.5, 12, neighbour=12))
        self.assertEqual(self.count(out), 1)
        self.assertIn("M3.f at (12.250, 6.000) um: space 0.500 um over a run of 12.000 um, limit 0.6 um", out)
        self.assertPasses(self.pair("Metal3", 12, 0.6, 12, neighbour=12))
        self.assertPasses(self.pair("Metal3", 10, 0.5, 12))
        self.assertPasses(self.pair("Metal3", 12, 0.5, 10))

    def test_topmetal2(self):
        out = self.assertBreaks(self.pair("TopMetal2", 6, 4.5, 60, neighbour=3))
        self.assertIn("TM2.bR", out)
        self.assertPasses(self.pair("TopMetal2", 6, 5.0, 60, neighbour=3))
        self.assertPasses(self.pair("TopMetal2", 5, 4.5, 60, neighbour=3))
        self.assertPasses(self.pair("TopMetal2", 6, 4.5, 50, neighbour=3))

    def test_inductor_is_exempt(self):
        cell = self.pair("TopMetal2", 6, 4.5, 60, neighbour=3).box([rules.IND], 0, 0, 6, 60)
        self.assertPasses(cell)


class Inputs(Base):
    def test_missing_file_fails(self):
        status, out, err = run(Path(self.folder.name) / "dac.gds")
        self.assertEqual(status, 2)
        self.assertIn("no such file", err)

    def test_garbled_file_fails(self):
        path = Path(self.folder.name) / "dac.gds"
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
        status, out, err = run(path)
        self.assertEqual(status, 2)
        self.assertIn("unreadable", err)

    def test_empty_cell_fails(self):
        status, out, err = self.check(Cell())
        self.assertEqual(status, 2)
        self.assertIn("empty", err)

    def test_other_cell_fails(self):
        cell = Cell("sink_core").box(TIE, 0, 0, 1, 1)
        path = cell.write(self.folder.name).rename(Path(self.folder.name) / "dac.gds")
        status, out, err = run(path)
        self.assertEqual(status, 2)
        self.assertIn("no cell named dac", err)

    def test_failure_is_kept_across_files(self):
        good = Cell("aux_n").box(TIE, 0, 0, 1, 1).write(self.folder.name)
        status, out, err = run(Path(self.folder.name) / "dac.gds", good)
        self.assertEqual(status, 2)
        self.assertIn("aux_n lu_b_max_um = 0.000", out)

    def test_command_line(self):
        script = ROOT / "layout" / "rules.py"
        good = Cell().box(TIE, 0, 0, 1, 1).box(NPLUS, 5, 0, 7, 1).write(self.folder.name)
        done = subprocess.run([sys.executable, str(script), str(good)], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        done = subprocess.run([sys.executable, str(script)], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
