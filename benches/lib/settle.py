#!/usr/bin/env python3
"""settle: the bias lines after a supply ramp against their operating point (bench bias_startup).

For each line, over a sampled record v(t) and its DC value v_dc:

    err      v at the end of the record minus v_dc (V)
    t_in     the time after which v stays within tol * |v_dc| of v_dc to the end of the record

and over all lines settle = max(t_in) - t_ramp_end, the settling time after the supply has reached
its value.

Functions:

    settle_time(t, v, v_dc, tol) -> t_in (s); raises MeasureError when the last sample is outside
        the band (the line never settles inside the record)
    measure(t, lines, dc, tol, t_ramp_end) -> (errors {name: V}, settle s, worst name)

Command (the `post` of benches/bias_startup.sp):

    settle.py [DIR]   reads DIR/bias_startup.txt (wrdata: time, v(vdd) and the lines) and
                      DIR/bias_startup_dc.txt (wrdata of the operating point: one row, the same lines);
                      default DIR: $SIGNOFF_DIR. Prints per line <name>_v = settled value,
                      <name>_dc_v = DC value, then err_mv = the largest |err| (mV, signed), settle_us =
                      the settling time after the ramp (us). Exits non-zero and prints no figure when a
                      file, a column or a number is missing or garbled, or a line does not settle.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import record  # noqa: E402

TOL = 0.01                      # within 1 % of the DC value
LINES = ("iref", "vbp", "vcm", "vh", "vl")   # IREF is the VBN gate line
NAMES = {"iref": "vbn"}          # printed names
T_RAMP_END = 10.1e-6             # the deck's supply reaches VDD here


class MeasureError(Exception):
    """The record does not allow the measure; the row must fail."""


def _finite(seq, what):
    for x in seq:
        if not (isinstance(x, (int, float)) and math.isfinite(x)):
            raise MeasureError("%s holds a value that is not a finite number: %r" % (what, x))


def settle_time(t, v, v_dc, tol=TOL):
    """Time after which v stays within tol * |v_dc| of v_dc (the sample after the last one outside)."""
    t, v = list(t), list(v)
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("record of %d times and %d values" % (len(t), len(v)))
    _finite(t, "the time column")
    _finite(v, "the record")
    _finite([v_dc], "the DC value")
    if any(b < a for a, b in zip(t, t[1:])):
        raise MeasureError("time column is not increasing")
    band = tol * abs(v_dc)
    if not band > 0:
        raise MeasureError("DC value %g gives no band" % v_dc)
    if abs(v[-1] - v_dc) > band:
        raise MeasureError("the line ends %.4g V from its DC value (band %.4g V)" % (v[-1] - v_dc, band))
    last_out = None
    for k in range(len(v)):
        if abs(v[k] - v_dc) > band:
            last_out = k
    if last_out is None:
        return t[0]
    return t[last_out + 1]


def measure(t, lines, dc, tol=TOL, t_ramp_end=T_RAMP_END):
    """Errors at the end (V), the settling time after t_ramp_end (s) and the line that sets it."""
    if not lines:
        raise MeasureError("no lines")
    errors = {}
    worst_name, worst_t = None, None
    for name, v in lines.items():
        if name not in dc:
            raise MeasureError("no DC value for %s" % name)
        t_in = settle_time(t, v, dc[name], tol)
        errors[name] = v[-1] - dc[name]
        if worst_t is None or t_in > worst_t:
            worst_name, worst_t = name, t_in
    return errors, max(worst_t - t_ramp_end, 0.0), worst_name


def read_record(path):
    """Return (names, {name: list of floats}) from a wrdata file with a header line, names in
    lower case; one data row is enough (the DC record)."""
    return record.read_table(path, MeasureError, min_rows=1, lower=True)


def column(cols, name):
    key = "v(%s)" % name
    if key not in cols:
        raise MeasureError("column %s missing (have %s)" % (key, ", ".join(cols)))
    return cols[key]


def main(argv):
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("settle: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        names, rec = read_record(os.path.join(run_dir, "bias_startup.txt"))
        _, dcrec = read_record(os.path.join(run_dir, "bias_startup_dc.txt"))
        t = rec[names[0]]
        lines = {n: column(rec, n) for n in LINES}
        dc = {}
        for n in LINES:
            col = column(dcrec, n)
            if len(col) != 1:
                raise MeasureError("bias_startup_dc.txt holds %d rows for %s, not one" % (len(col), n))
            dc[n] = col[0]
        errors, settle, worst = measure(t, lines, dc)
    except MeasureError as e:
        print("settle: FAILED: %s" % e, file=sys.stderr)
        return 1
    for n in LINES:
        p = NAMES.get(n, n)
        print("%s_v = %.5f" % (p, lines[n][-1]))
        print("%s_dc_v = %.5f" % (p, dc[n]))
    big = max(errors.values(), key=abs)
    print("err_mv = %.3f" % (1000.0 * big))
    print("settle_us = %.4f" % (1e6 * settle))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
