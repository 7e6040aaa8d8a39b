import tempfile
import unittest
from pathlib import Path
from unittest import mock

from weaver import logic
from weaver.logic import LogicError

END = "failures = 3\nreset_unknowns = 12\n/work/tests/rtl/tb_trim_sar.sv:181: $finish called at 1120500000 (1ps)\n"


class FiguresTest(unittest.TestCase):
    def test_counts_read_in_either_order(self):
        self.assertEqual(logic.figures(END), {"failures": 3, "reset_unknowns": 12})
        self.assertEqual(logic.figures("reset_unknowns = 0\nFAIL unit 1 at 5 ns\nfailures = 7\n"), {"failures": 7, "reset_unknowns": 0})

    def test_missing_repeated_or_garbled_count_fails(self):
        for log in ("failures = 0\n", "failures = 0\nreset_unknowns = 0\nfailures = 0\n", "failures = x\nreset_unknowns = 0\n",
                    "failures = -1\nreset_unknowns = 0\n", ""):
            with self.assertRaises(LogicError):
                logic.figures(log)


class RunTest(unittest.TestCase):
    def test_missing_source_fails(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(logic, "SOURCES", ["rtl/absent.sv", "tests/rtl/tb_trim_sar.sv"]):
            with self.assertRaises(LogicError):
                logic.run(Path(folder))


if __name__ == "__main__":
    unittest.main()
