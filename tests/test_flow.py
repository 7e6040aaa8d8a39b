import contextlib
import io
import re
import unittest
from pathlib import Path
from unittest import mock

from weaver import flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / f"flow_report_{name}.txt").read_text()


def row(group, slack):
    return f"{group:<38}{slack:>8}\n"


class FiguresTest(unittest.TestCase):
    """Figures from the final query's report, with reports written for these tests or kept from flow runs."""

    def test_known_answers(self):
        found = flow.figures(case("clean"))
        self.assertEqual(found["route_violations"], 4)
        self.assertAlmostEqual(found["setup_slack_ns"], 146.5288)
        self.assertAlmostEqual(found["hold_slack_ns"], 0.1593)

    def test_worst_in_either_corner_order(self):
        found = flow.figures(case("fast_first"))
        self.assertEqual(found["route_violations"], 0)
        self.assertAlmostEqual(found["setup_slack_ns"], 101.75)
        self.assertAlmostEqual(found["hold_slack_ns"], -0.042)

    def test_corner_order_changes_nothing(self):
        text = case("clean")
        head, *sections = re.split(r"(?m)^(?=corner )", text)
        swapped = head + "".join(sections[2:] + sections[:2])
        self.assertLess(swapped.index("\ncorner fast"), swapped.index("\ncorner slow"))
        self.assertEqual(flow.figures(swapped), flow.figures(text))

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "fast"):
            flow.figures(case("no_fast"))

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "not a number"):
            flow.figures(case("garbled"))

    def test_missing_route_count_fails(self):
        text = case("clean").replace("drc_violations 3\n", "")
        with self.assertRaisesRegex(flow.FlowError, "drc_violations"):
            flow.figures(text)

    def test_empty_table_fails(self):
        text = re.sub(r"(?s)(corner fast min\n).*", r"\1No paths found.\n", case("clean"))
        with self.assertRaises(flow.FlowError):
            flow.figures(text)

    def test_gating_rows_count_by_kind(self):
        text = case("clean")
        text = text.replace(row("gating_clk_rise", "0.1843"), row("gating_clk_rise", "-0.0500"))
        text = text.replace(row("gating_clk_fall", "248.7587"), row("gating_clk_fall", "12.0000"))
        found = flow.figures(text)
        self.assertAlmostEqual(found["setup_slack_ns"], 12.0)
        self.assertAlmostEqual(found["hold_slack_ns"], -0.05)

    def test_gate_race_known_answers(self):
        found = flow.figures(case("gate_race"))
        self.assertEqual(found["route_violations"], 0)
        self.assertAlmostEqual(found["setup_slack_ns"], -1.4331)
        self.assertAlmostEqual(found["hold_slack_ns"], -249.7961)

    def test_missing_gating_checks_fail(self):
        with self.assertRaisesRegex(flow.FlowError, "clock-gating"):
            flow.figures(case("no_gating"))

    def test_one_missing_gating_row_fails(self):
        text = case("clean").replace(row("gating_clk_fall", "249.5439"), "")
        with self.assertRaisesRegex(flow.FlowError, "gating_clk_fall in the fast min"):
            flow.figures(text)

    def test_repeated_row_fails(self):
        text = case("clean").replace(row("clk", "0.1593"), row("clk", "0.1593") + row("clk", "0.2000"))
        with self.assertRaisesRegex(flow.FlowError, "two clk rows"):
            flow.figures(text)


class MainTest(unittest.TestCase):

    def test_failure_prints_no_figure(self):
        out, err = io.StringIO(), io.StringIO()
        with mock.patch.object(flow, "run", side_effect=flow.FlowError("the flow wrote no 6_final.odb")), \
                contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = flow.main()
        self.assertNotEqual(status, 0)
        self.assertEqual(out.getvalue(), "")
        self.assertEqual(len(err.getvalue().splitlines()), 1)


if __name__ == "__main__":
    unittest.main()
