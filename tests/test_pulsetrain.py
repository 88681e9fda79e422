import contextlib
import io
import os
import tempfile
import unittest

from measure import pulsetrain
from measure.transient import MeasureError

STEP = 0.1e-6
EDGE = 10e-9
HEADER = ["time", "v(cathodic)", "v(anodic)", "v(shorting)", "i(vel)"]


def train_windows(starts=(10e-6, 200e-6, 400e-6), width=50e-6, gap=10e-6):
    pulses = []
    for start in starts:
        cathodic = (start, start + width)
        anodic = (cathodic[1] + gap, cathodic[1] + gap + width)
        shorting = (anodic[1], anodic[1] + width)
        pulses.append((cathodic, anodic, shorting))
    return pulses


def level(t, window, high=1.2):
    rise, fall = window
    if t <= rise or t >= fall + EDGE:
        return 0.0
    if t < rise + EDGE:
        return high * (t - rise) / EDGE
    if t > fall:
        return high * (1 - (t - fall) / EDGE)
    return high


def record(pulses, currents, shorting_current=-300e-6, end=600e-6):
    """Enables and output current; currents holds (cathodic, anodic) amperes of each pulse."""
    times = []
    t = 0.0
    while t <= end + 1e-12:
        times.append(t)
        t += STEP
    for pulse in pulses:
        for window in pulse:
            for corner in window:
                times += [corner, corner + EDGE]
    times = sorted(set(round(t, 12) for t in times if t <= end))

    rows = []
    for t in times:
        enables = [0.0, 0.0, 0.0]
        out = 0.0
        for pulse, (cathodic, anodic) in zip(pulses, currents):
            for index, window in enumerate(pulse):
                enables[index] = max(enables[index], level(t, window))
            if level(t, pulse[0]) > 0.6:
                out = cathodic
            elif level(t, pulse[1]) > 0.6:
                out = anodic
            elif level(t, pulse[2]) > 0.6:
                out = shorting_current
        rows.append([t] + enables + [out])
    return rows


def nominal(codes):
    return [(-code * 10e-6, code * 10e-6) for code in codes]


