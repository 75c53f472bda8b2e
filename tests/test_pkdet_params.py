"""Tests of benches/lib/pkdet_params.py: the detector's model figures from a transient record.

Each test writes a record in the deck's own format (ngspice wrdata with a header: time, v(hit),
v(amp), v(xpkd.hold), v(xpkd.hb), v(xpkd.vz), v(sh0), v(sh1)) on the deck's own timeline
(pkdet_params.plan), made by a known detector: HOLD lands a known offset over the crest in
UPDATE, falls by a known ratio of HB - VZ when UPDATE ends, drifts at a known rate; HIT sets a few
ns after the first crest over a known trip (one side's crests, once a period, or both sides',
every half period), and stays set until FCLR; the coarse readings sh0, sh1 hold the amplitude at
the coarse ramps' HIT, and the fine ramps start from them, as the deck's track-and-holds do.
Run from the project's root: python3 -m unittest discover -s tests -t tests -p test_pkdet_params.py
"""
import os
import re
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import pkdet_params as P  # noqa: E402

VZ = 0.897           # V, the follower of VCM
VOS_HB = -0.003      # V, HB - HOLD (the follower of HOLD)
HIT_DELAY = 2e-9     # s, crest to HIT


def first_crest_over(t_from, t_stop, level, amp_at, T, sides):
    """The first crest time in [t_from, t_stop) whose amplitude exceeds level (crests of INP at
    1/4 of each period; with sides = 2 those of INN at 3/4 too), or None."""
    step = T / sides
    n = np.ceil((t_from - T / 4) / step)
    while True:
        tc = T / 4 + n * step
        if tc >= t_stop:
            return None
        if amp_at(tc) > level:
            return tc
        n += 1


def record(path, f, a, r0, r1, delta=0.05, land=0.0006, drift_v_per_s=0.0, hit=True, stop=None,
           garble=False, sides=1, sh_error=0.0, fine_shift=0.0):
    """Write a known record: trips at r0 A (TRACK = 0) and r1 A (TRACK = 1); in the fine ramps
    the trips move by fine_shift A (a detector that is not the same in both ramps)."""
    p, T = P.plan(f)
    t = np.arange(0.0, p["end"] + T / 400, T / 400)
    for k in ("c0", "f0", "c1", "f1"):          # the deck's amplitude steps, a sample each side
        t = np.union1d(t, [p[k] - 1e-12, p[k] + 1e-12])
    hv = np.zeros_like(t)
    sh = [a, a]
    for i, (c, fn, nxt, ratio) in enumerate((("c0", "f0", "c1", r0), ("c1", "f1", "end", r1))):
        if not hit:
            break
        tc = first_crest_over(p[c] + T / 2, p[fn], ratio * a,
                              lambda x: float(P.amplitude(x, a, p, T, *sh)), T, sides)
        if tc is None:
            sh[i] = a * (P.HI0, P.HI1)[i]
            continue
        hv[(t >= tc + HIT_DELAY) & (t < p[fn])] = 1.8
        sh[i] = float(P.amplitude(tc + HIT_DELAY, a, p, T, *sh)) + sh_error
        tf = first_crest_over(p[fn] + T / 2, p[nxt] + T * (nxt == "end"), (ratio + fine_shift) * a,
                              lambda x: float(P.amplitude(x, a, p, T, *sh)), T, sides)
        if tf is not None:
            hv[(t >= tf + HIT_DELAY) & (t < p[nxt] + T * (nxt == "end"))] = 1.8
    amp = P.amplitude(t, a, p, T, *sh)
    sh0 = np.where(t < p["f0"], amp, sh[0])
    sh1 = np.where(t < p["f1"], amp, sh[1])
    # HOLD: VZ until UPDATE, the crest plus `land` after one period of it, the fall by delta
    # (HB - VZ) when UPD falls, then the drift
    h_u = 0.9 + a / 2 + land
    hold = np.where(t < p["upd0"] + T, VZ, h_u)
    h_0 = h_u - delta * (h_u + VOS_HB - VZ)
    hold = np.where(t >= p["upd1"], h_0 + drift_v_per_s * (t - p["upd1"]), hold)
    hb = hold + VOS_HB
    vz = np.full_like(t, VZ)
    cols = [t, hv, amp, hold, hb, vz, sh0, sh1]
    if stop is not None:
        keep = t <= stop * p["end"]
        cols = [x[keep] for x in cols]
    with open(path, "w") as fh:
        fh.write(" time v(hit) v(amp) v(xpkd.hold) v(xpkd.hb) v(xpkd.vz) v(sh0) v(sh1)\n")
        for i, row in enumerate(zip(*cols)):
            if garble and i == len(cols[0]) // 2:
                fh.write(" 1.0e-6 1.8 nan? 0.95\n")
                continue
            fh.write(" " + " ".join(f"{x:.12e}" for x in row) + "\n")


