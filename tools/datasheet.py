"""Write docs/datasheet.md from the last sign-off run (make datasheet).

    python3 tools/datasheet.py [--run DIR] [--commit HASH] [--out FILE] [--plot]

DIR is a `signoff run signoff/bident_sine.toml` folder (default build/signoff/bident_sine). Read:
  DIR/report.json                    the verdict (keys version, verdict, release, checks.spec.items)
  DIR/spec/values.csv                every figure, one row and corner (or seed) a line
  DIR/spec/table.md                  signoff's status of each row (met / missed / not measured)
  DIR/spec/chain_1m/CORNER/command.log  supply current by block (idd_*_ua lines of benches/chain.py)
  DIR/spec/BENCH/CORNER/cells.spice  whether the bench ran biquad 2 from its extracted layout
and, from the tree, the rows of signoff/bident_sine.toml and its locked limits file, the README's
opening, pins and results header (the run's commit when DIR has no DIR.commit stamp and no
--commit is given). The text needs only the standard library; --plot also draws
docs/plots/spectrum_1m.png from chain_1m's record at tt (numpy, matplotlib: tools/deps.sh plot).

Anything that cannot be read fails with a message and exit 1: a missing file or key, a value that
is not a number, a row twice at one corner. A figure the run did not make is printed as
"no value" or "not run" with its reason, never as a blank or a zero.
"""
import argparse
import csv
import datetime
import glob
import json
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/bident_sine.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
# the core's supply ports (spice/core.spice), one ammeter each in chain.py
BLOCKS = (("bias", "bias (VDD_BIAS)"), ("osc", "oscillator (VDD_OSC)"), ("dac", "dac6 (VDD_DAC)"),
          ("filt", "filter, three biquads (VDD_FILT)"), ("pkd", "peak detector (VDD_PKD)"),
          ("buf", "kit buffers of the code and the detector's controls (VDD_BUF)"))
# the sign-off's marker of a cell taken from its extracted layout, in a bench's cells.spice
EXTRACTED = re.compile(r"^\*\s*biquad2, extracted by Magic", re.M)
IDD = re.compile(r"^\s*(idd_[a-z]*_?ua)\s*=\s*(\S*)\s*$")


class DatasheetError(Exception):
    """The run cannot be read; the datasheet is not written."""


# ---- readers (tests/test_datasheet.py) ----

def number(text, where):
    try:
        v = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(v):
        raise DatasheetError(f"{where}: not a finite number: {text!r}")
    return v


def read_values(path):
    """{row: {where: (value, unit, netlist)}} of signoff's values.csv; `where` is a corner name
    or 'CORNER sample N'."""
    try:
        with open(path, newline="") as f:
            lines = list(csv.reader(f))
    except OSError as e:
        raise DatasheetError(f"cannot read {path}: {e.strerror}") from None
    head = ["row", "where", "value", "unit", "netlist"]
    if not lines or lines[0] != head:
        raise DatasheetError(f"{path}: header is not {','.join(head)}")
    out = {}
    for n, cells in enumerate(lines[1:], start=2):
        if not cells:
            continue
        if len(cells) != 5:
            raise DatasheetError(f"{path}:{n}: {len(cells)} fields, not 5")
        row, where, value, unit, netlist = cells
        if not row or not where:
            raise DatasheetError(f"{path}:{n}: no row or no corner")
        if where in out.get(row, {}):
            raise DatasheetError(f"{path}:{n}: {row} at {where} twice")
        out.setdefault(row, {})[where] = (number(value, f"{path}:{n}"), unit, netlist)
    return out


