"""Flow report parsing tests"""

import json
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import run  # noqa: E402
from run import FlowError  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 1595.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {final}.
"""

DRC_ENTRY = """\
violation type: Metal Spacing
	srcs: net:_1456_
	bbox = (223.1000, 201.7450) - (223.2700, 201.9200) on Layer Metal2
"""

TIMING_REPORT = """\
Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
min_delay/hold group asynchronous

                                     Required   Actual
Endpoint                                Delay    Delay    Slack
---------------------------------------------------------------
code[9]$_DFFE_PN0P_/RESET_B (sg13g2_dfrbpq_1)    0.108    0.413    0.305 (MET)

min_delay/hold group clk

                                     Required   Actual
Endpoint                                Delay    Delay    Slack
---------------------------------------------------------------
reset_n$_DFF_PP0_/D (sg13g2_dfrbpq_1)    0.169    0.288    0.119 (MET)

max_delay/setup group asynchronous

                                     Required   Actual
Endpoint                                Delay    Delay    Slack
---------------------------------------------------------------
rectangle[3]$_DFFE_PN0P_/RESET_B (sg13g2_dfrbpq_1)   62.585    0.946   61.639 (MET)

max_delay/setup group path delay

                                     Required   Actual
Endpoint                                Delay    Delay    Slack
---------------------------------------------------------------
reset_meta$_DFF_PP0_/RESET_B (sg13g2_dfrbpq_1)    4.903    0.149    4.754 (MET)

max_delay/setup group clk

                                     Required   Actual
Endpoint                                Delay    Delay    Slack
---------------------------------------------------------------
keep (output)                           2.000    0.448    1.552 (MET)
"""


class RouteTests(unittest.TestCase):

    def test_clean_route_gives_zero(self):
        self.assertEqual(run.route_violations(ROUTE_LOG.format(final=0), ""), 0)

    def test_last_count_is_taken(self):
        self.assertEqual(run.route_violations(ROUTE_LOG.format(final=2), DRC_ENTRY * 2), 2)

    def test_count_must_match_report(self):
        with self.assertRaises(FlowError):
            run.route_violations(ROUTE_LOG.format(final=3), DRC_ENTRY)

    def test_log_without_count_fails(self):
        with self.assertRaises(FlowError):
            run.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")

    def test_empty_log_fails(self):
        with self.assertRaises(FlowError):
            run.route_violations("", "")


class TimingTests(unittest.TestCase):

    def test_known_report_gives_worst_slack(self):
        worst, checks = run.worst_slack(TIMING_REPORT)
        self.assertAlmostEqual(worst, 0.119)
        self.assertEqual(checks, {"setup": 1.552, "hold": 0.119, "recovery": 61.639, "removal": 0.305})

    def test_violated_path_is_negative(self):
        text = TIMING_REPORT.replace("0.288    0.119 (MET)", "0.041   -0.128 (VIOLATED)")
        worst, checks = run.worst_slack(text)
        self.assertAlmostEqual(worst, -0.128)
        self.assertAlmostEqual(checks["hold"], -0.128)

    def test_missing_removal_fails(self):
        text = TIMING_REPORT.replace("min_delay/hold group asynchronous", "")
        with self.assertRaises(FlowError):
            run.worst_slack(text)

    def test_garbled_slack_fails(self):
        text = TIMING_REPORT.replace("1.552 (MET)", "1.5x2 (MET)")
        with self.assertRaises(FlowError):
            run.worst_slack(text)

    def test_garbled_last_slack_fails(self):
        text = TIMING_REPORT.replace("0.305 (MET)", "0.305 (M")
        with self.assertRaises(FlowError):
            run.worst_slack(text)

    def test_empty_report_fails(self):
        with self.assertRaises(FlowError):
            run.worst_slack("")

    def test_annotation_summary_is_read(self):
        self.assertEqual(run.unannotated(TIMING_REPORT), 0)
        self.assertEqual(run.unannotated("Found 3 unannotated drivers.\n"), 3)

    def test_missing_annotation_summary_fails(self):
        with self.assertRaises(FlowError):
            run.unannotated("min_delay/hold group clk\n")


class CellCountTests(unittest.TestCase):

    def test_known_metrics_give_count(self):
        metrics = {"finish__design__instance__count__stdcell": 3139,
                   "finish__design__instance__count__class:fill_cell": 7957}
        self.assertEqual(run.cell_count(json.dumps(metrics)), 3139)

    def test_missing_count_fails(self):
        with self.assertRaises(FlowError):
            run.cell_count(json.dumps({"finish__design__instance__count": 3139}))

    def test_garbled_metrics_fail(self):
        with self.assertRaises(ValueError):
            run.cell_count('{"finish__design__instance__count__stdcell": ')


class CoreAreaTests(unittest.TestCase):

    def test_known_metrics_give_area(self):
        metrics = {"finish__design__core__area": 20822.1, "finish__design__die__area": 33268.8}
        self.assertAlmostEqual(run.core_area(json.dumps(metrics)), 20822.1)

    def test_missing_area_fails(self):
        with self.assertRaises(FlowError):
            run.core_area(json.dumps({"finish__design__die__area": 33268.8}))

    def test_unreadable_area_fails(self):
        with self.assertRaises(ValueError):
            run.core_area(json.dumps({"finish__design__core__area": "N/A"}))


if __name__ == "__main__":
    unittest.main()
