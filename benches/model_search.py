"""Command benches model_search and model_agree: the real-number model (model/*.sv) with its
parameters taken from block simulations of this corner and sample, and rtl/cal_ctrl.sv run on
it in Icarus (architecture.md, benches table; design review R7 and S2).

model_search (row search: every corner, 20 fixed seeds), in $SIGNOFF_DIR, for each of two
tones, I_TUN = 1.85 uA (about 1 MHz) and 0.17 uA (about 100 kHz), eq. (1):
  1. the oscillator alone (bias and osc, the core's own instances): f_osc from the median
     period and the triangle's height dV (benches/chain.py osc_record; periods more
     than 5 % off the median are printed as osc_odd_periods);
  2. the DAC's bit currents: dac6 after bias and osc, RST_N low, an operating point at code 0,
     at each bit alone and at 63; w_i = I(VDD_DAC) at bit i alone less at code 0 (dac6's
     output is a gate line, so its supply carries the output current; code 63 against the sum
     of the bits is printed as dac_sum_err);
  3. the filter in AC with the pin load (bias, osc held in reset, dac6, filter, pkdet, the kit
     buffers holding the code, 0.5 pF a side), in one ngspice run codes 0 and 63, in a second
     the code the model's law puts nearest f_osc and its neighbour on f_osc's side, and, should
     their centres not bracket f_osc, one code further a run (at most three) until two
     adjacent codes' centres do. At each code the
     centre f0 and the peak gain (spectrum.ac_peak), and at the nearest code the chain's width
     at 95 % of its peak, which sets the model's Q. The reference code is the measured code
     whose AC centre is nearest that f_osc (R7);
  4. the detector: delta, epsilon, the offset and the droop at the tone (its run at 1 MHz or
     100 kHz, on its own sine source) and at the amplitude the model gives at the reference code (S2; benches/lib/pkdet_params.py);
  5. a parameter file for the tone (model_1m.txt, model_100k.txt: both tones' oscillator and
     filter points, this tone's detector), then benches/model_search_tb.sv in Icarus: RST_N,
     START, the whole search by cal_ctrl, DONE.
Prints per tone (suffix _1m, _100k): f_osc_khz, ref_code (transistor AC), code (found by the
search on the model), code_error, and the model's own reference code (model_ref_code); then
code_error = the worse tone's |code - ref_code|, and cpu_s.

model_agree (row model_amp, typical): benches/chain.py 1m runs the transistor chain (I_TUN
trimmed to 1 MHz, the reference code held: amp_mv); steps 1 to 3 run at that I_TUN and at
0.17 uA (the detector, not on the amplitude's path with the code held, is given at its design
ratios); the model holds the chain's reference code and gives the fundamental's amplitude of
OUTP - OUTN over 8 periods after 40. Prints amp_mv (transistors), amp_model_mv,
amp_err_db = |20 log10(model / transistors)|, amp_err_signed_db, and cpu_s.

Exits non-zero when any simulation or measure fails (no figure is printed then).
usage: python3 benches/model_search.py search|agree
"""
import math
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "lib"))
import chain  # noqa: E402
import spectrum  # noqa: E402
import pkdet_params  # noqa: E402

TONES = {"1m": 1.85e-6, "100k": 0.17e-6}   # I_TUN, A: ~1 MHz and ~100 kHz at tt by eq. (1)
PK_TONE_HZ = {"1m": 1e6, "100k": 1e5}     # the detector's runs: its ratios and droop at the tone
ANCHORS = [0, 63]                          # AC anchor codes before the near ones
WIDTH_RATIO = 0.95                         # the Q fit's level: 1 - delta (delta 5 %)
OSC_PERIODS = 5
SOURCES = ["benches/model_search_tb.sv", "model/osc_model.sv", "model/filter_model.sv",
           "model/pkdet_model.sv", "rtl/cal_ctrl.sv"]
# No convergence options on the operating points: with source stepping first (.option
# gminsteps=5, twice as fast) the AC deck at ss_cold and 0.17 uA settled on a dead state of the
# filter (-308 dB), where the default path finds the working one (-11.9 dB at the peak).
PKDET_DESIGN = {"delta": 0.05, "eps": 0.01, "offset_of_delta": 0.08, "droop_mv_per_us": 0.0}
MAX_EXTRA_AC = 3       # AC runs beyond the law's nearest code, one code each
MIN_PEAK_DB = -30.0    # a chain's AC peak under this is a dead operating point: the run fails


class BenchError(Exception):
    pass


