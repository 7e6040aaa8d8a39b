import tempfile
import unittest
from pathlib import Path

from weaver import spread
from weaver.measure import MeasureError


class SpreadTest(unittest.TestCase):
    def setUp(self):
        self.bench = Path(tempfile.mkdtemp())

    def sample(self, number, text):
        folder = self.bench / f"ss_cold_sample_{number}"
        folder.mkdir()
        (folder / "run.log").write_text(text)

    def test_known_mean_and_sigma(self):
        for number, value in enumerate([1.0, 3.0, 5.0, 7.0], 1):
            self.sample(number, f"ratio_pct = {value}\nother = 2\n")
        found = spread.sample_figures(self.bench, ["ratio_pct"])
        mean, sigma = spread.mean_sigma(values["ratio_pct"] for values in found.values())
        self.assertAlmostEqual(mean, 4.0)
        self.assertAlmostEqual(sigma, 2.581988897, places=6)

    def test_sign_is_kept(self):
        self.sample(1, "ratio_pct = -2\n")
        self.sample(2, "ratio_pct = -4\n")
        found = spread.sample_figures(self.bench, ["ratio_pct"])
        self.assertAlmostEqual(spread.mean_sigma(values["ratio_pct"] for values in found.values())[0], -3.0)

    def test_last_printed_value_counts(self):
        self.sample(1, "ratio_pct = 9\nratio_pct = 1\n")
        self.sample(2, "ratio_pct = 3\n")
        found = spread.sample_figures(self.bench, ["ratio_pct"])
        self.assertEqual(found["ss_cold_sample_1"]["ratio_pct"], 1.0)

    def test_missing_figure_fails(self):
        self.sample(1, "ratio_pct = 1\n")
        self.sample(2, "other = 1\n")
        with self.assertRaises(MeasureError):
            spread.sample_figures(self.bench, ["ratio_pct"])

    def test_garbled_value_fails(self):
        self.sample(1, "ratio_pct = 1.2.3\n")
        with self.assertRaises(MeasureError):
            spread.sample_figures(self.bench, ["ratio_pct"])

    def test_no_samples_fails(self):
        with self.assertRaises(MeasureError):
            spread.sample_figures(self.bench, ["ratio_pct"])

    def test_one_value_gives_no_sigma(self):
        with self.assertRaises(MeasureError):
            spread.mean_sigma([1.0])


if __name__ == "__main__":
    unittest.main()
