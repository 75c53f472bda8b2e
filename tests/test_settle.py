"""Tests of benches/lib/settle.py, the measure of bench bias_startup (plain unittest).

Synthetic records have known answers: each line rises as v_dc (1 - exp(-(t - t0)/tau)) after the
ramp; the time it enters a 1 % band is t0 + tau ln(100), sampled every 10 ns.
"""
import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "lib", "settle.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import settle  # noqa: E402

DT = 10e-9
T_END = 40e-6
T0 = settle.T_RAMP_END
DC = {"iref": 0.76, "vbp": 1.05, "vcm": 0.90, "vh": 1.08, "vl": 0.72}


def times():
    return [k * DT for k in range(int(T_END / DT) + 1)]


def expo(v_dc, tau, t0=T0, offset=0.0):
    return [offset + (v_dc if t >= t0 and tau == 0 else
                      (v_dc * (1 - math.exp(-(t - t0) / tau)) if t >= t0 else 0.0)) for t in times()]


def write(path, cols, names=None):
    names = names or ["time"] + ["v(%s)" % n for n in cols]
    keys = list(cols)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        n = len(cols[keys[0]])
        for k in range(n):
            row = [cols[c][k] for c in keys]
            f.write(" ".join("%.9e" % x for x in row) + "\n")


def write_case(d, taus, dc=DC, offset=None):
    t = times()
    cols = {"time": t, "vdd": [1.8 * min(x / T0, 1.0) for x in t]}
    for n in settle.LINES:
        cols[n] = expo(dc[n], taus.get(n, 0.1e-6), offset=(offset or {}).get(n, 0.0))
    write(os.path.join(d, "bias_startup.txt"), cols, ["time", "v(vdd)"] + ["v(%s)" % n for n in settle.LINES])
    dcc = {"time": [0.0]}
    for n in settle.LINES:
        dcc[n] = [dc[n]]
    write(os.path.join(d, "bias_startup_dc.txt"), dcc, ["time"] + ["v(%s)" % n for n in settle.LINES])


def run(d):
    r = subprocess.run([sys.executable, SCRIPT, d], capture_output=True, text=True, timeout=60)
    figs = {}
    for ln in r.stdout.splitlines():
        k, v = ln.split(" = ")
        figs[k] = float(v)
    return r.returncode, figs


class KnownAnswers(unittest.TestCase):
    def test_settle_time_of_an_exponential(self):
        tau = 1e-6
        t_in = settle.settle_time(times(), expo(1.0, tau), 1.0, 0.01)
        self.assertAlmostEqual(t_in, T0 + tau * math.log(100), delta=2 * DT)

    def test_slowest_line_sets_it_in_both_orders(self):
        for slow in ("vbp", "vl"):
            with tempfile.TemporaryDirectory() as d:
                write_case(d, {slow: 2e-6})
                rc, figs = run(d)
                self.assertEqual(rc, 0)
                self.assertAlmostEqual(figs["settle_us"], 2 * math.log(100), delta=0.03)

    def test_error_sign_and_size(self):
        # vh ends 3 mV above, vcm 5 mV below its DC value (both inside 1 %): err_mv is the larger, signed
        with tempfile.TemporaryDirectory() as d:
            write_case(d, {}, offset={"vh": 0.003, "vcm": -0.005})
            rc, figs = run(d)
            self.assertEqual(rc, 0)
            self.assertAlmostEqual(figs["err_mv"], -5.0, delta=0.01)
            self.assertAlmostEqual(figs["vbn_v"], 0.76, delta=1e-6)
            self.assertAlmostEqual(figs["vbn_dc_v"], 0.76, delta=1e-6)

    def test_settled_before_the_ramp_end_reads_zero(self):
        self.assertEqual(settle.measure(times(), {"vh": [1.0] * len(times())}, {"vh": 1.0})[1], 0.0)


class MustFail(unittest.TestCase):
    def test_line_that_does_not_settle(self):
        # vl ends 2 % off its DC value: no settling time, non-zero exit, no figure
        with tempfile.TemporaryDirectory() as d:
            write_case(d, {}, offset={"vl": 0.02 * DC["vl"]})
            rc, figs = run(d)
            self.assertNotEqual(rc, 0)
            self.assertNotIn("settle_us", figs)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, {})
            os.remove(os.path.join(d, "bias_startup_dc.txt"))
            rc, figs = run(d)
            self.assertNotEqual(rc, 0)
            self.assertEqual(figs, {})

    def test_missing_column(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, {})
            p = os.path.join(d, "bias_startup.txt")
            lines = open(p).read().splitlines()
            lines = [" ".join(ln.split()[:-1]) for ln in lines]   # drop v(vl)
            open(p, "w").write("\n".join(lines) + "\n")
            rc, figs = run(d)
            self.assertNotEqual(rc, 0)
            self.assertEqual(figs, {})

    def test_garbled_number(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, {})
            p = os.path.join(d, "bias_startup.txt")
            lines = open(p).read().splitlines()
            f = lines[5].split()
            f[3] = "nan"
            lines[5] = " ".join(f)
            open(p, "w").write("\n".join(lines) + "\n")
            rc, figs = run(d)
            self.assertNotEqual(rc, 0)
            self.assertEqual(figs, {})


if __name__ == "__main__":
    unittest.main()
