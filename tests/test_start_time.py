"""Tests of benches/lib/start_time.py, the measure of row osc_start (plain unittest).

Synthetic records have known answers: RST_N released at 2 us, TONE with a 30 % duty cycle (so
that a measure taken on falling edges, or from the wrong RST_N edge, gives another number), start-up
periods that settle to 1 us. The stuck-latch case runs ngspice on tests/cases/osc_stuck.sp.
"""
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "lib", "start_time.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import start_time  # noqa: E402

VDD = 1.8
EDGE = 5e-9
T_REL = 2e-6


def square(rises, duty=0.3, t_end=None):
    """Piecewise-linear TONE: high from t = 0 (the start state), rising edges centred on `rises`."""
    pts = [(0.0, VDD)]
    first_fall = T_REL + 0.5 * (rises[0] - T_REL)
    falls = [first_fall] + [r + duty * (n - r) for r, n in zip(rises, rises[1:])]
    events = sorted([(f, 0.0) for f in falls] + [(r, VDD) for r in rises])
    level = VDD
    for t, new in events:
        pts.append((t - EDGE / 2, level))
        pts.append((t + EDGE / 2, new))
        level = new
    pts.append((t_end or rises[-1] + 0.5e-6, level))
    return pts


sample = waves.sample


def write_record(path, rises, release=True, tone_pts=None, extra_lines=()):
    tone = tone_pts or square(rises)
    t_end = tone[-1][0]
    rst = [(0.0, 0.0), (T_REL - EDGE / 2, 0.0), (T_REL + EDGE / 2, VDD if release else 0.0), (t_end, VDD if release else 0.0)]
    times = sorted({p[0] for p in tone} | {p[0] for p in rst} | {k * 1e-8 for k in range(int(t_end / 1e-8))})
    tv, rv = sample(tone, times), sample(rst, times)
    with open(path, "w") as f:
        f.write(" time           v(tone)        v(rst_n)       v(vdd)\n")
        for t, a, b in zip(times, tv, rv):
            f.write(" %.9e %.7e %.7e %.7e\n" % (t, a, b, VDD))
        for ln in extra_lines:
            f.write(ln + "\n")


def rises_from(first, periods):
    out = [first]
    for p in periods:
        out.append(out[-1] + p)
    return out


