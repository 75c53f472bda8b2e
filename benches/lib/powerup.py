#!/usr/bin/env python3
"""powerup: the filter after a supply ramp or dip, alive or dead (bench filter_powerup, row
filter_powerup; design review D18).

Each case of benches/filter_powerup.sp is one record (wrdata: time, v(vdd), v(finp), v(finn),
v(outp), v(outn) and the six CMFB lines, columns named ...k<b>n<n>). For a record:

    t_up     the last time v(vdd) rises through 99 % of its last value (the supply's arrival:
             the ramp's end, or the dip's recovery)
    window   the last N_WIN whole periods of the input FINP - FINN (between its rising zero
             crossings), at the end of the record
    amp      the output OUTP - OUTN's half peak-to-peak over the window; amp_in the input's
    cm       the output's common mode (OUTP + OUTN)/2 less VDD/2, averaged over the window
    cmfb     each CMFB line's mean over the window
    dead     amp < AMP_FLOOR amp_in (the filter passes less than 1 % of the tone), or
             |cm| > CM_BAND (the outputs are not held at VDD/2)
    wake     for a live case, the time after t_up from which |cm(t)| <= CM_BAND holds to the end

Command (the `post` of benches/filter_powerup.sp):

    powerup.py [DIR]   reads DIR/filter_powerup_<case>.txt for each case of CASES (default DIR:
                       $SIGNOFF_DIR) and prints, per case, amp_mv_<case>, cm_mv_<case>,
                       cmfb_min_v_<case>, cmfb_max_v_<case> and, when it is alive, wake_us_<case>;
                       then over the cases dead_cases, amp_mv (the smallest), cmfb_min_v,
                       cmfb_max_v and wake_us (the longest, of the live cases; not printed when
                       none is alive). Exits non-zero and prints no figure when a file, a column
                       or a number is missing or garbled, the supply never arrives, or the input
                       has fewer than N_WIN whole periods after the supply's arrival.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import record  # noqa: E402

CASES = ("ramp", "slow", "dip")
FILE = "filter_powerup_%s.txt"
N_WIN = 3              # whole input periods at the end of the record
AMP_FLOOR = 0.01       # dead below 1 % of the input amplitude (-40 dB; the working chain ~ -12 dB)
CM_BAND = 0.15         # V: dead when the output common mode is further than this from VDD/2
UP_LEVEL = 0.99        # the supply has arrived at 99 % of its last value
CMFB_RE = re.compile(r"k[1-3]n[12]\)?$")


class MeasureError(Exception):
    """The record does not allow the measure; the row must fail."""


def supply_arrival(t, vdd):
    """The last time vdd rises through UP_LEVEL of its last value (linearly interpolated)."""
    final = vdd[-1]
    if not final > 0:
        raise MeasureError("the supply ends at %g V" % final)
    ups = record.rising_crossings(t, vdd, UP_LEVEL * final)
    if vdd[0] >= UP_LEVEL * final:
        ups = [t[0]] + ups
    if not ups:
        raise MeasureError("the supply never reaches %.0f %% of its last value" % (100 * UP_LEVEL))
    return ups[-1]


def window(t, vin, t_from, n=N_WIN):
    """(t0, t1): the last n whole periods of vin between rising zero crossings after t_from."""
    ups = [x for x in record.rising_crossings(t, vin, 0.0) if x > t_from]
    if len(ups) < n + 1:
        raise MeasureError("the input has %d rising crossings after the supply's arrival, %d needed"
                           % (len(ups), n + 1))
    return ups[-n - 1], ups[-1]


def _inside(t, t0, t1):
    idx = [k for k, x in enumerate(t) if t0 <= x <= t1]
    if len(idx) < 8:
        raise MeasureError("the window %.4g .. %.4g s holds %d samples" % (t0, t1, len(idx)))
    return idx


def case(t, cols):
    """The figures of one record: {'amp', 'amp_in', 'cm', 'cmfb': [..], 'dead', 'wake'} (V, s;
    wake is None for a dead case)."""
    need = ["v(vdd)", "v(finp)", "v(finn)", "v(outp)", "v(outn)"]
    for n in need:
        if n not in cols:
            raise MeasureError("column %s missing (have %s)" % (n, ", ".join(cols)))
    kcols = sorted(n for n in cols if CMFB_RE.search(n))
    if len(kcols) != 6:
        raise MeasureError("%d CMFB line columns (...k<b>n<n>), 6 needed" % len(kcols))
    if any(b <= a for a, b in zip(t, t[1:])):
        raise MeasureError("the time column is not increasing")
    vdd = cols["v(vdd)"]
    vin = [p - q for p, q in zip(cols["v(finp)"], cols["v(finn)"])]
    vout = [p - q for p, q in zip(cols["v(outp)"], cols["v(outn)"])]
    cmt = [(p + q) / 2 - s / 2 for p, q, s in zip(cols["v(outp)"], cols["v(outn)"], vdd)]
    t_up = supply_arrival(t, vdd)
    t0, t1 = window(t, vin, t_up)
    idx = _inside(t, t0, t1)
    amp = (max(vout[k] for k in idx) - min(vout[k] for k in idx)) / 2
    amp_in = (max(vin[k] for k in idx) - min(vin[k] for k in idx)) / 2
    if not amp_in > 0:
        raise MeasureError("the input has no amplitude in the window")
    cm = sum(cmt[k] for k in idx) / len(idx)
    cmfb = [sum(cols[n][k] for k in idx) / len(idx) for n in kcols]
    dead = amp < AMP_FLOOR * amp_in or abs(cm) > CM_BAND
    wake = None
    if not dead:
        last_out = None
        for k, x in enumerate(t):
            if x > t1:
                break
            if x >= t_up and abs(cmt[k]) > CM_BAND:
                last_out = k
        wake = 0.0 if last_out is None else t[last_out + 1] - t_up
    return {"amp": amp, "amp_in": amp_in, "cm": cm, "cmfb": cmfb, "dead": dead, "wake": wake,
            "t_up": t_up, "window": (t0, t1)}


def measure(records):
    """{case: figures} for {case: (t, cols)}, and the totals: (per_case, totals)."""
    if not records:
        raise MeasureError("no records")
    per = {name: case(t, cols) for name, (t, cols) in records.items()}
    live = [c["wake"] for c in per.values() if not c["dead"]]
    totals = {
        "dead_cases": sum(1 for c in per.values() if c["dead"]),
        "amp": min(c["amp"] for c in per.values()),
        "cmfb_min": min(min(c["cmfb"]) for c in per.values()),
        "cmfb_max": max(max(c["cmfb"]) for c in per.values()),
        "wake": max(live) if live else None,
    }
    return per, totals


def read(path):
    names, cols = record.read_table(path, MeasureError, lower=True)
    return cols[names[0]], {n: cols[n] for n in names[1:]}


def main(argv):
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("powerup: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        records = {c: read(os.path.join(run_dir, FILE % c)) for c in CASES}
        per, tot = measure(records)
    except MeasureError as e:
        print("powerup: FAILED: %s" % e, file=sys.stderr)
        return 1
    for name in CASES:
        c = per[name]
        print("amp_mv_%s = %.3f" % (name, 1e3 * c["amp"]))
        print("cm_mv_%s = %.2f" % (name, 1e3 * c["cm"]))
        print("cmfb_min_v_%s = %.4f" % (name, min(c["cmfb"])))
        print("cmfb_max_v_%s = %.4f" % (name, max(c["cmfb"])))
        if c["wake"] is not None:
            print("wake_us_%s = %.2f" % (name, 1e6 * c["wake"]))
    print("dead_cases = %d" % tot["dead_cases"])
    print("amp_mv = %.3f" % (1e3 * tot["amp"]))
    print("cmfb_min_v = %.4f" % tot["cmfb_min"])
    print("cmfb_max_v = %.4f" % tot["cmfb_max"])
    if tot["wake"] is not None:
        print("wake_us = %.2f" % (1e6 * tot["wake"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
