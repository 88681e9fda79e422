import re
import unittest

from benches import gen_stability
from measure import loopgain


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

    def test_every_point_before_the_first_copy(self):
        # ngspice's reset re-loads the circuit loaded last, so no group's point may follow a copy
        commands = [line.split()[0] for line in gen_stability.deck().splitlines() if line.strip()]
        self.assertLess(max(i for i, word in enumerate(commands) if word in ("reset", "alterparam")),
                        min(i for i, word in enumerate(commands) if word == "source"))

    def test_each_group_copy_made_loaded_and_removed_once(self):
        deck = gen_stability.deck()
        groups = list(loopgain.groups())
        for state, code, level, _ in groups:
            name = f"stability_{state}_c{code}_{level}.cir"
            self.assertEqual(len(re.findall(rf"(?m)^shell python3 .* {name}$", deck)), 1, name)
            self.assertEqual(len(re.findall(rf"(?m)^source {name}$", deck)), 1, name)
            self.assertEqual(len(re.findall(rf"(?m)^shell rm -f .*{name}$", deck)), 2, name)
        self.assertEqual(len(re.findall(r"(?m)^remcirc$", deck)), len(groups))
        self.assertEqual(len(re.findall(r"(?m)^optran 1 1 1 0 1u 0$", deck)), len(groups) + 1)


if __name__ == "__main__":
    unittest.main()
