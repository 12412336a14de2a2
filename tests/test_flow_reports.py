# ==============================================================================
# test_flow_reports.py -- parser of the logic flow's reports
# ==============================================================================
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


class SlackTest(unittest.TestCase):
    def test_known_answer(self):
        text = case("flow_corner_slack.rpt")
        self.assertEqual(flow.worst_slack_ns(text, "slow", "max"), 0.418)
        self.assertEqual(flow.worst_slack_ns(text, "slow", "min"), 0.052)
        self.assertEqual(flow.worst_slack_ns(text, "fast", "max"), 2.731)
        self.assertEqual(flow.worst_slack_ns(text, "fast", "min"), -0.017)

    def test_group_with_a_space_in_its_name(self):
        slacks = flow.group_slacks_ns(case("flow_corner_slack.rpt"), "fast", "max")
        self.assertEqual(slacks["path delay"], 5.546)
        self.assertEqual(len(slacks), 5)

    def test_worst_is_picked_in_either_order(self):
        for name in ("flow_slack_worst_first.rpt", "flow_slack_worst_last.rpt"):
            text = case(name)
            for corner in ("slow", "fast"):
                for delay in ("max", "min"):
                    with self.subTest(name=name, corner=corner, delay=delay):
                        self.assertEqual(flow.worst_slack_ns(text, corner, delay), -1.204)

    def test_missing_corner_fails(self):
        text = case("flow_slack_no_fast.rpt")
        self.assertEqual(flow.worst_slack_ns(text, "slow", "max"), 0.418)
        with self.assertRaisesRegex(flow.ReportError, "no section"):
            flow.worst_slack_ns(text, "fast", "max")

    def test_unread_row_fails(self):
        with self.assertRaisesRegex(flow.ReportError, "unread line"):
            flow.worst_slack_ns(case("flow_slack_garbled.rpt"), "fast", "min")

    def test_empty_table_fails(self):
        with self.assertRaisesRegex(flow.ReportError, "no slack table"):
            flow.worst_slack_ns(case("flow_slack_empty_table.rpt"), "fast", "min")

    def test_empty_report_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.worst_slack_ns("", "slow", "max")


class RouteTest(unittest.TestCase):
    def test_clean_route(self):
        self.assertEqual(flow.route_violations(case("flow_route_clean.json"),
                                               case("flow_route_clean_drc.rpt")), 0)

    def test_counted_violations(self):
        self.assertEqual(flow.route_violations(case("flow_route_three.json"),
                                               case("flow_route_three_drc.rpt")), 3)

    def test_count_against_markers_fails(self):
        with self.assertRaisesRegex(flow.ReportError, "marker report"):
            flow.route_violations(case("flow_route_clean.json"), case("flow_route_three_drc.rpt"))
        with self.assertRaisesRegex(flow.ReportError, "marker report"):
            flow.route_violations(case("flow_route_three.json"), case("flow_route_clean_drc.rpt"))

    def test_missing_count_fails(self):
        with self.assertRaisesRegex(flow.ReportError, "no count"):
            flow.route_violations(case("flow_route_no_count.json"), case("flow_route_clean_drc.rpt"))

    def test_truncated_metrics_fail(self):
        with self.assertRaisesRegex(flow.ReportError, "do not parse"):
            flow.route_violations(case("flow_route_truncated.json"), case("flow_route_clean_drc.rpt"))


class FiguresTest(unittest.TestCase):
    def test_names_and_order(self):
        lines = flow.figures(case("flow_corner_slack.rpt"), case("flow_route_three.json"),
                             case("flow_route_three_drc.rpt"))
        self.assertEqual(lines, [("setup_slack_slow_ns", 0.418), ("hold_slack_slow_ns", 0.052),
                                 ("setup_slack_fast_ns", 2.731), ("hold_slack_fast_ns", -0.017),
                                 ("route_violations", 3)])

    def test_missing_report_fails(self):
        with self.assertRaisesRegex(flow.ReportError, "missing report"):
            flow.read(flow.ROOT / "build/flow/reports/no_such.rpt")


if __name__ == "__main__":
    unittest.main()
