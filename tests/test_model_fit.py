import math
import shutil
import tempfile
import unittest
from pathlib import Path

from measure.static import ANODIC, CATHODIC
from measure.table import MeasureError
from model import agreement, fit, records

WEIGHTS = [10.2e-6, 19.8e-6, 40.5e-6, 79.0e-6, 161.0e-6, 318.0e-6]
ZERO = 3e-9


def currents(weights, zero, polarity):
    return [polarity * fit.code_current(zero, weights, code) for code in range(64)]


class BitWeights(unittest.TestCase):
    def test_recovers_unequal_weights_in_either_phase(self):
        for polarity in (CATHODIC, ANODIC):
            zero, weights = fit.bit_weights(currents(WEIGHTS, ZERO, polarity), polarity)
            self.assertAlmostEqual(zero, ZERO, delta=1e-15)
            for found, wanted in zip(weights, WEIGHTS):
                self.assertAlmostEqual(found, wanted, delta=1e-15)

    def test_swapped_sign_fails(self):
        with self.assertRaises(MeasureError):
            fit.bit_weights(currents(WEIGHTS, ZERO, ANODIC), CATHODIC)

    def test_missing_code_fails(self):
        with self.assertRaises(MeasureError):
            fit.bit_weights(currents(WEIGHTS, ZERO, ANODIC)[:63], ANODIC)
        values = currents(WEIGHTS, ZERO, ANODIC)
        values[7] = None
        with self.assertRaises(MeasureError):
            fit.bit_weights(values, ANODIC)

    def test_residual_of_an_exact_sum_is_zero_and_shows_one_bad_code(self):
        values = currents(WEIGHTS, ZERO, ANODIC)
        self.assertAlmostEqual(fit.residual_lsb(values, ANODIC, ZERO, WEIGHTS), 0, delta=1e-9)
        values[40] += 5e-6
        self.assertAlmostEqual(fit.residual_lsb(values, ANODIC, ZERO, WEIGHTS), 0.5, delta=0.01)


class Linearity(unittest.TestCase):
    def test_ideal_weights_give_no_error(self):
        dnl, inl = fit.linearity(0.0, [10e-6 * 2 ** bit for bit in range(6)])
        self.assertAlmostEqual(dnl, 0, delta=1e-9)
        self.assertAlmostEqual(inl, 0, delta=1e-9)

    def test_one_unit_short_in_the_top_bit(self):
        weights = [10e-6 * 2 ** bit for bit in range(6)]
        weights[5] -= 10e-6
        dnl, inl = fit.linearity(0.0, weights)
        # 62 units at code 63, so the LSB is 62/63 of a unit and code 32 adds nothing
        self.assertAlmostEqual(dnl, 1.0, delta=0.01)
        self.assertGreater(inl, 0.45)


class Compliance(unittest.TestCase):
    VDD = 3.3

    def sweep(self, polarity, knee=0.2, slope=0.01):
        voltages = [self.VDD * step / 66 for step in range(67)]
        values = []
        for voltage in voltages:
            headroom = voltage if polarity == CATHODIC else self.VDD - voltage
            level = min(headroom / knee, 1.0) * (1 + slope * (headroom - self.VDD / 2))
            values.append(polarity * 630e-6 * level)
        return voltages, values

    def test_knee_and_slope_of_each_side(self):
        for polarity in (CATHODIC, ANODIC):
            voltages, values = self.sweep(polarity)
            relative, slope = fit.compliance(voltages, values, self.VDD, polarity)
            self.assertAlmostEqual(relative[0], 0, delta=1e-6)
            self.assertAlmostEqual(relative[1], 0.5 * (1 + 0.01 * (0.1 - 1.65)), delta=2e-3)
            self.assertAlmostEqual(relative[5], 1 + 0.01 * (0.5 - 1.65), delta=1e-3)
            self.assertAlmostEqual(slope, 0.01, delta=1e-3)

    def test_swapped_side_fails(self):
        voltages, values = self.sweep(CATHODIC)
        with self.assertRaises(MeasureError):
            fit.compliance(voltages, values, self.VDD, ANODIC)

    def test_sweep_short_of_a_rail_fails(self):
        voltages, values = self.sweep(CATHODIC)
        with self.assertRaises(MeasureError):
            fit.compliance(voltages[1:], values[1:], self.VDD, CATHODIC)


