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

    def test_pmos_array_and_its_dummies_join_apart(self):
        lines = merge.merge([
            ".subckt core vdd pin xin xturn",
            "X0 xin pin vdd vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=21u l=2.4u pre_layout=0",
            "X1 vdd pin xturn vdd sg13_hv_pmos ad=3p pd=8u as=5p ps=12u w=21u l=2.4u pre_layout=0",
            "X2 vdd pin xin vdd sg13_hv_pmos ad=7p pd=14u as=11p ps=22u w=21u l=2.4u pre_layout=0",
            "X3 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=21u l=2.4u pre_layout=0",
            "X4 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=21u l=2.4u pre_layout=0",
            ".ends core",
        ])
        devices = [line.split() for line in lines if line.startswith("X")]
        self.assertEqual([device[0] for device in devices], ["X0", "X1", "X3"])
        fields = dict(field.split("=") for field in devices[0][6:])
        self.assertEqual(devices[0][1:5], ["xin", "pin", "vdd", "vdd"])
        self.assertEqual(fields["ng"], "2")
        self.assertAlmostEqual(float(fields["w"]), 42e-6)
        # X2 lies the other way round, so its source area is on xin
        self.assertAlmostEqual(float(fields["ad"]), 12e-12)
        self.assertAlmostEqual(float(fields["as"]), 9e-12)
        self.assertEqual(devices[1][1:5], ["vdd", "pin", "xturn", "vdd"])
        self.assertIn("ng=1", " ".join(devices[1]))
        self.assertIn("ng=2", " ".join(devices[2]))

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
