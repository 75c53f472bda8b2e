"""Tests of benches/chain.py's AC deck and its centre (plain unittest): the deck's operating points
take the fast path (no gmin stepping) with the settled power-up last (design review D18), a dead
peak is swept again on the full path, and a dead operating point's AC response fails the bench
instead of giving a centre."""
import math
import os
import re
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import chain  # noqa: E402


def bandpass(f0, gain_db, q=1.0, n=201, lo=0.4, hi=2.5):
    """A second-order bandpass's |H| in dB over lo f0 .. hi f0, log-spaced, peak gain_db at f0."""
    f = np.logspace(math.log10(lo * f0), math.log10(hi * f0), n)
    u = f / f0 - f0 / f
    return f, gain_db - 10 * np.log10(1 + (q * u) ** 2)


class OperatingPointFallback(unittest.TestCase):
    def setUp(self):
        self.old = os.environ.get("SIGNOFF_VDD")
        os.environ["SIGNOFF_VDD"] = "1.62"

    def tearDown(self):
        if self.old is None:
            os.environ.pop("SIGNOFF_VDD", None)
        else:
            os.environ["SIGNOFF_VDD"] = self.old

    def deck(self, codes=(0, 63)):
        return chain.ac_deck(0.17e-6, 85e3, list(codes), 50, "ac_t")

    def test_path_set_once_and_no_reset(self):
        text = self.deck()
        ctl = text[text.index(".control"):]
        self.assertLess(ctl.index(chain.OPTRAN), ctl.index("ac dec"))
        self.assertNotIn("reset", ctl)
        self.assertNotIn("alterparam", text)

    def test_fast_and_full_paths_run_long(self):
        # optran NOOPITER_OFF GMIN SRC STEP FINAL RAMP: the fast path leaves gmin stepping out
        # (1 0 1), the full path keeps all three (1 1 1); both end in a transient of at least
        # 0.5 ms at steps of at most 1/100 of it, with no source ramp
        unit = {"u": 1e-6, "m": 1e-3, "n": 1e-9}
        for line, head in ((chain.OPTRAN, ["optran", "1", "0", "1"]),
                           (chain.OPTRAN_FULL, ["optran", "1", "1", "1"])):
            words = line.split()
            self.assertEqual(words[:4], head)
            step, final = (float(w[:-1]) * unit[w[-1]] for w in words[4:6])
            self.assertGreaterEqual(final, 0.5e-3)
            self.assertLessEqual(step, final / 100)
            self.assertEqual(words[6], "0")

    def test_every_code_is_swept(self):
        text = self.deck((0, 27, 63))
        self.assertEqual(re.findall(r"wrdata ac_t_(\d+)\.txt", text), ["0", "27", "63"])

    def test_code_set_by_alter_at_the_corner_supply(self):
        # code 5 = bits 0 and 2 at 1.62 V (not a hard-coded 1.8), then code 2 = bit 1 alone
        text = self.deck((5, 2))
        sets = re.findall(r"alter vc(\d) dc = (\S+)", text)
        self.assertEqual(sets[:6], [("0", "1.62"), ("1", "0"), ("2", "1.62"),
                                    ("3", "0"), ("4", "0"), ("5", "0")])
        self.assertEqual(sets[6:], [("0", "0"), ("1", "1.62"), ("2", "0"),
                                    ("3", "0"), ("4", "0"), ("5", "0")])
        self.assertLess(text.rindex("alter vc5 dc = 0"), text.index("wrdata ac_t_2.txt"))
        self.assertGreater(text.rindex("alter vc0"), text.index("wrdata ac_t_5.txt"))

    def test_dead_peak_swept_again_on_the_full_path(self):
        text = self.deck((0, 63))
        blocks = re.findall(r"if pk < (\S+)\n(.*?)\nend\nwrdata ac_t_(\d+)\.txt", text, re.S)
        self.assertEqual([b[2] for b in blocks], ["0", "63"])
        for limit, body, code in blocks:
            self.assertEqual(float(limit), chain.MIN_PEAK_DB)
            lines = [ln.strip() for ln in body.splitlines()]
            self.assertEqual(lines[0], f"echo op_fallback_code = {code}")
            self.assertEqual(lines[1], chain.OPTRAN_FULL)
            self.assertTrue(lines[2].startswith("ac dec"))
            self.assertEqual(lines[3], "let g = vdb(outp, outn)")
            self.assertEqual(lines[-1], chain.OPTRAN)

    def test_no_supply_fails(self):
        os.environ.pop("SIGNOFF_VDD")
        with self.assertRaises(chain.BenchError):
            self.deck()


class LiveCentre(unittest.TestCase):
    def test_known_centre(self):
        f, g = bandpass(98.7e3, -12.0)
        f0, gdb = chain.live_centre(f, g, 0)
        self.assertAlmostEqual(f0, 98.7e3, delta=0.002 * 98.7e3)
        self.assertAlmostEqual(gdb, -12.0, delta=0.05)

    def test_dead_response_fails(self):
        # design review D18: -265 dB from the unsettled operating point
        f, g = bandpass(98.7e3, -265.0)
        with self.assertRaises(chain.BenchError):
            chain.live_centre(f, g, 0)

    def test_floor_is_the_limit_both_ways(self):
        f, g = bandpass(98.7e3, chain.MIN_PEAK_DB + 0.5)
        self.assertAlmostEqual(chain.live_centre(f, g, 5)[1], chain.MIN_PEAK_DB + 0.5, delta=0.05)
        f, g = bandpass(98.7e3, chain.MIN_PEAK_DB - 0.5)
        with self.assertRaises(chain.BenchError):
            chain.live_centre(f, g, 5)

    def test_garbled_response_fails(self):
        f, g = bandpass(98.7e3, -12.0)
        g[40] = float("nan")
        with self.assertRaises(chain.spectrum.MeasureError):
            chain.live_centre(f, g, 0)
        with self.assertRaises(chain.spectrum.MeasureError):
            chain.live_centre(f[:2], g[:2], 0)


if __name__ == "__main__":
    unittest.main()
