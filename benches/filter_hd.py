"""Command bench filter_hd: where the filter makes its second harmonic (design review D11).

The filter alone on a clean sine, so that HD2 is read at each biquad's node 1 without the
oscillator's own residue. Method (one corner, one sample, in $SIGNOFF_DIR):
  1. The oscillator's thresholds: an operating point of the bias block alone (the core's own
     bias line, so the same devices under mismatch) gives VH and VL. The triangle swings
     +-(VH - VL) differentially, so its fundamental is 8 (VH - VL) / pi^2 peak (eq. 7's
     source), about the thresholds' middle (VH + VL) / 2.
  2. For each tone, 200 kHz and 1 MHz: I_TUN at the nominal 0.5 MHz/uA of eq. 1 (0.4 and 2 uA)
     into dac6's input. Every operating point is found from scratch on chain.py's path (OPTRAN:
     Newton, source stepping, the settled power-up of design review D18), an AC code whose peak
     is under MIN_PEAK_DB again on the full path (OPTRAN_FULL, with gmin stepping), as in
     chain.ac_deck. (A first cut started every later deck from the first's operating point by a
     .nodeset of every node: Newton then took ~60 iterations, but ngspice's matrix load with 423
     node sets took ~0.26 s an iteration against ~3 ms without, so a deck cost as much as from
     scratch; docs/notes/bench-op-cost.md.)
     The code from the bench's own AC runs, found as chain.py finds the
     reference code: centres (the peak of |OUTP - OUTN|, pin load in place) at codes 0 and 63
     place the straight line in k (eq. 3, 4), the two codes about its estimate decide; the code
     whose centre is nearest the tone. Where the tone lies outside the centres of codes 0 .. 63
     at this I_TUN, the nearest end is taken (the chain would trim I_TUN instead).
  3. The transient at that code: the filter's input (ota_in's gates) driven by a clean
     differential sine at the tone, 8 (VH - VL) / pi^2 peak, common mode (VH + VL) / 2, behind
     1 kohm with the oscillator's C_o (2 pF a side) as in benches/filter_ac.sp (the AC runs use
     the same source, 1 V differential). 6 periods settle the three biquads (2Q/w0 each); then
     THD, HD2, HD3 and the amplitude at the output and HD2 at each biquad's node 1 over 4 whole
     periods (spectrum.py, 2nd..9th), at a step of a 100th of a period. An output under
     MIN_AMP_MV is no working filter: the run fails.
Every deck holds the core's instances from bias to the kit buffers in the core's order (a seed
draws the same devices as in the chain), the oscillator held in reset, the code on the kit
buffers' inputs, the detector tracking (holding in the AC decks, chain.DETECTOR_HELD), the 0.5 pF
a side pin load.
Prints `name = number`: VH, VL, the triangle's height and the drive; per tone (suffix _200k,
_1m) I_TUN, the code and its AC centre, thd_dbc, hd2_dbc, hd3_dbc, amp_mv at the output and
hd2_b1_dbc, hd2_b2_dbc, hd2_b3_dbc at each biquad's node 1 (biquad 3's is the output); then the
worse tone's distortion figures without suffix (each the larger of the two tones), and cpu_s.
Exits non-zero when any simulation or measure fails.

usage: python3 benches/filter_hd.py
"""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "lib"))
import chain  # noqa: E402
import spectrum  # noqa: E402

