"""Tests of benches/lib/periods.py, the measure of row osc_irregular (plain unittest).

Synthetic TONE records have known answers: RST_N released at 1 us, then rising edges at known
times with a 30 % duty cycle, VDD = 1.8 V, sampled every 10 ns (crossings interpolated). The
first SKIP_RISES rises after the release are the start-up and are left out.
"""
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "lib", "periods.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import periods  # noqa: E402

VDD = 1.8
EDGE = 5e-9
T_REL = 1e-6
DT = 10e-9


def rises_from(first, periods_s):
    out = [first]
    for p in periods_s:
        out.append(out[-1] + p)
    return out


def tone_points(rises, duty=0.3, fall_shift=None):
    """Piecewise-linear TONE, low at the start, high for `duty` of each period after a rise.
    fall_shift = (k, dt) moves the k-th fall by dt (the rises stay)."""
    pts = [(0.0, 0.0)]
    for k, (r, n) in enumerate(zip(rises, rises[1:] + [rises[-1] + (rises[-1] - rises[-2])])):
        f = r + duty * (n - r)
        if fall_shift and fall_shift[0] == k:
            f += fall_shift[1]
        pts += [(r - EDGE / 2, 0.0), (r + EDGE / 2, VDD), (f - EDGE / 2, VDD), (f + EDGE / 2, 0.0)]
    return pts


sample = waves.sample


def write_record(path, rises, release=True, fall_shift=None, extra_lines=(), columns=None):
    pts = tone_points(rises, fall_shift=fall_shift)
    t_end = rises[-1] + 0.9 * (rises[-1] - rises[-2])
    times = [k * DT for k in range(int(t_end / DT))]
    tone = sample(pts, times)
    rst = sample([(0.0, 0.0), (T_REL - EDGE / 2, 0.0), (T_REL + EDGE / 2, VDD if release else 0.0),
                  (t_end, VDD if release else 0.0)], times)
    cols = columns or ["time", "v(tone)", "v(rst_n)", "v(vdd)"]
    with open(path, "w") as f:
        f.write(" " + " ".join(cols) + "\n")
        for t, a, b in zip(times, tone, rst):
            row = {"time": t, "v(tone)": a, "v(rst_n)": b, "v(vdd)": VDD}
            f.write(" " + " ".join("%.9e" % row[c] for c in cols) + "\n")
        for ln in extra_lines:
            f.write(ln + "\n")


def regular(n=48, p=1e-6):
    # start-up: two long periods, then n periods of p
    return rises_from(T_REL + 0.5e-6, [1.3 * p, 1.1 * p] + [p] * n)


def with_period(rises, k, new):
    """Rises with period k (counted from the first) set to `new`, the later rises shifted."""
    per = [b - a for a, b in zip(rises, rises[1:])]
    per[k] = new
    return rises_from(rises[0], per)


def run(d, tags=("2u", "0p4u")):
    env = dict(os.environ)
    return subprocess.run([sys.executable, SCRIPT, d], capture_output=True, text=True, env=env)


def figures(out):
    vals = {}
    for ln in out.splitlines():
        if " = " in ln:
            k, v = ln.split(" = ")
            vals[k.strip()] = float(v)
    return vals


class Functions(unittest.TestCase):
    def test_regular(self):
        r = periods.irregular(rises_from(0.0, [1e-6] * 45))
        self.assertEqual(r.count, 0)
        self.assertAlmostEqual(r.mean, 1e-6, delta=1e-12)
        self.assertEqual(r.n, 45)

    def test_one_long(self):
        # one period 7 % long among 44 of 1 us: mean 1.00156 us, that one +6.83 %, counted
        r = periods.irregular(rises_from(0.0, [1e-6] * 20 + [1.07e-6] + [1e-6] * 24))
        self.assertEqual(r.count, 1)
        self.assertAlmostEqual(r.worst_pct, 100 * (1.07 / (1 + 0.07 / 45) - 1), delta=0.01)

    def test_within_tolerance(self):
        r = periods.irregular(rises_from(0.0, [1e-6] * 20 + [1.04e-6] + [1e-6] * 24))
        self.assertEqual(r.count, 0)
        self.assertGreater(r.worst_pct, 3.9)

    def test_short_sign(self):
        r = periods.irregular(rises_from(0.0, [1e-6] * 10 + [0.93e-6] + [1e-6] * 34))
        self.assertEqual(r.count, 1)
        self.assertLess(r.worst_pct, -6.5)

    def test_runt_counts_twice(self):
        # a runt edge splits one period into 0.3 and 0.7 us: two periods off, the worst -70 %
        r = periods.irregular(rises_from(0.0, [1e-6] * 10 + [0.3e-6, 0.7e-6] + [1e-6] * 34))
        self.assertEqual(r.count, 2)
        self.assertLess(r.worst_pct, -65)

    def test_worst_both_orders(self):
        a = periods.irregular(rises_from(0.0, [1e-6] * 10 + [1.08e-6] + [1e-6] * 10 + [0.94e-6] + [1e-6] * 23))
        b = periods.irregular(rises_from(0.0, [1e-6] * 10 + [0.94e-6] + [1e-6] * 10 + [1.08e-6] + [1e-6] * 23))
        for r in (a, b):
            self.assertEqual(r.count, 2)
            self.assertGreater(r.worst_pct, 7.5)
        a = periods.irregular(rises_from(0.0, [1e-6] * 10 + [0.91e-6] + [1e-6] * 10 + [1.06e-6] + [1e-6] * 23))
        b = periods.irregular(rises_from(0.0, [1e-6] * 10 + [1.06e-6] + [1e-6] * 10 + [0.91e-6] + [1e-6] * 23))
        for r in (a, b):
            self.assertLess(r.worst_pct, -8.5)

    def test_too_few(self):
        with self.assertRaises(periods.MeasureError):
            periods.irregular(rises_from(0.0, [1e-6] * 39))

    def test_not_increasing(self):
        with self.assertRaises(periods.MeasureError):
            periods.irregular([0.0, 1e-6, 0.5e-6] + [k * 1e-6 for k in range(2, 45)])

    def test_not_finite(self):
        with self.assertRaises(periods.MeasureError):
            periods.irregular([k * 1e-6 for k in range(44)] + [float("nan")])


