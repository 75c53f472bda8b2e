"""Tests of the measurements that the filter's benches write: phase margin and the worst margin
(cmfb), HD3 and Gm (ota_lin), the bandpass peak (filter_ac), saturation margins and compression
(ota_in_tri).

Each test takes the measure lines out of the bench deck itself (between the '* --- measure:
NAME (begin)' and '(end)' markers), runs them in ngspice on a case of tests/cases/ with a known
answer, and compares. Run from the project's root: python3 -m unittest tests.test_measures
"""
import cmath
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from deck_blocks import CASES, NUM, ROOT, measure_block  # noqa: E402,F401


def run_case(case, measure, params=None, values='', clean=True):
    """Run tests/cases/CASE with MEASURE at @MEASURE@; return (figures, whole output).
    With CLEAN, any ngspice error or missing vector in the run is itself a failure."""
    with open(os.path.join(CASES, case)) as f:
        text = f.read()
    if '* @MEASURE@' not in text:
        raise ValueError('%s has no @MEASURE@ line' % case)
    text = text.replace('* @MEASURE@', measure).replace('* @VALUES@', values)
    for k, v in (params or {}).items():
        text, n = re.subn(r'(\.param[^\n]*\b%s=)\S+' % k, r'\g<1>%s' % v, text)
        if n != 1:
            raise ValueError('%s has no parameter %s' % (case, k))
    with tempfile.TemporaryDirectory() as d:
        fn = os.path.join(d, 'case.sp')
        with open(fn, 'w') as f:
            f.write(text)
        r = subprocess.run(['ngspice', '-b', fn], cwd=d, capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    if clean and re.search(r'Error|not available|no such', out):
        raise AssertionError('%s ran with errors:\n%s' % (case, out[-2000:]))
    figs = {}
    for line in out.splitlines():
        m = re.match(r'^\s*([A-Za-z_]\w*)\s*=\s*' + NUM + r'\s*$', line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs, out


def twopole_pm(g1=1e-3, rin=10e3):
    """Phase margin of the loop of tests/cases/cmfb_twopole.sp, from its element values."""
    r1, c1, g2, r2, c2, cin = 100e3, 159.155e-12, 1e-3, 10e3, 4e-12, 2.4e-12
    rp = r2 * rin / (r2 + rin)

    def t(f):
        s = 2j * math.pi * f
        return g1 * r1 / (1 + s * r1 * c1) * g2 * rp / (1 + s * rp * (c2 + cin))
    lo, hi = 1e3, 1e9
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(t(mid)) > 1 else (lo, mid)
    return 180 + math.degrees(cmath.phase(t(lo)))


class PhaseMargin(unittest.TestCase):
    block = measure_block('benches/cmfb.sp', 'loop gain and phase margin')

    def check(self, **params):
        figs, out = run_case('cmfb_twopole.sp', self.block, params)
        self.assertIn('pm_tp_case_deg', figs, out[-2000:])
        want = twopole_pm(float(params.get('g1s', '1m').replace('m', 'e-3')),
                          float(params.get('rin', '10k').replace('k', 'e3').replace('Meg', 'e6')))
        self.assertAlmostEqual(figs['pm_tp_case_deg'], want, delta=1.0)
        return want

    def test_known_loop(self):
        self.assertTrue(40 < self.check() < 70)

    def test_gain_doubled(self):
        # a factor of 2 in loop gain moves the margin by more than 1 degree
        self.assertGreater(twopole_pm() - self.check(g1s='2m'), 5)

    def test_light_and_heavy_forward_load(self):
        # both injections count: the forward side's load changes the answer
        self.check(rin='1Meg')
        self.check(rin='1k')

    def test_no_crossing_fails(self):
        # loop gain below 1 everywhere: no margin may be printed, and the run reports failure
        figs, out = run_case('cmfb_twopole.sp', self.block, {'g1s': '1u'}, clean=False)
        self.assertNotIn('pm_tp_case_deg', figs)
        self.assertIn('failed', out)


class WorstMargin(unittest.TestCase):
    block = measure_block('benches/cmfb.sp', 'worst')
    names = ['pm_%s_%s_deg' % (n, l) for l in ('lo', 'hi')
             for n in ('b1n1', 'b1n2', 'b2n1', 'b2n2', 'b3n1', 'b3n2')]

    def worst(self, vals):
        lines = '\n'.join('let %s = %r' % (n, v) for n, v in zip(self.names, vals))
        figs, out = run_case('cmfb_worst.sp', self.block, values=lines)
        self.assertIn('pm_deg', figs, out[-2000:])
        return figs['pm_deg']

    def test_ascending_and_descending(self):
        vals = [50.0 + 3 * i for i in range(12)]
        self.assertEqual(self.worst(vals), 50.0)
        self.assertEqual(self.worst(vals[::-1]), 50.0)

    def test_minimum_in_the_middle(self):
        vals = [80.0] * 12
        vals[7] = 41.5
        self.assertEqual(self.worst(vals), 41.5)

    def test_missing_margin_fails(self):
        # a loop without a margin (first, middle or last) may not be read as a pass
        for gone in (0, 5, 11):
            lines = '\n'.join('let %s = 60' % n for i, n in enumerate(self.names) if i != gone)
            figs, out = run_case('cmfb_worst.sp', self.block, values=lines, clean=False)
            self.assertIn('Error', out)
            self.assertNotIn('pm_deg', figs)


class Harmonics(unittest.TestCase):
    block = measure_block('benches/ota_lin.sp', 'harmonics over whole periods')

    def run_known(self, clean=True, **p):
        return run_case('harmonics_known.sp', self.block, {k: repr(v) for k, v in p.items()}, clean=clean)

    def test_known_hd3_and_gm(self):
        figs, out = self.run_known(a1=1e-6, a3=1e-9)
        self.assertAlmostEqual(figs['hd3_dbc'], -60.0, delta=0.1, msg=out[-1500:])
        self.assertAlmostEqual(figs['gm_us'], 1e-6 / 0.075 * 1e6, delta=0.01 * 13.33)

    def test_factor_two_and_phase(self):
        figs, _ = self.run_known(a1=2e-6, a3=2e-9 * 2, phi=2.5)
        self.assertAlmostEqual(figs['hd3_dbc'], -53.98, delta=0.1)
        self.assertAlmostEqual(figs['gm_us'], 26.67, delta=0.27)

    def test_second_harmonic_is_not_third(self):
        figs, _ = self.run_known(a1=1e-6, a3=1e-10, a2=1e-7)
        self.assertAlmostEqual(figs['hd3_dbc'], -80.0, delta=0.5)

    def test_no_fundamental_fails(self):
        figs, out = self.run_known(clean=False, a1=0.0, a3=0.0)
        self.assertIn('Error', out)
        self.assertNotIn('hd3_dbc', figs)
        self.assertNotIn('gm_us', figs)

    def test_missing_block_fails(self):
        with self.assertRaises(ValueError):
            measure_block('benches/ota_lin.sp', 'no such block')


class BandpassPeak(unittest.TestCase):
    block = measure_block('benches/filter_ac.sp', 'bandpass peak')

    def peak(self, clean=True, **p):
        return run_case('filter_ac_peak.sp', self.block, {k: repr(v) for k, v in p.items()}, clean=clean)

    def test_known_centre_and_gain(self):
        figs, out = self.peak()
        f0 = 1 / (2 * math.pi * math.sqrt(25.3303e-6 * 1e-9)) / 1e3
        self.assertAlmostEqual(figs['f0_khz'], f0, delta=0.001 * f0, msg=out[-1500:])
        self.assertAlmostEqual(figs['gain_db'], 20 * math.log10(0.5), delta=0.02)

    def test_other_centre_unity_gain(self):
        # a centre 3.3 times lower and 0 dB: catches a fixed or halved frequency, a gain sign
        figs, _ = self.peak(lval=25.3303e-6 * 11, cval=1e-9, kout=1.0)
        f0 = 1 / (2 * math.pi * math.sqrt(25.3303e-6 * 11 * 1e-9)) / 1e3
        self.assertAlmostEqual(figs['f0_khz'], f0, delta=0.001 * f0)
        self.assertAlmostEqual(figs['gain_db'], 0.0, delta=0.02)

    def test_no_peak_in_the_sweep_fails(self):
        # a centre far above the sweep: the response only rises, and the measure must fail
        figs, out = self.peak(clean=False, lval=25.3303e-9, cval=1e-12)
        self.assertIn('Error', out)
        self.assertNotIn('f0_khz', figs)
        self.assertNotIn('gain_db', figs)

    def test_peak_below_the_sweep_fails(self):
        figs, out = self.peak(clean=False, lval=25.3303e-6 * 1e4, cval=1e-9 * 10)
        self.assertIn('Error', out)
        self.assertNotIn('f0_khz', figs)

    def test_dead_operating_point_fails(self):
        # a peak at -60 dB is no working filter (design review D18: -265 dB from an unsettled
        # operating point); the figures are withdrawn
        figs, out = self.peak(clean=False, kout=1e-3)
        self.assertIn('no working operating point', out)
        self.assertNotIn('f0_khz', figs)
        self.assertNotIn('gain_db', figs)

    def test_low_but_live_peak_passes(self):
        # -28 dB is above the -30 dB floor: measured, not refused
        figs, out = self.peak(kout=0.04)
        self.assertAlmostEqual(figs['gain_db'], 20 * math.log10(0.04), delta=0.02, msg=out[-1500:])


class MarginsAndCompression(unittest.TestCase):
    block = measure_block('benches/ota_in_tri.sp', 'margins and compression over whole periods')

    def run_known(self, gms, clean=True, **p):
        fp = p.get('fp', 0.97e6)
        values = 'set t4 = %r\nset t7 = %r\nset gms = %r' % (4e-6, 4e-6 + 3 / fp, gms)
        return run_case('ota_in_tri_known.sp', self.block, {k: repr(v) for k, v in p.items()}, values,
                        clean=clean)

    def test_known_margins_and_compression(self):
        figs, out = self.run_known(gms=1e-6 / 0.15 / 1.1)
        self.assertAlmostEqual(figs['tail_margin_mv'], 120.0, delta=1.0, msg=out[-1500:])
        self.assertAlmostEqual(figs['pair_margin_mv'], 500.0, delta=1.0)
        self.assertAlmostEqual(figs['compression_db'], 20 * math.log10(1.1), delta=0.02)

    def test_worst_in_both_orders(self):
        figs, _ = self.run_known(gms=1e-6 / 0.15, ma1=0.09, ma2=0.03, mb1=0.01, mb2=0.15)
        self.assertAlmostEqual(figs['tail_margin_mv'], 110.0, delta=1.0)
        self.assertAlmostEqual(figs['pair_margin_mv'], 450.0, delta=1.0)
        self.assertAlmostEqual(figs['compression_db'], 0.0, delta=0.02)

    def test_factor_two_in_gm(self):
        figs, _ = self.run_known(gms=1e-6 / 0.15, ai=2e-6)
        self.assertAlmostEqual(figs['compression_db'], 6.02, delta=0.02)

    def test_no_fundamental_fails(self):
        figs, out = self.run_known(gms=1e-6 / 0.15, clean=False, ai=0.0, a3=0.0)
        self.assertIn('Error', out)
        self.assertNotIn('compression_db', figs)


if __name__ == '__main__':
    unittest.main()
