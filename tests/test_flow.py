"""Tests of flow/flow_bench.py's readings of the stock flow's reports (tests/cases/flow/, cut from the
routed run of cal_ctrl and edited for known answers). OpenROAD is not run."""
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import flow_bench as fb  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


class RouteViolations(unittest.TestCase):
    def test_last_iteration_counts(self):
        # iterations with 18 then 0: the final route is clean
        self.assertEqual(fb.route_violations(case("route_clean.log")), 0)

    def test_violations_left(self):
        self.assertEqual(fb.route_violations(case("route_dirty.log")), 18)

    def test_garbled_count_raises(self):
        with self.assertRaises(fb.ReportError):
            fb.route_violations(case("route_garbled.log"))

    def test_no_count_raises(self):
        with self.assertRaises(fb.ReportError):
            fb.route_violations(case("route_no_count.log"))


class CornerSlacks(unittest.TestCase):
    def test_slow_first(self):
        s = fb.corner_slacks(case("corners_slow_first.rpt"))
        self.assertEqual(s, {("slow", "setup"): 1.25, ("slow", "hold"): 0.4214,
                             ("fast", "setup"): 2.5, ("fast", "hold"): 0.1654})
        self.assertEqual(fb.worst(s, "setup"), 1.25)     # the slow corner's, listed first
        self.assertEqual(fb.worst(s, "hold"), 0.1654)    # the fast corner's, listed second

    def test_fast_first(self):
        s = fb.corner_slacks(case("corners_fast_first.rpt"))
        self.assertEqual(fb.worst(s, "setup"), -0.05)    # violated, in the fast corner listed first
        self.assertEqual(fb.worst(s, "hold"), 0.08)      # the slow corner's TONE group, listed second

    def test_missing_section_raises(self):
        s = fb.corner_slacks(case("corners_no_fast_hold.rpt"))
        self.assertEqual(fb.worst(s, "setup"), 1.25)
        with self.assertRaises(fb.ReportError):
            fb.worst(s, "hold")

    def test_section_without_paths_raises(self):
        with self.assertRaises(fb.ReportError):
            fb.corner_slacks(case("corners_no_paths.rpt"))

    def test_garbled_slack_raises(self):
        with self.assertRaises(fb.ReportError):
            fb.corner_slacks(case("corners_garbled.rpt"))

    def test_sign_against_verdict_raises(self):
        text = "== corner slow setup\n             0.2500   slack (VIOLATED)\n"
        with self.assertRaises(fb.ReportError):
            fb.corner_slacks(text)

    def test_empty_report_has_no_corner(self):
        with self.assertRaises(fb.ReportError):
            fb.worst(fb.corner_slacks(""), "setup")


class Power(unittest.TestCase):
    def test_total(self):
        self.assertAlmostEqual(fb.total_power_w(case("power_tt.rpt")), 1.235608e-05, delta=1e-11)

    def test_garbled_raises(self):
        with self.assertRaises(fb.ReportError):
            fb.total_power_w(case("power_garbled.rpt"))

    def test_no_total_raises(self):
        with self.assertRaises(fb.ReportError):
            fb.total_power_w(case("power_no_total.rpt"))


class Figures(unittest.TestCase):
    """The bench's figures from a run folder laid out as the flow writes it."""

    def setUp(self):
        self.run = tempfile.mkdtemp()
        self.logs = os.path.join(self.run, "logs", fb.SUB)
        self.reports = os.path.join(self.run, "reports", fb.SUB)
        os.makedirs(self.logs)
        os.makedirs(self.reports)
        shutil.copy(os.path.join(CASES, "route_clean.log"), os.path.join(self.logs, "5_2_route.log"))
        shutil.copy(os.path.join(CASES, "corners_slow_first.rpt"), os.path.join(self.reports, "6_corners.rpt"))
        shutil.copy(os.path.join(CASES, "power_tt.rpt"), os.path.join(self.reports, "6_power_tt.rpt"))

    def tearDown(self):
        shutil.rmtree(self.run)

    def test_known_answers(self):
        f = fb.figures(self.run)
        self.assertEqual(f["violations"], 0)
        self.assertEqual(f["setup_slack_ns"], 1.25)
        self.assertEqual(f["hold_slack_ns"], 0.1654)
        # 12.35608 uW at 1.8 V
        self.assertAlmostEqual(f["logic_idd_ua"], 6.86449, places=4)

    def test_missing_report_raises(self):
        for name in (os.path.join(self.logs, "5_2_route.log"), os.path.join(self.reports, "6_corners.rpt"),
                     os.path.join(self.reports, "6_power_tt.rpt")):
            moved = name + ".away"
            os.rename(name, moved)
            with self.assertRaises(fb.ReportError, msg=name):
                fb.figures(self.run)
            os.rename(moved, name)


if __name__ == "__main__":
    unittest.main()
