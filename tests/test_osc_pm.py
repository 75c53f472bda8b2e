"""Tests of the phase margin lines shared by benches/vi_loop.sp and benches/osc_cm.sp (plain unittest).

The lines between '* pm-begin' and '* pm-end' (and the pm-init and pm-final blocks) are taken from
benches/vi_loop.sp, checked to be the same in benches/osc_cm.sp, and run by ngspice on the known
loops of tests/cases/osc_pm_two_pole.sp (cases 1 .. 7 as that file lists them): two-pole loops, an
inverted one, one with no crossing, a live type-2 loop with its zero (as osc_cm's when its integrator is
off the rail), that loop inverted, and a loop with three unity-gain crossings whose worst margin is at
the last. Expected margins are computed here from the transfer (closed form at the numerically solved
crossover, or the least of 180 + phase over every crossing).
"""
import math
import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = [os.path.join(ROOT, "benches", n) for n in ("vi_loop.sp", "osc_cm.sp")]
CASE = os.path.join(ROOT, "tests", "cases", "osc_pm_two_pole.sp")


def block(text, name):
    m = re.search(r"^\* %s-begin.*?^\* %s-end$" % (name, name), text, re.S | re.M)
    if not m:
        raise AssertionError("no %s block" % name)
    return [ln.strip() for ln in m.group(0).splitlines()]


def expected_pm(a0, f1, f2):
    lo, hi = f1, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        mag = a0 / math.sqrt((1 + (mid / f1) ** 2) * (1 + (mid / f2) ** 2))
        lo, hi = (mid, hi) if mag > 1 else (lo, mid)
    fc = math.sqrt(lo * hi)
    return 180 - math.degrees(math.atan(fc / f1)) - math.degrees(math.atan(fc / f2))


def bisect(mag, lo, hi):
    """The frequency between lo and hi where mag crosses 1 (mag - 1 changes sign once there)."""
    up = mag(lo) > 1
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if (mag(mid) > 1) == up else (lo, mid)
    return math.sqrt(lo * hi)


def expected_type2(fu, fz, fp, att):
    """Loop 5: lg = -(fu/f)^2 att (1 + j f/fz)/(1 + j f/fp); phase -180 + atan(f/fz) - atan(f/fp)."""
    def mag(f):
        return (fu / f) ** 2 * att * math.sqrt((1 + (f / fz) ** 2) / (1 + (f / fp) ** 2))
    fc = bisect(mag, 10.0, 1e9)
    return math.degrees(math.atan(fc / fz)) - math.degrees(math.atan(fc / fp))


def expected_resonant(a0, f1, fr, q):
    """Loop 7: lg = a0/(1 + j f/f1) / (1 - x^2 + j x/q), x = f/fr; the least 180 + phase over the crossings."""
    def mag(f):
        x = f / fr
        return a0 / math.sqrt(1 + (f / f1) ** 2) / math.sqrt((1 - x * x) ** 2 + (x / q) ** 2)

    def phase(f):
        x = f / fr
        return -math.degrees(math.atan(f / f1)) - math.degrees(math.atan2(x / q, 1 - x * x))
    grid = [10 * 10 ** (k / 2000) for k in range(16001)]
    margins = []
    for a, b in zip(grid, grid[1:]):
        if (mag(a) > 1) != (mag(b) > 1):
            margins.append(180 + phase(bisect(mag, a, b)))
    return margins


PM_A = expected_pm(1000, 1e3, 1e6)
PM_B = expected_pm(1000, 1e3, 3e6)
PM_T2 = expected_type2(1e-3 / (2 * math.pi * 5.0329e-9), 1e3, 1e5, 0.01)
PM_RES = expected_resonant(1000, 1e3, 3e6, 4)