def median_periods(t, v, least):
    """(f, odd, t_start, t_end) of a periodic record: the rising crossings of v about its mean
    over the record's second half, over the last 3/4 of the record (past the start); f is one
    over the median period, odd the count of periods more than 5 % off it. Fewer than `least`
    periods raises. The median keeps f to the regular periods when one is long or short (the
    oscillator's irregular periods at low I_TUN, docs/notes/osc-latch-timestep.md); odd is
    printed beside it so that they show."""
    import numpy as np
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) != len(v) or len(t) < 3 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise spectrum.MeasureError("a record of increasing time and finite values is needed")
    level = float(np.mean(v[t >= t[0] + 0.5 * (t[-1] - t[0])]))
    tc = spectrum.rising_crossings(t, v, level)
    tc = tc[tc >= t[0] + (t[-1] - t[0]) / 4]
    if len(tc) < least + 1:
        raise spectrum.MeasureError(f"only {max(len(tc) - 1, 0)} whole periods in the record, {least} needed")
    per = np.diff(tc)
    med = float(np.median(per))
    odd = int(np.sum(np.abs(per / med - 1) > 0.05))
    return 1 / med, odd, float(tc[0]), float(tc[-1])


def osc_point(itun, cpu, tag):
    """(f_osc, dV, odd periods) of the oscillator alone at I_TUN: chain.osc_record's transient
    (bias and osc, the core's own instances, OSC_PERIODS + 6 periods and 2 us). chain's measure
    of whole periods stops on one unequal period; here f is taken from the median period and
    dV, the triangle's height, as half the peak-to-peak of VCP - VCN over the same periods."""
    t, v = chain.osc_record(itun, cpu, tag, OSC_PERIODS)
    f, odd, t0, t1 = median_periods(t, v, OSC_PERIODS)
    seg = v[(t >= t0) & (t <= t1)]
    return f, float(seg.max() - seg.min()) / 2, odd


def dac_bits(itun, cpu, tag):
    """(w_0 .. w_5 in A, sum error of code 63 in A): operating points of bias, osc (in reset)
    and dac6 as the core's own first instances, the code on dac6's B inputs (sources vb0 .. vb5,
    changed by `alter` between codes: the deck is set up once)."""
    vdd = float(chain.env("SIGNOFF_VDD"))
    codes = [0] + [1 << b for b in range(6)] + [63]
    steps = ""
    for c in codes:
        steps += "".join(f"alter vb{i} dc = {vdd * v:g}\n" for i, v in enumerate(chain.bits(c)))
        steps += "op\nprint i(vdd_dac)\n"
    body = f"""
{chain.supplies(itun, ["bias", "osc", "dac"])}vrst rst_n 0 0
vcapsel capsel 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
{chain.core_lines(["xbias", "xosc", "xdac"])}.control
{steps}.endc
"""
    text = chain.ngspice(f"dac_{tag}", body, cpu)
    vals = [float(v) for v in re.findall(r"^\s*i\(vdd_dac\)\s*=\s*([-+0-9.eE]+)", text, re.M)]
    if len(vals) != len(codes):
        raise BenchError(f"dac_{tag}: {len(vals)} supply currents printed, {len(codes)} expected")
    return dac_weights(vals)


def dac_weights(vals):
    """From I(VDD_DAC) at codes 0, 1, 2, .., 32, 63: the bit currents (A) and the error of code
    63 against their sum (A). The supply's sign is ngspice's (into the + node); the bits must
    all move it the same way, the sum being positive after the sign is taken from it."""
    if len(vals) != 8:
        raise BenchError("dac_weights: 8 currents are needed (code 0, each bit, code 63)")
    i0 = vals[0]
    sign = 1.0 if vals[7] - i0 >= 0 else -1.0
    w = [sign * (v - i0) for v in vals[1:7]]
    if min(w) <= 0:
        raise BenchError(f"dac6: a bit's current is not positive: {w}")
    return w, sign * (vals[7] - i0) - sum(w)


def ac_run(itun, f_nom, codes, cpu, tag):
    """{code: (freq array, gain dB array)} of |OUTP - OUTN| for a 1 V differential input:
    chain.ac_deck (the core's instances, the pin load) at 200 points a decade over
    f_nom / 2.5 .. 2.5 f_nom, one ngspice run."""
    body = chain.ac_deck(itun, f_nom, codes, 200, f"ac_{tag}")
    chain.ngspice(f"ac_{tag}", body, cpu)
    out = {}
    for code in codes:
        names, cols = spectrum.read_wrdata(os.path.join(chain.env("SIGNOFF_DIR"), f"ac_{tag}_{code}.txt"))
        out[code] = (cols[names[0]], cols[names[1]])
    return out