def run_script(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


class KnownAnswers(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.dir.name, "osc_start.txt")

    def tearDown(self):
        self.dir.cleanup()

    def measure(self, rises):
        write_record(self.path, rises)
        r = run_script(self.path)
        self.assertEqual(r.returncode, 0, r.stderr)
        lines = [ln for ln in r.stdout.splitlines() if ln.startswith("start_us = ")]
        self.assertEqual(len(lines), 1, r.stdout)
        return float(lines[0].split("=")[1])

    def test_known_start(self):
        # first rise 1 us after the release, then periods 1.3, 1.1 (both > 5 % off) and 1.0 us:
        # qualifying edges at 6.4, 7.4, 8.4 us (absolute) -> 8.4 - 2.0 = 6.4 us
        rises = rises_from(T_REL + 1e-6, [1.3e-6, 1.1e-6] + [1.0e-6] * 6)
        self.assertAlmostEqual(self.measure(rises), 6.4, delta=0.01)

    def test_settling_down(self):
        # periods 1.5, 1.2, 1.04 (within 5 %), 1.0, 1.0, ...: third qualifying edge after 1.0 us
        # + 1.5 + 1.2 + 1.04 + 1.0 + 1.0 = 6.74 us
        rises = rises_from(T_REL + 1e-6, [1.5e-6, 1.2e-6, 1.04e-6] + [1.0e-6] * 6)
        self.assertAlmostEqual(self.measure(rises), 6.74, delta=0.01)

    def test_settling_up(self):
        # the other order: periods 0.5, 0.8, 0.96, 1.0, 1.0, ...: 1.0 + 0.5 + 0.8 + 0.96 + 1 + 1 = 5.26 us
        rises = rises_from(T_REL + 1e-6, [0.5e-6, 0.8e-6, 0.96e-6] + [1.0e-6] * 6)
        self.assertAlmostEqual(self.measure(rises), 5.26, delta=0.01)

    def test_steady_from_start(self):
        # steady at once: the second, third and fourth rises qualify -> 1 + 3 x 1 = 4.0 us
        rises = rises_from(T_REL + 1e-6, [1.0e-6] * 8)
        self.assertAlmostEqual(self.measure(rises), 4.0, delta=0.01)


class Failures(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.dir.name, "osc_start.txt")

    def tearDown(self):
        self.dir.cleanup()

    def assertFails(self, r):
        self.assertNotEqual(r.returncode, 0, r.stdout)
        self.assertNotIn("start_us", r.stdout)

    def test_missing_file(self):
        self.assertFails(run_script(self.path))

    def test_no_signoff_dir(self):
        env = dict(os.environ)
        env.pop("SIGNOFF_DIR", None)
        r = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
        self.assertFails(r)

    def test_garbled_line(self):
        rises = rises_from(T_REL + 1e-6, [1.0e-6] * 8)
        write_record(self.path, rises, extra_lines=[" 2.0e-05 1.8 garbled 1.8"])
        self.assertFails(run_script(self.path))

    def test_short_line(self):
        rises = rises_from(T_REL + 1e-6, [1.0e-6] * 8)
        write_record(self.path, rises, extra_lines=[" 2.0e-05 1.8"])
        self.assertFails(run_script(self.path))

    def test_missing_column(self):
        with open(self.path, "w") as f:
            f.write(" time v(tone) v(vdd)\n 0 0 1.8\n 1e-6 1.8 1.8\n 2e-6 0 1.8\n")
        self.assertFails(run_script(self.path))

    def test_no_edges(self):
        flat = [(0.0, VDD), (12e-6, VDD)]
        write_record(self.path, [T_REL + 1e-6], tone_pts=flat)
        self.assertFails(run_script(self.path))

    def test_no_release(self):
        rises = rises_from(T_REL + 1e-6, [1.0e-6] * 8)
        write_record(self.path, rises, release=False)
        self.assertFails(run_script(self.path))

    def test_never_settles(self):
        # periods alternate 1.0 / 1.2 us: the last three average 1.13, no edge within 5 % of it
        rises = rises_from(T_REL + 1e-6, [1.0e-6, 1.2e-6] * 4)
        write_record(self.path, rises)
        self.assertFails(run_script(self.path))


class StuckLatch(unittest.TestCase):
    """tests/cases/osc_stuck.sp: the latch held, TONE without edges, at tt (ngspice, the kit)."""

    def test_stuck_latch_fails(self):
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        lib = os.path.join(pdk, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
        cells = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
        subprocess.run(["make", "-s", "netlist"], cwd=ROOT, check=True)
        leaves = ["bias", "vi_conv", "cmp", "scc", "capbank", "osc_cm"]
        with tempfile.TemporaryDirectory() as d:
            deck = os.path.join(d, "run.sp")
            with open(os.path.join(ROOT, "tests", "cases", "osc_stuck.sp")) as f:
                title, body = f.read().split("\n", 1)
            with open(deck, "w") as f:
                f.write(title + "\n.lib %s tt\n.option scale=1e-6\n.include %s\n" % (lib, cells))
                for c in leaves:
                    f.write(".include %s\n" % os.path.join(ROOT, "build", "xschem", c + ".spice"))
                f.write(".param vdd=1.8\n.temp 27\n" + body)
            sim = subprocess.run(["ngspice", "-b", deck], cwd=d, capture_output=True, text=True, timeout=120)
            rec = os.path.join(d, "osc_start.txt")
            self.assertTrue(os.path.isfile(rec), "ngspice wrote no record:\n" + sim.stdout[-2000:] + sim.stderr[-2000:])
            r = run_script(rec)
            self.assertNotEqual(r.returncode, 0, r.stdout)
            self.assertNotIn("start_us", r.stdout)
            self.assertIn("rising edges", r.stderr)


if __name__ == "__main__":
    unittest.main()
