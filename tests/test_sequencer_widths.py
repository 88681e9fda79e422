import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

RTL = Path(__file__).resolve().parent.parent / "rtl/sequencer.sv"
WIDTHS = ["SETTLE_CYCLES", "WAKE_CYCLES", "CATHODIC_CYCLES", "GAP_CYCLES", "ANODIC_CYCLES",
          "SHORTING_CYCLES"]


class Widths(unittest.TestCase):
    """Icarus must refuse a sequencer with a state of no cycles, and build one of one cycle."""

    def setUp(self):
        if not shutil.which("iverilog"):
            self.fail("iverilog is missing")
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def build(self, name, width):
        return subprocess.run(["iverilog", "-g2012", f"-Psequencer.{name}={width}", "-o",
                               str(Path(self.folder) / "sequencer"), str(RTL)],
                              capture_output=True, text=True)

    def test_zero_width_is_refused(self):
        for name in WIDTHS:
            done = self.build(name, 0)
            self.assertNotEqual(done.returncode, 0, name)
            self.assertIn("at least one cycle", done.stdout + done.stderr, name)

    def test_one_cycle_builds(self):
        for name in WIDTHS:
            self.assertEqual(self.build(name, 1).returncode, 0, name)


if __name__ == "__main__":
    unittest.main()
