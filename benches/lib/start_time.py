#!/usr/bin/env python3
"""start_time: the oscillator's start-up time from reset release (row osc_start, design review R12).

Reads the wrdata file that benches/osc_start.sp writes in its run folder (one time column and the
columns v(tone), v(rst_n), v(vdd), with a header line of vector names) and prints

    start_us = N

N is the time, in us, from RST_N's release (its first rising crossing of VDD/2) to the third rising
TONE edge whose period (time since the rising edge before it) is within 5 % of the steady period.
The steady period is the mean of the last three TONE periods of the record.

It exits non-zero, and prints no figure, when the file is missing or garbled, when a column is
missing, when RST_N is never released, when TONE has fewer than 6 rising edges after the release
(so that no steady period can be told, as with a stuck latch), or when no third edge qualifies.

Usage: start_time.py [FILE]   (default: $SIGNOFF_DIR/osc_start.txt)
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import record  # noqa: E402

FILE_NAME = "osc_start.txt"
TOLERANCE = 0.05   # a period within 5 % of the steady one
N_QUALIFY = 3      # the third such edge
N_STEADY = 3       # periods averaged at the end of the record for the steady period
MIN_RISES = N_STEADY + 3


class MeasureError(Exception):
    """The record does not allow the measure; the row must fail."""


def read_record(path):
    """Return {column name: list of floats} from a wrdata file with a header line."""
    names, cols = record.read_table(path, MeasureError)
    t = cols[names[0]]
    if any(b < a for a, b in zip(t, t[1:])):
        raise MeasureError("%s: time column is not increasing" % path)
    return cols


def column(cols, name):
    for key in cols:
        if key.lower() == name.lower():
            return cols[key]
    raise MeasureError("column %s missing (have %s)" % (name, ", ".join(cols)))


def rising_edges(t, v, level):
    """Times where v crosses level upwards, linearly interpolated (record.rising_crossings)."""
    return record.rising_crossings(t, v, level)


def start_time(t, tone, rst_n, vdd):
    """Start-up time in seconds (see the module's text)."""
    level = 0.5 * vdd[-1]
    if not level > 0:
        raise MeasureError("VDD at the end of the record is %g V" % vdd[-1])
    releases = rising_edges(t, rst_n, level)
    if not releases:
        raise MeasureError("RST_N is never released")
    t_rel = releases[0]
    rises = [x for x in rising_edges(t, tone, level) if x > t_rel]
    if len(rises) < MIN_RISES:
        raise MeasureError("TONE has %d rising edges after the release, fewer than %d"
                           % (len(rises), MIN_RISES))
    periods = [b - a for a, b in zip(rises, rises[1:])]
    steady = sum(periods[-N_STEADY:]) / N_STEADY
    count = 0
    for edge, period in zip(rises[1:], periods):
        if abs(period - steady) <= TOLERANCE * steady:
            count += 1
            if count == N_QUALIFY:
                return edge - t_rel
    raise MeasureError("only %d TONE edges have a period within %.0f %% of the steady %.4g s"
                       % (count, 100 * TOLERANCE, steady))


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            print("start_time: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(run_dir, FILE_NAME)
    try:
        cols = read_record(path)
        t = cols[next(iter(cols))]
        ts = start_time(t, column(cols, "v(tone)"), column(cols, "v(rst_n)"), column(cols, "v(vdd)"))
    except MeasureError as e:
        print("start_time: FAILED: %s" % e, file=sys.stderr)
        return 1
    print("start_us = %.4f" % (ts * 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
