"""Tests of benches/model_search.py's own measures with known answers: the oscillator's
median period and its count of odd periods, the Q that gives a chain's width at 95 % of its
peak, the DAC's bit currents from its supply, the law's nearest code, and the parameter file
it writes (read back by the model). Each garbled or missing input must fail."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import model_search as ms  # noqa: E402
import spectrum  # noqa: E402


def triangle(periods_us, step_us=0.01):
    """A triangle of +-1 whose successive periods are the given ones (us)."""
    t, v, t0 = [], [], 0.0
    for p in periods_us:
        n = int(round(p / step_us))
        for k in range(n):
            x = k / n
            t.append((t0 + k * step_us) * 1e-6)
            v.append(4 * x - 1 if x < 0.5 else 3 - 4 * x)
        t0 += n * step_us
    return np.array(t), np.array(v)


class MedianPeriods(unittest.TestCase):
    def test_regular(self):
        t, v = triangle([1.0] * 30)
        f, odd, _, _ = ms.median_periods(t, v, 8)
        self.assertAlmostEqual(f, 1e6, delta=1e6 * 2e-3)
        self.assertEqual(odd, 0)

    def test_a_long_and_a_short_period_in_either_order(self):
        for late in ([1.0] * 20 + [1.5] + [1.0] * 5 + [0.6] + [1.0] * 4,
                     [1.0] * 20 + [0.6] + [1.0] * 5 + [1.5] + [1.0] * 4):
            t, v = triangle(late)
            f, odd, _, _ = ms.median_periods(t, v, 8)
            self.assertAlmostEqual(f, 1e6, delta=1e6 * 2e-3)
            # a stretched period moves its own rising crossing (a quarter in): the intervals
            # on both sides of it are off, 1.125 and 1.375 us for 1.5, 0.9 and 0.7 for 0.6
            self.assertEqual(odd, 4)

    def test_frequency_not_halved_or_doubled(self):
        t, v = triangle([2.0] * 30)
        f, _, _, _ = ms.median_periods(t, v, 8)
        self.assertAlmostEqual(f, 0.5e6, delta=0.5e6 * 2e-3)

    def test_too_few_periods_fails(self):
        t, v = triangle([1.0] * 6)
        with self.assertRaises(spectrum.MeasureError):
            ms.median_periods(t, v, 8)

    def test_garbled_record_fails(self):
        t, v = triangle([1.0] * 30)
        v[100] = float("nan")
        with self.assertRaises(spectrum.MeasureError):
            ms.median_periods(t, v, 8)
        with self.assertRaises(spectrum.MeasureError):
            ms.median_periods(t[::-1], v, 8)


def chain_db(f, f0, q, g=0.37):
    u = f / f0 - f0 / f
    return 20 * np.log10(g * (1 + (q * u) ** 2) ** -1.5)


class WidthQ(unittest.TestCase):
    F = np.logspace(np.log10(4e5), np.log10(2.5e6), 321)

    def test_known_q(self):
        for q in (1.3, 1.41421, 2.0):
            got = ms.width_q(self.F, chain_db(self.F, 1.0e6, q))
            self.assertAlmostEqual(got, q, delta=q * 5e-3, msg=q)

    def test_gain_does_not_move_q(self):
        got = ms.width_q(self.F, chain_db(self.F, 1.0e6, 1.3, g=0.1))
        self.assertAlmostEqual(got, 1.3, delta=1.3 * 5e-3)

    def test_one_side_missing_fails(self):
        f = self.F[self.F < 1.03e6]
        with self.assertRaises(spectrum.MeasureError):
            ms.width_q(f, chain_db(f, 1.0e6, 1.3))


class DacWeights(unittest.TestCase):
    VALS = [10.0, 10.1, 10.2, 10.4, 10.8, 11.6, 13.2, 16.31]   # code 0, bits 0..5, code 63

    def test_known_bits_either_sign(self):
        for sign in (1, -1):
            w, err = ms.dac_weights([sign * x for x in self.VALS])
            for b, wi in enumerate(w):
                self.assertAlmostEqual(wi, 0.1 * 2 ** b, places=9)
            self.assertAlmostEqual(err, 0.01, places=9)

    def test_a_bit_the_wrong_way_fails(self):
        vals = list(self.VALS)
        vals[3] = 9.9
        with self.assertRaises(ms.BenchError):
            ms.dac_weights(vals)

    def test_wrong_count_fails(self):
        with self.assertRaises(ms.BenchError):
            ms.dac_weights(self.VALS[:7])


class NearestByLaw(unittest.TestCase):
    def test_binary_and_heavy_msb(self):
        w = [0.1 * 2 ** b for b in range(6)]
        # f0 from 700 to 1400 kHz on a binary DAC: f_osc 1000 kHz is at code 27
        self.assertEqual(ms.nearest_by_law(w, {0: 700e3, 63: 1400e3}, 1000e3), 27)
        # MSB 4.5 (heavy): W(31) = 3.1, W(32) = 4.5, W(63) = 7.6: f0(31) = 700 + 700 x 3.1 / 7.6
        # = 985.5 kHz, f0(32) = 1114.5 kHz: f_osc 1000 kHz -> 31
        self.assertEqual(ms.nearest_by_law(w[:5] + [4.5], {0: 700e3, 63: 1400e3}, 1000e3), 31)
        # an anchor between the ends bends the line: 27 at 950 kHz, 12.5 kHz a code above it: 31
        self.assertEqual(ms.nearest_by_law(w, {0: 700e3, 27: 950e3, 63: 1400e3}, 1000e3), 31)


class Bracket(unittest.TestCase):
    def pk(self, d):
        return {c: (f, -9.0) for c, f in d.items()}

    def test_bracketed_either_side(self):
        # 27 at 995, 28 at 1005 kHz: f_osc 999 -> 27 (4 off), 1001 -> 28 (4 off)
        p = self.pk({0: 700e3, 27: 995e3, 28: 1005e3, 63: 1400e3})
        self.assertEqual(ms.bracket(p, 999e3), (27, None))
        self.assertEqual(ms.bracket(p, 1001e3), (28, None))

    def test_asks_the_next_code_on_the_right_side(self):
        # 27 and 28 both under f_osc 1010 kHz: measure 29; both over 990 kHz: measure 26
        p = self.pk({0: 700e3, 27: 995e3, 28: 1005e3, 63: 1400e3})
        self.assertEqual(ms.bracket(p, 1010e3), (None, 29))
        self.assertEqual(ms.bracket(p, 990e3), (None, 26))

    def test_past_the_ends(self):
        p = self.pk({0: 700e3, 1: 711e3, 62: 1390e3, 63: 1400e3})
        self.assertEqual(ms.bracket(p, 650e3), (0, None))
        self.assertEqual(ms.bracket(p, 1500e3), (63, None))


class ParamsRoundTrip(unittest.TestCase):
    def test_model_reads_what_the_bench_writes(self):
        pt = lambda itun, f, c27: {"itun": itun, "f_osc": f, "dv": 0.36, "q": 1.3,
                                   "w": [0.02 * 2 ** b for b in range(6)],
                                   "peaks": {0: (0.7 * f, -9.0), 27: (c27, -8.7), 63: (1.4 * f, -8.0)}}
        points = [pt(1.85e-6, 1.0e6, 1.0e6), pt(0.17e-6, 1.0e5, 1.0e5)]
        pk = {"delta": 0.05, "eps": 0.01, "offset_of_delta": 0.08, "droop_mv_per_us": -0.001}
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "p.txt")
            with open(path, "w") as f:
                f.write(ms.params_text(points, pk, "1m"))
            vvp = os.path.join(d, "tb.vvp")
            src = ["tests/logic/tb_model.sv", "model/osc_model.sv", "model/filter_model.sv",
                   "model/pkdet_model.sv"]
            p = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", vvp]
                               + [os.path.join(ROOT, s) for s in src], capture_output=True, text=True)
            self.assertEqual(p.returncode, 0, p.stderr)
            p = subprocess.run(["vvp", "-n", vvp, f"+model_params={path}", "+mode=chain",
                                "+itun=1.85", "+code=27"], capture_output=True, text=True, cwd=d)
            self.assertEqual(p.returncode, 0, p.stdout + p.stderr)
            f0 = float(p.stdout.split("f0_hz = ")[1].split()[0])
            # f_osc 1 MHz at point 1 and code 27 an anchor at 1 MHz
            self.assertAlmostEqual(f0, 1.0e6, delta=1.0)
            g3 = float(p.stdout.split("gain_3 = ")[1].split()[0])
            self.assertAlmostEqual(20 * math.log10(g3), -8.7, delta=0.05)




class SearchTrace(unittest.TestCase):
    """tools/plot_search.py's reading of the model bench's trace."""
    def setUp(self):
        sys.path.insert(0, os.path.join(ROOT, "tools"))
        import plot_search
        self.ps = plot_search

    def read(self, text):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as f:
            f.write(text)
        try:
            return self.ps.read_trace(f.name)
        finally:
            os.unlink(f.name)

    def test_known_lines(self):
        rows = self.read("# t_us code hit track held_mv crest_mv\n0.100 27 0 1 0.0 111.9\n9.5 0 1 1 47.3 48.0\n")
        self.assertEqual([r[1] for r in rows], [27, 0])
        self.assertAlmostEqual(rows[1][4], 47.3)
        self.assertAlmostEqual(rows[1][5], 48.0)

    def test_garbled_or_short_fails(self):
        with self.assertRaises(ValueError):
            self.read("0.1 27 0 1 0.0\n9.5 0 1 1 47.3 48.0\n")
        with self.assertRaises(ValueError):
            self.read("0.1 27 0 1 0.0 x\n9.5 0 1 1 47.3 48.0\n")
        with self.assertRaises(ValueError):
            self.read("0.1 27 0 1 0.0 1.0\n")


if __name__ == "__main__":
    unittest.main()
