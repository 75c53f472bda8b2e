"""pkdet_params: the detector's figures that the real-number model reads (model/pkdet_model.sv),
at one tone, from one transient of the transistor detector.

Product code of bident-sine (tests: tests/test_pkdet_params.py). The model's detector is

    TRACK = 1: HIT when v > held (1 + eps + off)      TRACK = 0: HIT when v > held (1 - delta + off)
    off = offset_of_delta x delta;  held drifts by droop (mV/us, positive = upward creep)

with v and held differential (OUTP - OUTN, peak). measure(f_hz, run, tag) returns
dict(delta=.., eps=.., offset_of_delta=.., droop_mv_per_us=..) for the tone f_hz.

The deck (one transient, T = 1 / f_hz, every event on a zero crossing of the sine):
  - the filter's output model of benches/pkdet_droop.sp and pkdet_step.sp: a sine of peak
    differential amplitude a(t) about VDD/2, through 20 kohm per side into OUTP/OUTN with the
    0.5 pF pin load; the detector's controls through the core's kit buffers (5 ns edges);
    HIT into one kit buffer input (the logic's);
  - the detector is the core's own pkdet instance line (xpkd of spice/core.spice, with its wire
    loads) beside the core's bias instance, by chain.core_lines: bias, detector and the control
    buffers alone, not the oscillator, DAC and filter before it in the core. Under mismatch the
    detector then draws other devices than in the chain (a deck of one sample draws devices in
    netlist order), a sample of the same spread, not the same chip. The cost decided it: with
    the core's oscillator, DAC and filter in the deck (static, the filter's output cut from
    OUTP) 10 us of this transient at 1 MHz took 19.5 s of CPU against 1.5 s (tt, one thread,
    and 14.6 s even with those blocks' ports all grounded), against a budget of 20 s for both
    tones;
  - the operating point with CLR = 1, FCLR = 1, TRACK = 0, UPD = 0; CLR falls at 0.5 T;
  - UPDATE (UPD = 1) from 1 T for N_UPDATE = 8 periods (one tick of the logic) at the held
    amplitude A: HOLD rises from clear to the crest;
  - hold in the scan state (UPD = 0, TRACK = 0, HIT held clear by FCLR) with the sine still at
    A for 1 + N_DROOP periods;
  - TRACK = 0 trip, in two ramps of the amplitude, each from a zero crossing with FCLR high for
    its first half period: a coarse ramp from LO0 A to HI0 A rising by COARSE (1 %) of A a
    period, and a fine ramp for N_FINE periods rising by FINE (0.2 %) of A a period from
    FINE_BELOW (1.5 %) of A under the coarse reading. The coarse reading is an ideal
    track-and-hold of the amplitude in the bench that holds from HIT's rise in the coarse ramp
    (so the fine ramp's start depends on the detector, not on a fixed span of all corners and
    seeds at the fine rate, which would cost three times the periods);
  - TRACK = 1 trip: TRACK rises with the next coarse ramp (LO1 A to HI1 A), then a fine ramp the
    same way.

How each figure is taken from the record (v(hit), HOLD, HB and VZ of the detector, a(t) and the
coarse readings):
  - a ramp's reading: the amplitude a(t) at the first sample where HIT is over 0.9 V, read from a
    whole period after FCLR falls (so that both sides' crests were compared under the trip
    first: a HIT in that period, or none in the ramp, raises). The coarse reading must equal the
    track-and-hold's value (else raises). The trip is the fine reading less half a period of the
    fine ramp: HIT sets at the first crest over the trip, and the same side's crest a period
    before was under it (each side's comparator sees its own crest once a period; with mismatch
    one side trips first). Resolution +-0.1 % of A (0.5 period of 0.2 %).
    r0 = trip0 / A, r1 = trip1 / A.
  - delta: the part of the TRACK = 0 trip proportional to the held value, the capacitor ratio
    that makes it: at the end of UPDATE the plate of CB2 leaves HB (the follower of HOLD) for VZ
    (the follower of VCM), and HOLD falls by delta (HB - VZ) (charge sharing; the detector's
    note docs/notes/pkdet-ratio-by-capacitance.md). delta = (HOLD_u - HOLD_0) / (HB_u - VZ_0),
    HOLD_u and HB_u read 0.05 T before UPD falls, HOLD_0 and VZ_0 one period after. This is the
    "equivalent" of pkdet_droop's two held amplitudes: the ratio is read where it is made, and
    everything else in the trip (the update's landing, the comparators' decision offset, the
    followers' offsets) is the offset, off = r0 - (1 - delta), at the held amplitude A.
  - offset_of_delta = off / delta.
  - eps = r1 - 1 - off, so that the model's two thresholds equal the two trips at A.
  - droop: HOLD's drift over N_DROOP whole periods of the hold (same phase: from one period
    after UPD falls), in the trip's differential terms: droop_mv_per_us = 2 dHOLD/dt / r0 (a
    trip is 2 (HOLD - VCM) plus offsets, and the model scales held by r0). Signed.
Simulator's spread (tt, one sample): the trips move by up to 0.1 % of A at 1 MHz and 0.3 % at
100 kHz between largest steps of T/133, T/200 and T/400 (the last charge pulse of UPDATE lands
HOLD a little differently), so offset_of_delta reads to about +-0.03 at 1 MHz and +-0.06 at
100 kHz; the drift reads to some 1e-5 mV/us (the same runs), far under the logic's bound.
Any failure raises MeasureError; no figure comes from a failed run.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spectrum import MeasureError, read_wrdata  # noqa: E402,F401

# the timeline, in tone periods
T_CLR_END = 0.5             # CLR falls (the operating point is taken with CLR = 1)
T_UPD = 1.0                 # UPDATE starts
N_UPDATE = 8                # one tick of the logic (8 tone periods)
N_DROOP = 4                 # whole periods of hold over which the drift is read
COARSE = 0.01               # rise of the coarse ramps, a fraction of A a period
FINE = 0.002                # rise of the fine ramps, a fraction of A a period
FINE_BELOW = 0.015          # a fine ramp starts this far (of A) under the coarse reading ..
N_FINE = 9                  # .. and rises for this many periods (to 0.3 % of A over it)
LO0, HI0 = 0.88, 0.99       # TRACK = 0 coarse ramp (1 - delta + off: delta ~5 %, offsets of some %)
LO1, HI1 = 0.94, 1.06       # TRACK = 1 coarse ramp (1 + eps + off: eps ~1 %; under 0.995 in ss_cold seeds)
STEPS_PER_PERIOD = 150      # the transient's largest step, T / 150
HIT_HIGH = 0.9              # V: HIT read as set (kit buffer output, VDD 1.62 .. 1.98)

# held amplitude (peak differential) at each tone: the chain's output at the reference code
AMPLITUDE_V = {1e6: 0.110, 1e5: 0.100}


def plan(f_hz):
    """The timeline in seconds (see the module's docstring) and the period T."""
    T = 1.0 / f_hz
    t_u = T_UPD + N_UPDATE                       # UPD falls
    t_d0 = t_u + 1.0                             # droop window
    t_d1 = t_d0 + N_DROOP
    c0 = t_d1                                    # TRACK = 0: coarse, then fine
    f0 = c0 + math.ceil((HI0 - LO0) / COARSE - 1e-9)
    c1 = f0 + N_FINE                             # TRACK = 1: coarse, then fine
    f1 = c1 + math.ceil((HI1 - LO1) / COARSE - 1e-9)
    t_end = f1 + N_FINE
    p = dict(clr_end=T_CLR_END, upd0=T_UPD, upd1=t_u, d0=t_d0, d1=t_d1, c0=c0, f0=f0, c1=c1,
             f1=f1, end=t_end)
    return {k: v * T for k, v in p.items()}, T


def amplitude(t, a_held, p, T, sh0, sh1):
    """The bench's amplitude a(t) (numpy or float) for the coarse readings sh0, sh1 (V)."""
    t = np.asarray(t, dtype=float)
    a = np.where(t < p["c0"], a_held, 0.0)
    coarse = lambda lo, hi, c: a_held * np.minimum(lo + COARSE * (t - c) / T, hi)
    fine = lambda sh, f: sh + a_held * (-FINE_BELOW + FINE * np.minimum(t - f, N_FINE * T) / T)
    a = np.where((t >= p["c0"]) & (t < p["f0"]), coarse(LO0, HI0, p["c0"]), a)
    a = np.where((t >= p["f0"]) & (t < p["c1"]), fine(sh0, p["f0"]), a)
    a = np.where((t >= p["c1"]) & (t < p["f1"]), coarse(LO1, HI1, p["c1"]), a)
    a = np.where(t >= p["f1"], fine(sh1, p["f1"]), a)
    return a


def deck(f_hz, a_held):
    """The body of the deck (after the header, the cells and the project's levels); {DATA} stands
    for the record's path."""
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    import chain   # benches/chain.py: the core's instance lines and supplies
    p, T = plan(f_hz)
    step = T / STEPS_PER_PERIOD
    e = 5e-9
    g = lambda k: f"{p[k]:.6e}"
    win = lambda a, b: f"u(time - {g(a)}) * u({g(b)} - time)"
    cr, fr = COARSE / T, FINE / T
    # the amplitude as amplitude() above: A; coarse ramp; fine ramp about the coarse reading v(sh0);
    # the same for TRACK = 1 about v(sh1)
    amp = (f"{a_held:.6e} * u({g('c0')} - time)"
           f" + {win('c0', 'f0')} * {a_held:.6e} * min({LO0} + {cr:.6e} * (time - {g('c0')}), {HI0})"
           f" + {win('f0', 'c1')} * (v(sh0) + {a_held:.6e} * (-{FINE_BELOW} + {fr:.6e} * (time - {g('f0')})))"
           f" + {win('c1', 'f1')} * {a_held:.6e} * min({LO1} + {cr:.6e} * (time - {g('c1')}), {HI1})"
           f" + u(time - {g('f1')}) * (v(sh1) + {a_held:.6e} * (-{FINE_BELOW} + {fr:.6e} * min(time - {g('f1')}, {N_FINE * T:.6e}))))")

    def pwl(points):
        return "PWL(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"

    clr = pwl([(0, "{vdd}"), (p["clr_end"], "{vdd}"), (p["clr_end"] + e, 0)])
    upd = pwl([(0, 0), (p["upd0"], 0), (p["upd0"] + e, "{vdd}"), (p["upd1"], "{vdd}"), (p["upd1"] + e, 0)])
    pts = [(0, "{vdd}")]
    for k in ("c0", "f0", "c1", "f1"):           # FCLR high from each ramp's start for half a period
        if k != "c0":
            pts += [(p[k], 0), (p[k] + e, "{vdd}")]
        pts += [(p[k] + T / 2, "{vdd}"), (p[k] + T / 2 + e, 0)]
    fclr = pwl(pts)
    trk = pwl([(0, 0), (p["c1"], 0), (p["c1"] + e, "{vdd}")])
    return f"""
* pkdet_params at {f_hz:.6g} Hz, held amplitude {a_held * 1e3:.1f} mV peak differential
{chain.supplies(0.0, ["bias", "pkd", "buf"])}* (ITUN has no block in this deck: 0 A)
* filter's output model: CM = VDD/2, peak differential amplitude v(amp), 20 kohm per side
Bamp amp 0 V = {amp}
Bp sp 0 V = {{vdd}}/2 + 0.5 * v(amp) * sin(6.283185307 * {f_hz:.6e} * time)
Bn sn 0 V = {{vdd}}/2 - 0.5 * v(amp) * sin(6.283185307 * {f_hz:.6e} * time)
Rsp sp outp 20k
Rsn sn outn 20k
* pin load: 0.5 pF per side
cloadp outp 0 0.5p
cloadn outn 0 0.5p
* the coarse readings: ideal track-and-holds of the amplitude, tracking while HIT is low in the
* coarse ramp (sh0: TRACK = 0, sh1: TRACK = 1), holding from HIT's rise
Bsa sa 0 V = v(amp)
Bq0 q0 0 V = u({g('f0')} - time) * u({HIT_HIGH} - v(hit))
Bq1 q1 0 V = u(time - {g('c1')}) * u({g('f1')} - time) * u({HIT_HIGH} - v(hit))
S0 sa sh0 q0 0 swsh
S1 sa sh1 q1 0 swsh
Csh0 sh0 0 10p
Csh1 sh1 0 10p
.model swsh sw vt=0.5 vh=0.1 ron=100 roff=1e15
* the detector's controls as the logic gives them, into the core's kit buffers
vclr clr_i 0 {clr}
vupd upd_i 0 {upd}
vfclr fclr_i 0 {fclr}
vtrack track_i 0 {trk}
* the core's bias and detector instances and its control buffers
{chain.core_lines(["xbias", "xpkd", "xbclr", "xbtrk", "xbfcl", "xbupd"])}* HIT into the logic: one kit buffer input as load
xbh hit 0 0 vdd_buf vdd_buf hit_l sky130_fd_sc_hd__buf_2
.save v(hit) v(amp) v(xpkd.hold) v(xpkd.hb) v(xpkd.vz) v(sh0) v(sh1)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran {step:.4e} {p['end']:.6e} 0 {step:.4e}
wrdata {{DATA}} v(hit) v(amp) v(xpkd.hold) v(xpkd.hb) v(xpkd.vz) v(sh0) v(sh1)
.endc
"""


def _at(t, y, when):
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"record ends before {when:.4e} s (covers {t[0]:.4e} .. {t[-1]:.4e})")
    return float(np.interp(when, t, y))


