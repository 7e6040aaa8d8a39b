import contextlib
import io
import unittest
from unittest import mock

from weaver import sweep
from weaver.sweep import outward_code


class OutwardTest(unittest.TestCase):
    def test_best_inside_stops(self):
        self.assertIsNone(outward_code([40, 41, 42], 41))

    def test_best_at_either_edge_goes_outward(self):
        self.assertEqual(outward_code([40, 41, 42], 40), 39)
        self.assertEqual(outward_code([40, 41, 42], 42), 43)
        self.assertEqual(outward_code([42, 41, 40, 39], 39), 38)

    def test_end_of_range_stops(self):
        self.assertIsNone(outward_code([0, 1, 2], 0))
        self.assertIsNone(outward_code([62, 63], 63))


class AdaptiveTest(unittest.TestCase):
    """The IRR side of one trim with the simulations replaced by a rejection that peaks at a given code."""

    def run_sweep(self, flip, peak, known=None):
        readings = {sweep.STORED_CODE: ((-1e-3, 0.0), (0.0, 0.0)), flip - 1: ((-1e-4, 0.0), (0.0, 0.0)), flip: ((1e-4, 0.0), (0.0, 0.0))}
        asked = []

        def irr_over_codes(setup, trim, codes, other_code, errors, jobs):
            asked.append(list(codes))
            return {code: (60.0 - 3 * abs(code - peak), 60.0 - 3 * abs(code - peak)) for code in codes}

        output = io.StringIO()
        with mock.patch.object(sweep, "flip_code", return_value=(flip, readings)), \
                mock.patch.object(sweep, "irr_over_codes", side_effect=irr_over_codes), \
                mock.patch.object(sweep, "cpu_seconds", return_value=0.0), \
                mock.patch.object(sweep, "progress"), contextlib.redirect_stdout(output):
            found = sweep.sweep(mock.Mock(corner="tt"), "phase", 32, 32, {}, 3, known=known)
        printed = dict(line.split(" = ") for line in output.getvalue().split("\n") if " = " in line)
        return found, asked, printed

    def test_best_inside_the_first_three(self):
        (flip, best, rejection), asked, printed = self.run_sweep(41, 40.6)
        self.assertEqual((flip, best), (41, 41))
        self.assertEqual(asked, [[40, 41, 42]])
        self.assertEqual(printed["phase_best_bracketed"], "1")
        self.assertEqual(printed["phase_flip_minus_best"], "0")

    def test_widens_downward_until_bracketed(self):
        (flip, best, rejection), asked, printed = self.run_sweep(41, 38)
        self.assertEqual(best, 38)
        self.assertEqual(asked, [[40, 41, 42], [39], [38], [37]])
        self.assertEqual(printed["phase_best_bracketed"], "1")
        self.assertEqual(printed["phase_flip_minus_best"], "3")

    def test_stops_after_three_extra_codes(self):
        (flip, best, rejection), asked, printed = self.run_sweep(20, 30)
        self.assertEqual(asked, [[19, 20, 21], [22], [23], [24]])
        self.assertEqual(best, 24)
        self.assertEqual(printed["phase_best_bracketed"], "0")

    def test_known_code_is_not_run_again(self):
        (flip, best, rejection), asked, printed = self.run_sweep(33, 32, known={32: (70.0, 70.0)})
        self.assertEqual(asked, [[33, 34], [31]])
        self.assertEqual(rejection[32], (70.0, 70.0))
        self.assertEqual(best, 32)


if __name__ == "__main__":
    unittest.main()
