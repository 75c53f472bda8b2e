"""Write docs/datasheet.md from the last sign-off run (make datasheet).

    python3 tools/datasheet.py [--run DIR] [--commit HASH] [--out FILE] [--plot]
                               [--runs RDIR ...] [--record FILE]

DIR is a `signoff run signoff/bident_sine.toml` folder (default build/signoff/bident_sine). Read:
  DIR/report.json                    the verdict (keys version, verdict, release, checks.spec.items)
  DIR/spec/values.csv                every figure, one row and corner (or seed) a line
  DIR/spec/table.md                  signoff's status of each row (met / missed / not measured)
  DIR/spec/chain_1m/CORNER/command.log  supply current by block (idd_*_ua lines of benches/chain.py)
  DIR/spec/BENCH/CORNER/cells.spice  whether the bench ran biquad 2 from its extracted layout
the datasheet runs (THD at mid-code 32 and after calibration, 100 kHz .. 1 MHz, tt; the benches
chain_100k .. chain_1m_c32 of signoff/bident_sine.toml, which no row uses, so CI does not run them):
  with --runs, RDIR/spec/BENCH/tt/command.log of `signoff sim ... --out RDIR` folders and each
    RDIR.commit stamp (the tree the run ran on); their figures are written to --record
    (default docs/datasheet-runs.md) once the datasheet is written;
  without --runs, the record docs/datasheet-runs.md (a missing record: every cell "not run");
  chain_200k and chain_1m after calibration from DIR where neither holds them;
and, from the tree, the rows of signoff/bident_sine.toml and its locked limits file, the README's
opening, pins and results header (the run's commit when DIR has no DIR.commit stamp and no
--commit is given). The text needs only the standard library; --plot also draws
docs/plots/spectrum_1m.png from chain_1m's record at tt and docs/plots/thd_range.png from the
datasheet runs (numpy, matplotlib: tools/deps.sh plot).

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


def figures_from_folders(run, r):
    """A seeded row's figures read from its run folders' command.log (signoff's values.csv
    leaves out a seeded row's lines when one of its runs gives no value): {"tt": (v, None,
    "folders"), "tt sample 3": (...), ..}; a run with no such line is left out, so cell() counts
    it as no value. Only for command benches (a command.log a run)."""
    if not r.get("samples"):
        return {}
    bench, name = r["figure"].split(".", 1)
    out = {}
    for d in glob.glob(os.path.join(run, "spec", bench, "*")):
        log = os.path.join(d, "command.log")
        if not os.path.isfile(log):
            continue
        with open(log, errors="replace") as f:
            m = re.search(rf"^{re.escape(name)} = ([-+0-9.eE]+)\s*$", f.read(), re.M)
        if m:
            out[os.path.basename(d).replace("_sample_", " sample ")] = (float(m.group(1)), None, "folders")
    return out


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


# ---- runs of an earlier design ----
# Runs made on a design earlier than the present netlists, by the commit each ran on. A section
# whose figures come from one of them says so at its head, with the present netlists' figure where
# a later run of the project has one; a sheet written from a run of a later tree names none of
# these commits and carries no such sentence.
EARLIER_RUNS = ("7e8dce8", "e56524f")
EARLIER_DESIGN = ("before vi_conv's and dac6's cascoded copies of I_TUN (D15), the filter's current "
                  "plan (docs/notes/filter-current-plan.md) and biquad 2's redraw "
                  "(docs/notes/layout-biquad2-redraw.md)")
PRESENT_CODES = ("Reference codes of the filter's current plan with biquad 2 redrawn: 1 MHz 24 / 19 / 52, "
                 "200 kHz 14 / 14 / 46 (tt / ss_cold / ff_hot; chain_1m and chain_200k by signoff sim, "
                 "nominal, schematic with biquad 2 extracted, on the tree of 42a9d44 and, for 1 MHz at "
                 "ss_cold and ff_hot and 200 kHz at ff_hot, of 6498ea3; docs/notes/filter-current-plan.md, "
                 "signoff/pending ref_code_range).")
PRESENT_IDD = ("idd_1m of the filter's current plan with biquad 2 redrawn: 328.4 uA at tt, 335.8 uA with "
               "the calibration logic's 7.4 uA (limit 380 uA; chain_1m by signoff sim, nominal, schematic "
               "with biquad 2 extracted, on the tree of 42a9d44, docs/notes/filter-current-plan.md; the "
               "logic's share from the flow's report_power, signoff/pending idd_1m_logic).")
# THD and amplitude over mismatch seeds: make mc's record (not in CI)
MISMATCH_THD = ("Over mismatch the THD row and the amplitude row are not met: at ss_cold, 200 kHz, seed 7 "
                "gave -34.07 dBc (limit -42), and at 1 MHz seed 1 gave 79.3 mV (amp_1m, 80 .. 130 mV) "
                "(chain_200k and chain_1m by signoff sim over signoff's fixed seeds, the design of 6498ea3, "
                "schematic with biquad 2 extracted; 8 seeds at 200 kHz and 7 at 1 MHz finished of 10; "
                "docs/mc.md). The chain over seeds at tt and ff_hot was not run.")


def earlier_commits(labels):
    """The commits of EARLIER_RUNS that the run labels name, in EARLIER_RUNS' order. A label names a
    commit by a hexadecimal word of 7 .. 40 digits that starts with the commit's short hash."""
    words = {w.lower() for lab in labels for w in re.findall(r"\b[0-9a-fA-F]{7,40}\b", lab)}
    return [c for c in EARLIER_RUNS if any(w.startswith(c) for w in words)]