def width_q(freq, gain_db, ratio=WIDTH_RATIO):
    """Q of three equal biquads whose chain has this AC response's width at `ratio` of its
    peak: the two frequencies where the gain crosses peak + 20 log10(ratio) (linear in log f
    between samples) give u = f/f0 - f0/f on each side; (1 + Q^2 u^2)^3 = 1 / ratio^2."""
    import numpy as np
    f = np.asarray(freq, dtype=float)
    g = np.asarray(gain_db, dtype=float)
    f0, gpk = spectrum.ac_peak(f, g)
    level = gpk + 20 * math.log10(ratio)
    i = int(np.argmax(g))
    lo = [k for k in range(i) if g[k] < level <= g[k + 1]]
    hi = [k for k in range(i, len(g) - 1) if g[k] >= level > g[k + 1]]
    if not lo or not hi:
        raise spectrum.MeasureError(f"the response does not fall to {20 * math.log10(ratio):.2f} dB "
                                    "of its peak on both sides inside the sweep")

    def cross(k):
        x0, x1 = math.log(f[k]), math.log(f[k + 1])
        return math.exp(x0 + (x1 - x0) * (level - g[k]) / (g[k + 1] - g[k]))
    f_lo, f_hi = cross(lo[-1]), cross(hi[0])
    u = ((f_hi / f0 - f0 / f_hi) + (f0 / f_lo - f_lo / f0)) / 2
    return math.sqrt(ratio ** (-2 / 3) - 1) / u


def live_peak(resp, tag, code):
    """spectrum.ac_peak of one code's response; a peak under MIN_PEAK_DB fails the run."""
    f0, gdb = spectrum.ac_peak(*resp)
    if gdb < MIN_PEAK_DB:
        raise BenchError(f"{tag}: code {code}'s AC peak is {gdb:.1f} dB: no working operating point")
    return f0, gdb


def w_of(w, code):
    return sum(wi for b, wi in enumerate(w) if (code >> b) & 1)


def law_f0(w, f0s):
    """f0(code) on the model's law (model/filter_model.sv): a straight line in W between the
    measured codes, the end segments extended."""
    pts = sorted((w_of(w, c), f) for c, f in f0s.items())

    def f0_at(x):
        s = 0
        while s < len(pts) - 2 and x > pts[s + 1][0]:
            s += 1
        (x0, y0), (x1, y1) = pts[s], pts[s + 1]
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return lambda c: f0_at(w_of(w, c))


def nearest_by_law(w, f0s, f_osc):
    """The code whose f0 on the model's law is nearest f_osc."""
    f0 = law_f0(w, f0s)
    return min(range(64), key=lambda c: abs(f0(c) - f_osc))


def bracket(peaks, f_osc):
    """(ref, None) when two adjacent measured codes have AC centres either side of f_osc (or
    f_osc is past code 0's or 63's): ref is the nearer. Otherwise (None, code): the next code
    to measure, beside the measured code nearest f_osc on f_osc's side."""
    f0 = {c: p[0] for c, p in peaks.items()}
    near = min(f0, key=lambda c: abs(f0[c] - f_osc))
    side = 1 if f0[near] < f_osc else -1
    other = near + side
    if other < 0 or other > 63:
        return near, None
    if other in f0:
        if (f0[other] - f_osc) * (f0[near] - f_osc) <= 0:
            return near, None
        return None, other + side
    return None, other


def tone_point(itun, cpu, tag):
    """Steps 1 to 3 at one I_TUN: the oscillator, the DAC, the filter's AC. Returns a dict."""
    f_osc, dv, odd = osc_point(itun, cpu, tag)
    w, sum_err = dac_bits(itun, cpu, tag)
    resp = ac_run(itun, f_osc, ANCHORS, cpu, f"{tag}_a")
    peaks = {c: live_peak(resp[c], tag, c) for c in resp}
    # the two codes whose AC centres bracket f_osc by the law, then as many more a step
    # outward as the measured centres need until two adjacent measured codes bracket it
    law = {c: p[0] for c, p in peaks.items()}
    guess = nearest_by_law(w, law, f_osc)
    todo = [guess, guess + (1 if law_f0(w, law)(guess) < f_osc else -1)]
    for k in range(1 + MAX_EXTRA_AC):
        todo = [c for c in todo if 0 <= c <= 63 and c not in resp]
        if todo:
            more = ac_run(itun, f_osc, todo, cpu, f"{tag}_n{k}")
            resp.update(more)
            peaks.update({c: live_peak(more[c], tag, c) for c in more})
        ref, step = bracket(peaks, f_osc)
        if step is None:
            break
        todo = [step]
    else:
        raise BenchError(f"{tag}: no two adjacent measured codes bracket f_osc after "
                         f"{MAX_EXTRA_AC} more AC runs (law's estimate {guess})")
    q = width_q(*resp[ref])
    return {"itun": itun, "f_osc": f_osc, "dv": dv, "odd": odd, "w": w, "sum_err": sum_err,
            "peaks": peaks, "ref": ref, "q": q}