BY = "benches/filter_hd.py"
TONES = {"200k": 200e3, "1m": 1e6}
# The record: 6 periods settle the three biquads (2Q/w0 = 0.45 of a period each), then 4 whole
# periods are measured. On a mismatch sample (tt, seed 1) every node's HD2 from 4 periods after 6
# was within 0.01 dB of that from 8 after 8, HD3 within 0.1 dB, the amplitude within 0.002 %, at
# 200 kHz and 1 MHz; from 8 periods after 4, HD3 moved 0.5 dB. The step is a 100th of a period:
# HD2, HD3 and the amplitude at every node within 0.05 dB and 0.05 % of a 500th's (tt, nominal,
# 1 MHz; tt, seed 1, 200 kHz, where biquad 2's node 1 reads -40.8 dBc), and HD2 within 0.01 dB of
# a run at reltol 1e-4 (the same seed and tone).
SETTLE_PERIODS = 6
MEASURE_PERIODS = 4
STEPS_A_PERIOD = 100
MIN_PEAK_DB = -30.0          # an AC peak under this is a dead operating point (D18): the run fails
MIN_AMP_MV = 20.0            # an output under this (design ~100 mV) is no working filter: the run fails
# biquad b's node 1 (its bandpass output) in the deck: filter_core's M1P/M1N, M2P/M2N, and OUTP/OUTN
NODES = {"b1": ("xfilt.xcore.m1p", "xfilt.xcore.m1n"),
         "b2": ("xfilt.xcore.m2p", "xfilt.xcore.m2n"),
         "b3": ("outp", "outn")}
# the core's instances that the decks hold, in its order (chain.core_lines)
INSTANCES = ["xbias", "xosc", "xdac", "xfilt", "xpkd", "xbc0", "xbc1", "xbc2", "xbc3", "xbc4", "xbc5",
             "xbclr", "xbtrk", "xbfcl", "xbupd"]


def thresholds(cpu):
    """(VH, VL) from an operating point of the core's bias instance alone (the first instance, so
    it draws the same devices as in the core)."""
    body = f"""
{chain.supplies(1e-6, ["bias"])}* the core's bias instance
{chain.core_lines(["xbias"])}.control
op
let vh_v = v(vh)
let vl_v = v(vl)
print vh_v vl_v
.endc
"""
    text = chain.ngspice("bias_op", body, cpu, BY)
    return chain.read_value(text, "vh_v"), chain.read_value(text, "vl_v")


def deck(itun, code, f_tone, amp, vcm, control, held=False):
    """A deck's body: the core's instances from bias to the kit buffers (chain.core_lines, the
    core's order), the oscillator held in reset, `code` on the kit buffers' inputs (sources vc0 ..
    vc5, which `alter` may change), the detector's controls (tracking; holding when `held`, as
    in chain.ac_deck, for the AC decks), the 0.5 pF a side pin load; the
    filter's input driven behind 1 kohm with the oscillator's C_o (2 pF a side) by a differential
    source about `vcm`: a sine of `amp` peak at f_tone for the transient, 1 V for AC; `control`:
    the .control block's commands, after chain.py's OPTRAN (the operating point's path, whose last
    resort is the settled power-up, design review D18)."""
    vdd = float(chain.env("SIGNOFF_VDD"))
    code_src = "".join(f"vc{i} ci{i} 0 {vdd * b:g}\n" for i, b in enumerate(chain.bits(code)))
    detector = chain.DETECTOR_HELD if held else chain.DETECTOR_TRACKING
    return f"""
{chain.supplies(itun, ["bias", "osc", "dac", "filt", "pkd", "buf"])}* the oscillator held in reset; CAPSEL low
vrst rst_n 0 0
vcapsel capsel 0 0
* the code into the core's kit buffers, as the logic gives it
{code_src}{detector}* the drive: a clean sine at the triangle's fundamental, {amp * 1e3:.2f} mV peak differential, common mode
* at the thresholds' middle ({vcm:.4f} V), behind 1 kohm with the oscillator's C_o (2 pF a side); 1 V for AC
vsp sp 0 dc {vcm:.6f} ac 0.5 sin({vcm:.6f} {amp / 2:.6e} {f_tone:.6e})
vsn sn 0 dc {vcm:.6f} ac -0.5 sin({vcm:.6f} {-amp / 2:.6e} {f_tone:.6e})
rsp sp finp 1k
rsn sn finn 1k
cop finp 0 2p
con finn 0 2p
{chain.core_lines(INSTANCES)}* pin load: 0.5 pF per side
cloadp outp 0 0.5p
cloadn outn 0 0.5p
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
* the operating points' path: Newton, source stepping, the settled power-up (OPTRAN in benches/chain.py, D18)
{chain.OPTRAN}
{control}.endc
"""


