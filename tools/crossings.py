"""Run the crossings once, outside CI, and write docs/crossings.md (make crossings).

    python3 tools/crossings.py [--jobs N] [--benches a,b,...] [--corners x,y,...] [--out build/crossings]

The corners are those of crossings/crossings.toml (its own [[corner]] entries; it includes the
sign-off configuration, so benches and rows are the same). Each block's short benches and chain_1m
run at each crossing, one `signoff sim` a bench and corner in its own folder
(OUT/BENCH/CORNER), N at a time (default 2). Left out: chain_200k, whole and load_sweep (the long
records; chain_1m stands for the chain).

docs/crossings.md gets, for every bench, every figure it printed at each crossing, and for every
row the verdict that signoff printed there. A run that fails or prints nothing is written as
such. The file names the commit it ran on and the date; figures are from the schematic (the
configuration's netlists) unless a leaf has a layout key, which the header then names.
Exits non-zero if any run failed.
"""
import argparse
import datetime
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from summary import LINE, fmt  # noqa: E402

CONFIG = "crossings/crossings.toml"
# long, or records for the datasheet at tt only (the datasheet runs, model_agree: typical)
LONG = {"chain_200k", "whole", "load_sweep", "model_agree", "chain_100k", "chain_500k",
        "chain_1m_c32", "chain_200k_c32", "chain_100k_c32", "chain_500k_c32"}
ROW = re.compile(r"^row (\S+), (.*)$")


def crossing_corners():
    with open(os.path.join(ROOT, CONFIG), "rb") as f:
        return [c["name"] for c in tomllib.load(f).get("corner", [])]


def benches():
    with open(os.path.join(ROOT, "signoff/bident_sine.toml"), "rb") as f:
        names = [b["name"] for b in tomllib.load(f).get("bench", [])]
    return [b for b in names if b not in LONG]


def parse_output(bench, corner, stdout):
    """(figures, rows) from `signoff sim`'s output: the line "BENCH CORNER: a=1, b=2" gives the
    figures (a value that is no number stays as text, e.g. "none"); each "row NAME, VERDICT at
    CORNER" line gives a row's verdict, shortened to "met: 3.95 us (at most 5)"."""
    figs, rows = {}, {}
    head = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}:\s*(.*)$")
    for line in stdout.splitlines():
        m = head.match(line)
        if m:
            for item in m.group(1).replace(",", " ").split():
                k, eq, v = item.partition("=")
                if not eq:
                    continue
                try:
                    figs[k] = float(v)
                except ValueError:
                    figs[k] = v
            continue
        m = ROW.match(line)
        if m:
            rows[m.group(1)] = re.sub(r" at \S+$", "", m.group(2)).replace(" on the schematic", "")
    return figs, rows


def run_one(bench, corner, out):
    folder = os.path.join(out, bench, corner)
    # the nominal sample only: mismatch is judged at the specification's corners (signoff run)
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", folder]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "crossings.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    figs, rows = parse_output(bench, corner, p.stdout)
    ok = p.returncode == 0 and bool(figs)
    print(f"{bench:14s} {corner:14s} {'ok' if ok else 'FAILED'} ({len(figs)} figures)", flush=True)
    return bench, corner, ok, figs, rows


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--benches")
    ap.add_argument("--corners")
    ap.add_argument("--out", default="build/crossings")
    ap.add_argument("--doc", default="docs/crossings.md")
    ap.add_argument("--commit", help="the commit the runs were made at (default: HEAD now)")
    ap.add_argument("--render", action="store_true",
                    help="write the doc from the runs already in OUT (their crossings.log), run nothing")
    a = ap.parse_args()
    corners = a.corners.split(",") if a.corners else crossing_corners()
    bl = a.benches.split(",") if a.benches else benches()
    if not corners or not bl:
        print("crossings: no corners or no benches", file=sys.stderr)
        return 2
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "."], cwd=ROOT).returncode != 0
    started = "started " + datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    if a.commit:
        commit, dirty = a.commit, False
    jobs = [(b, c) for b in bl for c in corners]
    # the long chain first, so that it does not finish last alone
    jobs.sort(key=lambda j: j[0] != "chain_1m")
    if a.render:
        res = []
        for b, c in jobs:
            log = os.path.join(ROOT, a.out, b, c, "crossings.log")
            if not os.path.exists(log):
                res.append((b, c, None, {}, {}))
                continue
            text = open(log).read()
            figs, rows = parse_output(b, c, text)
            ok = bool(figs) and "not measured" not in text
            res.append((b, c, ok, figs, rows))
        when = max((os.path.getmtime(os.path.join(ROOT, a.out, b, c, "crossings.log"))
                    for b, c in jobs if os.path.exists(os.path.join(ROOT, a.out, b, c, "crossings.log"))),
                   default=None)
        if when:
            started = "its last run ending " + datetime.datetime.fromtimestamp(
                when, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    else:
        with ThreadPoolExecutor(max_workers=a.jobs) as ex:
            res = list(ex.map(lambda j: run_one(j[0], j[1], a.out), jobs))
    table = {(b, c): (ok, f, r) for b, c, ok, f, r in res}
    L = ["# Crossings", "",
         f"Written by tools/crossings.py (`make crossings`) from `signoff sim {CONFIG} BENCH --corner "
         f"CORNER`, one run a bench and corner, at commit {commit}"
         f"{' with uncommitted changes' if dirty else ''}, {started}. Figures are from xschem netlists "
         "of the leaves and kit models, one nominal sample, with biquad 2 extracted in the benches "
         "that hold the filter (cmfb, filter_ac, chain_1m); none is from the model. Not in CI. "
         "Benches left out: "
         + ", ".join(sorted(LONG)) + ".", "",
         "Corners (crossings/crossings.toml):", ""]
    with open(os.path.join(ROOT, CONFIG), "rb") as f:
        for c in tomllib.load(f).get("corner", []):
            if c["name"] in corners:
                L.append(f"- {c['name']}: {c['process']}, {c['temp']} C, {c['vdd']} V, res "
                         f"{c.get('res', 'typical')}, cap {c.get('cap', 'typical')}")
    L += ["", "## Rows", "", "| row | " + " | ".join(corners) + " |",
          "|---|" + "---|" * len(corners)]
    rows = sorted({r for (_, _, rr) in table.values() for r in rr})
    for r in rows:
        cells = []
        for c in corners:
            v = next((rr[r] for (b, cc), (_, _, rr) in table.items() if cc == c and r in rr), "")
            cells.append(v.replace("|", "/"))
        L.append(f"| {r} | " + " | ".join(cells) + " |")
    L += ["", "## Every figure", ""]
    failed = 0
    for b in bl:
        names = []
        for c in corners:
            for k in table[(b, c)][1]:
                if k not in names:
                    names.append(k)
        L += [f"### {b}", "", "| figure | " + " | ".join(corners) + " |",
              "|---|" + "---|" * len(corners)]
        L.append("| run | " + " | ".join("ok" if table[(b, c)][0] else "not finished (stopped)"
                                         if table[(b, c)][0] is None else "**failed**"
                                         for c in corners) + " |")
        failed += sum(table[(b, c)][0] is False for c in corners)
        for k in names:
            cells = []
            for c in corners:
                v = table[(b, c)][1].get(k, "")
                cells.append(fmt(v) if isinstance(v, float) else str(v))
            L.append(f"| {k} | " + " | ".join(cells) + " |")
        L.append("")
    with open(os.path.join(ROOT, a.doc), "w") as f:
        f.write("\n".join(L) + "\n")
    print(f"crossings: {len(jobs) - failed} runs ok, {failed} failed; {a.doc} written")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
