import tempfile
import unittest
from pathlib import Path

from weaver import cpu
from weaver.measure import MeasureError


class RecordTest(unittest.TestCase):
    def setUp(self):
        self.out = Path(tempfile.mkdtemp())

    def log(self, where, text, name="run.log"):
        folder = self.out / where
        folder.mkdir(parents=True)
        (folder / name).write_text(text)

    def test_sums_runs_of_each_bench(self):
        self.log("spec/conversion/tt", "gain_db = 12.1\ncpu_s = 90.0\n")
        self.log("spec/conversion/ss_hot", "cpu_s = 30.5\n")
        self.log("spec/trim/tt", "search_cpu_s = 1400.0\nirr_trimmed_db = 44.2\nbench_cpu_s = 1700.0\n", "command.log")
        totals = cpu.record(self.out)
        self.assertEqual(totals["conversion"], (120.5, 2))
        self.assertEqual(totals["trim"], (1700.0, 1))

    def test_fault_reruns_are_listed(self):
        self.log("spec/conversion/tt", "cpu_s = 20\n")
        self.log("faults/ml1_uncrossed/run/spec/conversion/tt", "cpu_s = 21\n")
        self.log("faults/ml1_uncrossed/run/spec/conversion/ff_hot", "cpu_s = 19\n")
        totals = cpu.record(self.out)
        self.assertEqual(totals["conversion"], (20.0, 1))
        self.assertEqual(totals["fault ml1_uncrossed: conversion"], (40.0, 2))

    def test_last_line_counts(self):
        self.log("spec/mismatch/ss_cold_sample_1", "cpu_s = 10\ncpu_s = 200\n")
        self.assertEqual(cpu.record(self.out)["mismatch"], (200.0, 1))

    def test_missing_line_fails(self):
        self.log("spec/startup/tt", "settle_us = 0.95\n")
        with self.assertRaises(MeasureError):
            cpu.record(self.out)

    def test_missing_log_fails(self):
        (self.out / "spec/startup/tt").mkdir(parents=True)
        with self.assertRaises(MeasureError):
            cpu.record(self.out)

    def test_fault_without_rerun_fails(self):
        self.log("spec/conversion/tt", "cpu_s = 20\n")
        (self.out / "faults/ml1_uncrossed/run/spec").mkdir(parents=True)
        with self.assertRaises(MeasureError):
            cpu.record(self.out)

    def test_garbled_value_fails(self):
        for text in ("cpu_s = 1x2\n", "cpu_s = nan\n", "cpu_s = -3\n"):
            with self.subTest(text=text):
                self.out = Path(tempfile.mkdtemp())
                self.log("spec/calcurrent/tt", text)
                with self.assertRaises(MeasureError):
                    cpu.record(self.out)

    def test_empty_folder_fails(self):
        with self.assertRaises(MeasureError):
            cpu.record(self.out)


if __name__ == "__main__":
    unittest.main()
