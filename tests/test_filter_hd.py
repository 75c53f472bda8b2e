"""Tests of benches/filter_hd.py's own measures with known answers: each biquad node's HD2 and the
output's figures from a transient record, the worse of two tones (either order), the code
estimate from the ends' centres and the nearest centre, the operating point handed on as
.nodeset lines. Garbled or missing input must fail."""
import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import chain  # noqa: E402
import filter_hd as fh  # noqa: E402
import spectrum  # noqa: E402

COLUMNS = ["v(xfilt.xcore.m1p)", "v(xfilt.xcore.m1n)", "v(xfilt.xcore.m2p)", "v(xfilt.xcore.m2n)",
           "v(outp)", "v(outn)"]


def side(t, f, amp, hd2_dbc, hd3_dbc, sign, cm=0.9):
    """One side of a differential node: half the differential tone (sign +1 or -1) plus the even
    harmonic in common (a differential HD2 needs unequal sides, so half of it goes the other way)."""
    w = 2 * np.pi * f * t
    a2 = amp * 10 ** (hd2_dbc / 20)
    a3 = amp * 10 ** (hd3_dbc / 20)
    return cm + sign * 0.5 * (amp * np.sin(w) + a2 * np.sin(2 * w + 0.4) + a3 * np.sin(3 * w + 1.1))


def record(path, f, nodes, periods=17, points=100, cut=None):
    """A wrdata file like the bench's: time, then both sides of b1, b2 and b3 (nodes: three
    (amp, hd2_dbc, hd3_dbc)), uneven steps of about a `points`th of a period."""
    rng = np.random.default_rng(3)
    step = 1 / f / points
    t = np.concatenate(([0.0], np.cumsum(step * (0.5 + 0.5 * rng.random(int(2 * periods * points))))))
    t = t[t <= periods / f]
    cols = []
    for amp, h2, h3 in nodes:
        cols += [side(t, f, amp, h2, h3, +1), side(t, f, amp, h2, h3, -1)]
    names = COLUMNS if cut is None else [c for c in COLUMNS if c != cut]
    data = [c for name, c in zip(COLUMNS, cols) if name in names]
    with open(path, "w") as fh_:
        fh_.write(" time " + " ".join(names) + "\n")
        for i in range(len(t)):
            fh_.write(f" {t[i]:.10e} " + " ".join(f"{c[i]:.10e}" for c in data) + "\n")


class ToneFigures(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.dir.name, "hd.txt")

    def tearDown(self):
        self.dir.cleanup()

    def test_each_node_its_own_hd2(self):
        # unequal HD2 at the three nodes: a swapped node or a factor of 2 (6 dB) shows
        record(self.path, 1e6, [(0.130, -62.0, -75.0), (0.120, -48.0, -70.0), (0.110, -44.0, -52.0)])
        r = fh.tone_figures(self.path)
        self.assertAlmostEqual(r["hd2_b1_dbc"], -62.0, delta=0.3)
        self.assertAlmostEqual(r["hd2_b2_dbc"], -48.0, delta=0.3)
        self.assertAlmostEqual(r["hd2_b3_dbc"], -44.0, delta=0.3)
        self.assertAlmostEqual(r["hd2_dbc"], -44.0, delta=0.3)
        self.assertAlmostEqual(r["hd3_dbc"], -52.0, delta=0.3)
        self.assertAlmostEqual(r["amp_mv"], 110.0, delta=0.3)
        want = 20 * math.log10(math.hypot(10 ** (-44 / 20), 10 ** (-52 / 20)))
        self.assertAlmostEqual(r["thd_dbc"], want, delta=0.3)

    def test_at_200khz(self):
        record(self.path, 200e3, [(0.120, -70.0, -60.0), (0.105, -55.0, -62.0), (0.088, -58.0, -65.0)])
        r = fh.tone_figures(self.path)
        self.assertAlmostEqual(r["hd2_b1_dbc"], -70.0, delta=0.3)
        self.assertAlmostEqual(r["hd2_b2_dbc"], -55.0, delta=0.3)
        self.assertAlmostEqual(r["hd2_b3_dbc"], -58.0, delta=0.3)
        self.assertAlmostEqual(r["amp_mv"], 88.0, delta=0.3)

    def test_missing_node_fails(self):
        record(self.path, 1e6, [(0.1, -60, -70)] * 3, cut="v(xfilt.xcore.m2n)")
        with self.assertRaises(spectrum.MeasureError):
            fh.tone_figures(self.path)

    def test_garbled_record_fails(self):
        record(self.path, 1e6, [(0.1, -60, -70)] * 3)
        with open(self.path) as f:
            lines = f.read().splitlines()
        lines[500] = lines[500].replace("e-", "x-", 1)
        with open(self.path, "w") as f:
            f.write("\n".join(lines) + "\n")
        with self.assertRaises(spectrum.MeasureError):
            fh.tone_figures(self.path)

    def test_missing_file_fails(self):
        with self.assertRaises(spectrum.MeasureError):
            fh.tone_figures(os.path.join(self.dir.name, "none.txt"))

    def test_too_short_a_record_fails(self):
        # fewer whole periods than the bench measures
        record(self.path, 1e6, [(0.1, -60, -70)] * 3, periods=fh.MEASURE_PERIODS - 1)
        with self.assertRaises(spectrum.MeasureError):
            fh.tone_figures(self.path)

    def test_dead_output_fails(self):
        # a filter with no working operating point leaves a few mV at the output: no figures
        record(self.path, 1e6, [(0.1, -60, -70), (0.1, -60, -70), (0.005, -60, -70)])
        with self.assertRaises(spectrum.MeasureError):
            fh.tone_figures(self.path)
        # just over the floor it is measured
        record(self.path, 1e6, [(0.1, -60, -70), (0.1, -60, -70), (0.025, -60, -70)])
        self.assertAlmostEqual(fh.tone_figures(self.path)["amp_mv"], 25.0, delta=0.1)