def held_amplitude(p):
    """The amplitude the detector holds at this tone: the chain's at the reference code by the
    model's own law, (8/pi^2) dV G(ref) (eq. 6), V peak differential."""
    return 8 / math.pi ** 2 * p["dv"] * 10 ** (p["peaks"][p["ref"]][1] / 20)


def params_text(points, pk, tone):
    """The model's parameter file (model/model_params.svh's format) from two tone points and
    one tone's detector figures."""
    lines = [f"# model parameters written by benches/model_search.py for the {tone} tone at corner "
             f"{os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED') or 'none (nominal)'}",
             "# from block simulations of this corner and sample (schematic); see the bench's docstring",
             "osc_ib_ua = 5.0        # I_B = IREF, design value (eq. 1; f is taken from the two points)",
             "osc_r1_kohm = 100.0    # R1, design value",
             "osc_co_pf = 2.0        # C_o, design value"]
    for j, p in enumerate(points, start=1):
        lines += [f"# point {j}: I_TUN {p['itun'] * 1e6:.4f} uA",
                  f"osc_itun_{j}_ua = {p['itun'] * 1e6:.6f}",
                  f"osc_f_{j}_khz = {p['f_osc'] / 1e3:.6f}",
                  f"osc_dv_{j}_v = {p['dv']:.6f}",
                  f"flt_q_{j} = {p['q']:.6f}"]
        lines += [f"dac_{j}_b{b}_ua = {wi * 1e6:.6f}" for b, wi in enumerate(p["w"])]
        for c in sorted(p["peaks"]):
            f0, gdb = p["peaks"][c]
            lines += [f"f0_{j}_c{c}_khz = {f0 / 1e3:.6f}",
                      f"gain_{j}_c{c} = {10 ** (gdb / 20):.6f}"]
    lines += [f"# detector at the {tone} tone",
              f"pkdet_delta = {pk['delta']:.6f}",
              f"pkdet_eps = {pk['eps']:.6f}",
              f"pkdet_offset_of_delta = {pk['offset_of_delta']:.6f}",
              f"pkdet_droop_mv_per_us = {pk['droop_mv_per_us']:.8f}"]
    return "\n".join(lines) + "\n"


