import io
import shutil
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

from doc import mismatch_table


def run_folder(root, bench, corner, sample, text):
    folder = Path(root) / bench / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "post.log").write_text(text)


class MismatchTable(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()
        for corner in mismatch_table.CORNERS:
            for sample, value in ((1, 0.2), (2, 0.4), (3, 0.9)):
                run_folder(self.root, "balance", corner, sample, f"mismatch_pct = {value}\nanodic_ua = 630\n")
                text = None if (corner, sample) == ("slow", 2) else f"dnl_lsb = {value / 10}\ninl_lsb = {value / 5}\n"
                run_folder(self.root, "linearity", corner, sample, text)

    def table(self):
        output, errors = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(errors):
            status = mismatch_table.main(["mismatch_table.py", self.root])
        return status, output.getvalue().splitlines()

    def test_mean_sigma_worst(self):
        status, lines = self.table()
        self.assertEqual(status, 0)
        row = next(line for line in lines if line.startswith("| balance | tt "))
        self.assertIn("| 3 of 3 | 0.500 % | 0.361 % | 0.900 % (3) | none |", row)

    def test_stopped_sample_is_listed_not_counted(self):
        status, lines = self.table()
        row = next(line for line in lines if line.startswith("| dnl | slow "))
        self.assertIn("| 2 of 3 |", row)
        self.assertTrue(row.endswith("| 2 |"))

    def test_corner_without_samples_fails(self):
        for sample in (1, 2, 3):
            (Path(self.root) / "linearity" / f"fast_sample_{sample}" / "post.log").unlink()
        status, _ = self.table()
        self.assertEqual(status, 1)

    def test_missing_bench_folder_fails(self):
        shutil.rmtree(Path(self.root) / "balance")
        with self.assertRaises(SystemExit) as stop:
            self.table()
        self.assertIn("has no runs", str(stop.exception.code))


if __name__ == "__main__":
    unittest.main()
