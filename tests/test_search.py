import re
import unittest
from pathlib import Path
from unittest import mock

from weaver import chain


class SearchRunTest(unittest.TestCase):
    """The whole-chain search with ngspice replaced by a log that prints the probes at the stop time."""

    def search(self, log_lines, cal_at=0.3e-6):
        decks = []

        def run(setup, name, text, timeout=3600):
            decks.append(text)
            return "\n".join(log_lines)

        setup = chain.Setup(Path("/tmp"), "header.spice", "cells.spice", 1.8, "tt")
        with mock.patch.object(chain, "run", side_effect=run), mock.patch.object(chain, "logic_include", return_value="logic.inc"):
            found = chain.search(setup, "search", chain.Drive(cal_at=cal_at))
        return found, decks[0]

    # Codes on the pins at each strobe of a search that finds 41 and 22, and what the detectors read there
    PHASE_TRIALS = [32, 48, 40, 44, 42, 41]
    GAIN_TRIALS = [32, 16, 24, 20, 22, 23]

    @classmethod
    def log(cls, phase, gain, done=1.8, sel_level=1.8):
        lines = [f"final_cp{bit} = {1.8 * (phase >> bit & 1):.4g}" for bit in range(6)]
        lines += [f"final_cg{bit} = {1.8 * (gain >> bit & 1):.4g}" for bit in range(6)]
        lines += [f"final_done = {done:.4g}", "done_at = 1.2551e-05", "stored_theta = -6.6e-05", "stored_delta = 2.0e-05"]
        for strobe in range(1, 13):
            gain_trial = strobe > 6
            phase_code = phase if gain_trial else cls.PHASE_TRIALS[strobe - 1]
            gain_code = cls.GAIN_TRIALS[strobe - 7] if gain_trial else 32
            lines += [f"strobe{strobe}_theta = {0.5e-3 * (phase_code - 41.2) - 6.6e-5:.6e}",
                      f"strobe{strobe}_delta = {-0.2e-3 * (gain_code - 22.5) + 2.0e-5:.6e}",
                      f"strobe{strobe}_sel = {sel_level if gain_trial else 0.0:.4g}"]
            lines += [f"strobe{strobe}_ph{bit} = {1.8 * (phase_code >> bit & 1):.4g}" for bit in range(6)]
            lines += [f"strobe{strobe}_gn{bit} = {1.8 * (gain_code >> bit & 1):.4g}" for bit in range(6)]
        return lines

    def test_stop_follows_cal_done(self):
        # cal_en at 0.3 us is first seen by the edge at 0.5505 us; cal_done comes 24 edges later.
        found, deck = self.search(self.log(41, 22))
        stop = float(re.search(r"(?m)^tran \S+ (\S+)", deck)[1])
        self.assertAlmostEqual(stop, 12.6505e-6, delta=1e-12)
        self.assertLessEqual(stop, 14e-6)
        read_at = {float(value) for value in re.findall(r"find v\(\w+\) at=(\S+)", deck)}
        self.assertEqual(len(read_at), 1)
        self.assertGreater(read_at.pop(), 12.5505e-6 + 50e-9)

    def test_stop_moves_with_cal_en(self):
        _, early = self.search(self.log(41, 22), cal_at=40e-9)
        _, late = self.search(self.log(41, 22), cal_at=60e-9)
        stop = lambda deck: float(re.search(r"(?m)^tran \S+ (\S+)", deck)[1])
        self.assertAlmostEqual(stop(early), 12.1505e-6, delta=1e-12)
        self.assertAlmostEqual(stop(late), 12.6505e-6, delta=1e-12)

    def test_codes_read_bit_by_bit(self):
        self.assertEqual(self.search(self.log(41, 22))[0][:2], (41, 22))
        self.assertEqual(self.search(self.log(22, 41))[0][:2], (22, 41))

    def test_strobe_readings_less_stored_offset(self):
        strobes = self.search(self.log(41, 22))[0][3]
        self.assertEqual([code for trim, code, _ in strobes if trim == "phase"], self.PHASE_TRIALS)
        self.assertEqual([code for trim, code, _ in strobes if trim == "gain"], self.GAIN_TRIALS)
        self.assertEqual([trim for trim, _, _ in strobes], ["phase"] * 6 + ["gain"] * 6)
        self.assertAlmostEqual(strobes[0][2], 0.5e-3 * (32 - 41.2), delta=1e-9)
        self.assertAlmostEqual(strobes[11][2], -0.2e-3 * (23 - 22.5), delta=1e-9)

    def test_strobe_edges_counted_from_cal_en(self):
        # The logic's outputs start at half the supply, and counting from time zero found only that edge.
        _, deck = self.search(self.log(41, 22), cal_at=0.3e-6)
        edges = [line for line in deck.split("\n") if " when v(strobe)" in line or " when v(az)" in line]
        self.assertEqual(len(edges), 2 + 12 * 15)
        self.assertTrue(all(line.endswith(" td=3e-07") for line in edges))
        self.assertIn("find theta when v(strobe)=0.9 rise=12 td=3e-07", deck)
        self.assertIn("find delta when v(az)=0.9 fall=2 td=3e-07", deck)

    def test_sel_between_rails_or_missing_reading_fails(self):
        with self.assertRaises(ValueError):
            self.search(self.log(41, 22, sel_level=0.9))
        with self.assertRaises(RuntimeError):
            self.search([line for line in self.log(41, 22) if not line.startswith("strobe7_gn2")])
        with self.assertRaises(RuntimeError):
            self.search([line for line in self.log(41, 22) if not line.startswith("stored_delta")])

    def test_cal_done_low_fails(self):
        with self.assertRaises(RuntimeError):
            self.search(self.log(41, 22, done=0.1))

    def test_missing_probe_fails(self):
        with self.assertRaises(RuntimeError):
            self.search([line for line in self.log(41, 22) if not line.startswith("final_cg3")])


if __name__ == "__main__":
    unittest.main()
