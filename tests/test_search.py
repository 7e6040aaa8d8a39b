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

    @staticmethod
    def log(phase, gain, done=1.8):
        lines = [f"final_cp{bit} = {1.8 * (phase >> bit & 1):.4g}" for bit in range(6)]
        lines += [f"final_cg{bit} = {1.8 * (gain >> bit & 1):.4g}" for bit in range(6)]
        return lines + [f"final_done = {done:.4g}", "done_at = 1.2551e-05"]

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

    def test_cal_done_low_fails(self):
        with self.assertRaises(RuntimeError):
            self.search(self.log(41, 22, done=0.1))

    def test_missing_probe_fails(self):
        with self.assertRaises(RuntimeError):
            self.search([line for line in self.log(41, 22) if not line.startswith("final_cg3")])


if __name__ == "__main__":
    unittest.main()
