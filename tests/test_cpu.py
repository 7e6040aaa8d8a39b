import tempfile
import unittest
from pathlib import Path

from weaver import cpu
from weaver.measure import MeasureError


class RecordTest(unittest.TestCase):
    def setUp(self):
        self.spec = Path(tempfile.mkdtemp())

    def log(self, bench, run, text):
        folder = self.spec / bench / run
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)

    def test_sums_runs_of_each_bench(self):
        self.log("conversion", "tt", "gain_db = 12.1\ncpu_s = 90.0\n")
        self.log("conversion", "ss_hot", "cpu_s = 30.5\n")
        self.log("trim", "tt", "search_cpu_s = 1400.0\nirr_trimmed_db = 44.2\nbench_cpu_s = 1700.0\n")
        totals = cpu.record(self.spec)
        self.assertEqual(totals["conversion"], (120.5, 2))
        self.assertEqual(totals["trim"], (1700.0, 1))

    def test_last_line_counts(self):
        self.log("mismatch", "ss_cold_sample_1", "cpu_s = 10\ncpu_s = 200\n")
        self.assertEqual(cpu.record(self.spec)["mismatch"], (200.0, 1))

    def test_missing_line_fails(self):
        self.log("startup", "tt", "settle_us = 0.95\n")
        with self.assertRaises(MeasureError):
            cpu.record(self.spec)

    def test_missing_log_fails(self):
        (self.spec / "startup" / "tt").mkdir(parents=True)
        with self.assertRaises(MeasureError):
            cpu.record(self.spec)

    def test_garbled_value_fails(self):
        for text in ("cpu_s = 1x2\n", "cpu_s = nan\n", "cpu_s = -3\n"):
            with self.subTest(text=text):
                self.spec = Path(tempfile.mkdtemp())
                self.log("calcurrent", "tt", text)
                with self.assertRaises(MeasureError):
                    cpu.record(self.spec)

    def test_empty_folder_fails(self):
        with self.assertRaises(MeasureError):
            cpu.record(self.spec)


if __name__ == "__main__":
    unittest.main()
