import re
import unittest

from benches import gen_stability


class GeneratedStabilityTest(unittest.TestCase):
    def test_committed_deck_is_current(self):
        with open("benches/stability.sp") as handle:
            self.assertEqual(handle.read(), gen_stability.deck())

    def test_every_loop_broken_once(self):
        deck = gen_stability.deck()
        lines, loops = gen_stability.flatten()
        self.assertEqual(sorted(loops), sorted(gen_stability.LOOPS.values()))
        for loop in loops:
            drivers = [line for line in lines if f" drv_{loop} " in line]
            gates = [line for line in lines if f" gate_{loop} " in line]
            self.assertEqual(len(drivers), 1, loop)
            self.assertEqual(len(gates), 1, loop)
            self.assertRegex(drivers[0], r" aux_[np]$")
            self.assertRegex(gates[0], r" (sink|source)_core$")
            self.assertIn(f"vinj_{loop} inj_{loop} gate_{loop} dc 0 ac 0", deck)

    def test_levels_expanded(self):
        lines, _ = gen_stability.flatten()
        cells = [line.split()[-1] for line in lines if "=" not in line.split()[-1]]
        self.assertEqual(cells.count("level_shifter"), 7)
        self.assertEqual(cells.count("enable_shifter"), 2)
        self.assertEqual(cells.count("aux_n"), 2)
        self.assertEqual(cells.count("aux_p"), 3)
        self.assertNotIn("sink", cells)
        self.assertNotIn("source", cells)
        self.assertFalse(any(re.search(r"\bvss\b", line) for line in lines))


if __name__ == "__main__":
    unittest.main()
