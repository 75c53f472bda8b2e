"""Tests of benches/lib/powerup.py, the measure of bench filter_powerup (plain unittest).

Synthetic records with known answers: the supply ramps to 1.62 V, the input is a 0.1 V a side
tone at 37.8 kHz about VDD/2, the output sits at 0 V until a wake time and then carries a tone of
known amplitude about a known common mode; the CMFB lines are constants.
"""
import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "lib", "powerup.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import powerup  # noqa: E402

FIN = 37.8e3
DT = 1 / FIN / 100
VDD = 1.62
KNAMES = ["v(xcore.xfilt.k%dn%d)" % (b, n) for b in (1, 2, 3) for n in (1, 2)]


def supply(t, ramp=(0.1e-6, 10.1e-6), dip=None):
    """VDD: a linear ramp; with dip = (t0, t_low), 0 V from t0 + 1 us for t_low, 1 us edges."""
    a, b = ramp
    v = 0.0 if t < a else (VDD * (t - a) / (b - a) if t < b else VDD)
    if dip:
        d0, dl = dip
        if d0 <= t < d0 + 1e-6:
            v = VDD * (1 - (t - d0) / 1e-6)
        elif d0 + 1e-6 <= t < d0 + 1e-6 + dl:
            v = 0.0
        elif d0 + 1e-6 + dl <= t < d0 + 2e-6 + dl:
            v = VDD * (t - d0 - 1e-6 - dl) / 1e-6
    return v


def make(t_end=300e-6, wake=60e-6, amp=0.025, cm=0.0, kvals=None, ramp=(0.1e-6, 10.1e-6),
         dip=None, phase=0.3):
    """(t, cols) of one case: output differential amp (V peak) and common mode VDD/2 + cm from
    `wake` (absolute time) on; before it, both outputs at 0 V."""
    n = int(t_end / DT) + 1
    t = [k * DT for k in range(n)]
    cols = {c: [] for c in ["v(vdd)", "v(finp)", "v(finn)", "v(outp)", "v(outn)"] + KNAMES}
    kvals = kvals or [0.60, 0.601, 0.602, 0.603, 0.604, 0.605]
    for x in t:
        vdd = supply(x, ramp, dip)
        s = math.sin(2 * math.pi * FIN * x)
        cols["v(vdd)"].append(vdd)
        cols["v(finp)"].append(vdd / 2 + 0.1 * s)
        cols["v(finn)"].append(vdd / 2 - 0.1 * s)
        awake = x >= wake and (not dip or x < dip[0] or x >= dip[0] + 2e-6 + dip[1] + 20e-6)
        so = math.sin(2 * math.pi * FIN * x + phase)
        mid = vdd / 2 + cm if awake else 0.0
        a = amp / 2 if awake else 0.0
        cols["v(outp)"].append(mid + a * so)
        cols["v(outn)"].append(mid - a * so)
        for name, kv in zip(KNAMES, kvals):
            cols[name].append(kv if awake else 0.2)
    return t, cols


def write(path, t, cols):
    names = ["time"] + list(cols)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for k in range(len(t)):
            f.write(" ".join("%.9e" % x for x in [t[k]] + [cols[c][k] for c in cols]) + "\n")


def run(d):
    r = subprocess.run([sys.executable, SCRIPT, d], capture_output=True, text=True, timeout=120)
    figs = {}
    for ln in r.stdout.splitlines():
        k, v = ln.split(" = ")
        figs[k] = float(v)
    return r.returncode, figs, r.stderr


class Case(unittest.TestCase):
    def test_alive_known_answers(self):
        c = powerup.case(*make(amp=0.025, cm=0.0, wake=60e-6))
        self.assertFalse(c["dead"])
        self.assertAlmostEqual(c["amp"], 0.025, delta=0.0003)        # not 2x, not half
        self.assertAlmostEqual(c["amp_in"], 0.2, delta=0.002)
        self.assertAlmostEqual(c["cm"], 0.0, delta=1e-4)
        self.assertAlmostEqual(c["t_up"], 10.1e-6 * 0.99 + 0.1e-6 * 0.01, delta=DT)
        self.assertAlmostEqual(c["wake"], 60e-6 - c["t_up"], delta=2 * DT)
        self.assertAlmostEqual(min(c["cmfb"]), 0.60, delta=1e-6)
        self.assertAlmostEqual(max(c["cmfb"]), 0.605, delta=1e-6)
        t0, t1 = c["window"]
        self.assertAlmostEqual(t1 - t0, 3 / FIN, delta=1e-3 / FIN)
        self.assertGreater(t1, 300e-6 - 1 / FIN)

    def test_dead_by_amplitude(self):
        # 1.5 mV against a 0.2 V input is under 1 %; 2.5 mV is over it
        self.assertTrue(powerup.case(*make(amp=0.0015))["dead"])
        self.assertFalse(powerup.case(*make(amp=0.0025))["dead"])

    def test_dead_by_common_mode_either_side(self):
        self.assertFalse(powerup.case(*make(cm=0.14))["dead"])
        self.assertFalse(powerup.case(*make(cm=-0.14))["dead"])
        c = powerup.case(*make(cm=0.16))
        self.assertTrue(c["dead"])
        self.assertIsNone(c["wake"])
        self.assertAlmostEqual(c["cm"], 0.16, delta=1e-4)
        self.assertTrue(powerup.case(*make(cm=-0.16))["dead"])

    def test_never_woken_is_dead(self):
        c = powerup.case(*make(wake=1.0))
        self.assertTrue(c["dead"])
        self.assertAlmostEqual(c["cm"], -VDD / 2, delta=1e-3)

    def test_dip_measured_from_the_recovery(self):
        # the supply returns at 150 + 1 + 5 + 1 us; the output is back 20 us later
        t, cols = make(t_end=407e-6, wake=60e-6, dip=(150e-6, 5e-6))
        c = powerup.case(t, cols)
        self.assertFalse(c["dead"])
        self.assertAlmostEqual(c["t_up"], 156e-6 + 0.99e-6, delta=DT)
        self.assertAlmostEqual(c["wake"], 177e-6 - c["t_up"], delta=2 * DT)

    def test_wake_is_not_the_first_entry(self):
        # the common mode passes through the band during the ramp, leaves it, and comes back:
        # the wake time is the last entry
        t, cols = make(wake=80e-6)
        for k, x in enumerate(t):
            if 20e-6 <= x < 30e-6:
                cols["v(outp)"][k] = cols["v(outn)"][k] = VDD / 2
        c = powerup.case(t, cols)
        self.assertAlmostEqual(c["wake"], 80e-6 - c["t_up"], delta=2 * DT)


