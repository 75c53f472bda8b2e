"""Mismatch of the chain at typical over fixed seeds, recorded in docs/mc.md (make mc).

    python3 tools/mc.py [--samples 10] [--benches chain_1m,chain_200k] [--corners tt,...] [--out build/mc]
                        [--doc docs/mc.md] [--append] [--schematic]

Runs `signoff sim signoff/bident_sine.toml BENCH --corner C --samples N` for each bench and corner
(default tt; the reference code's window is asked at every corner) (signoff
draws the N fixed seeds and runs the nominal sample beside them), then reads every sample's
figures from its run folder (OUT/BENCH_C/spec/BENCH/C_sample_K/) and writes one table a bench: THD,
HD2, HD3, amplitude, I_TUN, f_osc, the reference code and f0 at code 27 over f_osc, a line a
sample, with the least, the greatest and the spread, and each sample's verdict against the
specification's limits where a row reads the figure (thd_1m, thd_200k, amp_1m) and against the
reference code's window 6 .. 57. A sample whose run failed is written as failed, not left out.
Figures are from the schematic. Exits non-zero if a bench could not run at all.
"""
import argparse
import datetime
import os
import statistics
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from summary import figures, fmt  # noqa: E402

CONFIG = "signoff/bident_sine.toml"
COLUMNS = ["thd_dbc", "hd2_dbc", "hd3_dbc", "amp_mv", "itun_ua", "f_osc_khz", "ref_code",
           "f0_c27_over_fosc", "cpu_s"]
# the limits a sample is read against: the specification's rows on this bench's figures, and the
# reference code's window (the search's band must not clip, design review D10)
CHECKS = {
    "chain_1m": [("thd_dbc", None, -42.0), ("amp_mv", 80.0, 130.0), ("ref_code", 6, 57)],
    "chain_200k": [("thd_dbc", None, -42.0), ("ref_code", 6, 57)],
    "ref_1m": [("ref_code", 6, 57), ("f0_c27_over_fosc", 0.80, 1.25)],
    "ref_200k": [("ref_code", 6, 57), ("f0_c27_over_fosc", 0.80, 1.25)],
    "ref_100k": [("ref_code", 6, 57), ("f0_c27_over_fosc", 0.80, 1.25)],
}
# the figure whose absence marks a sample as failed: the chains' THD, the ref benches' code
KEY = {"ref_1m": "ref_code", "ref_200k": "ref_code", "ref_100k": "ref_code"}


