import cmath
import math
import tempfile
import unittest
from pathlib import Path

from doc import plots
from measure import static

LSB = 10.0


class Curves(unittest.TestCase):
    def test_dnl_and_inl_of_one_wide_step(self):
        currents = [0.5 + LSB * code for code in range(64)]
        for code in range(32, 64):
            currents[code] += 0.5 * LSB
        lsb = (currents[63] - currents[0]) / 63
        dnl = plots.code_dnl(currents)
        self.assertEqual(len(dnl), 63)
        self.assertAlmostEqual(dnl[31], 1.5 * LSB / lsb - 1)
        self.assertAlmostEqual(dnl[0], LSB / lsb - 1)
        inl = plots.code_inl(currents)
        self.assertEqual((inl[0], len(inl)), (0.0, 64))
        self.assertAlmostEqual(inl[63], 0.0)

        worst_dnl, worst_inl, _ = static.endpoint_linearity(currents, static.ANODIC)
        self.assertAlmostEqual(max(abs(value) for value in dnl), worst_dnl)
        self.assertAlmostEqual(max(abs(value) for value in inl), worst_inl)

    def test_falling_currents_fail(self):
        with self.assertRaises(plots.PlotError):
            plots.code_dnl([-LSB * code for code in range(64)])

    def test_model_currents_in_microamperes(self):
        figures = {"fit_sink_zero_na": 7.0}
        figures.update({f"fit_sink_weight{bit}_ua": 10.0 * 2 ** bit for bit in range(6)})
        currents = plots.model_currents(figures, "sink")
        self.assertAlmostEqual(currents[0], 0.007)
        self.assertAlmostEqual(currents[5], 0.007 + 10 + 40)
        self.assertAlmostEqual(currents[63], 0.007 + 630)
        del figures["fit_sink_weight3_ua"]
        with self.assertRaisesRegex(plots.PlotError, "fit_sink_weight3_ua"):
            plots.model_currents(figures, "sink")


class Spans(unittest.TestCase):
    def test_closed_and_open_pulses(self):
        time = [0, 1, 2, 3, 4, 5, 6]
        enable = [0, 1.2, 1.2, 0, 0, 1.2, 1.2]
        found = plots.spans(time, enable)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0][0], 0.5)
        self.assertAlmostEqual(found[0][1], 2.5)
        self.assertEqual(found[1], (4.5, 6))

    def test_flat_enable_has_no_pulse(self):
        self.assertEqual(plots.spans([0, 1, 2], [0.0, 0.01, 0.0]), [])


class Phase(unittest.TestCase):
    def test_phase_runs_past_minus_180(self):
        angles = [-10, -100, -170, -190, -260, -350, -370]
        gain = [cmath.rect(1.0, math.radians(angle)) for angle in angles]
        for found, angle in zip(plots.unwrapped_phase(gain), angles):
            self.assertAlmostEqual(found, angle)


class Samples(unittest.TestCase):
    def test_greatest_figures_first(self):
        spec = Path(tempfile.mkdtemp())
        for sample, text in ((1, "dnl_lsb = 0.05\n"), (2, "settle_lsb = 0.001\n"), (3, "dnl_lsb = 0.15\n"),
                             (4, "dnl_lsb = 0.10\n"), (11, "dnl_lsb = 0.12\n")):
            folder = spec / "linearity" / f"tt_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(text)
        found = plots.worst_samples(spec, "tt", "linearity.dnl_lsb", 3)
        self.assertEqual([sample for _, sample, _ in found], [3, 11, 4])


if __name__ == "__main__":
    unittest.main()