class Folder:
    def __init__(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = self.folder.name

    def write(self, rows, header=HEADER, name="train.txt"):
        with open(os.path.join(self.path, name), "w") as handle:
            handle.write(" ".join(header) + "\n")
            for row in rows:
                handle.write(" ".join(str(value) for value in row) + "\n")


class TrainTest(unittest.TestCase):
    def setUp(self):
        self.folder = Folder()
        self.addCleanup(self.folder.folder.cleanup)

    def figures(self, rows, codes=(1, 63, 1)):
        self.folder.write(rows)
        table = pulsetrain.read_table(os.path.join(self.folder.path, "train.txt"),
                                       pulsetrain.COLUMNS)
        return pulsetrain.train(table, list(codes))

    def test_nominal_train(self):
        figures = self.figures(record(train_windows(), nominal((1, 63, 1))))
        self.assertAlmostEqual(figures["pulse1_cathodic_nc"], 0.5, delta=0.001)
        self.assertAlmostEqual(figures["pulse1_anodic_nc"], 0.5, delta=0.001)
        self.assertAlmostEqual(figures["pulse2_cathodic_nc"], 31.5, delta=0.02)
        self.assertAlmostEqual(figures["pulse3_anodic_nc"], 0.5, delta=0.001)
        self.assertLess(figures["charge_error_pct_low"], 0.2)
        self.assertLess(figures["charge_error_pct_high"], 0.2)

    def test_shorting_current_left_out(self):
        quiet = self.figures(record(train_windows(), nominal((1, 63, 1)), shorting_current=0.0))
        loud = self.figures(record(train_windows(), nominal((1, 63, 1)), shorting_current=-1e-3))
        self.assertAlmostEqual(quiet["pulse1_anodic_nc"], loud["pulse1_anodic_nc"], delta=0.005)
        self.assertLess(loud["charge_error_pct_low"], 1.0)

    def test_turn_off_tail_counted(self):
        pulses = train_windows()
        rows = record(pulses, nominal((1, 63, 1)), shorting_current=0.0)
        fall = pulses[0][0][1]
        for row in rows:
            if fall + EDGE < row[0] < fall + 0.5e-6:
                row[4] = -100e-6
        figures = self.figures(rows)
        self.assertAlmostEqual(figures["pulse1_cathodic_nc"], 0.545, delta=0.01)
        self.assertAlmostEqual(figures["pulse1_cathodic_error_pct"], 9.0, delta=2.0)

    def test_first_pulse_low(self):
        currents = nominal((1, 63, 1))
        currents[0] = (-8e-6, 10e-6)
        currents[2] = (-10e-6, 9.6e-6)
        figures = self.figures(record(train_windows(), currents))
        self.assertAlmostEqual(figures["charge_error_pct_low"], 20.0, delta=0.2)
        self.assertAlmostEqual(figures["pulse1_cathodic_nc"], 0.4, delta=0.001)
        self.assertAlmostEqual(figures["pulse3_anodic_error_pct"], 4.0, delta=0.2)

    def test_last_pulse_low(self):
        currents = nominal((1, 63, 1))
        currents[0] = (-9.6e-6, 10e-6)
        currents[2] = (-10e-6, 8e-6)
        figures = self.figures(record(train_windows(), currents))
        self.assertAlmostEqual(figures["charge_error_pct_low"], 20.0, delta=0.2)
        self.assertAlmostEqual(figures["pulse1_cathodic_error_pct"], 4.0, delta=0.2)

    def test_full_scale_pulse_kept_apart(self):
        currents = nominal((1, 63, 1))
        currents[1] = (-567e-6, 630e-6)
        figures = self.figures(record(train_windows(), currents))
        self.assertAlmostEqual(figures["charge_error_pct_high"], 10.0, delta=0.05)
        self.assertLess(figures["charge_error_pct_low"], 0.1)

    def test_factor_of_two(self):
        currents = nominal((1, 63, 1))
        currents[2] = (-20e-6, 10e-6)
        figures = self.figures(record(train_windows(), currents))
        self.assertAlmostEqual(figures["charge_error_pct_low"], 100.0, delta=0.5)

    def test_wrong_code(self):
        figures = self.figures(record(train_windows(), nominal((1, 63, 1))), codes=(2, 63, 2))
        self.assertAlmostEqual(figures["charge_error_pct_low"], 50.0, delta=0.3)

    def test_wrong_sign(self):
        currents = nominal((1, 63, 1))
        currents[0] = (10e-6, 10e-6)
        figures = self.figures(record(train_windows(), currents))
        self.assertAlmostEqual(figures["pulse1_cathodic_nc"], -0.5, delta=0.001)
        self.assertAlmostEqual(figures["charge_error_pct_low"], 200.0, delta=0.5)

    def test_windows_from_edges(self):
        pulses = train_windows(width=40e-6)
        figures = self.figures(record(pulses, nominal((1, 63, 1))))
        self.assertAlmostEqual(figures["pulse1_cathodic_nc"], 0.4, delta=0.001)
        self.assertLess(figures["charge_error_pct_low"], 0.2)

    def test_phases_swapped(self):
        pulses = [(anodic, cathodic, shorting) for cathodic, anodic, shorting in train_windows()]
        with self.assertRaises(MeasureError):
            self.figures(record(pulses, nominal((1, 63, 1))))

    def test_pulse_count(self):
        with self.assertRaises(MeasureError):
            self.figures(record(train_windows(), nominal((1, 63, 1))), codes=(1, 63))

    def test_code_out_of_range(self):
        with self.assertRaises(MeasureError):
            self.figures(record(train_windows(), nominal((1, 63, 1))), codes=(0, 63, 1))


class InputTest(unittest.TestCase):
    def setUp(self):
        self.folder = Folder()
        self.addCleanup(self.folder.folder.cleanup)

    def run_main(self):
        with contextlib.redirect_stdout(io.StringIO()) as out, \
                contextlib.redirect_stderr(io.StringIO()):
            code = pulsetrain.main(["train", "--codes", "1", "63", "1",
                                     "--dir", self.folder.path])
        return code, out.getvalue()

    def test_prints_figures(self):
        self.folder.write(record(train_windows(), nominal((1, 63, 1))))
        code, out = self.run_main()
        self.assertEqual(code, 0)
        self.assertIn("charge_error_pct_low = ", out)

    def test_missing_file(self):
        self.assertEqual(self.run_main()[0], 1)

    def test_missing_column(self):
        rows = [row[:4] for row in record(train_windows(), nominal((1, 63, 1)))]
        self.folder.write(rows, HEADER[:4])
        self.assertEqual(self.run_main()[0], 1)

    def test_garbled_row(self):
        rows = record(train_windows(), nominal((1, 63, 1)))
        rows[500][4] = "1.0e-5x"
        self.folder.write(rows)
        self.assertEqual(self.run_main()[0], 1)

    def test_no_run_folder(self):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            pulsetrain.main(["train", "--codes", "1"])


if __name__ == "__main__":
    unittest.main()
