"""Tests of benches/filter_gain.py's measures (plain unittest, no ngspice): Q and the -3 dB band
of a synthetic bandpass of known Q, the spread's sign, the worse tone picked in either order, the
deck's node probe, and a missing or garbled record, which must fail."""
import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import filter_gain  # noqa: E402
from filter_gain import spectrum  # noqa: E402


def bandpass_db(f, f0, q, peak_db):
    """|H| in dB of a second-order bandpass with centre f0, quality q and peak peak_db."""
    u = f / f0 - f0 / f
    return peak_db - 10 * np.log10(1 + (q * u) ** 2)


def sweep(f_nom, per_decade=100):
    """The bench's sweep: per_decade points a decade over f_nom/2.5 .. 2.5 f_nom."""
    n = int(round(per_decade * math.log10(6.25))) + 1
    return np.logspace(math.log10(f_nom / 2.5), math.log10(f_nom * 2.5), n)


def write(path, header, rows):
    with open(path, "w") as f:
        f.write(" ".join(header) + "\n")
        for r in rows:
            f.write(" ".join(f"{v:.10e}" for v in r) + "\n")


class KnownBandpass(unittest.TestCase):
    def test_q_of_known_bandpass(self):
        f = sweep(1e6)
        # within 0.3 %: a bandwidth read at the wrong level or halved gives Q off by far more
        for q in (0.9, 1.3, math.sqrt(2)):
            got = filter_gain.q_factor(f, bandpass_db(f, 1.07e6, q, -7.2))
            self.assertAlmostEqual(got, q, delta=0.003 * q)

    def test_band_edges_of_known_bandpass(self):
        f = sweep(100e3)
        q, f0 = 1.3, 96e3
        f_lo, f_hi, fp, peak = filter_gain.band_edges(f, bandpass_db(f, f0, q, -0.8))
        # exact edges: f0 (sqrt(1 + 1/(4 q^2)) -+ 1/(2 q))
        r = math.sqrt(1 + 1 / (4 * q * q))
        self.assertAlmostEqual(f_lo, f0 * (r - 1 / (2 * q)), delta=0.002 * f0)
        self.assertAlmostEqual(f_hi, f0 * (r + 1 / (2 * q)), delta=0.002 * f0)
        self.assertAlmostEqual(fp, f0, delta=0.002 * f0)
        self.assertAlmostEqual(peak, -0.8, delta=0.01)

    def test_sixth_order_band(self):
        # three equal biquads: the band narrows to sqrt(2^(1/3) - 1) of one biquad's, by Q's formula
        f = sweep(1e6)
        q = math.sqrt(2)
        g = 3 * bandpass_db(f, 1e6, q, 0.0)
        f_lo, f_hi, f0, _ = filter_gain.band_edges(f, g)
        u = math.sqrt(2 ** (1 / 3) - 1) / q          # |f/f0 - f0/f| at the -3 dB points
        want = u                                     # f_hi - f_lo = u f0 for a bandpass's edges
        self.assertAlmostEqual((f_hi - f_lo) / f0, want, delta=0.003)

    def test_band_past_the_sweep_fails(self):
        f = sweep(1e6)
        with self.assertRaises(spectrum.MeasureError):
            filter_gain.q_factor(f, bandpass_db(f, 1e6, 0.3, 0.0))

    def test_biquad_responses_are_node_over_input(self):
        f = sweep(1e6)
        h1 = bandpass_db(f, 1e6, 1.2, -9.0)
        h2 = bandpass_db(f, 1.02e6, 1.3, -0.8)
        h3 = bandpass_db(f, 0.98e6, 1.4, -1.1)
        cols = {"h_in": np.full_like(f, 0.5), "h_1": 0.5 + h1, "h_2": 0.5 + h1 + h2,
                "h_3": 0.5 + h1 + h2 + h3}
        got = [filter_gain.q_factor(f, h) for h in filter_gain.biquad_responses(cols)]
        for g, q in zip(got, (1.2, 1.3, 1.4)):
            self.assertAlmostEqual(g, q, delta=0.005)
        del cols["h_2"]
        with self.assertRaises(spectrum.MeasureError):
            filter_gain.biquad_responses(cols)


class SpreadAndWorst(unittest.TestCase):
    def test_spread_is_max_minus_min(self):
        # gain rising with the code and falling with it give the same positive spread
        self.assertAlmostEqual(filter_gain.gain_spread({0: -9.2, 32: -9.0, 63: -8.0}), 1.2)
        self.assertAlmostEqual(filter_gain.gain_spread({0: -8.0, 32: -9.0, 63: -9.2}), 1.2)
        self.assertAlmostEqual(filter_gain.gain_spread({0: -9.0, 32: -8.9, 63: -9.1}), 0.2)

    def test_spread_needs_two_finite_codes(self):
        with self.assertRaises(spectrum.MeasureError):
            filter_gain.gain_spread({0: -9.0})
        with self.assertRaises(spectrum.MeasureError):
            filter_gain.gain_spread({0: -9.0, 63: float("nan")})

    def test_worst_in_both_orders(self):
        self.assertEqual(filter_gain.worst({"100k": 0.34, "1m": 1.17}), ("1m", 1.17))
        self.assertEqual(filter_gain.worst({"100k": 1.17, "1m": 0.34}), ("100k", 1.17))
        with self.assertRaises(spectrum.MeasureError):
            filter_gain.worst({})


class Deck(unittest.TestCase):
    def setUp(self):
        self.old = os.environ.get("SIGNOFF_VDD")
        os.environ["SIGNOFF_VDD"] = "1.8"

    def tearDown(self):
        if self.old is None:
            os.environ.pop("SIGNOFF_VDD", None)
        else:
            os.environ["SIGNOFF_VDD"] = self.old

    def test_probe_after_mid_code_only(self):
        text = filter_gain.deck(0.2e-6, 100e3, "gain_t")
        self.assertEqual(text.count("wrdata gain_t_nodes.txt"), 1)
        i32 = text.index("wrdata gain_t_32.txt")
        self.assertLess(i32, text.index("wrdata gain_t_nodes.txt"))
        self.assertLess(text.index("wrdata gain_t_nodes.txt"), text.index("wrdata gain_t_48.txt"))
        for p, n in filter_gain.NODES:
            self.assertIn(f"vdb({p}, {n})", text)
        # every code swept in the one run, and the pin load in place
        for c in filter_gain.CODES:
            self.assertIn(f"wrdata gain_t_{c}.txt g", text)
        self.assertIn("cloadp outp 0 0.5p", text)


class Records(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(spectrum.MeasureError):
            filter_gain.read_response("/nonexistent/gain_1m_nodes.txt", ["h_in"])

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "gain_1m_0.txt")
            f = sweep(1e6)
            write(p, ["frequency", "g"], [(x, y) for x, y in zip(f, bandpass_db(f, 1e6, 1.3, -9))])
            freq, cols = filter_gain.read_response(p, ["g"])
            self.assertEqual(len(freq), len(f))
            with open(p, "a") as fh:
                fh.write("1.0e7 -9.x\n")
            with self.assertRaises(spectrum.MeasureError):
                filter_gain.read_response(p, ["g"])

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "gain_1m_nodes.txt")
            f = sweep(1e6)
            write(p, ["frequency", "h_in", "h_1"], [(x, 0.0, -9.0) for x in f])
            with self.assertRaises(spectrum.MeasureError):
                filter_gain.read_response(p, filter_gain.COLUMNS)


if __name__ == "__main__":
    unittest.main()