class KnownRecords(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.dir.name, "rec.txt")

    def tearDown(self):
        self.dir.cleanup()

    def run_known(self, f=1e6, a=0.11, r0=0.95, r1=1.012, **kw):
        record(self.path, f, a, r0, r1, **kw)
        return P.figures(self.path, f, a)

    def test_trips_within_a_tenth_of_a_percent(self):
        # trips placed across a whole period of the fine ramp (0.2 % of A), both tones, a detector
        # with one side's crests (once a period) and with both sides' (each half period): the
        # half-period correction keeps each within 0.1 % of A; none, or twice it, gives errors
        # up to 0.2 %
        for f, a in ((1e6, 0.11), (1e5, 0.10)):
            for sides in (1, 2):
                for k in range(10):
                    r0 = 0.95 + 0.002 * (k + 0.5) / 10
                    r1 = 1.01 + 0.002 * (k + 0.5) / 10
                    r = self.run_known(f, a, r0, r1, sides=sides)
                    self.assertAlmostEqual(r["r0"], r0, delta=0.001, msg=(f, sides, r0))
                    self.assertAlmostEqual(r["r1"], r1, delta=0.001, msg=(f, sides, r1))

    def test_ratio_offset_and_eps(self):
        # delta by charge sharing (5 %, 7 %); off = r0 - (1 - delta); eps = r1 - 1 - off
        for delta, r0, r1 in ((0.05, 0.9521, 1.0110), (0.07, 0.9402, 1.0203)):
            r = self.run_known(delta=delta, r0=r0, r1=r1)
            self.assertAlmostEqual(r["delta"], delta, delta=1e-6)
            off = r["r0"] - (1 - delta)
            self.assertAlmostEqual(r["offset_of_delta"], off / delta, delta=1e-9)
            self.assertAlmostEqual(off, r0 - (1 - delta), delta=0.001)
            self.assertAlmostEqual(r["eps"], r1 - 1 - (r0 - (1 - delta)), delta=0.002)

    def test_trips_not_swapped(self):
        # unequal trips each way round: each ramp's own trip comes back to its own ratio
        for r0, r1 in ((0.9003, 1.0503), (0.9803, 0.9983)):
            r = self.run_known(r0=r0, r1=r1)
            self.assertAlmostEqual(r["r0"], r0, delta=0.001)
            self.assertAlmostEqual(r["r1"], r1, delta=0.001)

    def test_droop_sign_and_size(self):
        # HOLD drifting +-1 V/s: the trip moves 2 V/s (differential), the held value 2 / r0 V/s
        for s in (1.0, -1.0, 0.25):
            r = self.run_known(drift_v_per_s=s, r0=0.95)
            expect = 2 * s / r["r0"] * 1e3 / 1e6
            self.assertAlmostEqual(r["droop_mv_per_us"], expect, delta=abs(expect) * 1e-3)
            self.assertEqual(np.sign(r["droop_mv_per_us"]), np.sign(s))
        r = self.run_known(drift_v_per_s=0.0)
        self.assertAlmostEqual(r["droop_mv_per_us"], 0.0, delta=1e-12)

    def test_trip_outside_a_ramp_fails(self):
        with self.assertRaisesRegex(P.MeasureError, "TRACK = 0, coarse ramp: HIT already set"):
            self.run_known(r0=0.87)             # under the TRACK = 0 ramp's start
        with self.assertRaisesRegex(P.MeasureError, "TRACK = 1, coarse ramp: HIT never set"):
            self.run_known(r1=1.07)             # over the TRACK = 1 ramp's end
        with self.assertRaisesRegex(P.MeasureError, "never set"):
            self.run_known(hit=False)

    def test_missing_garbled_or_short_record_fails(self):
        with self.assertRaises(P.MeasureError):
            P.figures(os.path.join(self.dir.name, "none.txt"), 1e6, 0.11)
        with self.assertRaises(P.MeasureError):
            self.run_known(garble=True)
        with self.assertRaises(P.MeasureError):
            self.run_known(stop=0.9)
        with open(self.path, "w") as fh:
            fh.write(" time v(hit) v(amp)\n 0 0 0\n 1e-6 0 0\n 2e-6 0 0\n")
        with self.assertRaisesRegex(P.MeasureError, "no column"):
            P.figures(self.path, 1e6, 0.11)

    def test_coarse_reading_not_held_fails(self):
        # a track-and-hold that did not hold the amplitude at HIT's rise is no reading
        with self.assertRaisesRegex(P.MeasureError, "coarse reading held"):
            self.run_known(sh_error=0.0005)

    def test_trip_outside_the_fine_ramp_fails(self):
        # a trip that moved between the coarse and the fine ramp, out of the fine ramp's span
        with self.assertRaisesRegex(P.MeasureError, "TRACK = 0, fine ramp: HIT already set"):
            self.run_known(fine_shift=-0.015)
        with self.assertRaisesRegex(P.MeasureError, "TRACK = 0, fine ramp: HIT never set"):
            self.run_known(fine_shift=0.006)

    def test_wrong_amplitude_fails(self):
        # a record of another held amplitude is not read as this one
        record(self.path, 1e6, 0.10, 0.95, 1.01)
        with self.assertRaisesRegex(P.MeasureError, "planned amplitude"):
            P.figures(self.path, 1e6, 0.11)

    def test_no_rise_of_hold_fails(self):
        with self.assertRaises(P.MeasureError):
            self.run_known(delta=0.0)