def read_table(path):
    """{about: status} of signoff's table.md (its Row column holds each row's `about`)."""
    try:
        with open(path) as f:
            lines = [ln.strip() for ln in f if ln.strip()]
    except OSError as e:
        raise DatasheetError(f"cannot read {path}: {e.strerror}") from None
    if not lines or not lines[0].startswith("| Row |"):
        raise DatasheetError(f"{path}: no '| Row | ...' header")
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    if "Status" not in head:
        raise DatasheetError(f"{path}: no Status column")
    out = {}
    for n, ln in enumerate(lines[2:], start=3):
        # a Row text may hold an escaped bar
        cells = [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", ln.strip().strip("|"))]
        if len(cells) != len(head):
            raise DatasheetError(f"{path}:{n}: {len(cells)} cells, header has {len(head)}")
        out[cells[0]] = cells[head.index("Status")]
    return out


def read_report(path):
    """The keys of report.json that the datasheet prints; DatasheetError if one is missing."""
    try:
        with open(path) as f:
            rep = json.load(f)
    except OSError as e:
        raise DatasheetError(f"cannot read {path}: {e.strerror}") from None
    except json.JSONDecodeError as e:
        raise DatasheetError(f"{path}: not JSON: {e}") from None
    try:
        items = rep["checks"]["spec"]["items"]
        out = {"version": rep["version"], "verdict": rep["verdict"], "release": rep["release"],
               "not_run": rep["not_run"],
               "items": {i["name"]: i for i in items}}
        for i in items:
            i["status"], i["text"]  # noqa: B018 - each item must carry both
    except (KeyError, TypeError) as e:
        raise DatasheetError(f"{path}: no key {e} (need version, verdict, release, not_run, "
                             "checks.spec.items with name, status, text)") from None
    return out


def read_idd(path):
    """{block: uA or None} from chain.py's command.log: None where the block's line is missing.
    A missing log gives every block None; a line that is not a number fails."""
    keys = [b for b, _ in BLOCKS] + ["total"]
    if not os.path.exists(path):
        return {k: None for k in keys}
    got = {}
    with open(path, errors="replace") as f:
        for n, ln in enumerate(f, start=1):
            m = IDD.match(ln)
            if not m:
                continue
            name = m.group(1)
            blk = "total" if name == "idd_ua" else name[4:-3]
            got[blk] = number(m.group(2), f"{path}:{n}")
    return {k: got.get(k) for k in keys}


def worst(values, lo=None, hi=None):
    """(value, where) of the figure with the least margin to the limit lo / hi (both: a window);
    values is [(value, where)]. Ties keep the first."""
    if not values:
        raise DatasheetError("no value to judge")
    if lo is None and hi is None:
        raise DatasheetError("no limit to judge against")

    def margin(v):
        return min(v - lo if lo is not None else math.inf, hi - v if hi is not None else math.inf)
    return min(values, key=lambda p: margin(p[0]))


# ---- the tree: rows, README ----

def load_rows(config):
    with open(os.path.join(ROOT, config), "rb") as f:
        c = tomllib.load(f)
    rows, corners = [], []
    for inc in ([c["include"]] if isinstance(c.get("include"), str) else c.get("include", [])):
        r, k = load_rows(inc)
        rows += r
        corners += k
    return rows + c.get("spec", []), corners + c.get("corner", [])


def readme_parts(path):
    """(opening paragraphs, pin table lines, results header commit or None) of the README."""
    try:
        text = open(path).read()
    except OSError as e:
        raise DatasheetError(f"cannot read {path}: {e.strerror}") from None
    opening = text.split("\n## ", 1)[0].strip()
    paras = [p.replace("\n", " ") for p in opening.split("\n\n")]
    if len(paras) < 2:
        raise DatasheetError(f"{path}: no two opening paragraphs")
    m = re.search(r"^## Pins\n+((?:\|.*\n)+)", text, re.M)
    if not m:
        raise DatasheetError(f"{path}: no pin table under '## Pins'")
    # the header names the commit and, after the first "), ", the run's date
    c = re.search(r"results: begin[^\n]*\n+From `signoff run signoff/bident_sine.toml` at commit (\w+)"
                  r"[^\n]*?(\d{4}-\d\d-\d\d \d\d:\d\d) UTC", text)
    return paras[:2], m.group(1).rstrip("\n").splitlines(), (c.group(1), c.group(2)) if c else None


# ---- formatting ----

def fmt(v):
    return f"{v:.4g}" if abs(v) < 1e4 else f"{v:.0f}"


def limit_text(r):
    return " and ".join(s for s in (f">= {r['min']}" if "min" in r else "",
                                    f"<= {r['max']}" if "max" in r else "") if s)


def inside(r, v):
    return ("min" not in r or v >= r["min"]) and ("max" not in r or v <= r["max"])


def applies(r, corner):
    """Whether row r is judged at a corner: its own corner list, else every corner, except that
    signoff draws a row's mismatch seeds at typical only."""
    if "corners" in r:
        return corner in r["corners"]
    return corner == "tt" or not r.get("samples")


def cell(r, got, corner):
    """The figure of row r at one corner: the nominal figure, or for a row with seeds their range
    (values.csv holds a seeded row's seeds, not its nominal run)."""
    if not applies(r, corner):
        return "-"
    nom = got.get(corner)
    seeds = [v[0] for w, v in got.items() if w.startswith(corner + " sample ")]
    n = int(r.get("samples", 0))
    if not n:
        if nom is None:
            return "no value"
        return fmt(nom[0]) if inside(r, nom[0]) else f"**{fmt(nom[0])}**"
    if not seeds:
        return "no value"
    bad = sum(1 for v in seeds if not inside(r, v))
    text = f"{n} seeds: {fmt(min(seeds))} .. {fmt(max(seeds))}" + (f"; **{bad} outside**" if bad else "") + \
        (f"; {n - len(seeds)} no value" if len(seeds) < n else "")
    if nom is not None:
        text = (fmt(nom[0]) if inside(r, nom[0]) else f"**{fmt(nom[0])}**") + f" [{text}]"
    return text


def bench_netlist(run, bench, word):
    """'schematic, biquad 2 extracted' where the bench's cells.spice holds the extracted biquad 2
    (any of its corners), else values.csv's word."""
    for p in glob.glob(os.path.join(run, "spec", bench, "*", "cells.spice")):
        with open(p, errors="replace") as f:
            if EXTRACTED.search(f.read()):
                return "schematic, biquad 2 extracted"
    return word


def run_date(run):
    t = os.path.getmtime(os.path.join(run, "report.json"))
    return datetime.datetime.fromtimestamp(t, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def png_description(path):
    """The Description text of a PNG (its tEXt chunk), or None; standard library only."""
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError:
        return None
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        return None
    i = 8
    while i + 8 <= len(data):
        n = int.from_bytes(data[i:i + 4], "big")
        kind, body = data[i + 4:i + 8], data[i + 8:i + 8 + n]
        if kind == b"tEXt" and body.startswith(b"Description\0"):
            return body.split(b"\0", 1)[1].decode("latin-1")
        i += 12 + n
    return None


def git_commit_of(path):
    """The commit that last changed a file of the tree, or None."""
    try:
        out = subprocess.run(["git", "log", "-1", "--format=%h %cd", "--date=format:%Y-%m-%d",
                              "--", path], cwd=ROOT, capture_output=True, text=True, timeout=20)
        return out.stdout.strip() or None
    except (OSError, subprocess.SubprocessError):
        return None


# Figures the datasheet knows how to caption: (caption, made by, netlist label, run). A PNG in
# docs/plots/ that is not here is listed with its provenance marked unknown.
FIGURES = {
    "spectrum_1m.png": ("Spectrum of OUTP - OUTN at 1 MHz, tt, reference code held: the 8 whole "
                        "periods of chain_1m's THD; the lines between the harmonics (bins f/8 apart) are the tone's "
                        "slow change over those periods, not counted in THD (2nd to 9th harmonics)",
                        "tools/datasheet.py --plot from chain_1m's "
                        "record spec/chain_1m/tt/chain.txt", "schematic, biquad 2 extracted", "RUN"),
    "whole_tt.png": ("The whole generator from power-up at tt: the sine at the reset code, START "
                     "at 20 us, the first steps of the search; the spectrum of the 8 periods "
                     "before START", "tools/plot_sine.py from the whole bench's record of "
                     "`make sim`", "schematic, biquad 2 extracted",
                     "make sim on a clean clone at commit 1a76690 (README, Results)"),
    "biquad_layout.png": ("Biquad 2 drawn in Magic: four OTAs and two CMFB cells in a row, the "
                          "MIM array of C1, C2 and the CAPSEL banks below", "layout/plot.py from "
                          "the GDS of `make layout`", "layout (drawn cell, no simulation)", None),
}


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", default="build/signoff/bident_sine")
    ap.add_argument("--commit", help="the run's commit, where the run folder has no stamp")
    ap.add_argument("--out", default="docs/datasheet.md")
    ap.add_argument("--readme", default="README.md")
    ap.add_argument("--plot", action="store_true", help="also draw docs/plots/spectrum_1m.png")
    a = ap.parse_args(argv[1:])
    run = os.path.join(ROOT, a.run)
    try:
        text, plot = build(run, a)
    except DatasheetError as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    out = os.path.join(ROOT, a.out)
    with open(out, "w") as f:
        f.write(text)
    print(f"datasheet: wrote {os.path.relpath(out, ROOT)} from {a.run}" +
          (f"; {plot}" if plot else ""))
    return 0


def build(run, a):
    if not os.path.isdir(run):
        raise DatasheetError(f"no run folder {run}: run `signoff run {CONFIG}` first")
    rep = read_report(os.path.join(run, "report.json"))
    values = read_values(os.path.join(run, "spec", "values.csv"))
    status = read_table(os.path.join(run, "spec", "table.md"))
    rows, corners = load_rows(CONFIG)
    if [k["name"] for k in corners] != list(CORNERS):
        raise DatasheetError(f"{CONFIG}: corners are not {', '.join(CORNERS)}")
    paras, pins, readme_commit = readme_parts(os.path.join(ROOT, a.readme))
    stamp = run.rstrip("/") + ".commit"
    if a.commit:
        commit, said = a.commit, "given to the tool"
    elif os.path.exists(stamp):
        commit, said = open(stamp).read().strip(), f"from {os.path.basename(stamp)}"
    elif readme_commit:
        # only if the header was written from this run: same date to the minute
        if readme_commit[1] + " UTC" != run_date(run):
            raise DatasheetError(f"the README's results header is of the run of {readme_commit[1]} UTC, "
                                 f"not of {run} ({run_date(run)}): give --commit")
        commit, said = readme_commit[0], "from the README's results header"
    else:
        raise DatasheetError("no commit for the run: no .commit stamp, no --commit, no README results header")
    date = run_date(run)
    label = f"sign-off run at commit {commit}, {date}"

    L = ["<!-- Generated by tools/datasheet.py from the sign-off run in "
         f"{a.run} (commit {commit}, {said}; {date}). Do not edit: run `make datasheet`. -->", "",
         "# bident-sine: datasheet", "",
         f"Generated by `tools/datasheet.py` from `signoff run {CONFIG}` at commit {commit}, "
         f"{date} (verdict SIGNOFF {rep['verdict']}, signoff {rep['version']}"
         f"{', release' if rep['release'] else ', no release'}). Every figure is from transistor "
         "benches in ngspice on the kit's models: xschem netlists of the leaves, and biquad 2 of the "
         "filter from its extracted layout (Magic, capacitance only) wherever a bench holds the "
         "filter, as each netlist column says. No figure here is from the real-number model "
         "(model/): its search and its agreement with the transistors are not run yet. Only SIGNOFF PASS signs off; what is not met stands in `signoff/pending`.", "",
         "## Description", "", *sum(([p, ""] for p in paras), []),
         "## Pins", "", *pins, "",
         "## Operating range", "",
         "Supply 1.62 .. 1.98 V (1.8 V nominal), temperature -40 .. 105 C, tuning current "
         "ITUN 0.1 .. 5 uA, IREF 5 uA, CLK 1 MHz +-10 %, load 0.5 pF per side, CAPSEL = 0 "
         "(100 kHz .. 1 MHz). Every row is simulated at three corners "
         "(`signoff/bident_sine.limits.toml`):", "",
         "| corner | process | VDD | temperature | resistors | capacitors |", "|---|---|---|---|---|---|"]
    for k in corners:
        L.append(f"| {k['name']} | {k['process']} | {k['vdd']} V | {k['temp']} C | "
                 f"{k.get('res', 'typical')} | {k.get('cap', 'typical')} |")

    L += ["", "## Characteristics", "",
          "Each row with its limit and its figure at each corner. '-': the row is not judged at "
          "that corner (specified at typical only, or a row of mismatch seeds). A row with mismatch seeds gives "
          "the range over its fixed seeds, which signoff draws at tt only. Missed figures are in bold; status is "
          "signoff's, for the netlist the netlist column names.", "",
          "| row | about | limit | tt | ss_cold | ff_hot | unit | netlist | status |",
          "|---|---|---|---|---|---|---|---|---|"]
    unknown = sorted(set(values) - {r["name"] for r in rows})
    if unknown:
        raise DatasheetError(f"values.csv has rows that {CONFIG} lacks: {', '.join(unknown)}")
    for r in rows:
        bench = r["figure"].split(".", 1)[0]
        got = values.get(r["name"], {})
        item = rep["items"].get(r["name"])
        if r.get("about", r["name"]) in status:
            st = status[r.get("about", r["name"])].replace(" on the schematic", "")
            st = st.replace(" on the layout", "")
            if st == "not measured":
                # report.json gives the reason (a stretch row has no item: it gates nothing)
                why = item.get("pending", item["text"]) if item else "no reason in report.json"
                ran = os.path.isdir(os.path.join(run, "spec", bench))
                st = ("not measured: " if ran else "not run: ") + why
        else:
            st = "not in this run (the row is newer than the run)"
        # a row with no figure at all is "not run" where it applies; else each corner's figure
        ran = os.path.isdir(os.path.join(run, "spec", bench))
        cells = [cell(r, got, k) if got else ("-" if not applies(r, k) else "no value" if ran else "not run")
                 for k in CORNERS]
        words = {v[2] for v in got.values()}
        net = bench_netlist(run, bench, ", ".join(sorted(words))) if got else ""
        L.append(f"| {r['name']} | {r.get('about', '')} | {limit_text(r)} | " + " | ".join(cells) +
                 f" | {r.get('unit', '')} | {net} | {st} |")
    L.append("")

    L += thd_section(run, values, label)
    L += idd_section(run, label)
    # the plot last, once every reading above has passed
    plot_note = spectrum_plot(run, label) if a.plot else None
    L += figure_section(label, plot_note)
    L += ["## Not run", "",
          "- THD at mid-code (code 32) and at 100 kHz and 500 kHz: no bench holds them (see THD).",
          "- The real-number model's search over 20 seeds at each corner and its agreement with "
          "the transistors (rows search, model_amp): not run, so no figure here is labelled model.",
          "- The calibration logic's supply current: not in idd_1m (signoff/pending: idd_1m_logic).",
          "- Noise: ngspice's devices are silent in transient and the generator is clocked; no "
          "noise figure is given.", ""]
    return "\n".join(L), plot_note


def chain_figures(run, bench, corner):
    p = os.path.join(run, "spec", bench, corner, "command.log")
    if not os.path.exists(p):
        return None
    out = {}
    with open(p, errors="replace") as f:
        for n, ln in enumerate(f, start=1):
            m = re.match(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$", ln)
            if m:
                out[m.group(1)] = number(m.group(2), f"{p}:{n}")
    return out


def thd_section(run, values, label):
    L = ["## THD", "",
         "THD sums the 2nd to 9th harmonics by power over 8 whole periods of OUTP - OUTN "
         "(benches/lib/spectrum.py), after settling, with the reference code held: the code whose "
         "transistor AC centre is nearest the measured oscillator frequency at that corner "
         f"(benches/chain.py). From the {label}; schematic, biquad 2 extracted.", "",
         "| condition | code | tt | ss_cold | ff_hot | worst | limit | netlist |", "|---|---|---|---|---|---|---|---|"]
    for f, row, bench in (("200 kHz", "thd_200k", "chain_200k"), ("1 MHz", "thd_1m", "chain_1m")):
        got = values.get(row, {})
        codes, thd, hd = [], [], []
        for k in CORNERS:
            c = chain_figures(run, bench, k)
            codes.append(str(int(c["ref_code"])) if c and "ref_code" in c else "no value")
            thd.append(fmt(got[k][0]) if k in got else "no value")
            hd.append(f"{fmt(c['hd2_dbc'])} / {fmt(c['hd3_dbc'])}" if c and "hd2_dbc" in c and "hd3_dbc" in c
                      else "no value")
        net = bench_netlist(run, bench, "schematic")
        have = [(got[k][0], k) for k in CORNERS if k in got]
        w = worst(have, hi=-42) if have else None
        L.append(f"| {f}, after calibration, THD (dBc) | reference ({' / '.join(codes)}) | " +
                 " | ".join(thd) + f" | {f'{fmt(w[0])} ({w[1]})' if w else 'no value'} | <= -42 | {net} |")
        L.append(f"| {f}, HD2 / HD3 (dBc) | reference | " + " | ".join(hd) + f" | | | {net} |")
    w = values.get("main_tt", {}).get("tt")
    L.append("| ~1 MHz (I_TUN 2 uA), whole generator from reset, THD (dBc) | reset, 27 | " +
             (fmt(w[0]) if w else "no value") + " | - | - | | <= -42 | " +
             bench_netlist(run, "whole", "schematic") + " |")
    for cond in ("1 MHz, THD at mid-code", "200 kHz, THD at mid-code"):
        L.append(f"| {cond} | 32 | not run | not run | not run | | | no bench holds code 32: the "
                 "chain benches hold the reference code, the whole bench the reset code 27 |")
    for f in ("100 kHz", "500 kHz"):
        L.append(f"| {f}, after calibration | reference | not run | not run | not run | | <= -42 | "
                 "not simulated yet: the chain benches run at 200 kHz and 1 MHz only |")
    L += ["", "The reference code follows the corner (the DAC trims what the tracking of eq. (5) "
          "leaves); the calibration logic's search is shown from reset in the whole bench only, so "
          "the THD after calibration above is at the reference code, not at a code the search "
          "found.", ""]
    return L


def idd_section(run, label):
    L = ["## Supply current by block", "",
         "Mean current from VDD of each block over the 8 periods of the THD at 1 MHz, reference "
         f"code, printed by chain_1m into its command.log; from the {label}; "
         f"{bench_netlist(run, 'chain_1m', 'schematic')}. The row idd_1m (<= 380 uA) is "
         "specified at tt only.", "",
         "| block | tt | ss_cold | ff_hot | unit |", "|---|---|---|---|---|"]
    got = {k: read_idd(os.path.join(run, "spec", "chain_1m", k, "command.log")) for k in CORNERS}
    missing = []
    for blk, name in BLOCKS + (("total", "total (idd_ua, the row idd_1m)"),):
        cells = []
        for k in CORNERS:
            v = got[k][blk]
            if v is None:
                missing.append(f"{blk} at {k}")
                cells.append("missing")
            else:
                cells.append(f"{v:.2f}")
        L.append(f"| {name} | " + " | ".join(cells) + " | uA |")
    L.append("| calibration logic | not run | not run | not run | uA |")
    L += ["", "The calibration logic's current is not in idd_1m: chain_1m holds the code with kit "
          "buffers and runs no logic (signoff/pending: idd_1m_logic).", ""]
    if missing:
        L += [f"Missing from the run's command.log: {', '.join(missing)} (not counted as zero).", ""]
    for k in CORNERS:
        parts = [got[k][b] for b, _ in BLOCKS]
        if None not in parts and got[k]["total"] is not None and abs(sum(parts) - got[k]["total"]) > 0.05:
            L += [f"At {k} the blocks add to {sum(parts):.2f} uA against a total of "
                  f"{got[k]['total']:.2f} uA.", ""]
    return L


def figure_section(label, plot_note):
    L = ["## Figures", ""]
    pngs = sorted(glob.glob(os.path.join(ROOT, "docs", "plots", "*.png")))
    if not pngs:
        return L + ["No figure in docs/plots/.", ""]
    for p in pngs:
        name = os.path.basename(p)
        rel = os.path.relpath(p, os.path.join(ROOT, "docs"))
        if name not in FIGURES:
            L += [f"- `docs/plots/{name}`: no caption known to tools/datasheet.py; its run and "
                  "netlist are not recorded here.", ""]
            continue
        cap, how, net, made = FIGURES[name]
        if made == "RUN":
            # the run the PNG itself names (written by --plot); without it, the run is unknown
            made = label if plot_note else png_description(p) or "its run is not recorded in the PNG"
            if not plot_note:
                made += " (not redrawn by this datasheet run: --plot redraws it)"
        elif made is None:
            c = git_commit_of(p)
            made = f"the PNG as of commit {c}" if c else "its run is not recorded"
        L += [f"![{cap}]({rel})", "",
              f"`docs/plots/{name}`: {cap}. Made by {how}; {net}; {made}.", ""]
    return L


def spectrum_plot(run, label):
    """docs/plots/spectrum_1m.png from chain_1m's record at tt, the 8 periods chain.py measured."""
    rec = os.path.join(run, "spec", "chain_1m", "tt", "chain.txt")
    try:
        import numpy as np
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as e:
        raise DatasheetError(f"--plot needs numpy and matplotlib (tools/deps.sh plot): {e}") from None
    sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
    import spectrum
    try:
        names, cols = spectrum.read_wrdata(rec)
        t = cols[names[0]]
        v = cols["v(outp)"] - cols["v(outn)"]
        r = spectrum.thd(t, v, 8)
        t0, t1, f = spectrum.whole_periods(t, v, 8)
    except (spectrum.MeasureError, KeyError) as e:
        raise DatasheetError(f"spectrum plot: {e}") from None
    n = 8 * 512
    tu = t0 + (t1 - t0) * np.arange(n) / n
    spec = 2 * np.abs(np.fft.rfft(np.interp(tu, t, v))) / n
    fr = np.arange(len(spec)) * f / 8
    db = 20 * np.log10(np.maximum(spec, 1e-12) / r["amp"])
    keep = fr <= 10.5 * f
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    # one line per DFT bin (f/8 apart): the harmonics at k f, and what lies between them
    ax.vlines(fr[keep] / 1e6, -100, np.maximum(db[keep], -100), lw=1.0, color="k")
    ax.set_ylim(-100, 5)
    ax.set_xlim(0, 10.5 * f / 1e6)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dBc")
    ax.grid(lw=0.3)
    c = chain_figures(run, "chain_1m", "tt") or {}
    code = str(int(c["ref_code"])) if "ref_code" in c else "(no value)"
    ax.set_title(f"chain_1m, tt, reference code {code}: {f / 1e3:.1f} kHz, {r['amp'] * 1e3:.1f} mV peak, "
                 f"THD {r['thd_dbc']:.2f} dBc (HD2 {r['hd2_dbc']:.1f}, HD3 {r['hd3_dbc']:.1f})\n"
                 f"schematic, biquad 2 extracted; {label}", fontsize=7.5)
    fig.tight_layout()
    out = os.path.join(ROOT, "docs", "plots", "spectrum_1m.png")
    # the run goes into the PNG too, so a datasheet written later without --plot names it
    fig.savefig(out, dpi=80, metadata={"Description": label, "Software": "tools/datasheet.py"})
    plt.close(fig)
    return f"plot docs/plots/spectrum_1m.png ({os.path.getsize(out) // 1024} kB, THD {r['thd_dbc']:.2f} dBc)"


if __name__ == "__main__":
    sys.exit(main(sys.argv))
