"""Tests of the measurement of benches/biquad_cmfb.sp (the drawn biquad's CMFB loops, row
biquad_cmfb_pm): its loop-gain and phase-margin lines, and its worst of four margins.

The lines are taken from the deck itself (between its '* --- measure: NAME (begin)' and '(end)'
markers) and run in ngspice on the cases that tests/test_measures.py uses for benches/cmfb.sp.
Run from the project's root: python3 -m unittest tests.test_biquad_cmfb
"""
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from deck_blocks import measure_block  # noqa: E402
import test_measures as tm  # noqa: E402

DECK = 'benches/biquad_cmfb.sp'


class PhaseMargin(unittest.TestCase):
    block = measure_block(DECK, 'loop gain and phase margin')

    def test_same_lines_as_the_filter_bench(self):
        # one method for the schematic filter's loops and the drawn biquad's
        self.assertEqual(self.block, measure_block('benches/cmfb.sp', 'loop gain and phase margin'))

    def test_known_loop_and_gain_doubled(self):
        for g1 in ('1m', '2m'):
            figs, out = tm.run_case('cmfb_twopole.sp', self.block, {'g1s': g1})
            self.assertIn('pm_tp_case_deg', figs, out[-2000:])
            want = tm.twopole_pm(float(g1.replace('m', 'e-3')))
            self.assertAlmostEqual(figs['pm_tp_case_deg'], want, delta=1.0)
        # a factor of 2 in loop gain moves the margin by more than the tolerance
        self.assertGreater(abs(tm.twopole_pm(1e-3) - tm.twopole_pm(2e-3)), 3.0)


class WorstMargin(unittest.TestCase):
    block = measure_block(DECK, 'worst')
    names = ['pm_%s_%s_deg' % (n, l) for l in ('lo', 'hi') for n in ('n1', 'n2')]

    def worst(self, vals):
        lines = '\n'.join('let %s = %r' % (n, v) for n, v in zip(self.names, vals))
        figs, out = tm.run_case('cmfb_worst.sp', self.block, values=lines)
        self.assertIn('pm_deg', figs, out[-2000:])
        return figs['pm_deg']

    def test_ascending_and_descending(self):
        vals = [56.0, 61.5, 70.0, 83.0]
        self.assertEqual(self.worst(vals), 56.0)
        self.assertEqual(self.worst(vals[::-1]), 56.0)

    def test_minimum_in_the_middle(self):
        self.assertEqual(self.worst([80.0, 47.5, 90.0, 80.0]), 47.5)
        self.assertEqual(self.worst([80.0, 90.0, 47.5, 80.0]), 47.5)

    def test_missing_margin_fails(self):
        # a loop without a margin (first, middle or last) may not be read as a pass
        for gone in (0, 2, 3):
            lines = '\n'.join('let %s = 60' % n for i, n in enumerate(self.names) if i != gone)
            figs, out = tm.run_case('cmfb_worst.sp', self.block, values=lines, clean=False)
            self.assertIn('Error', out)
            self.assertNotIn('pm_deg', figs)


if __name__ == '__main__':
    unittest.main()