class Measure(unittest.TestCase):
    """measure(): the record the deck names is the one read, a run's failure is raised, and a
    record left from an earlier run is never read."""

    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.env = os.environ.get("SIGNOFF_DIR")
        os.environ["SIGNOFF_DIR"] = self.dir.name

    def tearDown(self):
        if self.env is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = self.env
        self.dir.cleanup()

    @staticmethod
    def deck_path(body):
        m = re.search(r"^wrdata (\S+) ", body, re.M)
        return m.group(1)

    def test_measure_reads_the_decks_record(self):
        def run(name, body):
            self.assertEqual(name, "pkdet_1m")
            record(self.deck_path(body), 1e6, 0.11, 0.9521, 1.011, delta=0.05)
            return ""
        r = P.measure(1e6, run, "1m")
        self.assertEqual(sorted(r), ["delta", "droop_mv_per_us", "eps", "offset_of_delta"])
        self.assertAlmostEqual(r["delta"], 0.05, delta=1e-6)

    def test_run_failure_and_stale_record(self):
        def bad(name, body):
            raise RuntimeError("ngspice failed")
        with self.assertRaises(RuntimeError):
            P.measure(1e6, bad, "1m")
        # a good record from before, then a run that writes nothing: must fail
        record(os.path.join(self.dir.name, "pkdet_1m.txt"), 1e6, 0.11, 0.95, 1.01)
        with self.assertRaises(P.MeasureError):
            P.measure(1e6, lambda n, b: "", "1m")

    def test_unknown_tone_fails(self):
        with self.assertRaises(P.MeasureError):
            P.measure(3e5, lambda n, b: "", "300k")


if __name__ == "__main__":
    unittest.main()