def earlier_note(labels, present=None):
    """The lines at the head of a section whose figures come from a run of an earlier design (labels:
    the section's run labels), with the present netlists' figure `present`; [] for later runs."""
    got = earlier_commits(labels)
    if not got:
        return []
    L = [f"The figures of this section are of the design at {' and '.join(got)}, {EARLIER_DESIGN}.", ""]
    return L + ([present, ""] if present else [])


# benches whose figures come from the real-number model: the netlist column says what they hold
MODEL_BENCHES = {
    "model_search": "model (parameters from schematic block runs, biquad 2 extracted)",
    "model_agree": "model against the schematic chain (biquad 2 extracted)",
}

# Figures the datasheet knows how to caption: (caption, made by, netlist label, run). A PNG in
# docs/plots/ that is not here is listed with its provenance marked unknown.
FIGURES = {
    "spectrum_1m.png": ("Spectrum of OUTP - OUTN at 1 MHz, tt, reference code held: the 8 whole "
                        "periods of chain_1m's THD; the lines between the harmonics (bins f/8 apart) are the tone's "
                        "slow change over those periods, not counted in THD (2nd to 9th harmonics)",
                        "tools/datasheet.py --plot from chain_1m's "
                        "record spec/chain_1m/tt/chain.txt", "schematic, biquad 2 extracted", "RUN"),
    "thd_range.png": ("THD and amplitude against frequency at tt, mid-code 32 and after calibration "
                      "(reference code held); the dotted line is the limit after calibration, binding at "
                      "200 kHz and 1 MHz", "tools/datasheet.py --plot from the datasheet runs (table THD "
                      "at mid-code and after calibration)", "schematic, biquad 2 extracted", "RUN"),
    "whole_tt.png": ("The whole generator from power-up at tt: the sine at the reset code, START "
                     "at 20 us, the first steps of the search; the spectrum of the 8 periods "
                     "before START", "tools/plot_sine.py from the whole bench's record of "
                     "`make sim`", "schematic, biquad 2 extracted",
                     "make sim on a clean clone at commit 1a76690 (README, Results)"),
    "search_trace_1m.png": ("One search on the real-number model at the 1 MHz tone, tt: the code "
                            "against time (pass 1 every 4th code, the re-takes, the up and down "
                            "scans), the reference code from the transistor AC and the code found; "
                            "below, the output's crest at each code and the detector's held value",
                            "`make search-plot` (benches/model_search_tb.sv with rtl/cal_ctrl.sv, "
                            "tools/plot_search.py)", "model", "PNG"),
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
    ap.add_argument("--plot", action="store_true",
                    help="also draw docs/plots/spectrum_1m.png and docs/plots/thd_range.png")
    ap.add_argument("--runs", nargs="+", metavar="DIR",
                    help="signoff sim folders of the datasheet runs (chain_100k .. chain_1m_c32 at tt, "
                         "each with its DIR.commit stamp); their figures are written to --record")
    ap.add_argument("--record", default=RECORD,
                    help=f"the datasheet runs' record: written from --runs, else read (default {RECORD})")
    a = ap.parse_args(argv[1:])
    run = os.path.join(ROOT, a.run)
    try:
        text, plot, record = build(run, a)
    except DatasheetError as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    out = os.path.join(ROOT, a.out)
    with open(out, "w") as f:
        f.write(text)
    if record is not None:
        with open(os.path.join(ROOT, a.record), "w") as f:
            f.write(record)
    print(f"datasheet: wrote {os.path.relpath(out, ROOT)} from {a.run}" +
          (f" and {a.record} from {' '.join(a.runs)}" if record is not None else "") +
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
         "filter, as each netlist column says, except rows search (20 seeds at each corner) and model_amp: those are from the "
         "real-number model (model/) with its parameters written by benches/model_search.py from "
         "block runs of each corner and seed, and their netlist column says so. Only SIGNOFF PASS "
         "signs off; what is not met stands in `signoff/pending`.", "",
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

    L += ["", "## Characteristics", "", *earlier_note([label]),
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
        got = values.get(r["name"], {}) or figures_from_folders(run, r)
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
        if got and bench in MODEL_BENCHES:
            net = MODEL_BENCHES[bench]
        L.append(f"| {r['name']} | {r.get('about', '')} | {limit_text(r)} | " + " | ".join(cells) +
                 f" | {r.get('unit', '')} | {net} | {st} |")
    L.append("")

    L += thd_section(run, values, label)
    runs = read_runs(a.runs) if a.runs else None
    entries, where = range_entries(run, label, runs, os.path.join(ROOT, a.record))
    part, missing = range_section(entries, where)
    L += part
    L += idd_section(run, label)
    # the plots last, once every reading above has passed
    drawn, notes = {}, []
    if a.plot:
        notes.append(spectrum_plot(run, label))
        drawn["spectrum_1m.png"] = label
        notes.append(range_plot(entries))
        drawn["thd_range.png"] = png_description(os.path.join(ROOT, "docs", "plots", "thd_range.png"))
    L += figure_section(drawn)
    L += ["## Not run", "",
          (f"- THD at tt of {', '.join(missing)}: not in {where} (see THD at mid-code and after calibration)."
           if missing else "- THD at mid-code and after calibration is given at tt only (one nominal "
           "sample), not at ss_cold, ff_hot or over mismatch seeds, except the rows thd_200k and thd_1m."),
          "- The calibration logic's supply current: not in idd_1m (signoff/pending: idd_1m_logic).",
          "- Noise: ngspice's devices are silent in transient and the generator is clocked; no "
          "noise figure is given.", ""]
    record = record_text(runs, a.runs) if runs is not None else None
    return "\n".join(L), "; ".join(notes) or None, record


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
    L = ["## THD", "", *earlier_note([label], PRESENT_CODES),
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
    L += ["", "THD at mid-code and at 100 kHz and 500 kHz, at tt: the next section.", "",
          "The reference code follows the corner (the DAC trims what the tracking of eq. (5) "
          "leaves); the calibration logic's search is shown from reset in the whole bench only, so "
          "the THD after calibration above is at the reference code, not at a code the search "
          "found.", "", MISMATCH_THD, ""]
    return L


# ---- THD at mid-code and after calibration (the datasheet runs) ----
# (frequency, label, bench after calibration, bench at mid-code): signoff/bident_sine.toml's
# "datasheet runs" beside chain_200k and chain_1m; run at tt with `signoff sim` (no row uses them,
# so CI does not run them); their figures are recorded in docs/datasheet-runs.md by --record.
MID_CODE = 32
RANGE = ((100e3, "100 kHz", "chain_100k", "chain_100k_c32"),
         (200e3, "200 kHz", "chain_200k", "chain_200k_c32"),
         (500e3, "500 kHz", "chain_500k", "chain_500k_c32"),
         (1e6, "1 MHz", "chain_1m", "chain_1m_c32"))
RANGE_BENCHES = [b for r in RANGE for b in r[2:]]
# the figures of benches/chain.py that the record keeps, in its columns' order
RANGE_FIGS = ("ref_code", "f_osc_khz", "f_out_khz", "thd_dbc", "hd2_dbc", "hd3_dbc", "amp_mv", "cpu_s")
RECORD = "docs/datasheet-runs.md"
RECORD_HEAD = ("| bench | command | corner | code | " + " | ".join(RANGE_FIGS) + " | netlist | run |")


def held_code(bench):
    """MID_CODE for a mid-code bench, None (the reference code) for one after calibration."""
    return MID_CODE if bench.endswith(f"_c{MID_CODE}") else None


def command_of(folder):
    """The bench's command as signoff ran it (command.log.cmd: `cd ROOT && bash ... -c '...'`)."""
    try:
        with open(os.path.join(folder, "command.log.cmd")) as f:
            text = f.read()
    except OSError:
        return "command not recorded"
    m = re.search(r"-c '([^']*)'", text)
    return m.group(1) if m else text.strip()


def run_record(run, bench, label, netlist):
    """One datasheet run's entry: the figures of RUN/spec/BENCH/tt/command.log (a missing figure is
    None), with its command, netlist and run label; None without a log. A log whose held code is
    not the bench's fails."""
    folder = os.path.join(run, "spec", bench, "tt")
    figs = chain_figures(run, bench, "tt")
    if figs is None:
        return None
    want = held_code(bench)
    got = figs.get("code")
    if (want is None) != (got is None) or (want is not None and int(got) != want):
        raise DatasheetError(f"{folder}/command.log holds " +
                             (f"code = {got:g}" if got is not None else "no code line") +
                             f", not what {bench} holds ({want if want is not None else 'the reference code'})")
    return {"bench": bench, "command": command_of(folder), "corner": "tt",
            "code": "reference" if want is None else str(want),
            "figs": {k: figs.get(k) for k in RANGE_FIGS}, "netlist": netlist, "run": label}


def read_runs(dirs):
    """{bench: entry} from `signoff sim` run folders (--runs), each holding spec/BENCH/tt/command.log
    of one or more of RANGE's benches, and its stamp DIR.commit (the tree the run ran on). A folder
    that is missing, holds none of them, has no stamp, or repeats a bench fails."""
    out = {}
    for d in dirs:
        full = os.path.join(ROOT, d)
        if not os.path.isdir(full):
            raise DatasheetError(f"--runs: no run folder {d}")
        stamp = full.rstrip("/") + ".commit"
        found = [b for b in RANGE_BENCHES if os.path.isdir(os.path.join(full, "spec", b, "tt"))]
        if not found:
            raise DatasheetError(f"--runs: {d} holds no run at tt of {', '.join(RANGE_BENCHES)}")
        if not os.path.exists(stamp):
            raise DatasheetError(f"--runs: {d} has no stamp {os.path.basename(stamp)} naming the tree it ran on")
        with open(stamp) as f:
            tree = f.read().strip()
        if not tree:
            raise DatasheetError(f"--runs: {stamp} is empty")
        for b in found:
            if b in out:
                raise DatasheetError(f"--runs: {b} is in two folders ({out[b]['folder']}, {d})")
            log = os.path.join(full, "spec", b, "tt", "command.log")
            if not os.path.exists(log):
                raise DatasheetError(f"--runs: {d}: {b} at tt has no command.log")
            date = datetime.datetime.fromtimestamp(os.path.getmtime(log), datetime.timezone.utc)
            label = f"signoff sim at tt, {tree}, {date:%Y-%m-%d %H:%M} UTC"
            e = run_record(full, b, label, bench_netlist(full, b, "schematic"))
            e["folder"] = d
            out[b] = e
    return out


def record_text(entries, dirs):
    """docs/datasheet-runs.md: the datasheet runs' figures, one line a bench, as read by read_record
    (`dirs`, the --runs folders, are not written: they are build output)."""
    L = [f"<!-- Generated by tools/datasheet.py --runs DIR ... --record {RECORD}, from the `signoff sim` "
         f"folders of the {len(entries)} benches below. Do not edit: rerun the benches and the tool. -->", "",
         "# bident-sine: the datasheet runs", "",
         "THD and amplitude at mid-code (code 32 held) and after calibration (the reference code held) "
         "at 100 kHz, 200 kHz, 500 kHz and 1 MHz, for docs/datasheet.md's table \"THD at mid-code and "
         "after calibration\" and docs/plots/thd_range.png. Each bench is a command bench of "
         "signoff/bident_sine.toml (\"datasheet runs\"; no row uses them, so `signoff run` and CI do "
         "not run them), run one at a time as", "",
         "    signoff sim signoff/bident_sine.toml BENCH --corner tt --samples 0 --out DIR", "",
         "at tt, one nominal sample (no mismatch), schematic leaves with biquad 2 from its extracted "
         "layout (the netlist column, from each run's cells.spice). benches/chain.py trims I_TUN to "
         "the target, finds the reference code by transistor AC sweeps (printed as ref_code in every "
         "run), then runs the chain at the code in the code column: THD sums the 2nd to 9th harmonics "
         "over 8 whole periods after 14 periods of settling; amp_mv is the peak differential "
         "amplitude; cpu_s is the bench's own CPU time (ngspice runs). 'no value': the run's "
         "command.log lacks that figure. None of these is from the model.", "",
         "A bench of the table with no line here was not run for this record; chain_200k and "
         "chain_1m (after calibration at 200 kHz and 1 MHz) are sign-off benches, and the datasheet "
         "takes them from the sign-off run unless a line here holds them.", "",
         RECORD_HEAD, "|" + "---|" * len(RECORD_HEAD.strip("|").split("|"))]
    for b in RANGE_BENCHES:
        if b not in entries:
            continue
        e = entries[b]
        figs = [("no value" if e["figs"][k] is None else f"{e['figs'][k]:g}") for k in RANGE_FIGS]
        L.append(f"| {b} | `{e['command']}` | {e['corner']} | {e['code']} | " + " | ".join(figs) +
                 f" | {e['netlist']} | {e['run']} |")
    return "\n".join(L) + "\n"


def read_record(path):
    """{bench: entry} of docs/datasheet-runs.md; None when the file is missing. A table without
    the header, a line of the wrong width, an unknown bench or a garbled number fails."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except FileNotFoundError:
        return None
    except OSError as e:
        raise DatasheetError(f"cannot read {path}: {e.strerror}") from None
    if RECORD_HEAD not in lines:
        raise DatasheetError(f"{path}: no table with the header {RECORD_HEAD}")
    i = lines.index(RECORD_HEAD) + 2
    width = len(RECORD_HEAD.strip("|").split("|"))
    out = {}
    for n, ln in enumerate(lines[i:], start=i + 1):
        if not ln.strip():
            break
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) != width:
            raise DatasheetError(f"{path}:{n}: {len(cells)} cells, the header has {width}")
        b, cmd, corner, code = cells[:4]
        if b not in RANGE_BENCHES:
            raise DatasheetError(f"{path}:{n}: unknown bench {b!r}")
        if b in out:
            raise DatasheetError(f"{path}:{n}: {b} twice")
        want = held_code(b)
        if code != ("reference" if want is None else str(want)):
            raise DatasheetError(f"{path}:{n}: {b} with code {code!r}")
        figs = {k: None if v == "no value" else number(v, f"{path}:{n}: {k}")
                for k, v in zip(RANGE_FIGS, cells[4:4 + len(RANGE_FIGS)])}
        out[b] = {"bench": b, "command": cmd.strip("`"), "corner": corner, "code": code, "figs": figs,
                  "netlist": cells[-2], "run": cells[-1]}
    return out


def range_entries(run, label, runs, record_path):
    """(entries, where): each RANGE bench from --runs (or else the record), and chain_200k and
    chain_1m from the sign-off run where neither holds them; `where` says where the rest were looked for."""
    if runs is not None:
        entries, where = runs, "the --runs folders"
    else:
        rec = read_record(record_path)
        rel = os.path.relpath(record_path, ROOT)
        entries, where = (rec or {}), (rel if rec is not None else f"{rel}, which is missing")
    entries = dict(entries)
    for b in ("chain_200k", "chain_1m"):
        if b not in entries:
            e = run_record(run, b, label, bench_netlist(run, b, "schematic"))
            if e:
                entries[b] = e
    return entries, where


def range_section(entries, where):
    """The datasheet's table THD at mid-code and after calibration, and the runs that made it."""
    L = ["## THD at mid-code and after calibration", "",
         *earlier_note([e["run"] for e in entries.values()]),
         f"At tt, one nominal sample (no mismatch). Mid-code: code {MID_CODE} held; after calibration: "
         "the reference code held (the code whose transistor AC centre is nearest the trimmed "
         "oscillator's frequency). Both run benches/chain.py's trim of I_TUN to the frequency first. "
         "THD sums the 2nd to 9th harmonics over 8 whole periods; amplitude is the peak differential "
         "output. The limit (THD <= -42 dBc) binds after calibration at 200 kHz and 1 MHz only. Each "
         "cell's bench, run and netlist are listed under the table; none is from the model.", "",
         f"| frequency | mid-code {MID_CODE}: THD (dBc) | mid-code {MID_CODE}: amplitude (mV) | "
         "after calibration: code | after calibration: THD (dBc) | after calibration: amplitude (mV) |",
         "|---|---|---|---|---|---|"]
    missing, sources = [], []

    def val(e, k):
        v = e["figs"].get(k)
        return "no value" if v is None else (f"{v:.2f}" if k == "thd_dbc" else f"{v:.1f}")
    for f, name, cal, mid in RANGE:
        cells = []
        for b in (mid, cal):
            e = entries.get(b)
            if e is None:
                missing.append(b)
                cells += ["not run"] * (3 if b == cal else 2)
                continue
            if b == cal:
                rc = e["figs"].get("ref_code")
                cells.append("no value" if rc is None else f"reference, {rc:g}")
            cells += [val(e, "thd_dbc"), val(e, "amp_mv")]
            fig = e["figs"]
            hd = " / ".join("no value" if fig.get(k) is None else f"{fig[k]:.1f}" for k in ("hd2_dbc", "hd3_dbc"))
            extra = "" if b == cal else (f"; reference code {fig['ref_code']:g}, not held"
                                         if fig.get("ref_code") is not None else "")
            what = "after calibration" if b == cal else f"mid-code {MID_CODE}"
            fo = "no value" if fig.get("f_out_khz") is None else f"{fig['f_out_khz']:.1f} kHz"
            sources.append(f"- {name}, {what}: {b} (`{e['command']}`), f_out {fo}, "
                           f"HD2 / HD3 {hd} dBc{extra}; {e['netlist']}; {e['run']}.")
        L.append(f"| {name} | " + " | ".join(cells) + " |")
    L += ["", "Runs:", ""] + sources
    if missing:
        L += ["", f"Not run: {', '.join(missing)}: not in {where}" +
              (" (chain_200k and chain_1m: nor in the sign-off run at tt)"
               if {"chain_200k", "chain_1m"} & set(missing) else "") +
              ". The benches are in signoff/bident_sine.toml (\"datasheet runs\"); "
              "docs/datasheet-runs.md says how they are run and recorded."]
    return L + [""], missing


def range_plot(entries):
    """docs/plots/thd_range.png: THD and amplitude against frequency at mid-code and after
    calibration, from the entries that have both figures; its Description names their runs."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as e:
        raise DatasheetError(f"--plot needs matplotlib (tools/deps.sh plot): {e}") from None
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(6.4, 2.8))
    runs, drawn = set(), 0
    for col, style, what in ((3, "o-", f"mid-code {MID_CODE}"), (2, "s--", "after calibration")):
        pts = [(r[0], entries[r[col]]) for r in RANGE if r[col] in entries]
        pts = [(f, e) for f, e in pts if e["figs"].get("thd_dbc") is not None and e["figs"].get("amp_mv") is not None]
        if not pts:
            continue
        drawn += len(pts)
        runs |= {e["run"] for _, e in pts}
        fs = [f / 1e3 for f, _ in pts]
        ax1.plot(fs, [e["figs"]["thd_dbc"] for _, e in pts], style, ms=4, lw=1, label=what)
        ax2.plot(fs, [e["figs"]["amp_mv"] for _, e in pts], style, ms=4, lw=1, label=what)
    if not drawn:
        raise DatasheetError("thd_range plot: no run with THD and amplitude")
    ax1.axhline(-42, color="r", lw=0.8, ls=":", label="limit after cal. (200k, 1M)")
    for ax, yl in ((ax1, "THD (dBc)"), (ax2, "amplitude (mV peak diff.)")):
        ax.set_xscale("log")
        ax.set_xticks([100, 200, 500, 1000])
        ax.set_xticklabels(["100k", "200k", "500k", "1M"])
        ax.minorticks_off()
        ax.set_xlabel("frequency (Hz)")
        ax.set_ylabel(yl)
        ax.grid(lw=0.3)
        ax.tick_params(labelsize=7)
        ax.xaxis.label.set_size(8)
        ax.yaxis.label.set_size(8)
    ax1.legend(fontsize=6)
    fig.suptitle("tt, nominal sample; schematic, biquad 2 extracted (runs: docs/datasheet.md)", fontsize=7.5)
    fig.tight_layout()
    out = os.path.join(ROOT, "docs", "plots", "thd_range.png")
    fig.savefig(out, dpi=80, metadata={"Description": "; ".join(sorted(runs)), "Software": "tools/datasheet.py"})
    plt.close(fig)
    return f"plot docs/plots/thd_range.png ({os.path.getsize(out) // 1024} kB, {drawn} points)"


def idd_section(run, label):
    L = ["## Supply current by block", "", *earlier_note([label], PRESENT_IDD),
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


def figure_section(drawn):
    """The PNGs of docs/plots/ with captions; `drawn` maps those this run redrew to their run."""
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
            made = drawn.get(name) or png_description(p) or "its run is not recorded in the PNG"
            if name not in drawn:
                made += " (not redrawn by this datasheet run: --plot redraws it)"
        elif made == "PNG":
            # the run the PNG names in its own Description (its generator writes it)
            made = png_description(p) or "its run is not recorded in the PNG"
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