def set_code(code):
    """The commands that put `code` on the kit buffers' inputs."""
    vdd = float(chain.env("SIGNOFF_VDD"))
    return "".join(f"alter vc{i} dc = {vdd * b:g}\n" for i, b in enumerate(chain.bits(code)))


def ac_steps(codes, f_tone, tag):
    """For each code: the code, then AC over f/2.5 .. 2.5 f at 100 points a decade (f0 spans 0.6 ..
    1.45 f_osc over the codes and corners, chain.py), |OUTP - OUTN| in dB to ac_TAG_CODE.txt; a peak
    under MIN_PEAK_DB is swept again on chain.OPTRAN_FULL's path (op_fallback_code printed)."""
    sweep = (f"ac dec 100 {f_tone / 2.5:.4e} {f_tone * 2.5:.4e}\n"
             "let g = vdb(outp, outn)\n")
    out = ""
    for c in codes:
        out += set_code(c) + sweep + "let pk = vecmax(g)\n"
        out += (f"if pk < {MIN_PEAK_DB:g}\n  echo op_fallback_code = {c}\n  {chain.OPTRAN_FULL}\n"
                + "".join(f"  {ln}\n" for ln in sweep.splitlines()) + f"  {chain.OPTRAN}\nend\n")
        out += f"wrdata ac_{tag}_{c}.txt g\n"
    return out


def centres_of(codes, tag):
    """{code: AC centre} from the AC files of ac_steps; a peak under MIN_PEAK_DB fails."""
    out = {}
    for code in codes:
        names, cols = spectrum.read_wrdata(os.path.join(chain.env("SIGNOFF_DIR"), f"ac_{tag}_{code}.txt"))
        f0, g0 = spectrum.ac_peak(cols[names[0]], cols[names[1]])
        if g0 < MIN_PEAK_DB:
            raise spectrum.MeasureError(f"code {code}: AC peak {g0:.1f} dB, under {MIN_PEAK_DB} dB "
                                        "(a dead operating point)")
        out[code] = f0
    return out


def tone_run(itun, f_tone, amp, vcm, cpu, tag):
    """(code, centres, figures) of one tone: the code as chain.py finds the reference code (AC
    centres at codes 0 and 63 place the straight line in k, the two codes about its estimate
    decide, the nearest centre wins), then the transient at that code."""
    d = chain.env("SIGNOFF_DIR")
    chain.ngspice(f"ac_ends_{tag}",
                  deck(itun, 0, f_tone, amp, vcm, ac_steps([0, 63], f_tone, tag), held=True), cpu, BY)
    centres = centres_of([0, 63], tag)
    near = [c for c in chain.near_codes(f_tone, centres[0], centres[63]) if c not in centres]
    if near:
        chain.ngspice(f"ac_near_{tag}",
                      deck(itun, 0, f_tone, amp, vcm, ac_steps(near, f_tone, tag), held=True), cpu, BY)
        centres.update(centres_of(near, tag))
    code = chain.nearest_code(centres, f_tone)
    period = 1 / f_tone
    step = period / STEPS_A_PERIOD
    t_end = (SETTLE_PERIODS + MEASURE_PERIODS + 1) * period
    nodes = " ".join(f"v({n})" for pair in NODES.values() for n in pair)
    control = (f"save {nodes}\ntran {step:.4e} {t_end:.4e} 0 {step:.4e}\n"
               f"wrdata hd_{tag}.txt {nodes}\n")
    chain.ngspice(f"hd_{tag}", deck(itun, code, f_tone, amp, vcm, control), cpu, BY)
    return code, centres, tone_figures(os.path.join(d, f"hd_{tag}.txt"))


