import re
import unittest

from benches import gen_linearity


class GeneratedLinearityTest(unittest.TestCase):
    def test_committed_deck_is_current(self):
        with open("benches/linearity.sp") as handle:
            self.assertEqual(handle.read(), gen_linearity.deck())

    def test_staircase_holds_every_code_but_zero_once(self):
        codes = [code for code, _ in gen_linearity.schedule()]
        self.assertEqual(sorted(codes), list(range(1, 64)))
        self.assertEqual(codes[0], 63)

    def test_code_zero_and_staircase_from_power_up(self):
        deck = gen_linearity.deck()
        first = gen_linearity.schedule()[0][0]
        for bit in range(6):
            level = r"\{vddl\}" if (first >> bit) & 1 else "0"
            self.assertRegex(deck, rf"(?m)^vin{bit} stair{bit} 0 pwl\(0u {level} ")
            # gain 1 for the staircase run, 0 for the run at code 0
            self.assertEqual(len(re.findall(rf"(?m)^alter ein{bit} gain=1$", deck)), 1)
            self.assertEqual(len(re.findall(rf"(?m)^alter ein{bit} gain=0$", deck)), 1)
        self.assertRegex(deck, r"(?m)^vvdd vdd 0 pwl\(0 0 ")
        self.assertRegex(deck, r"(?m)^vvddl vddl 0 pwl\(0 0 ")
        self.assertNotRegex(deck, r"(?m)^op$")
        self.assertEqual(len(re.findall(r"(?m)^tran ", deck)), 2)
        for name in ("staircase", "zero"):
            self.assertRegex(deck, rf"(?m)^wrdata linearity_{name}\.txt ")

    def test_phases_apart_and_code_back_to_63_between(self):
        starts, cathodic_end, anodic_start, stop = gen_linearity.timeline()
        codes = [code for code, _ in gen_linearity.schedule()]
        self.assertEqual(len(starts), 2 * len(codes))
        self.assertAlmostEqual(anodic_start - cathodic_end, gen_linearity.GAP, places=12)
        # the second staircase's code 63 starts inside the gap, its code 62 after the anodic
        # phase's first hold, as long as the cathodic one from power-up
        self.assertLess(cathodic_end, starts[len(codes)])
        self.assertLess(starts[len(codes)], anodic_start)
        self.assertAlmostEqual(starts[len(codes) + 1] - anodic_start, starts[1], places=12)
        self.assertAlmostEqual(stop - anodic_start, cathodic_end, places=12)
        deck = gen_linearity.deck()
        self.assertRegex(deck, rf"(?m)^vcathstair cathstair 0 pwl\(0 \{{vddl\}} {cathodic_end / 1e-6:.9g}u ")
        self.assertRegex(deck, rf"(?m)^vanodstair anodstair 0 pwl\(0 0 {anodic_start / 1e-6:.9g}u 0 ")

    def test_low_codes_wait_longer(self):
        self.assertGreater(gen_linearity.dwell(1), 4 * gen_linearity.dwell(32))
        self.assertGreater(gen_linearity.dwell(63), 2 * gen_linearity.LONGEST_STEP)

    def test_code_zero_run_ends_inside_the_paced_start(self):
        deck = gen_linearity.deck()
        stop = gen_linearity.ZERO_RUN / gen_linearity.US
        self.assertEqual(len(re.findall(rf"(?m)^tran 20n {stop:.9g}u 0 20u$", deck)), 1)
        with open("benches/pace.inc") as handle:
            corners = [float(value[:-1]) for value in re.findall(r"([0-9.]+n) 0", handle.read())]
        self.assertLessEqual(gen_linearity.ZERO_RUN, max(corners) * 1e-9)

    def test_title_comes_first(self):
        self.assertTrue(gen_linearity.deck().startswith("mimsy channel"))


if __name__ == "__main__":
    unittest.main()