class Command(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.d = self.tmp.name

    def tearDown(self):
        self.tmp.cleanup()

    def path(self, tag):
        return os.path.join(self.d, "osc_reg_%s.txt" % tag)

    def assertFails(self, r):
        self.assertNotEqual(r.returncode, 0, r.stdout)
        self.assertNotIn("irregular_periods", r.stdout)

    def test_known_records(self):
        # 2u: regular 1 us; 0p4u: 5 us with one period 8 % long: 0 + 1 irregular, worst +7.8 %
        write_record(self.path("2u"), regular())
        slow = regular(n=44, p=5e-6)
        write_record(self.path("0p4u"), with_period(slow, 20, 5.4e-6))
        r = run(self.d)
        self.assertEqual(r.returncode, 0, r.stderr)
        v = figures(r.stdout)
        self.assertEqual(v["irregular_2u"], 0)
        self.assertEqual(v["irregular_0p4u"], 1)
        self.assertEqual(v["irregular_periods"], 1)
        self.assertAlmostEqual(v["period_2u_us"], 1.0, delta=0.002)
        self.assertAlmostEqual(v["period_0p4u_us"], 5.0, delta=0.02)
        self.assertGreater(v["worst_dev_pct"], 7.0)
        self.assertLess(v["worst_dev_pct"], 8.0)
        # start-up (1.3 and 1.1 us) left out: 48 regular periods after the 4th rise
        self.assertEqual(v["n_periods_2u"], 48 + 2 - 3)

    def test_worst_of_two_both_orders(self):
        for first, second in ((0.91e-6, 1.06e-6), (1.06e-6, 0.91e-6)):
            write_record(self.path("2u"), with_period(regular(), 20, first))
            write_record(self.path("0p4u"), with_period(regular(), 30, second))
            v = figures(run(self.d).stdout)
            self.assertEqual(v["irregular_periods"], 2)
            self.assertLess(v["worst_dev_pct"], -8.5)

    def test_falling_edge_ignored(self):
        # a displaced fall (not a rise) changes no period: the measure takes rising edges only
        write_record(self.path("2u"), regular(), fall_shift=(25, 0.3e-6))
        write_record(self.path("0p4u"), regular())
        v = figures(run(self.d).stdout)
        self.assertEqual(v["irregular_periods"], 0)

    def test_missing_record(self):
        write_record(self.path("2u"), regular())
        self.assertFails(run(self.d))

    def test_garbled_line(self):
        write_record(self.path("2u"), regular())
        write_record(self.path("0p4u"), regular(), extra_lines=[" 6.0e-05 1.8 garbled 1.8"])
        self.assertFails(run(self.d))

    def test_missing_column(self):
        write_record(self.path("2u"), regular(), columns=["time", "v(tone)", "v(vdd)"])
        write_record(self.path("0p4u"), regular())
        self.assertFails(run(self.d))

    def test_no_release(self):
        write_record(self.path("2u"), regular(), release=False)
        write_record(self.path("0p4u"), regular())
        self.assertFails(run(self.d))

    def test_too_short(self):
        write_record(self.path("2u"), regular(n=38))
        write_record(self.path("0p4u"), regular())
        self.assertFails(run(self.d))

    def test_no_dir(self):
        env = dict(os.environ)
        env.pop("SIGNOFF_DIR", None)
        r = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
        self.assertFails(r)


if __name__ == "__main__":
    unittest.main()