def tone_figures(path):
    """The figures of one tone from the transient's wrdata file: thd_dbc, hd2_dbc, hd3_dbc, amp_mv
    at the output (biquad 3's node 1) and hd2_b1_dbc .. hd2_b3_dbc at each biquad's node 1, over
    the last MEASURE_PERIODS whole periods of each differential node."""
    names, cols = spectrum.read_wrdata(path)
    t = cols[names[0]]
    diff = {}
    for b, (p, n) in NODES.items():
        cp, cn = f"v({p})", f"v({n})"
        if cp not in cols or cn not in cols:
            raise spectrum.MeasureError(f"{path}: no column {cp if cp not in cols else cn}")
        diff[b] = cols[cp] - cols[cn]
    out = spectrum.thd(t, diff["b3"], MEASURE_PERIODS)
    if not out["amp"] * 1e3 >= MIN_AMP_MV:
        raise spectrum.MeasureError(f"{path}: output {out['amp'] * 1e3:.2f} mV peak, under {MIN_AMP_MV} mV "
                                    "(no working filter)")
    fig = {"thd_dbc": out["thd_dbc"], "hd2_dbc": out["hd2_dbc"], "hd3_dbc": out["hd3_dbc"],
           "amp_mv": out["amp"] * 1e3}
    for b in NODES:
        fig[f"hd2_{b}_dbc"] = spectrum.thd(t, diff[b], MEASURE_PERIODS)["hd2_dbc"]
    return fig


WORSE = ["thd_dbc", "hd2_dbc", "hd3_dbc", "hd2_b1_dbc", "hd2_b2_dbc", "hd2_b3_dbc"]


def worse_of(per_tone):
    """{figure: (value, tone)} for each distortion figure (WORSE), the larger over the tones
    (per_tone: {tone: figures}); a figure missing at any tone fails."""
    if not per_tone:
        raise spectrum.MeasureError("no tone")
    out = {}
    for k in WORSE:
        vals = []
        for tone, fig in per_tone.items():
            v = fig.get(k)
            if v is None or not math.isfinite(v):
                raise spectrum.MeasureError(f"no {k} at {tone}")
            vals.append((v, tone))
        out[k] = max(vals, key=lambda x: x[0])
    return out


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    cpu = {}
    per_tone, setup = {}, {}
    try:
        vh, vl = thresholds(cpu)
        height = vh - vl
        if not 0.05 < height < 1.0:
            raise spectrum.MeasureError(f"VH - VL = {height:.4f} V is no threshold pair")
        amp = 8 * height / math.pi ** 2
        vcm = (vh + vl) / 2
        for tag, f_tone in TONES.items():
            itun = f_tone / chain.HZ_PER_AMP
            code, centres, per_tone[tag] = tone_run(itun, f_tone, amp, vcm, cpu, tag)
            setup[tag] = (itun, code, centres[code])
        worst = worse_of(per_tone)
    except (chain.BenchError, spectrum.MeasureError, KeyError, ValueError) as e:
        print(f"filter_hd: {e}", file=sys.stderr)
        return 1
    print(f"vh_v = {vh:.5f}")
    print(f"vl_v = {vl:.5f}")
    print(f"tri_height_mv = {height * 1e3:.2f}")
    print(f"drive_mv = {amp * 1e3:.2f}")
    print(f"drive_cm_v = {vcm:.5f}")
    for tag, fig in per_tone.items():
        itun, code, f0 = setup[tag]
        print(f"itun_ua_{tag} = {itun * 1e6:.4f}")
        print(f"code_{tag} = {code}")
        print(f"f0_khz_{tag} = {f0 / 1e3:.3f}")
        for k in ("thd_dbc", "hd2_dbc", "hd3_dbc", "amp_mv", "hd2_b1_dbc", "hd2_b2_dbc", "hd2_b3_dbc"):
            print(f"{k}_{tag} = {fig[k]:.2f}")
    for k, (v, _) in worst.items():
        print(f"{k} = {v:.2f}")
    print(f"hd2_worse_tone_khz = {TONES[worst['hd2_dbc'][1]] / 1e3:.0f}")
    chain.print_cpu(cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