def first_hit(t, amp, hit, t_fclr, t_stop, T, what):
    """The amplitude at the first sample with HIT set, read from a whole period after FCLR falls
    (both sides' crests compared first) to t_stop; raises if HIT is set there at once or never."""
    win = (t >= t_fclr + T) & (t <= t_stop)
    if np.count_nonzero(win) < 10:
        raise MeasureError(f"{what}: no samples in the read window")
    hw, aw = hit[win], amp[win]
    if hw[0] > HIT_HIGH:
        raise MeasureError(f"{what}: HIT already set at the start of the ramp (trip under its start)")
    on = np.nonzero(hw > HIT_HIGH)[0]
    if len(on) == 0:
        raise MeasureError(f"{what}: HIT never set in the ramp (trip over its end)")
    return float(aw[on[0]])


def figures(path, f_hz, a_held):
    """The model's four figures from the record PATH of deck(f_hz, a_held), with the trip
    ratios: dict(delta, eps, offset_of_delta, droop_mv_per_us, r0, r1)."""
    names, cols = read_wrdata(path)
    want = ["v(hit)", "v(amp)", "v(xpkd.hold)", "v(xpkd.hb)", "v(xpkd.vz)", "v(sh0)", "v(sh1)"]
    missing = [w for w in want if w not in cols]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    for name in want:
        if not np.all(np.isfinite(cols[name])):
            raise MeasureError(f"{path}: {name} is not finite")
    t = cols[names[0]]
    hit, amp = cols["v(hit)"], cols["v(amp)"]
    hold, hb, vz = cols["v(xpkd.hold)"], cols["v(xpkd.hb)"], cols["v(xpkd.vz)"]
    p, T = plan(f_hz)
    if t[-1] < p["end"] * (1 - 1e-6):
        raise MeasureError(f"{path}: the record stops at {t[-1]:.4e} s, before {p['end']:.4e} s")
    trips = []
    for c, f, nxt in (("c0", "f0", "c1"), ("c1", "f1", "end")):
        what = f"TRACK = {c[1]}"
        # coarse: the crest that set HIT; the track-and-hold must hold that amplitude
        a_c = first_hit(t, amp, hit, p[c] + T / 2, p[f], T, what + ", coarse ramp")
        sh = _at(t, cols[f"v(sh{c[1]})"], p[f])
        if abs(sh - a_c) > 0.001 * a_held:
            raise MeasureError(f"{what}: the coarse reading held {sh * 1e3:.3f} mV, HIT set at {a_c * 1e3:.3f} mV")
        # fine: the crest that set HIT less half a period of the ramp (the crest a period before,
        # on the same side, was under the trip)
        a_f = first_hit(t, amp, hit, p[f] + T / 2, p[nxt], T, what + ", fine ramp")
        trips.append(a_f - 0.5 * FINE * a_held)
    # the bench's own amplitude must be the one planned (a wrong record or deck is no reading);
    # samples within 1e-6 T of a step of the amplitude are left out of the comparison
    sh0, sh1 = _at(t, cols["v(sh0)"], p["f0"]), _at(t, cols["v(sh1)"], p["f1"])
    a_check = amplitude(t, a_held, p, T, sh0, sh1)
    away = np.all([np.abs(t - p[k]) > 1e-6 * T for k in ("c0", "f0", "c1", "f1")], axis=0)
    if np.max(np.abs(amp - a_check)[away]) > 1e-3 * a_held:
        raise MeasureError(f"{path}: v(amp) is not the planned amplitude")
    r0, r1 = trips[0] / a_held, trips[1] / a_held
    # charge sharing at the end of UPDATE: CB2's plate from HB to VZ
    t_u = p["upd1"] - 0.05 * T
    h_u, hb_u = _at(t, hold, t_u), _at(t, hb, t_u)
    h_0, vz_0 = _at(t, hold, p["d0"]), _at(t, vz, p["d0"])
    swing = hb_u - vz_0
    if swing < 0.1 * a_held / 2:
        raise MeasureError(f"HB - VZ at the end of UPDATE is {swing * 1e3:.2f} mV: HOLD did not rise")
    delta = (h_u - h_0) / swing
    if not 0 < delta < 0.5:
        raise MeasureError(f"delta {delta:.4f} is not a ratio under 1/2 (HOLD fell {(h_u - h_0) * 1e3:.3f} mV)")
    off = r0 - (1.0 - delta)
    eps = r1 - 1.0 - off
    # drift of HOLD over N_DROOP whole periods (same phase), in the trip's differential terms
    dh = _at(t, hold, p["d1"]) - _at(t, hold, p["d0"])
    droop = 2.0 * dh / (p["d1"] - p["d0"]) / r0          # V/s
    return dict(delta=delta, eps=eps, offset_of_delta=off / delta,
                droop_mv_per_us=droop * 1e3 / 1e6, r0=r0, r1=r1)


def measure(f_hz, run, tag, amplitude_v=None):
    """Run the deck at tone f_hz through run(name, body) (which writes NAME.sp in $SIGNOFF_DIR
    with the header, cells and levels, runs ngspice there and raises on any error) and return
    dict(delta, eps, offset_of_delta, droop_mv_per_us). Raises MeasureError on any failure."""
    a_held = amplitude_v if amplitude_v is not None else AMPLITUDE_V.get(f_hz)
    if a_held is None:
        raise MeasureError(f"no held amplitude for {f_hz} Hz")
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("SIGNOFF_DIR is not set: run under signoff")
    data = os.path.join(d, f"pkdet_{tag}.txt")
    if os.path.exists(data):
        os.remove(data)              # a record left from before is never read
    run(f"pkdet_{tag}", deck(f_hz, a_held).replace("{DATA}", data))
    r = figures(data, f_hz, a_held)
    return {k: r[k] for k in ("delta", "eps", "offset_of_delta", "droop_mv_per_us")}
