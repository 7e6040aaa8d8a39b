import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from weaver import measure
from weaver.measure import MeasureError


def jittered_time(stop, step, seed=7):
    random = np.random.default_rng(seed)
    steps = step * (0.5 + random.random(int(2 * stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop * 1.05]


class ToneTest(unittest.TestCase):
    def setUp(self):
        self.time = jittered_time(300e-9, 0.05e-9)

    def signal(self, amplitude, phase):
        t = self.time
        return (0.7 + amplitude * np.cos(2 * np.pi * 5e6 * t + phase) + 0.05 * np.cos(2 * np.pi * 105e6 * t)
                + 0.2 * np.cos(2 * np.pi * 330e6 * t + 1.0) + 0.2 * np.cos(2 * np.pi * 430e6 * t))

    def test_amplitude_and_phase(self):
        found = measure.tone(self.time, self.signal(0.3, 0.4), 5e6, 100e-9, 300e-9)
        self.assertAlmostEqual(abs(found), 0.3, delta=1e-3)
        self.assertAlmostEqual(np.angle(found), 0.4, delta=1e-3)

    def test_sine_lags_cosine(self):
        found = measure.tone(self.time, 0.1 * np.sin(2 * np.pi * 5e6 * self.time), 5e6, 100e-9, 300e-9)
        self.assertAlmostEqual(np.angle(found), -np.pi / 2, delta=1e-3)

    def test_small_tone_beside_large_ones(self):
        found = measure.tone(self.time, self.signal(0.003, 0.0), 5e6, 100e-9, 300e-9)
        self.assertAlmostEqual(abs(found), 0.003, delta=3e-5)

    def test_window_of_broken_periods_fails(self):
        with self.assertRaises(MeasureError):
            measure.tone(self.time, self.signal(0.3, 0.0), 5e6, 100e-9, 250e-9)

    def test_window_outside_run_fails(self):
        with self.assertRaises(MeasureError):
            measure.tone(self.time, self.signal(0.3, 0.0), 5e6, 200e-9, 400e-9)


class PeriodMeansTest(unittest.TestCase):
    def setUp(self):
        self.time = jittered_time(1000e-9, 0.02e-9)

    def test_tones_of_the_if_grid_average_out(self):
        t = self.time
        value = 0.3 + 4e3 * t + 1e-3 * np.cos(2 * np.pi * 5e6 * t) + 2e-3 * np.cos(2 * np.pi * 105e6 * t + 1) + 2e-3 * np.sin(2 * np.pi * 430e6 * t)
        centers = np.array([300e-9, 512e-9, 700e-9])
        np.testing.assert_allclose(measure.period_means(t, value, 200e-9, centers), 0.3 + 4e3 * centers, atol=2e-8)

    def test_period_outside_run_fails(self):
        for centers in ([50e-9], [950e-9]):
            with self.assertRaises(MeasureError):
                measure.period_means(self.time, np.ones_like(self.time), 200e-9, centers)


class ToneOverDriftTest(unittest.TestCase):
    def setUp(self):
        self.time = jittered_time(1000e-9, 0.02e-9)
        self.time = self.time[self.time <= 1000e-9]
        self.time[-1] = 1000e-9

    def signal(self, amplitude, phase, slope, settling=0.0):
        """A small 5 MHz tone under the chain's other output tones, which are 50 dB larger, and a drift."""
        t = self.time
        return (0.9 + slope * t + settling * np.exp(-t / 2e-6) + amplitude * np.cos(2 * np.pi * 5e6 * t + phase)
                + 2e-3 * np.cos(2 * np.pi * 105e6 * t) + 4e-4 * np.cos(2 * np.pi * 230e6 * t + 0.3)
                + 2e-3 * np.cos(2 * np.pi * 430e6 * t + 0.5))

    def test_tone_beside_ramp(self):
        value = self.signal(7e-6, 0.7, 5e1)  # 10 uV of ramp over the window, 1.4 times the tone
        for window in ((600e-9, 800e-9), (800e-9, 1000e-9)):
            found = measure.tone_over_drift(self.time, value, 5e6, *window)
            self.assertAlmostEqual(abs(found), 7e-6, delta=7e-8)
            self.assertAlmostEqual(np.angle(found), 0.7, delta=0.01)
            # the plain transform reads the ramp as a tone of j b T / pi, 3.2 uV
            self.assertAlmostEqual(measure.tone(self.time, value, 5e6, *window) - 7e-6 * np.exp(0.7j), 50 * 200e-9 / np.pi * 1j, delta=1e-7)

    def test_tone_beside_settling(self):
        value = self.signal(7e-6, -2.0, 0.0, settling=-2e-4)
        found = measure.tone_over_drift(self.time, value, 5e6, 800e-9, 1000e-9)
        self.assertAlmostEqual(abs(found), 7e-6, delta=7e-8)
        self.assertAlmostEqual(np.angle(found), -2.0, delta=0.01)

    def test_sign_of_tone_and_falling_ramp(self):
        value = 2e-4 * np.sin(2 * np.pi * 5e6 * self.time) - 1e2 * self.time
        found = measure.tone_over_drift(self.time, value, 5e6, 600e-9, 800e-9)
        self.assertAlmostEqual(found.real, 0.0, delta=5e-8)
        self.assertAlmostEqual(found.imag, -2e-4, delta=5e-8)
        negative = measure.tone_over_drift(self.time, -value, 5e6, 600e-9, 800e-9)
        self.assertAlmostEqual(negative.imag, 2e-4, delta=5e-8)

    def test_missing_or_broken_input_fails(self):
        value = self.signal(1e-4, 0.0, 0.0)
        broken = value.copy()
        broken[len(broken) // 2] = math.nan
        short = self.time >= 790e-9
        for arguments in ((self.time, broken, 5e6, 600e-9, 800e-9), (self.time[:-5], value, 5e6, 600e-9, 800e-9),
                          (self.time, value, 5e6, 900e-9, 1100e-9), (self.time, value, 5e6, 800e-9, 600e-9),
                          (self.time, value, 5e6, 600e-9, 700e-9), (np.array([]), np.array([]), 5e6, 600e-9, 800e-9),
                          (self.time[short], value[short], 5e6, 800e-9, 1000e-9), (self.time, value, 0.0, 600e-9, 800e-9)):
            with self.assertRaises(MeasureError):
                measure.tone_over_drift(*arguments)
        for order in (-1, 4, 1.0):
            with self.assertRaises(MeasureError):
                measure.tone_over_drift(self.time, value, 5e6, 600e-9, 800e-9, order=order)


class RejectionTest(unittest.TestCase):
    def test_known_ratio(self):
        self.assertAlmostEqual(measure.irr_db(0.5, 0.005), 40.0, places=9)

    def test_order_gives_sign(self):
        self.assertAlmostEqual(measure.irr_db(0.005, 0.5), -40.0, places=9)

    def test_complex_amplitudes(self):
        self.assertAlmostEqual(measure.irr_db(0.3j, -0.003), 40.0, places=9)

    def test_missing_or_broken_amplitude_fails(self):
        for wanted, image in ((0.5, 0.0), (0.5, math.nan), (None, 0.1), (0.5, "0.1")):
            with self.assertRaises(MeasureError):
                measure.irr_db(wanted, image)


class RejectionLessOffTest(unittest.TestCase):
    def test_drift_is_taken_from_both_runs(self):
        drift = 2e-5 * (0.6 - 0.8j)
        self.assertAlmostEqual(measure.irr_less_off(0.04 + drift, 0.0004j + drift, drift), 40.0, places=9)

    def test_drift_left_in_would_read_otherwise(self):
        drift = 2e-4
        self.assertGreater(abs(measure.irr_db(0.04 + drift, 0.0004 + drift) - 40.0), 3.0)

    def test_order_gives_sign(self):
        self.assertAlmostEqual(measure.irr_less_off(0.0004 + 1e-5, 0.04 + 1e-5, 1e-5), -40.0, places=9)

    def test_missing_or_broken_input_fails(self):
        for wanted, image, off in ((0.04, 0.0004, None), (0.04, 0.0004, float("nan")), (None, 0.0004, 0.0), (0.04, "x", 0.0),
                                   (0.04, 1e-5, 1e-5)):
            with self.assertRaises(MeasureError):
                measure.irr_less_off(wanted, image, off)


class WindowSpreadTest(unittest.TestCase):
    def test_largest_spread_in_both_orders(self):
        self.assertAlmostEqual(measure.window_spread({"trimmed": (52.63, 52.59), "untrimmed": (31.6, 31.8)}, 0.3), 0.2, places=9)
        self.assertAlmostEqual(measure.window_spread({"untrimmed": (31.8, 31.6), "trimmed": (52.59, 52.63)}, 0.3), 0.2, places=9)

    def test_spread_beyond_limit_names_case_and_figures(self):
        for pair in ((32.5, 30.9), (30.9, 32.5)):
            with self.assertRaises(MeasureError) as caught:
                measure.window_spread({"trimmed": (44.80, 44.81), "untrimmed": pair}, 0.3)
            self.assertIn("untrimmed read", str(caught.exception))
            self.assertIn("32.500", str(caught.exception))
            self.assertIn("30.900", str(caught.exception))
            self.assertNotIn("44.800", str(caught.exception))

    def test_limit_is_a_bound_not_twice_it(self):
        self.assertAlmostEqual(measure.window_spread({"trimmed": (45.0, 45.29)}, 0.3), 0.29, places=9)
        with self.assertRaises(MeasureError):
            measure.window_spread({"trimmed": (45.0, 45.31)}, 0.3)
        with self.assertRaises(MeasureError):
            measure.window_spread({"trimmed": (45.0, 45.16)}, 0.15)

    def test_missing_or_broken_figures_fail(self):
        for figures in ({}, {"trimmed": (45.0,)}, {"trimmed": (45.0, math.nan)}, {"trimmed": (None, 45.0)},
                        {"trimmed": "45.0 45.1"}, {"trimmed": (45.0, 45.1, 45.2)}):
            with self.assertRaises(MeasureError):
                measure.window_spread(figures, 0.3)


class SettlingTest(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 20e-6, 20001)

    def test_rising_exponential(self):
        value = 20e-6 * (1 - np.exp(-(self.time - 1e-6).clip(0) / 1e-6))
        self.assertAlmostEqual(measure.settling_time(self.time, value, 0.0), 1e-6 + 1e-6 * math.log(50), delta=2e-9)

    def test_falling_exponential(self):
        value = 10e-6 + 40e-6 * np.exp(-self.time / 0.5e-6)
        self.assertAlmostEqual(measure.settling_time(self.time, value, 0.0), 0.5e-6 * math.log(200), delta=2e-9)

    def test_start_is_subtracted(self):
        value = 20e-6 * (1 - np.exp(-(self.time - 1e-6).clip(0) / 1e-6))
        self.assertAlmostEqual(measure.settling_time(self.time, value, 1e-6), 1e-6 * math.log(50), delta=2e-9)

    def test_still_moving_fails(self):
        with self.assertRaises(MeasureError):
            measure.settling_time(self.time, 1e-6 * self.time / 20e-6 + 1e-9, 0.0)

    def test_zero_final_fails(self):
        with self.assertRaises(MeasureError):
            measure.settling_time(self.time, np.zeros_like(self.time), 0.0)


class ChoiceTest(unittest.TestCase):
    def test_best_in_both_orders(self):
        self.assertEqual(measure.best([10, 11, 12], [30.0, 45.0, 41.0]), 11)
        self.assertEqual(measure.best([12, 11, 10], [41.0, 45.0, 30.0]), 11)
        self.assertEqual(measure.best([1, 2], [50.0, 20.0]), 1)
        self.assertEqual(measure.best([1, 2], [20.0, 50.0]), 2)

    def test_best_with_bad_figure_fails(self):
        with self.assertRaises(MeasureError):
            measure.best([1, 2], [20.0, math.nan])
        with self.assertRaises(MeasureError):
            measure.best([1, 2], [20.0])

    def test_flip_in_both_directions(self):
        self.assertEqual(measure.flip([30, 31, 32, 33], [0, 0, 1, 1]), 32)
        self.assertEqual(measure.flip([30, 31, 32, 33], [1, 1, 1, 0]), 33)

    def test_flip_must_be_single(self):
        with self.assertRaises(MeasureError):
            measure.flip([1, 2, 3, 4], [0, 1, 0, 1])
        with self.assertRaises(MeasureError):
            measure.flip([1, 2, 3], [1, 1, 1])


class TableTest(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder, "table.dat")
        path.write_text(text)
        return path

    def test_reads_named_columns(self):
        path = self.write(" time v(a) v(b)\n 0 1 2\n 1e-9 1.5 2.5\n 2e-9 2 3\n")
        table = measure.read_table(path, ["v(b)"])
        self.assertEqual(list(table["v(b)"]), [2.0, 2.5, 3.0])
        self.assertEqual(list(table["scale"]), [0.0, 1e-9, 2e-9])

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(Path(tempfile.mkdtemp(), "absent.dat"), ["v(a)"])

    def test_garbled_line_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(self.write(" time v(a)\n 0 1\n 1e-9 1x5\n 2e-9 2\n"), ["v(a)"])
        with self.assertRaises(MeasureError):
            measure.read_table(self.write(" time v(a)\n 0 1\n 1e-9\n 2e-9 2\n"), ["v(a)"])

    def test_missing_column_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(self.write(" time v(a)\n 0 1\n 1e-9 1\n 2e-9 2\n"), ["v(c)"])


def detector_log(readings):
    lines = ["Note: no compatibility mode selected", "theta_v             =  1.0e-03"]
    for code, (normal, shorted) in readings.items():
        lines.append(f"detector {code} 0 {normal[0]:.6e} {normal[1]:.6e}")
        lines.append(f"detector {code} 1 {shorted[0]:.6e} {shorted[1]:.6e}")
    return "\n".join(lines) + "\n"


class DetectorTest(unittest.TestCase):
    # theta rises through its own offset between codes 41 and 42, while the raw reading changes sign at 38
    readings = {code: ((1e-3 * (code - 38), -2e-3), (1e-3 * 3.5, -1e-3)) for code in range(36, 46)}

    def test_reads_both_readings(self):
        found = measure.detector_readings(detector_log(self.readings), list(self.readings))
        self.assertEqual(sorted(found), list(range(36, 46)))
        self.assertAlmostEqual(found[40][0][0], 2e-3, places=12)
        self.assertAlmostEqual(found[40][1][0], 3.5e-3, places=12)
        self.assertAlmostEqual(found[40][1][1], -1e-3, places=12)

    def test_flip_takes_the_shorted_reading_away(self):
        found = measure.detector_readings(detector_log(self.readings), list(self.readings))
        self.assertEqual(measure.zeroed_flip(found, 0, 40), 42)
        self.assertEqual(measure.flip(sorted(found), [found[code][0][0] > 0 for code in sorted(found)]), 39)

    def test_flip_takes_the_shorted_reading_of_the_stored_code_only(self):
        # The shorted reading moves with the code; the comparator keeps the one of the code it stored at.
        moving = {code: ((1e-3 * (code - 38), 0.0), (1e-3 * (code - 36.5), 0.0)) for code in range(32, 46)}
        self.assertEqual(measure.zeroed_flip(moving, 0, 32), 34)
        self.assertEqual(measure.zeroed_flip(moving, 0, 40), 42)

    def test_flip_of_falling_detector_and_codes_in_any_order(self):
        falling = {code: ((0.0, 1e-3 * (30 - code)), (0.0, -2.5e-3)) for code in (36, 28, 32, 40, 20, 24)}
        self.assertEqual(measure.zeroed_flip(falling, 1, 32), 36)
        found = measure.detector_readings(detector_log(falling), [36, 28, 32, 40, 20, 24])
        self.assertEqual(measure.zeroed_flip(found, 1, 32), 36)

    def test_flip_without_the_stored_code_fails(self):
        with self.assertRaises(MeasureError):
            measure.zeroed_flip(self.readings, 0, 32)

    def test_missing_reading_fails(self):
        log = detector_log(self.readings)
        with self.assertRaises(MeasureError):
            measure.detector_readings(log.replace("detector 40 1 ", "detector 40 0 ", 1), list(self.readings))
        with self.assertRaises(MeasureError):
            measure.detector_readings(log, [*self.readings, 46])
        with self.assertRaises(MeasureError):
            measure.detector_readings("\n".join(line for line in log.split("\n") if not line.startswith("detector 41 1")),
                                      list(self.readings))

    def test_extra_code_fails(self):
        with self.assertRaises(MeasureError):
            measure.detector_readings(detector_log(self.readings), [40, 41])

    def test_garbled_line_fails(self):
        log = detector_log(self.readings)
        for bad in ("detector 40 1 3.5e-03", "detector 40 1 3.5e-03 x", "detector 40 2 1e-3 1e-3", "detector 40 1 nan 1e-3",
                    "detector 4O 1 1e-3 1e-3"):
            with self.assertRaises(MeasureError):
                measure.detector_readings(log + bad + "\n", list(self.readings))


class LogicCodeTest(unittest.TestCase):
    def test_bits_most_significant_first(self):
        self.assertEqual(measure.logic_code([1.8, 0.0, 1.79, 0.0, 0.0, 1.7], 1.8), 41)
        self.assertEqual(measure.logic_code([0.0, 1.8, 0.01, 1.8, 1.8, 0.0], 1.8), 22)
        self.assertEqual(measure.logic_code([1.62], 1.62), 1)

    def test_level_between_rails_fails(self):
        for level in (0.9, 0.37, 1.43):
            with self.assertRaises(MeasureError):
                measure.logic_code([1.8, level, 0.0], 1.8)

    def test_missing_or_broken_level_fails(self):
        for levels in ([], [1.8, float("nan")], [1.8, None], ["1.8"]):
            with self.assertRaises(MeasureError):
                measure.logic_code(levels, 1.8)


class DetectorNullTest(unittest.TestCase):
    # A search's zeroed readings at tt: -0.411 mV at 39 and +0.094 mV at 40 put the null at 39.814.
    codes = [32, 48, 40, 36, 38, 39]
    readings = [-3.169e-3, 2.878e-3, 0.094e-3, -1.524e-3, -0.840e-3, -0.411e-3]

    def test_interpolated_between_nearest_codes(self):
        self.assertAlmostEqual(measure.detector_null(self.codes, self.readings), 39 + 0.411 / 0.505, places=6)

    def test_falling_detector_and_either_order(self):
        codes, readings = [32, 16, 24, 28, 30, 29], [-2e-3, 2e-3, 1e-3, 0.5e-3, -0.25e-3, 0.25e-3]
        self.assertAlmostEqual(measure.detector_null(codes, readings), 29.5, places=9)
        self.assertAlmostEqual(measure.detector_null(codes[::-1], readings[::-1]), 29.5, places=9)
        self.assertAlmostEqual(measure.detector_null([10, 12], [3e-3, -1e-3]), 11.5, places=9)

    def test_sign_changing_twice_or_never_fails(self):
        with self.assertRaises(MeasureError):
            measure.detector_null([32, 36, 40, 48], [-1e-3, 1e-3, -1e-4, 2e-3])
        with self.assertRaises(MeasureError):
            measure.detector_null([32, 48, 56], [1e-3, 2e-3, 3e-3])

    def test_missing_or_broken_input_fails(self):
        for codes, readings in (([], []), ([40], [1e-3]), ([39, 40], [1e-3]), ([40, 40], [-1e-3, 1e-3]),
                                ([39, 40], [-1e-3, float("nan")])):
            with self.assertRaises(MeasureError):
                measure.detector_null(codes, readings)


if __name__ == "__main__":
    unittest.main()