def icarus(args, params, cpu, tag):
    """Compile (once) and run benches/model_search_tb.sv with the model and cal_ctrl; returns the
    `name = value` figures it printed. A compile error, a $fatal or a missing figure raises."""
    d = chain.env("SIGNOFF_DIR")
    vvp = os.path.join(d, "model_search_tb.vvp")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found on PATH")
    c0 = os.times()
    if not os.path.exists(vvp):
        p = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", vvp]
                           + [os.path.join(ROOT, s) for s in SOURCES], capture_output=True, text=True)
        if p.returncode != 0:
            raise BenchError("iverilog failed:\n" + p.stdout + p.stderr)
    p = subprocess.run(["vvp", "-n", vvp, f"+model_params={params}"] + args, cwd=d,
                       capture_output=True, text=True)
    c1 = os.times()
    cpu[f"icarus_{tag}"] = (c1.children_user + c1.children_system) - (c0.children_user + c0.children_system)
    with open(os.path.join(d, f"icarus_{tag}.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0 or "FATAL" in p.stdout + p.stderr:
        raise BenchError(f"vvp failed on {tag}:\n" + (p.stdout + p.stderr)[-800:])
    figs = {}
    for line in p.stdout.splitlines():
        m = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs


def need(figs, names, tag):
    missing = [n for n in names if n not in figs]
    if missing:
        raise BenchError(f"{tag}: the model bench printed no {', '.join(missing)}")
    return figs


def write_params(points, pk, tone):
    path = os.path.join(chain.env("SIGNOFF_DIR"), f"model_{tone}.txt")
    with open(path, "w") as f:
        f.write(params_text(points, pk, tone))
    return path


def run_search(cpu):
    d = chain.env("SIGNOFF_DIR")
    points = [tone_point(itun, cpu, tone) for tone, itun in TONES.items()]
    run = lambda name, body: chain.ngspice(name, body, cpu)
    out = {}
    for (tone, itun), p in zip(TONES.items(), points):
        pk = pkdet_params.measure(PK_TONE_HZ[tone], run, f"pk_{tone}", amplitude_v=held_amplitude(p))
        params = write_params(points, pk, tone)
        figs = need(icarus(["+mode=search", f"+itun={itun * 1e6:.6f}"], params, cpu, f"search_{tone}"),
                    ["code", "done", "model_ref_code", "f_osc_hz"], f"search_{tone}")
        if figs["done"] != 1:
            raise BenchError(f"search_{tone}: DONE did not rise")
        out[tone] = (p, pk, figs)
    worst = 0
    for tone, (p, pk, figs) in out.items():
        err = abs(int(figs["code"]) - p["ref"])
        worst = max(worst, err)
        print(f"f_osc_{tone}_khz = {p['f_osc'] / 1e3:.3f}")
        print(f"f_osc_model_{tone}_khz = {figs['f_osc_hz'] / 1e3:.3f}")
        print(f"ref_code_{tone} = {p['ref']}")
        print(f"model_ref_code_{tone} = {int(figs['model_ref_code'])}")
        print(f"code_{tone} = {int(figs['code'])}")
        print(f"code_error_{tone} = {err}")
        print(f"q_{tone} = {p['q']:.4f}")
        print(f"dv_{tone}_v = {p['dv']:.4f}")
        print(f"osc_odd_periods_{tone} = {p['odd']}")
        print(f"dac_sum_err_{tone}_pct = {100 * p['sum_err'] / sum(p['w']):.3f}")
        print(f"delta_{tone} = {pk['delta']:.4f}")
        print(f"droop_{tone}_mv_per_us = {pk['droop_mv_per_us']:.3e}")
    print(f"code_error = {worst}")
    return d


def run_agree(cpu):
    d = chain.env("SIGNOFF_DIR")
    c0 = os.times()
    p = subprocess.run([sys.executable, os.path.join(HERE, "chain.py"), "1m"], capture_output=True, text=True)
    c1 = os.times()
    cpu["chain_1m"] = (c1.children_user + c1.children_system) - (c0.children_user + c0.children_system)
    with open(os.path.join(d, "chain_1m.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError("benches/chain.py 1m failed:\n" + (p.stdout + p.stderr)[-800:])
    tr = {n: chain.read_value(p.stdout, n) for n in ("itun_ua", "f_osc_khz", "ref_code", "amp_mv")}
    itun = tr["itun_ua"] * 1e-6
    points = [tone_point(itun, cpu, "agree1"), tone_point(TONES["100k"], cpu, "agree2")]
    # the amplitude is taken with the code held: the detector is not on its path, so the file
    # gives it at its design ratios (a run of it at ~0.5 V under a fault would only fail)
    pk = dict(PKDET_DESIGN)
    code = int(tr["ref_code"])
    # the model holds the chain's reference code; its own anchors hold that code's AC
    if code not in points[0]["peaks"]:
        more = ac_run(itun, points[0]["f_osc"], [code], cpu, "agree1_c")
        points[0]["peaks"][code] = live_peak(more[code], "agree1_c", code)
    params = write_params(points, pk, "agree")
    figs = need(icarus(["+mode=amp", f"+itun={itun * 1e6:.6f}", f"+code={code}"], params, cpu, "amp"),
                ["amp_mv"], "amp")
    err = 20 * math.log10(figs["amp_mv"] / tr["amp_mv"])
    print(f"itun_ua = {tr['itun_ua']:.4f}")
    print(f"f_osc_khz = {tr['f_osc_khz']:.3f}")
    print(f"ref_code = {code}")
    print(f"amp_mv = {tr['amp_mv']:.2f}")
    print(f"amp_model_mv = {figs['amp_mv']:.2f}")
    print(f"amp_err_signed_db = {err:.3f}")
    print(f"amp_err_db = {abs(err):.3f}")
    return d


def main(argv):
    if len(argv) != 2 or argv[1] not in ("search", "agree"):
        print(__doc__, file=sys.stderr)
        return 2
    cpu = {}
    try:
        (run_search if argv[1] == "search" else run_agree)(cpu)
    except (BenchError, chain.BenchError, spectrum.MeasureError, KeyError, ValueError) as e:
        print(f"model_{argv[1]}: {e}", file=sys.stderr)
        return 1
    chain.print_cpu(cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