class Edges(unittest.TestCase):
    def pulse(self, polarity, on=(8e-9, 12e-9), off=(3e-9, 5e-9), level=630e-6):
        time = [step * 0.5e-9 for step in range(int(30e-6 / 0.5e-9))]
        rise, fall = 10e-6, 20e-6
        enable = [1.2 if rise <= t < fall else 0.0 for t in time]
        current = []
        for t in time:
            if t < rise + on[0]:
                value = 0.0
            elif t < fall + off[0]:
                value = level * (1 - math.exp(-(t - rise - on[0]) / on[1]))
            else:
                start = level * (1 - math.exp(-(fall + off[0] - rise - on[0]) / on[1]))
                value = start * math.exp(-(t - fall - off[0]) / off[1])
            current.append(polarity * value)
        return time, enable, current

    def test_recovers_delays_and_time_constants(self):
        for polarity in (CATHODIC, ANODIC):
            time, enable, current = self.pulse(polarity)
            (on_delay, on_tau), (off_delay, off_tau) = fit.edges(time, enable, current, polarity, 0.6)
            self.assertAlmostEqual(on_delay * 1e9, 8, delta=0.3)
            self.assertAlmostEqual(on_tau * 1e9, 12, delta=0.3)
            self.assertAlmostEqual(off_delay * 1e9, 3, delta=0.3)
            self.assertAlmostEqual(off_tau * 1e9, 5, delta=0.3)

    def test_swapped_sign_fails(self):
        time, enable, current = self.pulse(ANODIC)
        with self.assertRaises(MeasureError):
            fit.edges(time, enable, current, CATHODIC, 0.6)

    def test_enable_that_never_falls_fails(self):
        time, enable, current = self.pulse(ANODIC)
        enable = [1.2 if t >= 10e-6 else 0.0 for t in time]
        with self.assertRaises(MeasureError):
            fit.edges(time, enable, current, ANODIC, 0.6)


class ModelPulse(unittest.TestCase):
    """The model at its nominal parameters through the full-scale pulse under Icarus."""

    def setUp(self):
        if not shutil.which("iverilog"):
            self.fail("iverilog is missing")
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_nominal_pulse_charges(self):
        table = agreement.model_pulse({}, self.folder, 3.3, 1.2)
        figures = agreement.transient.channel(table, 63)
        self.assertAlmostEqual(figures["cathodic_width_us"], 50, delta=0.02)
        self.assertAlmostEqual(figures["anodic_width_us"], 50, delta=0.02)
        self.assertAlmostEqual(figures["cathodic_charge_nc"], 31.5, delta=0.02)
        self.assertAlmostEqual(figures["anodic_charge_nc"], 31.5, delta=0.02)

    def test_halved_top_bit_moves_the_charge(self):
        table = agreement.model_pulse({"SINK_WEIGHT5": 160e-6}, self.folder, 3.3, 1.2)
        figures = agreement.transient.channel(table, 63)
        self.assertAlmostEqual(figures["cathodic_charge_nc"], 31.5 * 47 / 63, delta=0.02)
        self.assertAlmostEqual(figures["anodic_charge_nc"], 31.5, delta=0.02)


class Flatten(unittest.TestCase):
    def test_reads_the_project_includes_and_drops_end(self):
        text = agreement.flatten(agreement.ROOT / "benches/channel.sp")
        self.assertIn(".subckt mimsy", text)
        self.assertIn("vel out eltop 0", text)
        self.assertIn("rret ret half 100", text)
        self.assertNotIn("$ROOT", text)
        self.assertNotIn("\n.end\n", text)


if __name__ == "__main__":
    unittest.main()


class Records(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_supplies_from_the_header(self):
        header = self.folder / "header.spice"
        header.write_text("* slow\n.temp -20\n.param vdd=3.0\n.param vddl=1.08\n")
        self.assertEqual(records.supplies(header), (3.0, 1.08))

    def test_header_without_vddl_fails(self):
        header = self.folder / "header.spice"
        header.write_text(".param vdd=3.0\n")
        with self.assertRaises(MeasureError):
            records.supplies(header)

    def test_code_21_at_nominal_parameters(self):
        parameters = self.folder / "model_parameters.svh"
        parameters.write_text("\n")
        agreement.build_pulse(parameters.read_text(), self.folder / "work")
        figures = records.pulse(self.folder / "work", 21, 3.3, 1.2)
        self.assertAlmostEqual(figures["cathodic_charge_nc"], 21 * 0.5, delta=0.005)
        self.assertAlmostEqual(figures["anodic_charge_nc"], 21 * 0.5, delta=0.005)
