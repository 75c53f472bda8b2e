"""Tests of benches/chain.py's AC deck and its centre (plain unittest): the deck's operating point
falls back on the settled power-up (design review D18), and a dead operating point's AC response
fails the bench instead of giving a centre."""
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
    def deck(self, codes=(0, 63)):
        return chain.ac_deck(0.17e-6, 85e3, list(codes), 50, "ac_t")

    def test_optran_set_once_before_the_first_reset(self):
        text = self.deck()
        ctl = text[text.index(".control"):]
        self.assertEqual(ctl.count(chain.OPTRAN), 1)
        self.assertLess(ctl.index(chain.OPTRAN), ctl.index("reset"))
        self.assertEqual(ctl.count("reset"), 2)

    def test_optran_keeps_the_default_path_and_runs_long(self):
        # optran NOOPITER_OFF GMIN SRC STEP FINAL RAMP: the three paths stay on (1 1 1), the
        # transient is at least 0.5 ms at steps of at most 1/100 of it, no source ramp
        words = chain.OPTRAN.split()
        self.assertEqual(words[:4], ["optran", "1", "1", "1"])
        unit = {"u": 1e-6, "m": 1e-3, "n": 1e-9}
        step, final = (float(w[:-1]) * unit[w[-1]] for w in words[4:6])
        self.assertGreaterEqual(final, 0.5e-3)
        self.assertLessEqual(step, final / 100)
        self.assertEqual(words[6], "0")

    def test_every_code_is_swept(self):
        text = self.deck((0, 27, 63))
        self.assertEqual(re.findall(r"wrdata ac_t_(\d+)\.txt", text), ["0", "27", "63"])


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
