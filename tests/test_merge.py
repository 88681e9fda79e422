import os
import tempfile
import unittest

from layout import merge

FINGERS = [
    "* cell",
    ".subckt core d s g vss",
    "X0 d g s vss sg13_hv_nmos ad=2p pd=10u as=3p ps=12u w=10u l=1u pre_layout=0",
    "X1 s g d vss sg13_hv_nmos ad=5p pd=20u as=7p ps=30u w=10u l=1u pre_layout=0",
    "X2 d g s vss sg13_hv_nmos ad=2p pd=10u as=3p ps=12u w=5u l=1u pre_layout=0",
    "Cw0 d vss 1e-15",
    ".ends core",
]


class MergeTest(unittest.TestCase):
    def test_flipped_fingers_join_with_their_areas_on_the_right_nets(self):
        lines = merge.merge(FINGERS)
        devices = [line for line in lines if line.startswith("X")]
        self.assertEqual(len(devices), 2)
        joined = devices[0].split()
        self.assertEqual(joined[1:5], ["d", "g", "s", "vss"])
        fields = dict(field.split("=") for field in joined[6:])
        self.assertEqual(fields["ng"], "2")
        self.assertAlmostEqual(float(fields["w"]), 20e-6)
        # X1's source area lies on d, so it counts as drain area
        self.assertAlmostEqual(float(fields["ad"]), 9e-12)
        self.assertAlmostEqual(float(fields["as"]), 8e-12)
        self.assertAlmostEqual(float(fields["pd"]), 40e-6)
        self.assertAlmostEqual(float(fields["ps"]), 32e-6)

    def test_other_width_and_wires_kept(self):
        lines = merge.merge(FINGERS)
        self.assertIn("Cw0 d vss 1e-15", lines)
        other = [line for line in lines if line.startswith("X2")]
        self.assertEqual(len(other), 1)
        self.assertIn("ng=1", other[0])
        self.assertEqual(lines[-1], ".ends core")

    def test_garbled_size_fails(self):
        with self.assertRaises(merge.MergeError):
            merge.merge(["X0 d g s vss sg13_hv_nmos ad=2q pd=10u as=3p ps=12u w=10u l=1u"])

    def test_missing_size_fails(self):
        with self.assertRaises(merge.MergeError):
            merge.merge(["X0 d g s vss sg13_hv_nmos pd=10u as=3p ps=12u w=10u l=1u"])

    def test_missing_or_empty_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "out.spice")
            self.assertEqual(merge.main([os.path.join(folder, "none.spice"), output]), 1)
            empty = os.path.join(folder, "empty.spice")
            open(empty, "w").close()
            self.assertEqual(merge.main([empty, output]), 1)


if __name__ == "__main__":
    unittest.main()
