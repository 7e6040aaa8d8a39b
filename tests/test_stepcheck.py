import contextlib
import io
import unittest

import numpy as np

from weaver import stepcheck
from weaver.measure import MeasureError
from weaver.stepcheck import CANDIDATES, REFERENCE, run_statistics, slope, step_error, window_average, within_budget

LOG = """Transient analysis ...
Total analysis time (seconds) = 412.5
Total elapsed time (seconds) = 415.02
Transient iterations = 81234
Transient timepoints = 20345
Accepted timepoints = 18001
Transient rejected timepoints = 123
"""


class WindowAverageTest(unittest.TestCase):
    def setUp(self):
        self.time = np.sort(np.concatenate((np.linspace(0, 2e-6, 30001), [1.5e-6 + 3e-12, 1.7e-6 + 7e-12])))

    def test_mean_of_whole_periods(self):
        value = 2e-4 + 1e-3 * np.sin(2 * np.pi * 100e6 * self.time) + 5e-4 * np.cos(2 * np.pi * 50e6 * self.time + 0.3)
        self.assertAlmostEqual(window_average(self.time, value, 1.5e-6, 2.0e-6), 2e-4, delta=2e-7)
        self.assertAlmostEqual(window_average(self.time, -value, 1.5e-6, 2.0e-6), -2e-4, delta=2e-7)

    def test_ramp_reads_its_middle(self):
        value = 1e-3 * self.time / 1e-6
        self.assertAlmostEqual(window_average(self.time, value, 1.5e-6, 1.7e-6), 1.6e-3, delta=1e-9)

    def test_part_period_fails(self):
        with self.assertRaises(MeasureError):
            window_average(self.time, np.zeros_like(self.time), 1.5e-6, 1.99e-6)

    def test_window_outside_run_fails(self):
        with self.assertRaises(MeasureError):
            window_average(self.time[self.time < 1.8e-6], np.zeros(np.sum(self.time < 1.8e-6)), 1.5e-6, 2.0e-6)

    def test_garbled_waveform_fails(self):
        value = np.zeros_like(self.time)
        value[15000] = np.nan
        with self.assertRaises(MeasureError):
            window_average(self.time, value, 1.5e-6, 2.0e-6)
        with self.assertRaises(MeasureError):
            window_average(self.time[::-1], np.zeros_like(self.time), 1.5e-6, 2.0e-6)
        with self.assertRaises(MeasureError):
            window_average(self.time, np.zeros(10), 1.5e-6, 2.0e-6)


class StatisticsTest(unittest.TestCase):
    def test_reads_cpu_and_points(self):
        self.assertEqual(run_statistics(LOG), {"cpu_s": 412.5, "points": 20345, "accepted": 18001})

    def test_missing_line_fails(self):
        with self.assertRaises(MeasureError):
            run_statistics(LOG.replace("Transient timepoints", "Transient steps"))
        with self.assertRaises(MeasureError):
            run_statistics(LOG.replace("Total analysis time", "Analysis time"))

    def test_two_runs_in_one_log_fail(self):
        with self.assertRaises(MeasureError):
            run_statistics(LOG + LOG)


class ErrorTest(unittest.TestCase):
    def test_slope_keeps_its_sign(self):
        self.assertAlmostEqual(slope(1e-3, 1.5e-3, 0.5), 1e-3)
        self.assertAlmostEqual(slope(1e-3, 0.5e-3, 0.5), -1e-3)

    def test_flat_detector_fails(self):
        with self.assertRaises(MeasureError):
            slope(1e-3, 1e-3, 0.5)
        with self.assertRaises(MeasureError):
            slope(1e-3, float("nan"), 0.5)

    def test_candidate_less_reference(self):
        error = step_error((1.1e-4, -2e-5), (1.0e-4, -3e-5), 1.25e-3, 4e-3)
        self.assertAlmostEqual(error["theta_v"], 1e-5)
        self.assertAlmostEqual(error["delta_v"], 1e-5)
        self.assertAlmostEqual(error["theta_deg"], 0.008)
        self.assertAlmostEqual(error["delta_db"], 0.0025)
        turned = step_error((1.1e-4, -2e-5), (1.0e-4, -3e-5), -1.25e-3, -4e-3)
        self.assertAlmostEqual(turned["theta_deg"], -0.008)
        self.assertAlmostEqual(turned["delta_db"], -0.0025)

    def test_budget_needs_both(self):
        self.assertTrue(within_budget({"theta_deg": -0.049, "delta_db": 0.0049}))
        self.assertFalse(within_budget({"theta_deg": 0.051, "delta_db": 0.001}))
        self.assertFalse(within_budget({"theta_deg": 0.001, "delta_db": -0.0051}))
        self.assertFalse(within_budget({"theta_deg": -0.06, "delta_db": 0.0}))


class ReportTest(unittest.TestCase):
    """The figures of one corner with the simulations replaced by readings of known error."""

    def found(self, theta_error, delta_error):
        reading = lambda theta, delta, cpu: {"whole": (theta, delta), "first": (theta, delta), "second": (theta, delta),
                                             "cpu_s": cpu, "points": 1200, "accepted": 1000}
        found = {REFERENCE.label: reading(1e-4, 2e-5, 900)}
        for index, step in enumerate(CANDIDATES):
            theta = 1e-4 + theta_error.get(step.label, 0.0)
            delta = 2e-5 + delta_error.get(step.label, 0.0)
            found[step.label] = reading(theta, delta, 100 + 10 * index)
        for step in CANDIDATES:
            if not step.bypass:
                own = found[step.label]["whole"]
                found[f"{step.label}_nudged"] = reading(own[0] + 0.5e-3, own[1] + 0.2e-3, 100)
        return found

    def report(self, found):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            passed = stepcheck.report(found)
        return passed, dict(line.split(" = ") for line in output.getvalue().split("\n") if " = " in line)

    def test_errors_in_degrees_and_db(self):
        passed, printed = self.report(self.found({"100p": 1e-4, "50p": -2e-5}, {"100p_bypass": 3e-6}))
        self.assertAlmostEqual(float(printed["100p_theta_error_deg"]), 0.1, places=4)
        self.assertAlmostEqual(float(printed["50p_theta_error_deg"]), -0.02, places=4)
        self.assertAlmostEqual(float(printed["100p_bypass_delta_error_db"]), 0.0015, places=5)
        self.assertAlmostEqual(float(printed["100p_bypass_delta_mv_per_db"]), 2.0, places=4)
        self.assertEqual([step.label for step in passed], ["100p_bypass", "50p", "50p_bypass", "20p"])

    def test_missing_run_fails(self):
        found = self.found({}, {})
        del found["50p_nudged"]
        with self.assertRaises(KeyError):
            self.report(found)


if __name__ == "__main__":
    unittest.main()
