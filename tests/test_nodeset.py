import unittest

from benches import nodeset

OPERATING_POINT = """\
* Intermediate Transient Solution
* Circuit: * run at tt, 3.3 v, 27 c
* Recorded at simulation time: 0
.ic v(vdd) = 3.3
.ic v(xbias.pm_s) = 0.626904
"""

LISTING = """\
* expanded deck of * run at tt
v1 vdd 0 3.3
.option keepopinfo
.end
"""


class NodesetTest(unittest.TestCase):
    def test_nodesets_and_temperature_before_end(self):
        lines = nodeset.with_nodesets(LISTING, OPERATING_POINT, "85").splitlines()
        self.assertEqual(lines[-4:], [".temp 85", ".nodeset v(vdd) = 3.3", ".nodeset v(xbias.pm_s) = 0.626904", ".end"])
        self.assertEqual(lines[:3], LISTING.splitlines()[:3])

    def test_no_operating_point_fails(self):
        with self.assertRaises(ValueError):
            nodeset.with_nodesets(LISTING, "* nothing\n", "27")

    def test_no_end_fails(self):
        with self.assertRaises(ValueError):
            nodeset.with_nodesets("* title\nv1 a 0 1\n", OPERATING_POINT, "27")

    def test_unset_temperature_fails(self):
        # ngspice leaves "$temp" as it is where the deck has no temperature
        with self.assertRaises(ValueError):
            nodeset.with_nodesets(LISTING, OPERATING_POINT, "$temp")


if __name__ == "__main__":
    unittest.main()
