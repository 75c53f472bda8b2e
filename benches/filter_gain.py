"""Command bench filter_gain: the chain's AC peak gain over the code (design review D12).

The search (rtl/cal_ctrl.sv) ends at the detector's amplitude maximum; where the filter's peak
gain moves with the code, that maximum leaves the AC centre (docs/notes/model-search-gain-slope.md).
This bench measures the slope at its source, the transistor AC response of the chain.

Method (one corner, one sample, in $SIGNOFF_DIR):
  1. For each tone, I_TUN = f / (0.5 MHz/uA) (eq. 1, chain.HZ_PER_AMP; not trimmed: 0.2 and 2 uA).
  2. One ngspice run a tone: benches/chain.py's AC deck (chain.ac_deck: bias, oscillator held
     in reset, dac6, filter, detector and the kit buffers as in the core, in the core's order;
     the 0.5 pF a side pin load; the settled power-up as the operating point's last resort) at
     codes 0, 16, 32, 48 and 63, 100 points a decade over f_nom/2.5 .. 2.5 f_nom.
  3. Each code's peak |OUTP - OUTN| (chain.live_centre: the parabola's vertex in log f; a peak
     under -30 dB is no working operating point and fails the bench). The spread is the largest
     peak minus the smallest over the codes; gain_spread_db is the worse of the two tones.
  4. At code 32 the same run sweeps again, over f_nom/8 .. 8 f_nom (one biquad's -3 dB band is
     wider than the chain's sweep), and writes the filter's input and each biquad's node 1
     (filter_core's M1P/M1N, M2P/M2N, OUTP/OUTN): biquad b's response is its node 1 over its
     input, and its Q is f0 over its -3 dB bandwidth (exact for a second-order bandpass). The
     chain's own -3 dB bandwidth over its f0 (code 32, same sweep) is printed beside them.
Prints `name = number` figures only; exits non-zero when any simulation or measure fails.

usage: python3 benches/filter_gain.py
"""
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import chain  # noqa: E402
from chain import BenchError, spectrum  # noqa: E402

TONES = [("100k", 100e3), ("1m", 1e6)]
CODES = [0, 16, 32, 48, 63]
Q_CODE = 32                  # mid-code (architecture, calibration): each biquad's Q is taken here
PER_DECADE = 100
PROBE_SPAN = 8               # the node sweep at Q_CODE: f_nom/8 .. 8 f_nom
# filter_core's nets (spice/filter.spice), seen from the AC deck, where xfilt is a top-level
# instance (chain.core_lines): biquad b's input and node 1
FILTER_IN = ("finp", "finn")
NODES = [("xfilt.xcore.m1p", "xfilt.xcore.m1n"),     # biquad 1's node 1 (xb1's OUTP/OUTN)
         ("xfilt.xcore.m2p", "xfilt.xcore.m2n"),     # biquad 2's node 1 (xb2)
         ("outp", "outn")]                           # biquad 3's node 1, the chain's output
COLUMNS = ["h_in", "h_1", "h_2", "h_3"]


def gain_spread(peaks):
    """Largest minus smallest peak gain (dB) of {code: dB}; at least two codes."""
    if len(peaks) < 2:
        raise spectrum.MeasureError("a spread needs at least two codes")
    vals = list(peaks.values())
    if not all(math.isfinite(v) for v in vals):
        raise spectrum.MeasureError("a peak gain is not finite")
    return max(vals) - min(vals)


def worst(spreads):
    """(name, value) of the largest of {name: spread}."""
    if not spreads:
        raise spectrum.MeasureError("no spread to pick from")
    name = max(spreads, key=lambda k: spreads[k])
    return name, spreads[name]


def _crossing(lf, g, i, j, level):
    """log f at which g crosses level between samples i and j (linear in log f)."""
    return lf[i] + (level - g[i]) * (lf[j] - lf[i]) / (g[j] - g[i])


def band_edges(freq, gain_db):
    """(f_lo, f_hi, f0, peak_db): the -3 dB points either side of a bandpass's peak (linear
    interpolation of dB in log f) and the peak (spectrum.ac_peak). The response must fall
    through -3 dB on both sides inside the sweep and stay above it between the two points."""
    freq = np.asarray(freq, dtype=float)
    g = np.asarray(gain_db, dtype=float)
    f0, peak = spectrum.ac_peak(freq, g)
    level = peak - 3.0103                       # half power
    i = int(np.argmax(g))
    lf = np.log(freq)
    lo = i
    while lo > 0 and g[lo - 1] > level:
        lo -= 1
    hi = i
    while hi < len(g) - 1 and g[hi + 1] > level:
        hi += 1
    if lo == 0 or hi == len(g) - 1:
        raise spectrum.MeasureError("the -3 dB band reaches an end of the sweep")
    f_lo = math.exp(_crossing(lf, g, lo - 1, lo, level))
    f_hi = math.exp(_crossing(lf, g, hi, hi + 1, level))
    return f_lo, f_hi, f0, peak