class Totals(unittest.TestCase):
    def test_worst_picked_in_both_orders(self):
        a = make(amp=0.030, wake=50e-6, kvals=[0.61] * 6)
        b = make(amp=0.020, wake=90e-6, kvals=[0.55, 0.6, 0.6, 0.6, 0.6, 0.65])
        for order in ((("x", a), ("y", b)), (("y", b), ("x", a))):
            _, tot = powerup.measure(dict(order))
            self.assertAlmostEqual(tot["amp"], 0.020, delta=0.0003)
            self.assertAlmostEqual(tot["wake"], 90e-6 - 10.0e-6, delta=2 * DT)
            self.assertAlmostEqual(tot["cmfb_min"], 0.55, delta=1e-6)
            self.assertAlmostEqual(tot["cmfb_max"], 0.65, delta=1e-6)
            self.assertEqual(tot["dead_cases"], 0)

    def test_dead_cases_counted(self):
        recs = {"x": make(), "y": make(amp=0.0), "z": make(cm=-0.5)}
        per, tot = powerup.measure(recs)
        self.assertEqual(tot["dead_cases"], 2)
        self.assertAlmostEqual(tot["wake"], per["x"]["wake"])
        per, tot = powerup.measure({"y": make(amp=0.0)})
        self.assertEqual(tot["dead_cases"], 1)
        self.assertIsNone(tot["wake"])


class Garbled(unittest.TestCase):
    def test_short_record_fails(self):
        # the input has fewer than four rising crossings after the supply arrives
        with self.assertRaises(powerup.MeasureError):
            powerup.case(*make(t_end=80e-6, wake=20e-6))

    def test_missing_column_fails(self):
        t, cols = make()
        del cols["v(outn)"]
        with self.assertRaises(powerup.MeasureError):
            powerup.case(t, cols)
        t, cols = make()
        del cols[KNAMES[3]]
        with self.assertRaises(powerup.MeasureError):
            powerup.case(t, cols)

    def test_no_supply_fails(self):
        t, cols = make()
        cols["v(vdd)"] = [0.0] * len(t)
        with self.assertRaises(powerup.MeasureError):
            powerup.case(t, cols)

    def test_time_not_increasing_fails(self):
        t, cols = make()
        t[100] = t[99]
        with self.assertRaises(powerup.MeasureError):
            powerup.case(t, cols)


class Command(unittest.TestCase):
    def test_three_cases_one_dead(self):
        with tempfile.TemporaryDirectory() as d:
            write(os.path.join(d, "filter_powerup_ramp.txt"), *make(amp=0.025))
            write(os.path.join(d, "filter_powerup_slow.txt"),
                  *make(t_end=350e-6, ramp=(0.1e-6, 200.1e-6), wake=230e-6, amp=0.022))
            write(os.path.join(d, "filter_powerup_dip.txt"),
                  *make(t_end=280e-6, dip=(120e-6, 5e-6), amp=0.0))
            rc, figs, err = run(d)
            self.assertEqual(rc, 0, err)
            self.assertEqual(figs["dead_cases"], 1)
            self.assertAlmostEqual(figs["amp_mv_ramp"], 25.0, delta=0.3)
            self.assertAlmostEqual(figs["amp_mv_slow"], 22.0, delta=0.3)
            self.assertAlmostEqual(figs["amp_mv"], 0.0, delta=0.01)
            self.assertNotIn("wake_us_dip", figs)
            self.assertAlmostEqual(figs["wake_us_slow"], 230 - 198.1, delta=0.6)
            self.assertAlmostEqual(figs["wake_us_ramp"], 60 - 10.0, delta=0.6)
            self.assertAlmostEqual(figs["wake_us"], figs["wake_us_ramp"], delta=1e-6)

    def test_missing_or_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write(os.path.join(d, "filter_powerup_ramp.txt"), *make())
            write(os.path.join(d, "filter_powerup_slow.txt"), *make())
            rc, figs, _ = run(d)                      # no dip record
            self.assertNotEqual(rc, 0)
            self.assertEqual(figs, {})
            with open(os.path.join(d, "filter_powerup_dip.txt"), "w") as f:
                f.write("time v(vdd)\n0 nan\n1e-6 1.62\n")
            rc, figs, _ = run(d)
            self.assertNotEqual(rc, 0)
            self.assertEqual(figs, {})


if __name__ == "__main__":
    unittest.main()
