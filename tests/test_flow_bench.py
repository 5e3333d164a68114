"""Tests of the flow bench's report parsing."""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import flow_bench  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


def figures(name):
    return flow_bench.worst_slacks(flow_bench.corner_slacks(case(name)))


class CornerSlack(unittest.TestCase):
    def test_known_slacks(self):
        corners = flow_bench.corner_slacks(case("flow_known.txt"))
        self.assertEqual(corners, {"slow": {"setup": 18.5707, "hold": 0.4334},
                                   "fast": {"setup": 19.3113, "hold": 0.1482}})
        self.assertEqual(figures("flow_known.txt"), (18.5707, 0.1482))

    def test_slow_corner_worse(self):
        self.assertEqual(figures("flow_slow_worse.txt"), (1.25, 0.03))

    def test_fast_corner_worse(self):
        self.assertEqual(figures("flow_fast_worse.txt"), (1.25, 0.03))

    def test_setup_and_hold_from_different_corners(self):
        self.assertEqual(figures("flow_mixed_worse.txt"), (-0.31, -0.045))

    def test_one_corner_fails(self):
        with self.assertRaisesRegex(flow_bench.FlowError, "corner fast missing"):
            figures("flow_one_corner.txt")

    def test_missing_value_fails(self):
        with self.assertRaises(flow_bench.FlowError):
            figures("flow_missing_hold.txt")

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(flow_bench.FlowError, "not a number"):
            figures("flow_garbled_number.txt")

    def test_foreign_line_fails(self):
        with self.assertRaisesRegex(flow_bench.FlowError, "unreadable line"):
            figures("flow_garbled_line.txt")

    def test_missing_report_fails(self):
        with self.assertRaisesRegex(flow_bench.FlowError, "missing"):
            figures("flow_no_such_report.txt")

    def test_empty_report_fails(self):
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.worst_slacks({})


class RouteViolations(unittest.TestCase):
    def test_final_count_is_read(self):
        self.assertEqual(flow_bench.route_violations(case("flow_route_metrics.txt")), 3)

    def test_missing_count_fails(self):
        with self.assertRaisesRegex(flow_bench.FlowError, "drc_errors missing"):
            flow_bench.route_violations(case("flow_route_no_count.txt"))

    def test_truncated_metrics_fail(self):
        with self.assertRaisesRegex(flow_bench.FlowError, "unreadable"):
            flow_bench.route_violations(case("flow_route_truncated.txt"))

    def test_missing_metrics_fail(self):
        with self.assertRaisesRegex(flow_bench.FlowError, "missing"):
            flow_bench.route_violations(case("flow_no_such_metrics.txt"))


class FlowMetrics(unittest.TestCase):
    def test_agreeing_figures_pass(self):
        flow_bench.check_against_metrics(18.5707, 0.1482, case("flow_final_metrics.txt"))

    def test_disagreeing_figures_fail(self):
        with self.assertRaisesRegex(flow_bench.FlowError, "differs"):
            flow_bench.check_against_metrics(18.5707, 0.4334, case("flow_final_metrics.txt"))

    def test_missing_slack_fails(self):
        with self.assertRaisesRegex(flow_bench.FlowError, "missing"):
            flow_bench.check_against_metrics(18.5707, 0.1482, case("flow_route_metrics.txt"))


if __name__ == "__main__":
    unittest.main()
