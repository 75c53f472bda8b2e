"""Command benches chain_100k, _200k, _500k, _1m: the generator after calibration, reference code held.

Method, as the datasheet gives it (one corner, one sample, in $SIGNOFF_DIR):
  1. Set I_TUN near the target: an oscillator transient at I_TUN = f / (0.5 MHz/uA), a second
     at I_TUN scaled by the miss; f_osc is measured on the second (whole periods of VCP - VCN).
     These run the bias block and the oscillator alone (the core's own instance lines, so the
     same wiring and, under mismatch, the same devices), with the DAC's input diode on ITUN_CP.
  2. Find the reference code: the code whose transistor AC centre (dac6 + filter + 0.5 pF per
     side pin load + pkdet's input) is nearest that f_osc. f0 is close to linear in
     k = 0.7 + 0.7 code/63 (eq. 3, 4): AC sweeps at codes 0 and 63 place it, then the codes
     on either side of the estimate decide. The sweeps run in one ngspice run, a code an
     `alter` of the kit buffers' inputs; the oscillator
     stays in the deck, held in reset, only so that every device draws the same mismatch as in
     the chain (a deck of one sample draws devices in netlist order).
  3. Run the chain (bias, osc, dac6, filter, pkdet, pin load, kit buffers holding the code)
     from RST_N's release at that code and I_TUN: THD over 8 whole periods after settling
     (2nd..9th; HD2 and HD3 printed too), amplitude (peak differential), supply current of
     every analog block over the same periods.
Prints `name = number` figures only; exits non-zero when any simulation or measure fails.
The logic's share of idd_1m is not in the figure yet (signoff/pending says so).

With --ref (command benches ref_200k, ref_1m: design review D10) only steps 1 and 2 run, and the
figures are I_TUN, f_osc, the reference code and f0 at codes 27 and at the reference: the short
bench on which the reference code's range is judged at every corner and over fixed seeds.

With --code N (command benches chain_*_c32: the datasheet's THD at mid-code) steps 1 and 2 run
as above and print the reference code, then step 3 holds code N in its place; the figures gain
`code = N` and f0 at code N (f0_code_khz, from the same AC run as the codes near the estimate,
which does not take part in choosing the reference code).

usage: python3 benches/chain.py 100k|200k|500k|1m [--ref | --code N]
"""
import math
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "lib"))
import spectrum  # noqa: E402

TARGETS = {"100k": 100e3, "200k": 200e3, "500k": 500e3, "1m": 1e6}
HZ_PER_AMP = 0.5e12          # eq. (1): f_osc = I_TUN / (2 I_B R1 C_o), 0.5 MHz/uA
SETTLE_PERIODS = 14          # oscillator start (< 5 us at 1 MHz) plus 3 biquads, 2Q/w0 each
MEASURE_PERIODS = 8
# The AC decks' operating point. OPTRAN: Newton from scratch, then source stepping, then ngspice's
# transient op, here the settled power-up: a transient from every node at 0 V with the supply on,
# whose last point is kept. Its default length, 10 us, ended the filter's power-up at ss_cold,
# 0.17 uA, code 0 (seed 8) while dac6's lines still charged: I_C 93 pA against 132 nA, every OTA
# unbiased, the AC gain -265 dB (design review D18, docs/notes/filter-dead-op.md). The power-up at
# 0.1 uA settles within ~0.1 ms (benches/filter_powerup.sp); 1 ms at steps of at most 1 us leaves
# ten times that. Gmin stepping is left out of the fast path: on the core's AC deck it fails at
# ss_cold before source stepping converges (6545 Newton iterations, 38 s of CPU an operating point,
# against 1678 and 10 s by source stepping alone) and at tt it takes 2229 against 1938; where both
# converged they gave the same AC response to every printed digit (docs/notes/bench-op-cost.md).
# A code whose AC peak is under MIN_PEAK_DB on the fast path is swept again on the full path
# (OPTRAN_FULL: Newton, gmin stepping, source stepping, the settled power-up), which found the
# working state where source stepping first found a dead one (ss_cold, 0.17 uA); the deck prints
# op_fallback_code = N when it does, and a peak still under MIN_PEAK_DB fails the bench.
OPTRAN = "optran 1 0 1 1u 1m 0"
OPTRAN_FULL = "optran 1 1 1 1u 1m 0"
# The detector's controls in every AC deck: holding (TRACK and UPD low, no clear, HIT clear off).
# Tracking, the detector's hold loop has its DC solution only where its comparator sits at the
# trip point; Newton took 2.4 times the iterations there (six decks, tt / ss_cold / ff_hot, 1 MHz
# and 100 kHz), and the filter's AC centre moved 0.07 % at most (a code is 1.1 .. 1.4 %); the
# detector's input pair still loads OUTP and OUTN (docs/notes/bench-op-cost.md).
DETECTOR_TRACKING = """* the detector's controls into their buffers: no clear, tracking, HIT clear off, update on
vclr clr_i 0 0
vtrack track_i 0 {vdd}
vfclr fclr_i 0 0
vupd upd_i 0 {vdd}
"""
DETECTOR_HELD = """* the detector's controls into their buffers: holding (no clear, no tracking, HIT clear off,
* no update), so that its hold loop leaves the operating point one solution
vclr clr_i 0 0
vtrack track_i 0 0
vfclr fclr_i 0 0
vupd upd_i 0 0
"""
MIN_PEAK_DB = -30.0          # an AC peak under this is no working operating point: the bench fails


