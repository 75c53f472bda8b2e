#!/usr/bin/env python3
"""periods: regularity of the oscillator's tone (row osc_irregular).

A period is the time between two rising crossings of a square wave (TONE) through a level, linearly
interpolated between samples. Over a window of at least MIN_PERIODS periods the measure gives

    count      the number of periods more than TOL (5 %) off the mean period of the window
    worst_pct  the deviation of the period farthest from that mean, in % of it, with its sign
               (+: longer, -: shorter)

Functions (benches/chain.py calls them on the chain's oscillator record too):

    irregular(times, tol=TOL, min_periods=MIN_PERIODS) -> Regularity
        times: rising crossing times in s, increasing
    irregular_waveform(t, v, level, t_from=None, t_to=None, tol=TOL, min_periods=MIN_PERIODS)
        -> Regularity, from a sampled waveform (crossings of `level`, upwards, inside the window)
    rising_crossings(t, v, level) -> list of times

Each raises MeasureError (and the row must fail) when the input is not finite, not increasing,
or holds fewer than min_periods periods.

Command (the `post` of benches/osc_reg.sp):

    periods.py [DIR]   reads DIR/osc_reg_<tag>.txt for each tag in TAGS (default DIR:
                       $SIGNOFF_DIR), a wrdata file with a header line whose first column is time
                       and which holds v(tone) and v(vdd); the window is from the first rising
                       crossing of v(rst_n) (VDD/2), after SKIP_RISES rising TONE crossings (the
                       start-up, which row osc_start covers), to the end of the record. Prints per
                       tag irregular_<tag> = N, worst_dev_<tag>_pct = X, period_<tag>_us = P,
                       n_periods_<tag> = M, then irregular_periods = the sum over the tags and
                       worst_dev_pct = the larger deviation of the two (signed).
                       Exits non-zero and prints no sum when any record fails.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import record  # noqa: E402

TOL = 0.05          # a period more than 5 % off the mean counts as irregular
MIN_PERIODS = 40    # the mean is taken over at least 40 periods
TAGS = ("2u", "0p4u")
SKIP_RISES = 4      # TONE rises after RST_N's release left out: the start-up (row osc_start covers it)


class MeasureError(Exception):
    """The record does not allow the measure; the row must fail."""


class Regularity:
    def __init__(self, count, worst_pct, mean, n):
        self.count = count          # periods more than tol off the mean
        self.worst_pct = worst_pct  # signed deviation of the farthest period, % of the mean
        self.mean = mean            # mean period, s
        self.n = n                  # periods in the window

    def __repr__(self):
        return "Regularity(count=%d, worst_pct=%.3f, mean=%.6g, n=%d)" % (
            self.count, self.worst_pct, self.mean, self.n)


def _finite(seq, what):
    for x in seq:
        if not (isinstance(x, (int, float)) and math.isfinite(x)):
            raise MeasureError("%s holds a value that is not a finite number: %r" % (what, x))


def irregular(times, tol=TOL, min_periods=MIN_PERIODS):
    """Regularity of the periods between successive crossing times (s)."""
    times = list(times)
    _finite(times, "the crossing times")
    if len(times) < min_periods + 1:
        raise MeasureError("%d crossings give %d periods, fewer than %d"
                           % (len(times), max(len(times) - 1, 0), min_periods))
    periods = [b - a for a, b in zip(times, times[1:])]
    if any(p <= 0 for p in periods):
        raise MeasureError("crossing times are not increasing")
    mean = sum(periods) / len(periods)
    devs = [(p - mean) / mean for p in periods]
    count = sum(1 for d in devs if abs(d) > tol)
    worst = max(devs, key=abs)
    return Regularity(count, 100.0 * worst, mean, len(periods))


def rising_crossings(t, v, level):
    """Times where v crosses level upwards, linearly interpolated (record.rising_crossings)."""
    return record.rising_crossings(t, v, level)


def irregular_waveform(t, v, level, t_from=None, t_to=None, tol=TOL, min_periods=MIN_PERIODS):
    """Regularity of a sampled square wave's rising crossings of `level` inside [t_from, t_to]."""
    t, v = list(t), list(v)
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("waveform of %d times and %d values" % (len(t), len(v)))
    _finite(t, "the time column")
    _finite(v, "the waveform")
    if any(b < a for a, b in zip(t, t[1:])):
        raise MeasureError("time column is not increasing")
    xs = rising_crossings(t, v, level)
    if t_from is not None:
        xs = [x for x in xs if x >= t_from]
    if t_to is not None:
        xs = [x for x in xs if x <= t_to]
    return irregular(xs, tol, min_periods)


def read_record(path):
    """Return (names, {name: list of floats}) from a wrdata file with a header line."""
    return record.read_table(path, MeasureError)


def column(cols, name):
    for key in cols:
        if key.lower() == name.lower():
            return cols[key]
    raise MeasureError("column %s missing (have %s)" % (name, ", ".join(cols)))


def record_regularity(path):
    """Regularity of TONE in one osc_reg record, from the SKIP_RISES-th TONE rise after RST_N's release to the end."""
    names, cols = read_record(path)
    t = cols[names[0]]
    tone, rst, vdd = column(cols, "v(tone)"), column(cols, "v(rst_n)"), column(cols, "v(vdd)")
    level = 0.5 * vdd[-1]
    if not level > 0:
        raise MeasureError("%s: VDD at the end of the record is %g V" % (path, vdd[-1]))
    rel = rising_crossings(t, rst, level)
    if not rel:
        raise MeasureError("%s: RST_N is never released" % path)
    rises = [x for x in rising_crossings(t, tone, level) if x > rel[0]]
    if len(rises) <= SKIP_RISES:
        raise MeasureError("%s: TONE rises %d times after RST_N's release" % (path, len(rises)))
    return irregular_waveform(t, tone, level, t_from=rises[SKIP_RISES - 1])


def main(argv):
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("periods: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    total = 0
    worst = None
    ok = True
    for tag in TAGS:
        path = os.path.join(run_dir, "osc_reg_%s.txt" % tag)
        try:
            r = record_regularity(path)
        except MeasureError as e:
            print("periods: FAILED (%s): %s" % (tag, e), file=sys.stderr)
            ok = False
            continue
        print("irregular_%s = %d" % (tag, r.count))
        print("worst_dev_%s_pct = %.4f" % (tag, r.worst_pct))
        print("period_%s_us = %.5f" % (tag, r.mean * 1e6))
        print("n_periods_%s = %d" % (tag, r.n))
        total += r.count
        if worst is None or abs(r.worst_pct) > abs(worst):
            worst = r.worst_pct
    if not ok:
        return 1
    print("irregular_periods = %d" % total)
    print("worst_dev_pct = %.4f" % worst)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
