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

    def test_operating_points_at_code_zero(self):
        deck = gen_linearity.deck()
        first = gen_linearity.schedule()[0][0]
        for bit in range(6):
            level = r"\{vddl\}" if (first >> bit) & 1 else "0"
            self.assertRegex(deck, rf"(?m)^vin{bit} in{bit} 0 dc 0 pwl\(0u {level} ")
        self.assertEqual(len(re.findall(r"(?m)^op$", deck)), 2)
        self.assertEqual(len(re.findall(r"(?m)^tran ", deck)), 2)

    def test_low_codes_wait_longer(self):
        self.assertGreater(gen_linearity.dwell(1), 4 * gen_linearity.dwell(32))
        self.assertGreater(gen_linearity.dwell(63), 2 * gen_linearity.LONGEST_STEP)

    def test_title_comes_first(self):
        self.assertTrue(gen_linearity.deck().startswith("mimsy channel"))


if __name__ == "__main__":
    unittest.main()
