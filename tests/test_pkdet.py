"""Tests of the measurements that the detector's benches write: hit_errors (pkdet_step), and
droop_v_per_s, delta_pct, offset_mv and offset_over_delta (pkdet_droop).

Each test takes the measure lines out of the bench deck itself (between the '* --- measure:
NAME (begin)' and '(end)' markers), runs them in ngspice on a case of tests/cases/ with a known
answer, and compares. Run from the project's root:
python3 -m unittest discover -s tests -t tests -p test_pkdet.py
"""
import os
import re
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from deck_blocks import CASES, NUM, ROOT, measure_block  # noqa: E402,F401


def run_case(case, blocks, params=None, values='', subs=None):
    """Run tests/cases/CASE with BLOCKS[0] at @MEASURE@ and BLOCKS[1] at @MEASURE2@, PARAMS
    in its .param lines, VALUES at @VALUES@ and the text replacements SUBS.
    Returns (figures, whole output, exit code)."""
    with open(os.path.join(CASES, case)) as f:
        text = f.read()
    for mark, block in zip(('* @MEASURE@', '* @MEASURE2@'), blocks):
        if mark not in text:
            raise ValueError('%s has no %s line' % (case, mark))
        text = text.replace(mark, block)
    text = text.replace('* @VALUES@', values)
    for k, v in (params or {}).items():
        text, n = re.subn(r'(\.param %s=)\S+' % re.escape(k), r'\g<1>%s' % v, text)
        if n != 1:
            raise ValueError('%s has no parameter %s' % (case, k))
    for a, b in (subs or {}).items():
        if a not in text:
            raise ValueError('%s has no text %r' % (case, a))
        text = text.replace(a, b)
    with tempfile.TemporaryDirectory() as d:
        fn = os.path.join(d, 'case.sp')
        with open(fn, 'w') as f:
            f.write(text)
        r = subprocess.run(['ngspice', '-b', fn], cwd=d, capture_output=True, text=True, timeout=300)
    out = r.stdout + r.stderr
    figs = {}
    for line in out.splitlines():
        m = re.match(r'^\s*([A-Za-z_]\w*)\s*=\s*' + NUM + r'\s*$', line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs, out, r.returncode


class DroopAndRatio(unittest.TestCase):
    """pkdet_droop: 1 pA on 5 pF is 0.2 V/s (6 uV over the 30 us hold window). The trip is read
    half a crest step (0.0005 A) under the crossing, so delta_pct reads 0.05 over 100 (1 - ktr)."""
    blocks = (measure_block('benches/pkdet_droop.sp', 'hold droop and trip'),
              measure_block('benches/pkdet_droop.sp', 'worst droop and ratio'))

    def run_known(self, off=0.001, **v):
        values = '\n'.join('let %s = %r' % kv for kv in v.items())
        return run_case('pkdet_droop_known.sp', self.blocks, {'off': repr(off)}, values)

    def check_clean(self, figs, out, rc):
        self.assertEqual(rc, 0, out[-2000:])
        self.assertNotIn('Error', out, out[-2000:])

    def test_known_leak_both_signs(self):
        figs, out, rc = self.run_known(ila=-1e-12, ilb=1e-12)
        self.check_clean(figs, out, rc)
        self.assertAlmostEqual(figs['droop_a80_mv'], -0.006, delta=0.0002)
        self.assertAlmostEqual(figs['droop_a130_mv'], 0.006, delta=0.0002)
        self.assertAlmostEqual(figs['droop_v_per_s'], 0.2, delta=0.005)

    def test_worst_in_both_orders(self):
        # unequal leaks of opposite sign, each order: the larger magnitude (2 pA: 0.4 V/s) is judged
        for ila, ilb in ((-1e-12, 2e-12), (2e-12, -1e-12), (-2e-12, 1e-12), (1e-12, -2e-12)):
            figs, out, rc = self.run_known(ila=ila, ilb=ilb)
            self.check_clean(figs, out, rc)
            self.assertAlmostEqual(figs['droop_v_per_s'], 0.4, delta=0.008, msg=(ila, ilb))

    def test_known_ratio_and_offset(self):
        # trip = 0.95 A + 1 mV at both amplitudes: delta 5 % (+0.05 read back), offset +1 mV
        figs, out, rc = self.run_known(ktra=0.95, ktrb=0.95, off=0.001)
        self.check_clean(figs, out, rc)
        self.assertAlmostEqual(figs['delta_pct'], 5.05, delta=0.02)
        self.assertAlmostEqual(figs['offset_mv'], 1.0, delta=0.02)
        self.assertAlmostEqual(figs['offset_over_delta'], 1.0 / 5.05, delta=0.005)
        self.assertAlmostEqual(figs['trip_a80_mv'], 0.95 * 80 + 1 - 0.04, delta=0.01)
        self.assertAlmostEqual(figs['trip_a130_mv'], 0.95 * 130 + 1 - 0.065, delta=0.01)

    def test_factor_two_and_sign(self):
        # delta 6.5 % and the offset negative: catches a scaled delta and a dropped sign
        figs, out, rc = self.run_known(ktra=0.935, ktrb=0.935, off=-0.0005)
        self.check_clean(figs, out, rc)
        self.assertAlmostEqual(figs['delta_pct'], 6.55, delta=0.02)
        self.assertAlmostEqual(figs['offset_mv'], -0.5, delta=0.02)
        self.assertAlmostEqual(figs['offset_over_delta'], 0.5 / 6.55, delta=0.004)

    def test_trip_that_is_not_a_ratio(self):
        # a constant trip shift of 3 mV at both amplitudes: delta ~0, the whole shift is offset;
        # the fit must not read it as a ratio (a fixed 3 mV at 100 mV would look like 3 %)
        figs, out, rc = self.run_known(ktra=1.0, ktrb=1.0, off=-0.003)
        self.check_clean(figs, out, rc)
        self.assertAlmostEqual(figs['delta_pct'], 0.05, delta=0.02)
        self.assertAlmostEqual(figs['offset_mv'], -3.0, delta=0.02)

    def test_delta_not_positive_fails(self):
        # trips that rise faster than the amplitude: the fit gives delta < 0, and no ratio is judged
        figs, out, rc = self.run_known(ktra=0.93, ktrb=0.975, off=0.0)
        self.assertNotEqual(rc, 0, out[-2000:])
        self.assertIn('delta not positive', out)
        self.assertNotIn('offset_over_delta', figs)

    def test_missing_hold_fails(self):
        # the hold node is not there: no droop may be judged, and no ratio printed
        figs, out, rc = run_case('pkdet_droop_known.sp', self.blocks,
                                 subs={'Ch hold 0': 'Ch hld 0', 'Il 0 hold': 'Il 0 hld',
                                       'Rh hold 0': 'Rh hld 0'})
        self.assertNotEqual(rc, 0, out[-2000:])
        self.assertNotIn('droop_v_per_s', figs)
        self.assertNotIn('offset_over_delta', figs)

    def test_missing_hit_fails(self):
        figs, out, rc = run_case('pkdet_droop_known.sp', self.blocks,
                                 subs={'xdut amp hit det': 'xdut amp hitx det'})
        self.assertNotEqual(rc, 0, out[-2000:])
        self.assertNotIn('delta_pct', figs)
        self.assertNotIn('offset_over_delta', figs)

    def test_hit_that_never_sets_fails(self):
        figs, out, rc = self.run_known(ktra=1.5, ktrb=0.95, off=0.0)
        self.assertNotEqual(rc, 0, out[-2000:])
        self.assertIn('HIT never set', out)
        self.assertNotIn('offset_over_delta', figs)

    def test_hit_already_set_fails(self):
        # HIT high from the start of the ramp (trip below 0.92 A): no trip can be read
        figs, out, rc = self.run_known(ktra=0.95, ktrb=0.5, off=0.0)
        self.assertNotEqual(rc, 0, out[-2000:])
        self.assertIn('already set', out)
        self.assertNotIn('offset_over_delta', figs)

    def test_hit_in_the_first_period_fails(self):
        # HIT rises 1.25 us into the ramp (0.9225 A), inside the first period after FCLR falls:
        # only one side's crest may have been compared, so no trip is read
        figs, out, rc = self.run_known(ktra=0.95, ktrb=0.9225, off=0.0)
        self.assertNotEqual(rc, 0, out[-2000:])
        self.assertIn('already set', out)
        self.assertNotIn('offset_over_delta', figs)

    def test_trip_just_after_the_first_period_is_read(self):
        # HIT rises 2.5 us into the ramp (0.925 A): read, half a crest step back
        figs, out, rc = self.run_known(ktra=0.95, ktrb=0.925, off=0.0)
        self.assertEqual(rc, 0, out[-2000:])
        self.assertAlmostEqual(figs['trip_a130_mv'], 0.925 * 130 - 0.065, delta=0.01)


class HitCount(unittest.TestCase):
    """pkdet_step: ten decisions against the expected 1 0 0 1 0 per tone."""
    blocks = (measure_block('benches/pkdet_step.sp', 'hit decision'),
              measure_block('benches/pkdet_step.sp', 'hit count'))

    def count(self, values='', **p):
        return run_case('pkdet_step_count.sp', self.blocks, {k: repr(v) for k, v in p.items()}, values)

    def test_all_right(self):
        figs, out, rc = self.count()
        self.assertEqual(rc, 0, out[-2000:])
        self.assertNotIn('Error', out)
        self.assertEqual(figs['hit_errors'], 0)
        self.assertEqual(figs['hit_up_100k'], 1)
        self.assertEqual(figs['hit_zero_1m'], 0)
        self.assertAlmostEqual(figs['gap_up_100k_mv'], 3.0, delta=0.01)
        self.assertAlmostEqual(figs['drift_down_1m_mv'], 0.0, delta=1e-6)

    def test_one_planted_wrong_decision(self):
        # each position in turn: a miss where a hit is expected, or a false hit
        for k, v in ((0, 0.0), (1, 1.8), (8, 0.0), (9, 1.8)):
            figs, out, rc = self.count('let hp[%d] = %r' % (k, v))
            self.assertEqual(rc, 0, out[-2000:])
            self.assertEqual(figs['hit_errors'], 1, msg=k)

    def test_two_wrong_decisions(self):
        figs, out, rc = self.count('let hp[2] = 1.8\nlet hp[3] = 0')
        self.assertEqual(figs['hit_errors'], 2)

    def test_known_drift(self):
        # HOLD rising 10 V/s: 8 periods of 100 kHz are 0.8 mV, of 1 MHz 0.08 mV
        figs, out, rc = self.count(dr=10.0)
        self.assertEqual(rc, 0, out[-2000:])
        self.assertAlmostEqual(figs['drift_up_100k_mv'], 0.8, delta=0.005)
        self.assertAlmostEqual(figs['drift_up_1m_mv'], 0.08, delta=0.001)

    def test_undecided_hit_fails(self):
        # HIT at 0.5 V when it is read: neither a hit nor a miss, and no count
        figs, out, rc = self.count('let hp[6] = 0.5')
        self.assertNotEqual(rc, 0, out[-2000:])
        self.assertIn('undecided', out)
        self.assertNotIn('hit_errors', figs)

    def test_missing_hit_fails(self):
        figs, out, rc = run_case('pkdet_step_count.sp', self.blocks,
                                 subs={'Bhit hit 0': 'Bhit hitx 0'})
        self.assertNotEqual(rc, 0, out[-2000:])
        self.assertNotIn('hit_errors', figs)

    def test_missing_block_fails(self):
        with self.assertRaises(ValueError):
            measure_block('benches/pkdet_step.sp', 'no such block')


if __name__ == '__main__':
    unittest.main()
