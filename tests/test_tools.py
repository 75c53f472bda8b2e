"""Tests of the record tools' own readings: tools/mc.py's verdict of a mismatch sample against the
limits, and tools/crossings.py's reading of signoff's output."""
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import crossings  # noqa: E402
import mc  # noqa: E402


class McVerdict(unittest.TestCase):
    GOOD = {"thd_dbc": -51.5, "amp_mv": 110.0, "ref_code": 31}

    def test_inside_is_met(self):
        self.assertEqual(mc.verdict("chain_1m", self.GOOD), "met")

    def test_each_limit_both_sides(self):
        for key, bad in (("thd_dbc", -41.9), ("amp_mv", 79.9), ("amp_mv", 130.1),
                         ("ref_code", 5), ("ref_code", 58)):
            f = dict(self.GOOD, **{key: bad})
            v = mc.verdict("chain_1m", f)
            self.assertTrue(v.startswith("missed") and key in v, (key, bad, v))

    def test_window_edges_are_inside(self):
        for code in (6, 57):
            self.assertEqual(mc.verdict("chain_1m", dict(self.GOOD, ref_code=code)), "met")

    def test_missing_figure_is_a_miss(self):
        f = dict(self.GOOD)
        del f["thd_dbc"]
        self.assertIn("no thd_dbc", mc.verdict("chain_1m", f))

    def test_200k_has_no_amplitude_row(self):
        self.assertEqual(mc.verdict("chain_200k", {"thd_dbc": -45.0, "ref_code": 30}), "met")

    def test_ref_bench_tracking_budget_both_sides(self):
        good = {"ref_code": 27, "f0_c27_over_fosc": 1.0}
        for b in ("ref_1m", "ref_200k", "ref_100k"):
            self.assertEqual(mc.verdict(b, good), "met")
            for bad in (0.79, 1.26):
                v = mc.verdict(b, dict(good, f0_c27_over_fosc=bad))
                self.assertTrue(v.startswith("missed") and "f0_c27_over_fosc" in v, (b, bad, v))
            self.assertIn("no ref_code", mc.verdict(b, {"f0_c27_over_fosc": 1.0}))


class CrossingsParse(unittest.TestCase):
    OUT = ("cmfb x_ff_hot_lv: pm_b1n1_lo_deg=79.1, pm_deg=67.36\n"
           "osc_span x_ff_hot_lv: f_low_khz=none\n"
           "row cmfb_pm, met on the schematic: 67.35818 deg (at least 55) at x_ff_hot_lv\n"
           "Not a sign-off.\n")

    def test_figures_and_rows(self):
        figs, rows = crossings.parse_output("cmfb", "x_ff_hot_lv", self.OUT)
        self.assertEqual(figs, {"pm_b1n1_lo_deg": 79.1, "pm_deg": 67.36})
        self.assertEqual(rows, {"cmfb_pm": "met: 67.35818 deg (at least 55)"})

    def test_other_bench_or_corner_not_read(self):
        figs, _ = crossings.parse_output("cmfb", "x_ss_hot_lv", self.OUT)
        self.assertEqual(figs, {})
        figs, _ = crossings.parse_output("osc_span", "x_ff_hot_lv", self.OUT)
        self.assertEqual(figs, {"f_low_khz": "none"})

    def test_garbled_gives_nothing(self):
        figs, rows = crossings.parse_output("cmfb", "x_ff_hot_lv", "cmfb x_ff_hot_lv pm_deg 67\n")
        self.assertEqual((figs, rows), ({}, {}))


if __name__ == "__main__":
    unittest.main()


class ChainCoreLines(unittest.TestCase):
    """benches/chain.py takes the trim's and the AC sweeps' blocks from the core's own lines."""

    @classmethod
    def setUpClass(cls):
        sys.path.insert(0, os.path.join(ROOT, "benches"))
        import chain
        cls.chain = chain

    def test_prefix_in_order_with_its_wires(self):
        text = self.chain.core_lines(["xbias", "xosc"])
        names = [ln.split()[0].lower() for ln in text.splitlines()]
        self.assertEqual(names[:2], ["xbias", "xosc"])
        self.assertIn("cw_iref", names)
        self.assertNotIn("cw_icp", names)          # ICP belongs to dac6 and the filter
        self.assertNotIn("xdac", names)
        for ln in text.splitlines():
            self.assertNotIn("VSS", ln.upper().split())

    def test_wrong_order_or_unknown_instance_fails(self):
        with self.assertRaises(self.chain.BenchError):
            self.chain.core_lines(["xosc", "xbias"])
        with self.assertRaises(self.chain.BenchError):
            self.chain.core_lines(["xbias", "xnokit"])
