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


class RunsAtOnceTest(unittest.TestCase):
    def setUp(self):
        self.out = Path(tempfile.mkdtemp())

    def folder(self, where, log, name="run.log", runs=None):
        folder = self.out / where
        folder.mkdir(parents=True)
        (folder / name).write_text(log)
        if runs is not None:
            (folder / cpu.RUNS).write_text(runs)
        return folder

    def test_peak_counts_overlaps(self):
        self.assertEqual(cpu.peak([(0, 10), (2, 5), (4, 8), (9, 12)]), 3)
        self.assertEqual(cpu.peak([(9, 12), (4, 8), (2, 5), (0, 10)]), 3)

    def test_touching_runs_do_not_overlap(self):
        self.assertEqual(cpu.peak([(0, 5), (5, 9), (9, 10)]), 1)
        self.assertEqual(cpu.peak([]), 0)

    def test_deck_and_command_runs(self):
        deck = self.folder("spec/conversion/tt", "cpu_s = 30\nrun_start_s = 100.5\nrun_end_s = 140.0\n")
        command = self.folder("spec/trim/tt", "bench_cpu_s = 90\n", "command.log",
                              "search\t100.0\t160.0\t59.0\nuntrimmed_image\t110.0\t130.0\t20.0\n")
        self.assertEqual(cpu.simulator_runs(deck), [("deck", 100.5, 140.0, 30.0)])
        runs = cpu.simulator_runs(command)
        self.assertEqual([name for name, *_ in runs], ["search", "untrimmed_image"])
        self.assertEqual(cpu.peak([(start, end) for _, start, end, _ in [*runs, *cpu.simulator_runs(deck)]]), 3)

    def test_command_without_simulator_runs(self):
        folder = self.folder("spec/logic/tt", "bench_cpu_s = 1.5\n", "command.log")
        (folder / cpu.NO_RUNS).write_text("")
        self.assertEqual(cpu.simulator_runs(folder), [])
        self.assertEqual(cpu.run_seconds(folder), 1.5)
        (folder / cpu.RUNS).write_text("")
        with self.assertRaises(MeasureError):
            cpu.simulator_runs(folder)

    def test_missing_or_garbled_times_fail(self):
        cases = [("spec/a/tt", "cpu_s = 3\nrun_start_s = 5\n", "run.log", None),
                 ("spec/b/tt", "cpu_s = 3\nrun_start_s = 9\nrun_end_s = 5\n", "run.log", None),
                 ("spec/c/tt", "bench_cpu_s = 3\n", "command.log", None),
                 ("spec/d/tt", "bench_cpu_s = 3\n", "command.log", "search\t1.0\t2.0\n"),
                 ("spec/e/tt", "bench_cpu_s = 3\n", "command.log", "search\t1.0\tlate\t4.0\n"),
                 ("spec/f/tt", "bench_cpu_s = 3\n", "command.log", "")]
        for where, log, name, runs in cases:
            with self.subTest(where=where):
                with self.assertRaises(MeasureError):
                    cpu.simulator_runs(self.folder(where, log, name, runs))

    def test_yardstick_is_search_cpu_per_microsecond(self):
        self.folder("spec/trim/tt", "search_us = 13.5\nbench_cpu_s = 3000\n", "command.log", "search\t0\t1200\t1147.5\nx\t0\t9\t300\n")
        self.folder("spec/trim/ss_hot", "search_us = 13.5\nbench_cpu_s = 3000\n", "command.log", "x\t0\t9\t300\nsearch\t0\t1200\t3105\n")
        found = cpu.search_yardstick(self.out)
        self.assertAlmostEqual(found["tt"], 85.0)
        self.assertAlmostEqual(found["ss_hot"], 230.0)

    def test_yardstick_needs_one_search_and_its_length(self):
        self.folder("spec/trim/tt", "bench_cpu_s = 3000\n", "command.log", "search\t0\t1200\t1147.5\n")
        with self.assertRaises(MeasureError):
            cpu.search_yardstick(self.out)
        self.out = Path(tempfile.mkdtemp())
        self.folder("spec/trim/tt", "search_us = 13.5\n", "command.log", "image\t0\t1200\t1147.5\n")
        with self.assertRaises(MeasureError):
            cpu.search_yardstick(self.out)

    def test_more_runs_than_cores_fails(self):
        for index in range(3):
            self.folder(f"spec/conversion/c{index}", f"cpu_s = 3\nrun_start_s = {index}\nrun_end_s = 10\n")
        self.assertEqual(cpu.main([str(self.out), "--cores", "3"]), 0)
        self.assertEqual(cpu.main([str(self.out), "--cores", "2"]), 1)
