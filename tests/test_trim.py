import contextlib
import io
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace
from unittest import mock

from weaver import chain, trim


class FineImageTest(unittest.TestCase):
    """The trim command with its runs replaced: a trimmed case whose windows disagree at the image step
    takes its figures from a run at half the step, and those figures meet the same check."""

    # What the comparator saw at each strobe of a search that found 41 and 33 (volts, less the stored offset)
    STROBES = [("phase", 32, -4.0e-3), ("phase", 48, 3.1e-3), ("phase", 40, -0.3e-3), ("phase", 44, 1.5e-3),
               ("phase", 42, 0.6e-3), ("phase", 41, -0.2e-3), ("gain", 32, 0.4e-3), ("gain", 48, -5.0e-3),
               ("gain", 40, -2.8e-3), ("gain", 36, -1.3e-3), ("gain", 34, -0.3e-3), ("gain", 33, 0.05e-3)]

    def trim(self, coarse, fine, corner="ff_hot", strobes=None):
        folder = Path(tempfile.mkdtemp())
        (folder / "search.sp").write_text("tran 50p 12.65u 0 50p\n")
        setup = chain.Setup(folder, "header.spice", "cells.spice", 1.8, corner)
        options = SimpleNamespace(step_check=None)
        asked = []

        def fine_image(setup, name, drive):
            asked.append((name, drive.phase_code, drive.gain_code))
            return fine[name]

        def irr_runs(setup, cases):
            return {name: coarse[name] for name in cases}

        out, err = io.StringIO(), io.StringIO()
        with mock.patch.object(chain, "search", return_value=(41, 33, 12.55e-6, strobes or self.STROBES)), \
                mock.patch.object(chain, "irr_runs", side_effect=irr_runs), \
                mock.patch.object(chain, "fine_image", side_effect=fine_image), \
                mock.patch.object(trim.kit, "run_cpu", return_value=1.0), mock.patch.object(trim.cores, "last_runs"), \
                contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = trim.trim(setup, options, {"lo1_phase_deg": 3.0, "lo1_gain_db": 0.5})
        printed = dict(line.split(" = ") for line in out.getvalue().split("\n") if " = " in line)
        return status, printed, asked, err.getvalue()

    def test_disagreeing_case_runs_again_at_half_step(self):
        coarse = {"trimmed": (69.640, 70.119), "untrimmed": (31.53, 31.52)}
        status, printed, asked, _ = self.trim(coarse, {"trimmed": (70.233, 70.305)})
        self.assertEqual(status, 0)
        self.assertEqual(asked, [("trimmed", 41, 33)])
        self.assertEqual((printed["irr_trimmed_db"], printed["irr_trimmed_early_db"]), ("70.233", "70.305"))
        self.assertEqual(printed["trimmed_image_step_ps"], "10")

    def test_agreeing_case_keeps_its_runs(self):
        coarse = {"trimmed": (46.533, 46.525), "untrimmed": (31.86, 31.87), "trimmed_1v62": (46.30, 46.10)}
        status, printed, asked, _ = self.trim(coarse, {}, corner="tt")
        self.assertEqual((status, asked), (0, []))
        self.assertEqual((printed["trimmed_image_step_ps"], printed["trimmed_1v62_image_step_ps"]), ("20", "20"))
        self.assertEqual(printed["irr_trimmed_db"], "46.533")

    def test_strobe_readings_and_detector_nulls(self):
        coarse = {"trimmed": (46.533, 46.525), "untrimmed": (31.86, 31.87)}
        status, printed, _, _ = self.trim(coarse, {})
        self.assertEqual(status, 0)
        self.assertEqual((printed["strobe1_phase_code"], printed["strobe1_zeroed_mv"]), ("32", "-4.0000"))
        self.assertEqual((printed["strobe12_gain_code"], printed["strobe12_zeroed_mv"]), ("33", "0.0500"))
        self.assertEqual(printed["phase_detector_null_code"], "41.250")
        self.assertEqual(printed["gain_detector_null_code"], "33.143")

    def test_readings_that_change_sign_twice_fail_after_the_figures(self):
        coarse = {"trimmed": (46.533, 46.525), "untrimmed": (31.86, 31.87)}
        strobes = [*self.STROBES[:3], ("phase", 44, -1.5e-3), *self.STROBES[4:]]
        status, printed, _, err = self.trim(coarse, {}, strobes=strobes)
        self.assertEqual(status, 1)
        self.assertIn("change sign 3 times", err)
        self.assertEqual(printed["irr_trimmed_db"], "46.533")
        self.assertNotIn("phase_detector_null_code", printed)

    def test_fine_run_that_still_disagrees_fails(self):
        coarse = {"trimmed": (69.0, 70.0), "untrimmed": (31.53, 31.52)}
        status, printed, asked, err = self.trim(coarse, {"trimmed": (69.5, 70.1)})
        self.assertEqual((status, len(asked)), (1, 1))
        self.assertIn("trimmed read 69.500 and 70.100 dB", err)
        self.assertEqual(printed["irr_trimmed_db"], "69.500")

    def test_untrimmed_case_is_not_run_again(self):
        coarse = {"trimmed": (46.5, 46.5), "untrimmed": (32.5, 30.9)}
        status, _, asked, err = self.trim(coarse, {}, corner="ss_cold")
        self.assertEqual((status, asked), (1, []))
        self.assertIn("untrimmed read 32.500 and 30.900 dB", err)


if __name__ == "__main__":
    unittest.main()