def verdict(bench, f):
    miss = []
    for k, lo, hi in CHECKS.get(bench, []):
        if k not in f:
            miss.append(f"no {k}")
        elif (lo is not None and f[k] < lo) or (hi is not None and f[k] > hi):
            miss.append(f"{k} {fmt(f[k])}")
    return "met" if not miss else "missed: " + ", ".join(miss)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--samples", type=int, default=10)
    ap.add_argument("--benches", default="chain_1m,chain_200k")
    ap.add_argument("--corners", default="tt")
    ap.add_argument("--jobs", type=int, default=2, help="benches run at once")
    ap.add_argument("--cores", type=int, default=0,
                    help="cores each bench's signoff sim uses (signoff sim -j); default: the machine's cores / jobs")
    ap.add_argument("--out", default="build/mc")
    ap.add_argument("--doc", default="docs/mc.md")
    ap.add_argument("--note", default="", help="a sentence added to the header (what the run was made on)")
    ap.add_argument("--append", action="store_true",
                    help="add this run's tables to the end of the doc instead of writing it anew")
    ap.add_argument("--schematic", action="store_true",
                    help="biquad 2 from its schematic (spice/biquad2.spice), not its extracted layout")
    ap.add_argument("--render", action="store_true",
                    help="write the doc from the sample folders already in OUT, run nothing")
    a = ap.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "."], cwd=ROOT).returncode != 0
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    runs = [(b, c) for c in a.corners.split(",") for b in a.benches.split(",")]
    if a.render:
        started = ("written from the sample folders in " + a.out + " at " + started
                   + " (a sample without figures had not finished or failed)")
    else:
        started = "started " + started
    os.makedirs(os.path.join(ROOT, a.out), exist_ok=True)
    procs = []
    for b, c in ([] if a.render else runs):
        log = open(os.path.join(ROOT, a.out, f"{b}_{c}.log"), "w")
        cores = a.cores or max(1, (os.cpu_count() or 8) // a.jobs)
        procs.append(subprocess.Popen(["signoff", "sim", "-j", str(cores), CONFIG, b, "--corner", c,
                                       "--samples", str(a.samples)] + (["--schematic"] if a.schematic else []) + [
                                       "--out", os.path.join(a.out, f"{b}_{c}")],
                                      cwd=ROOT, stdout=log, stderr=subprocess.STDOUT))
        while sum(p.poll() is None for p in procs) >= a.jobs:
            time.sleep(5)
    for p in procs:
        p.wait()
    L = ["# Mismatch of the chain", "",
         f"Written by tools/mc.py (`make mc`) from `signoff sim {CONFIG} BENCH --corner C --samples "
         f"{a.samples}{' --schematic' if a.schematic else ''}` at {a.corners.replace(',', ', ')} (signoff's fixed seeds), at commit {commit}"
         f"{' with uncommitted changes' if dirty else ''}, {started}. Figures are from the "
         "schematic (xschem netlists of the leaves, kit models with mismatch) with biquad 2 "
         + ("from its schematic, spice/biquad2.spice (--schematic), " if a.schematic else "extracted, ") +
         "not from the model. Not in CI. Each sample is read against the specification's limits on "
         "the figure (thd <= -42 dBc; amp_1m 80 .. 130 mV) and the reference code's window 6 .. 57."
         + (" " + a.note if a.note else ""),
         ""]
    bad = 0
    for b, c in runs:
        run = os.path.join(ROOT, a.out, f"{b}_{c}", "spec", b)
        if not os.path.isdir(run):
            L += [f"## {b} at {c}", "", f"**The run failed before any sample** (log {a.out}/{b}_{c}.log).", ""]
            bad += 1
            continue
        names = [c] + [f"{c}_sample_{k}" for k in range(1, a.samples + 1)]
        L += [f"## {b} at {c}", "", "| sample | " + " | ".join(COLUMNS) + " | against the limits |",
              "|---|" + "---|" * (len(COLUMNS) + 1)]
        vals = {c: [] for c in COLUMNS}
        for n in names:
            f = figures(os.path.join(run, n)) if os.path.isdir(os.path.join(run, n)) else None
            label = "nominal" if n == c else f"seed {n.rsplit('_', 1)[1]}"
            if not f or KEY.get(b, "thd_dbc") not in f:
                L.append(f"| {label} | " + " | ".join("" for _ in COLUMNS) + " | **run failed or not finished** |")
                continue
            if n != c:
                for col in COLUMNS:
                    if col in f:
                        vals[col].append(f[col])
            L.append(f"| {label} | " + " | ".join(fmt(f[col]) if col in f else "" for col in COLUMNS)
                     + f" | {verdict(b, f)} |")
        for what, fn in (("least", min), ("greatest", max)):
            L.append(f"| {what} of the seeds | " + " | ".join(fmt(fn(v)) if v else "" for v in vals.values())
                     + " | |")
        L.append("| sigma of the seeds | " + " | ".join(fmt(statistics.stdev(v)) if len(v) > 1 else ""
                                                    for v in vals.values()) + " | |")
        L.append("")
    if a.append:
        L[0] = "# Mismatch, one more run"
    with open(os.path.join(ROOT, a.doc), "a" if a.append else "w") as f:
        f.write(("\n" if a.append else "") + "\n".join(L) + "\n")
    print(f"mc: {a.doc} written")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
