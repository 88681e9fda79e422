import io
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

from doc import margin_table
from measure import loopgain


def write_logs(root, margins):
    """post.log of every corner, each case at 60 deg unless margins gives another value."""
    for corner in margin_table.CORNERS:
        folder = Path(root) / "stability" / corner
        folder.mkdir(parents=True)
        lines = []
        for case in loopgain.cases():
            name = loopgain.case_name(*case)
            lines.append(f"{name}_out_v = 1.65")
            lines.append(f"{name}_pm_deg = {margins.get((name, corner), 60.0):.2f}")
            lines.append(f"{name}_crossover_mhz = 8.3")
        (folder / "post.log").write_text("\n".join(lines) + "\n")


class MarginTable(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()

    def table(self):
        output = io.StringIO()
        with redirect_stdout(output):
            status = margin_table.main(["margin_table.py", str(Path(self.root))])
        return status, output.getvalue().splitlines()

    def row(self, lines, loop, state):
        return next(line for line in lines if line.startswith(f"| {loop} | {state} |"))

    def test_least_over_codes_and_corners_in_both_orders(self):
        low = loopgain.case_name("sinkin", "anodic", 0, "mid")
        high = loopgain.case_name("sinkin", "anodic", 63, "mid")
        for weak, strong in ((low, high), (high, low)):
            with self.subTest(weak=weak):
                self.root = tempfile.mkdtemp()
                write_logs(self.root, {(weak, "slow"): 51.5, (strong, "fast"): 55.0})
                status, lines = self.table()
                self.assertEqual(status, 0)
                code = weak.split("_")[2][1:]
                self.assertEqual(self.row(lines, "sinkin", "anodic"),
                                 f"| sinkin | anodic | 51.50 deg | {code} | vdd/2 | slow |")
                self.assertIn("| 60.00 deg |", self.row(lines, "sinkin", "idle"))

    def test_every_loop_and_state_listed(self):
        write_logs(self.root, {})
        status, lines = self.table()
        self.assertEqual(status, 0)
        self.assertEqual(len(lines), 2 + 3 * 3 + 2)
        self.assertIn("| 60.00 deg |", self.row(lines, "srcout", "anodic"))

    def test_output_loop_at_its_least_level(self):
        name = loopgain.case_name("sinkout", "cathodic", 1, "high")
        write_logs(self.root, {(name, "tt"): 52.0})
        _, lines = self.table()
        self.assertEqual(self.row(lines, "sinkout", "cathodic"),
                         "| sinkout | cathodic | 52.00 deg | 1 | vdd - 0.5 V | tt |")

    def test_missing_case_fails(self):
        write_logs(self.root, {})
        path = Path(self.root) / "stability" / "fast" / "post.log"
        name = loopgain.case_name("srcturn", "idle", 0, "mid")
        path.write_text("\n".join(line for line in path.read_text().splitlines()
                                  if not line.startswith(f"{name}_pm_deg")))
        with self.assertRaises(SystemExit):
            self.table()

    def test_missing_corner_fails(self):
        write_logs(self.root, {})
        (Path(self.root) / "stability" / "tt" / "post.log").unlink()
        with self.assertRaises(SystemExit):
            self.table()


if __name__ == "__main__":
    unittest.main()