def run_cases(cases):
    src = open(BENCHES[0]).read()
    deck = open(CASE).read()
    deck = deck.replace("* @pm-init@", "\n".join(block(src, "pm-init")))
    deck = deck.replace("* @pm-block@", "\n".join(block(src, "pm")))
    deck = deck.replace("* @pm-final@", "\n".join(block(src, "pm-final")))
    deck = deck.replace("@CASES@", " ".join(cases))
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "pm.sp")
        with open(path, "w") as f:
            f.write(deck)
        r = subprocess.run(["ngspice", "-b", path], cwd=d, capture_output=True, text=True, timeout=60)
    out = r.stdout
    figs = [float(ln.split("=")[1]) for ln in out.splitlines() if ln.startswith("pm_deg = ")]
    each = {}
    for m in re.finditer(r"^loop (\w): crossover .* margin (\S+) deg", out, re.M):
        each[m.group(1)] = float(m.group(2))
    return figs, each, out


class SameLines(unittest.TestCase):
    def test_benches_share_the_lines(self):
        texts = [open(p).read() for p in BENCHES]
        for name in ("pm-init", "pm", "pm-final"):
            self.assertEqual(block(texts[0], name), block(texts[1], name), name)


class KnownLoops(unittest.TestCase):
    def test_expected_values(self):
        # the closed forms themselves: f2 = 1 MHz -> 51.90 deg, 3 MHz -> 72.44 deg
        self.assertAlmostEqual(PM_A, 51.90, delta=0.05)
        self.assertAlmostEqual(PM_B, 72.44, delta=0.05)

    def test_closed_forms_of_the_new_loops(self):
        # type 2: f_c = 10 kHz, atan(10) - atan(0.1) = 78.58 deg; resonant: three crossings, the last worst
        self.assertAlmostEqual(PM_T2, 78.58, delta=0.05)
        self.assertEqual(len(PM_RES), 3)
        self.assertLess(PM_RES[2], PM_RES[0])
        self.assertLess(PM_RES[2], PM_RES[1])

    def test_each_loop_within_1_deg(self):
        figs, each, out = run_cases(["1", "2"])
        self.assertAlmostEqual(each["1"], PM_A, delta=1.0, msg=out[-1500:])
        self.assertAlmostEqual(each["2"], PM_B, delta=1.0, msg=out[-1500:])

    def test_worst_in_both_orders(self):
        for order in (["1", "2"], ["2", "1"]):
            figs, each, out = run_cases(order)
            self.assertEqual(len(figs), 1, out[-1500:])
            self.assertAlmostEqual(figs[0], PM_A, delta=1.0, msg=str(order))

    def test_inverted_loop_fails(self):
        figs, each, out = run_cases(["2", "3"])
        self.assertEqual(figs, [], out[-1500:])

    def test_type2_loop_reads_its_margin(self):
        figs, each, out = run_cases(["5"])
        self.assertEqual(len(figs), 1, out[-1500:])
        self.assertAlmostEqual(figs[0], PM_T2, delta=1.0, msg=out[-1500:])

    def test_type2_worst_in_both_orders(self):
        for order in (["5", "2"], ["2", "5"]):
            figs, each, out = run_cases(order)
            self.assertEqual(len(figs), 1, out[-1500:])
            self.assertAlmostEqual(figs[0], min(PM_T2, PM_B), delta=1.0, msg=str(order))
        for order in (["5", "1"], ["1", "5"]):
            figs, each, out = run_cases(order)
            self.assertEqual(len(figs), 1, out[-1500:])
            self.assertAlmostEqual(figs[0], PM_A, delta=1.0, msg=str(order))

    def test_inverted_type2_loop_fails(self):
        figs, each, out = run_cases(["6"])
        self.assertEqual(figs, [], out[-1500:])
        figs, each, out = run_cases(["5", "6"])
        self.assertEqual(figs, [], out[-1500:])

    def test_worst_of_several_crossings(self):
        # the loop's last crossing is its worst: the first crossing alone would read PM_RES[0]
        figs, each, out = run_cases(["7"])
        self.assertEqual(len(figs), 1, out[-1500:])
        self.assertAlmostEqual(figs[0], min(PM_RES), delta=1.0, msg=out[-1500:])
        self.assertIn("3 unity-gain crossings", out)

    def test_no_crossing_fails(self):
        figs, each, out = run_cases(["4"])
        self.assertEqual(figs, [], out[-1500:])
        figs, each, out = run_cases(["2", "4"])
        self.assertEqual(figs, [], out[-1500:])


if __name__ == "__main__":
    unittest.main()