class BenchError(Exception):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set: run under signoff")
    return v


def bits(code):
    return [(code >> i) & 1 for i in range(6)]


def ngspice(name, body, cpu, by="benches/chain.py"):
    """Write deck NAME.sp (header, cells, the project's levels, body) and run it in $SIGNOFF_DIR;
    `by` names the script in the deck's title."""
    d = env("SIGNOFF_DIR")
    deck = os.path.join(d, name + ".sp")
    levels = "".join(f".include {os.path.join(ROOT, 'spice', s)}\n" for s in LEVELS)
    with open(deck, "w") as f:
        f.write(f"* {name}: written by {by}\n")
        f.write(f".include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n")
        f.write(levels + body.replace("$ROOT", ROOT) + "\n.end\n")
    c0 = os.times()
    p = subprocess.run(["ngspice", "-b", deck], cwd=d, capture_output=True, text=True)
    c1 = os.times()
    with open(os.path.join(d, name + ".log"), "w") as f:
        f.write(p.stdout + p.stderr)
    cpu[name] = (c1.children_user + c1.children_system) - (c0.children_user + c0.children_system)
    text = p.stdout + p.stderr
    if p.returncode != 0 or re.search(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small", text, re.M):
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice failed on {name}:\n{tail}")
    return text


def read_value(text, name):
    m = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not m:
        raise BenchError(f"no value {name} in the run's output")
    return float(m.group(1))


# The project's SPICE levels that every deck includes.
LEVELS = ["osc.spice", "biquad.spice", "filter.spice", "core.spice"]


def core_lines(instances):
    """The named instance lines of bident_sine_core (spice/core.spice), in the core's order, with
    the wire-load capacitors whose nets they all use; the core's VSS becomes node 0. A deck made
    of a prefix of the core's instances draws, under mismatch, the same devices as the core."""
    with open(os.path.join(ROOT, "spice", "core.spice")) as f:
        text = f.read()
    m = re.search(r"^\.subckt\s+bident_sine_core\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise BenchError("spice/core.spice: no subckt bident_sine_core")
    stmts = []
    for ln in m.group(1).splitlines():
        if ln.startswith("+") and stmts:
            stmts[-1] += " " + ln[1:]
        elif ln.strip() and not ln.lstrip().startswith("*"):
            stmts.append(ln)
    order = [st.split()[0].lower() for st in stmts]
    want = [i.lower() for i in instances]
    missing = [i for i in want if i not in order]
    if missing:
        raise BenchError(f"spice/core.spice has no instance {', '.join(missing)}")
    if [o for o in order if o in want] != want:
        raise BenchError("the instances must be asked for in the core's order")
    fix = lambda st: " ".join("0" if tok.upper() == "VSS" else tok for tok in st.split())
    picked = [fix(st) for st in stmts if st.split()[0].lower() in want]
    nets = {tok.lower() for st in picked for tok in st.split()[1:] if "=" not in tok}
    wires = [fix(st) for st in stmts if st.split()[0].lower().startswith("cw_")
             and st.split()[1].lower() in nets]
    return "\n".join(picked + wires) + "\n"


def core_instance(itun, code, rst_delay=None):
    """The bench around bident_sine_core: supplies through 0 V ammeters (one a block), IREF and
    ITUN as bench currents into the pins, RST_N and CAPSEL behind 1 kohm with 5 ns edges, the
    code held by the core's kit buffers, the detector tracking, and the 0.5 pF a side pin load.
    rst_delay None: RST_N held low (oscillator precharged) and the filter's input driven by an
    AC source at VDD/2 (the AC bench); else RST_N released then and FINP/FINN on VCP/VCN."""
    b = bits(code)
    code_src = "".join(f"vcode{i} ci{i} 0 {'{vdd}' if v else '0'}\n" for i, v in enumerate(b))
    if rst_delay is None:
        rst = "vrst rst_src 0 0\n"
        fin = "finp finn"
        drive = ("* AC drive of the filter's input, differential 1 V, common mode VDD/2\n"
                 "vfinp finp 0 dc {vdd/2} ac 0.5\nvfinn finn 0 dc {vdd/2} ac -0.5\n")
    else:
        rst = (f"vrst rst_src 0 pwl(0 0 {rst_delay:.4e} 0 {rst_delay + 5e-9:.4e} {{vdd}})\n")
        fin = "vcp vcn"
        drive = ""
    return f"""
{supplies(itun, ["bias", "osc", "dac", "filt", "pkd", "buf"])}{rst}rrst rst_src rst_n 1k
vcapsel capsel_src 0 0
rcapsel capsel_src capsel 1k
{code_src}{DETECTOR_TRACKING}{drive}xcore vdd_bias vdd_osc vdd_dac vdd_filt vdd_pkd vdd_buf 0 itun iref capsel rst_n
+ ci0 ci1 ci2 ci3 ci4 ci5 clr_i track_i fclr_i upd_i {fin} vcp vcn outp outn tone hit
+ b0 b1 b2 b3 b4 b5 bident_sine_core
* pin load: 0.5 pF per side, capacitive only (the next stage's gate)
cloadp outp 0 0.5p
cloadn outn 0 0.5p
"""


def supplies(itun, blocks):
    """The supply (a 0 V ammeter a block, as the core's VDD_<block> ports) and the bench currents
    into IREF and ITUN, each with a 100 Mohm, 1 pF source, for a deck of the core's own lines."""
    return ("vsup vsup 0 {vdd}\n" + "".join(f"vdd_{b} vsup vdd_{b} 0\n" for b in blocks)
            + "iiref vsup iref 5u\nriref iref 0 100meg\nciref iref 0 1p\n"
            + f"iitun vsup itun {itun:.6e}\nritun itun 0 100meg\ncitun itun 0 1p\n")


def osc_record(itun, cpu, tag, periods):
    """(t, VCP - VCN) of a transient of the bias block and the oscillator alone at I_TUN, from
    RST_N's release at 0.5 us. ITUN_CP sinks its copy from a pfet diode of the DAC's input size
    (dac6's composite XMPIN under XMPINC). The record is `periods` + 6 expected
    periods plus 2 us, which leaves room for the start (< 5 us at 1 MHz, osc_start). The step is a
    1000th of a period: at a 250th the record lost or halted a period at 0.15 .. 0.45 uA (tt,
    ff_hot), the simulator's latch effect of docs/notes/osc-latch-timestep.md, and ref_100k and
    ref_200k gave no value (docs/notes/filter-dac-copy-cascode.md); a 1000th gave every period."""
    f_guess = itun * HZ_PER_AMP
    t_end = (periods + 6) / f_guess + 2e-6
    body = f"""
{supplies(itun, ["bias", "osc", "dac"])}vrst rst_src 0 pwl(0 0 0.5u 0 0.505u {{vdd}})
rrst rst_src rst_n 1k
vcapsel capsel_src 0 0
rcapsel capsel_src capsel 1k
* the core's bias and oscillator instances
{core_lines(["xbias", "xosc"])}* the DAC's input diode (dac6's XMPIN under XMPINC) as ITUN_CP's load
xmpin pin itun_cp vdd_dac vdd_dac sky130_fd_pr__pfet_01v8_lvt L=4 W=16 nf=1 ad=4.64 as=4.64
+ pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xmpinc itun_cp itun_cp pin vdd_dac sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 nf=1 ad=9.28 as=9.28
+ pd=64.58 ps=64.58 nrd=0.009 nrs=0.009 sa=0 sb=0 sd=0 mult=1 m=1
* the filter's input as the capacitor nodes' load: ota_in's source-degenerated pair (W/L = 24/0.5),
* 24.6 fF a side at ss_cold by ota_in_tri's cin_ff; without it the chain's f_out fell 0.9 % below
* the trim's f_osc at tt (the reference code is chosen among codes ~1.1 % apart)
cfinp vcp 0 25f
cfinn vcn 0 25f
.save v(vcp) v(vcn)
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran {1 / f_guess / 1000:.4e} {t_end:.4e} 0 {1 / f_guess / 1000:.4e}
wrdata osc_{tag}.txt v(vcp) v(vcn)
.endc
"""
    ngspice(f"osc_{tag}", body, cpu)
    names, cols = spectrum.read_wrdata(os.path.join(env("SIGNOFF_DIR"), f"osc_{tag}.txt"))
    return cols[names[0]], cols[names[1]] - cols[names[2]]


def osc_frequency(itun, cpu, tag, periods):
    """f_osc from the last `periods` whole periods of osc_record's VCP - VCN (each period within
    10 % of their mean, spectrum.whole_periods)."""
    t, v = osc_record(itun, cpu, tag, periods)
    _, _, f = spectrum.whole_periods(t, v, periods)
    return f


def ac_deck(itun, f_nom, codes, per_decade, prefix):
    """The AC deck's body: bias, oscillator (held in reset), dac6, filter, detector (holding,
    DETECTOR_HELD) and the kit buffers as in the core, the code on the buffers' inputs (sources
    vc0 .. vc5, changed by `alter` between codes: no reset, so the circuit is parsed and set up
    once), the 0.5 pF a side pin load, a 1 V differential drive at VDD/2; |OUTP - OUTN| in dB over
    f_nom/2.5 .. 2.5 f_nom at
    per_decade points a decade, written to PREFIX_<code>.txt. Each code's operating point is found
    afresh (an `ac` finds its own) on OPTRAN's fast path, and a code whose peak is under
    MIN_PEAK_DB is swept again on OPTRAN_FULL's path."""
    vdd = float(env("SIGNOFF_VDD"))
    sweep = f"ac dec {per_decade} {f_nom / 2.5:.4e} {f_nom * 2.5:.4e}\nlet g = vdb(outp, outn)\n"
    steps = ""
    for code in codes:
        sets = "".join(f"alter vc{i} dc = {vdd * v:g}\n" for i, v in enumerate(bits(code)))
        steps += (f"{sets}{sweep}let pk = vecmax(g)\n"
                  f"if pk < {MIN_PEAK_DB:g}\n  echo op_fallback_code = {code}\n  {OPTRAN_FULL}\n"
                  + "".join(f"  {ln}\n" for ln in sweep.splitlines())
                  + f"  {OPTRAN}\nend\nwrdata {prefix}_{code}.txt g\n")
    return f"""
{supplies(itun, ["bias", "osc", "dac", "filt", "pkd", "buf"])}* the oscillator held in reset; CAPSEL low
vrst rst_n 0 0
vcapsel capsel 0 0
* the code into the core's kit buffers, as the logic gives it (alter sets each code)
vc0 ci0 0 0
vc1 ci1 0 0
vc2 ci2 0 0
vc3 ci3 0 0
vc4 ci4 0 0
vc5 ci5 0 0
{DETECTOR_HELD}* AC drive of the filter's input, differential 1 V, common mode VDD/2
vfinp finp 0 dc {{vdd/2}} ac 0.5
vfinn finn 0 dc {{vdd/2}} ac -0.5
{core_lines(["xbias", "xosc", "xdac", "xfilt", "xpkd", "xbc0", "xbc1", "xbc2", "xbc3", "xbc4", "xbc5",
              "xbclr", "xbtrk", "xbfcl", "xbupd"])}* pin load: 0.5 pF per side
cloadp outp 0 0.5p
cloadn outn 0 0.5p
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
* the operating points' path: Newton, source stepping, the settled power-up (OPTRAN in benches/chain.py)
{OPTRAN}
{steps}.endc
"""


def live_centre(freq, gain_db, code):
    """spectrum.ac_peak of one code's AC response, (f0, peak dB); a peak under MIN_PEAK_DB is
    no working operating point and fails the bench."""
    f0, gdb = spectrum.ac_peak(freq, gain_db)
    if not gdb >= MIN_PEAK_DB:
        raise BenchError(f"code {code}'s AC peak is {gdb:.1f} dB: no working operating point")
    return f0, gdb


def ac_centres(itun, codes, cpu, tag):
    """Centre frequency of the filter's AC response at each code, in one ngspice run: bias,
    oscillator (held in reset), dac6, filter, detector (holding) and the kit buffers as in the
    core, the code on the buffers' inputs, the 0.5 pF a side pin load; the peak of |OUTP - OUTN| for a 1 V
    differential input, placed by spectrum.ac_peak on a sweep of 100 points a decade over
    f_nominal/2.5 .. 2.5 f_nominal (f0 spans 0.6 .. 1.45 f_osc over the codes and corners)."""
    f_nom = itun * HZ_PER_AMP
    body = ac_deck(itun, f_nom, codes, 100, "ac")
    ngspice(f"ac_{tag}", body, cpu)
    out = {}
    for code in codes:
        names, cols = spectrum.read_wrdata(os.path.join(env("SIGNOFF_DIR"), f"ac_{code}.txt"))
        out[code] = live_centre(cols[names[0]], cols[names[1]], code)[0]
    return out


def near_codes(f_tone, f0_c0, f0_c63):
    """The two codes about the code whose centre is f_tone on the straight line in k = 0.7 +
    0.7 code/63 through the centres at codes 0 and 63 (f0 ~ proportional to k, eq. 3, 4)."""
    if not f0_c63 > f0_c0 > 0:
        raise spectrum.MeasureError(f"the centre does not rise with the code: {f0_c0:.4g} Hz at code 0, "
                                    f"{f0_c63:.4g} Hz at 63")
    k_star = 0.7 + 0.7 * (f_tone - f0_c0) / (f0_c63 - f0_c0)
    c_star = (k_star - 0.7) * 63 / 0.7
    return sorted({min(63, max(0, int(math.floor(c_star)) + d)) for d in (0, 1)})


def nearest_code(centres, f_tone):
    """The code whose AC centre is nearest f_tone (centres: {code: Hz}; a tie goes to the lower code)."""
    if not centres:
        raise spectrum.MeasureError("no AC centre")
    return min(centres, key=lambda c: (abs(centres[c] - f_tone), c))


def print_cpu(cpu):
    """Each step's CPU time and their sum, cpu_<step>_s and cpu_s."""
    for name, s in cpu.items():
        print(f"cpu_{name}_s = {s:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")


def print_reference(itun, f_osc, ref, centres):
    """Steps 1 and 2's figures: I_TUN, f_osc, the reference code, f0 there and at code 27."""
    print(f"itun_ua = {itun * 1e6:.4f}")
    print(f"f_osc_khz = {f_osc / 1e3:.3f}")
    print(f"ref_code = {ref}")
    print(f"f0_ref_khz = {centres[ref] / 1e3:.3f}")
    print(f"f0_c27_khz = {centres[27] / 1e3:.3f}")
    print(f"f0_c27_over_fosc = {centres[27] / f_osc:.4f}")


def parse_args(argv):
    """(target, ref_only, held code or None) from argv, or None when the command line is not one of
    `TARGET`, `TARGET --ref`, `TARGET --code N` with N an integer 0 .. 63."""
    if len(argv) < 2 or argv[1] not in TARGETS:
        return None
    rest = argv[2:]
    if not rest:
        return argv[1], False, None
    if rest == ["--ref"]:
        return argv[1], True, None
    if len(rest) == 2 and rest[0] == "--code" and re.fullmatch(r"[0-9]{1,2}", rest[1]) \
            and 0 <= int(rest[1]) <= 63:
        return argv[1], False, int(rest[1])
    return None


def main(argv):
    args = parse_args(argv)
    if args is None:
        print(__doc__, file=sys.stderr)
        return 2
    target, ref_only, held = args
    f_target = TARGETS[target]
    cpu = {}
    try:
        # 1. I_TUN near the target, f_osc measured
        itun0 = f_target / HZ_PER_AMP
        # a first transient of 5 periods places I_TUN (f_osc is near linear in I_TUN, eq. 1);
        # the second, of 8 periods at that I_TUN, measures the f_osc the reference code is for
        f1 = osc_frequency(itun0, cpu, "trim1", 5)
        itun = itun0 * f_target / f1
        f_osc = osc_frequency(itun, cpu, "trim2", 8)
        # 2. the reference code
        ends = ac_centres(itun, [0, 63, 27], cpu, "ends")
        # f0 ~ proportional to k: the two codes about the one whose centre is f_osc
        near = near_codes(f_osc, ends[0], ends[63])
        centres = dict(ends)
        rest = [c for c in near if c not in centres]
        # the held code's centre rides in the same AC run; it is no candidate for the reference
        extra = [held] if held is not None and held not in centres and held not in rest else []
        if rest or extra:
            centres.update(ac_centres(itun, rest + extra, cpu, "near"))
        ref = nearest_code({c: f for c, f in centres.items() if c not in extra}, f_osc)
        if ref_only:
            print_reference(itun, f_osc, ref, centres)
            print(f"cpu_s = {sum(cpu.values()):.1f}")
            return 0
        # 3. the chain at the reference code (or at the held code of --code N)
        code = ref if held is None else held
        period = 1 / f_osc
        t_meas0 = 0.5e-6 + SETTLE_PERIODS * period
        t_end = t_meas0 + (MEASURE_PERIODS + 1) * period
        step = period / 500
        body = core_instance(itun, code, 0.5e-6) + f"""
.save v(outp) v(outn) i(vdd_bias) i(vdd_osc) i(vdd_dac) i(vdd_filt) i(vdd_pkd) i(vdd_buf)
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran {step:.4e} {t_end:.4e} 0 {step:.4e}
wrdata chain.txt v(outp) v(outn) i(vdd_bias) i(vdd_osc) i(vdd_dac) i(vdd_filt) i(vdd_pkd) i(vdd_buf)
.endc
"""
        ngspice("chain", body, cpu)
        names, cols = spectrum.read_wrdata(os.path.join(env("SIGNOFF_DIR"), "chain.txt"))
        t = cols[names[0]]
        r = spectrum.thd(t, cols["v(outp)"] - cols["v(outn)"], MEASURE_PERIODS)
        t0, t1, _ = spectrum.whole_periods(t, cols["v(outp)"] - cols["v(outn)"], MEASURE_PERIODS)
        parts = {}
        for blk in ("bias", "osc", "dac", "filt", "pkd", "buf"):
            parts[blk] = spectrum.mean_over(t, cols[f"i(vdd_{blk})"], t0, t1) * 1e6
    except (BenchError, spectrum.MeasureError, KeyError) as e:
        print(f"chain: {e}", file=sys.stderr)
        return 1
    print_reference(itun, f_osc, ref, centres)
    if held is not None:
        print(f"code = {held}")
        print(f"f0_code_khz = {centres[held] / 1e3:.3f}")
        print(f"f0_code_over_fosc = {centres[held] / f_osc:.4f}")
    print(f"thd_dbc = {r['thd_dbc']:.2f}")
    print(f"hd2_dbc = {r['hd2_dbc']:.2f}")
    print(f"hd3_dbc = {r['hd3_dbc']:.2f}")
    print(f"amp_mv = {r['amp'] * 1e3:.2f}")
    print(f"f_out_khz = {r['freq_hz'] / 1e3:.3f}")
    for blk, v in parts.items():
        print(f"idd_{blk}_ua = {v:.2f}")
    print(f"idd_ua = {sum(parts.values()):.2f}")
    print_cpu(cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