def figs(hd2, hd3, thd, b1, b2):
    return {"thd_dbc": thd, "hd2_dbc": hd2, "hd3_dbc": hd3, "amp_mv": 100.0,
            "hd2_b1_dbc": b1, "hd2_b2_dbc": b2, "hd2_b3_dbc": hd2}


class WorseOf(unittest.TestCase):
    def test_either_order(self):
        a = figs(-45.0, -60.0, -44.8, -62.0, -50.0)
        b = figs(-55.0, -52.0, -51.0, -58.0, -66.0)
        for per_tone in ({"200k": a, "1m": b}, {"1m": b, "200k": a}):
            w = fh.worse_of(per_tone)
            self.assertEqual(w["hd2_dbc"], (-45.0, "200k"))
            self.assertEqual(w["hd3_dbc"], (-52.0, "1m"))
            self.assertEqual(w["thd_dbc"], (-44.8, "200k"))
            self.assertEqual(w["hd2_b1_dbc"], (-58.0, "1m"))
            self.assertEqual(w["hd2_b2_dbc"], (-50.0, "200k"))

    def test_swapped_tones(self):
        a = figs(-45.0, -60.0, -44.8, -62.0, -50.0)
        b = figs(-55.0, -52.0, -51.0, -58.0, -66.0)
        w = fh.worse_of({"200k": b, "1m": a})
        self.assertEqual(w["hd2_dbc"], (-45.0, "1m"))
        self.assertEqual(w["hd3_dbc"], (-52.0, "200k"))

    def test_missing_or_not_finite_fails(self):
        a = figs(-45.0, -60.0, -44.8, -62.0, -50.0)
        b = dict(a)
        del b["hd2_b2_dbc"]
        with self.assertRaises(spectrum.MeasureError):
            fh.worse_of({"200k": a, "1m": b})
        c = dict(a, hd2_dbc=float("nan"))
        with self.assertRaises(spectrum.MeasureError):
            fh.worse_of({"200k": c, "1m": a})
        with self.assertRaises(spectrum.MeasureError):
            fh.worse_of({})


class Codes(unittest.TestCase):
    def test_estimate_on_a_straight_line(self):
        # f0 proportional to k (0.7 .. 1.4): 1 MHz is at k = 1, code 27
        self.assertEqual(chain.near_codes(1e6, 0.7e6, 1.4e6), [27, 28])
        # a slope that is not proportional: the line through the ends, not through zero
        self.assertEqual(chain.near_codes(1.1e6, 0.8e6, 1.4e6), [31, 32])

    def test_clipped_at_the_ends(self):
        self.assertEqual(chain.near_codes(0.5e6, 0.7e6, 1.4e6), [0])
        self.assertEqual(chain.near_codes(1.6e6, 0.7e6, 1.4e6), [63])

    def test_centre_that_does_not_rise_fails(self):
        with self.assertRaises(spectrum.MeasureError):
            chain.near_codes(1e6, 1.4e6, 0.7e6)
        with self.assertRaises(spectrum.MeasureError):
            chain.near_codes(1e6, 0.0, 1.4e6)

    def test_nearest_either_order(self):
        for centres in ({0: 0.7e6, 63: 1.4e6, 27: 0.996e6, 28: 1.007e6},
                        {28: 1.007e6, 27: 0.996e6, 63: 1.4e6, 0: 0.7e6}):
            self.assertEqual(chain.nearest_code(centres, 1e6), 27)
            self.assertEqual(chain.nearest_code(centres, 1.005e6), 28)

    def test_tie_takes_the_lower_code(self):
        self.assertEqual(chain.nearest_code({28: 1.01e6, 27: 0.99e6}, 1e6), 27)

    def test_no_centre_fails(self):
        with self.assertRaises(spectrum.MeasureError):
            chain.nearest_code({}, 1e6)


class Bench(unittest.TestCase):
    def test_outside_signoff_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        old = os.environ.copy()
        try:
            os.environ.clear()
            os.environ.update(env)
            self.assertEqual(fh.main(["filter_hd.py"]), 1)
        finally:
            os.environ.clear()
            os.environ.update(old)

    def test_arguments_refused(self):
        self.assertEqual(fh.main(["filter_hd.py", "1m"]), 2)


if __name__ == "__main__":
    unittest.main()