def q_factor(freq, gain_db):
    """Q of a second-order bandpass response: f0 over its -3 dB bandwidth."""
    f_lo, f_hi, f0, _ = band_edges(freq, gain_db)
    return f0 / (f_hi - f_lo)


def biquad_responses(cols):
    """Each biquad's |H| in dB, node 1 over its input, from the node columns (dB of each
    differential voltage): [b1, b2, b3]."""
    missing = [c for c in COLUMNS if c not in cols]
    if missing:
        raise spectrum.MeasureError(f"no column {', '.join(missing)} in the node record")
    return [cols[COLUMNS[b + 1]] - cols[COLUMNS[b]] for b in range(3)]


def read_response(path, want):
    """(freq, {name: column}) of a wrdata file written by this bench's deck, with the columns
    `want`; a missing file or column, or a garbled line, raises spectrum.MeasureError."""
    names, cols = spectrum.read_wrdata(path)
    missing = [w for w in want if w not in cols]
    if missing:
        raise spectrum.MeasureError(f"{path}: no column {', '.join(missing)} "
                                    f"(has {' '.join(names)})")
    return cols[names[0]], cols


def node_probe(prefix, f_nom):
    """The control lines that sweep again at the code just swept, over f_nom/PROBE_SPAN ..
    PROBE_SPAN f_nom, and write the filter's input and the three node 1 responses (dB of each
    differential voltage) into PREFIX_nodes.txt. The operating point is the same (no reset)."""
    pairs = [FILTER_IN] + NODES
    lets = "".join(f"let {c} = vdb({p}, {n})\n" for c, (p, n) in zip(COLUMNS, pairs))
    return (f"ac dec {PER_DECADE} {f_nom / PROBE_SPAN:.4e} {f_nom * PROBE_SPAN:.4e}\n" + lets
            + f"wrdata {prefix}_nodes.txt {' '.join(COLUMNS)}\n")


def deck(itun, f_nom, prefix):
    """chain.ac_deck over CODES with node_probe after code Q_CODE's sweep."""
    body = chain.ac_deck(itun, f_nom, CODES, PER_DECADE, prefix)
    anchor = f"wrdata {prefix}_{Q_CODE}.txt g\n"
    if body.count(anchor) != 1:
        raise BenchError(f"chain.ac_deck: no single line '{anchor.strip()}' to probe after")
    return body.replace(anchor, anchor + node_probe(prefix, f_nom))


def run_tone(tag, f_tone, cpu):
    """The figures of one tone: {code: (f0, peak dB)}, spread, [Q b1..b3], chain bw/f0."""
    itun = f_tone / chain.HZ_PER_AMP
    prefix = f"gain_{tag}"
    chain.ngspice(prefix, deck(itun, f_tone, prefix), cpu)
    d = chain.env("SIGNOFF_DIR")
    peaks = {}
    for code in CODES:
        freq, cols = read_response(os.path.join(d, f"{prefix}_{code}.txt"), ["g"])
        peaks[code] = chain.live_centre(freq, cols["g"], code)
    spread = gain_spread({c: p[1] for c, p in peaks.items()})
    freq, cols = read_response(os.path.join(d, f"{prefix}_nodes.txt"), COLUMNS)
    qs = [q_factor(freq, h) for h in biquad_responses(cols)]
    f_lo, f_hi, f0, _ = band_edges(freq, cols["h_3"] - cols["h_in"])
    return {"itun": itun, "peaks": peaks, "spread": spread, "q": qs, "bw": (f_hi - f_lo) / f0}


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    cpu = {}
    res = {}
    try:
        for tag, f in TONES:
            res[tag] = run_tone(tag, f, cpu)
        worst_tag, worst_spread = worst({tag: r["spread"] for tag, r in res.items()})
    except (BenchError, spectrum.MeasureError, KeyError) as e:
        print(f"filter_gain: {e}", file=sys.stderr)
        return 1
    for tag, r in res.items():
        print(f"itun_{tag}_ua = {r['itun'] * 1e6:.4f}")
        for code, (f0, gdb) in r["peaks"].items():
            print(f"gain_{tag}_c{code}_db = {gdb:.4f}")
            print(f"f0_{tag}_c{code}_khz = {f0 / 1e3:.3f}")
        print(f"gain_spread_{tag}_db = {r['spread']:.4f}")
        for b, q in enumerate(r["q"], start=1):
            print(f"q_b{b}_{tag} = {q:.4f}")
        print(f"bw3_over_f0_{tag} = {r['bw']:.4f}")
    print(f"gain_spread_db = {worst_spread:.4f}")
    print(f"gain_spread_worst_is_1m = {1 if worst_tag == '1m' else 0}")
    chain.print_cpu(cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
