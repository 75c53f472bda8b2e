"""Each bench's CPU time at typical against the architecture's budgets, into docs/bench-times.md (make cpu).

    python3 tools/cpu.py [--jobs N] [--benches a,b] [--out build/cpu] [docs/bench-times.md]

Runs `signoff sim CONFIG BENCH --corner tt --out OUT/BENCH` for every bench of
signoff/bident_sine.toml and of signoff/biquad.toml (where that file exists), N at a time (default
3), and takes each run's CPU time (user + system of signoff and all that it started, from
os.wait4's resource usage; so the figure holds with runs side by side). The budgets are the
architecture's (section "Benches", CI time): whole 15 min, the chains 5 min, model_search 1.5 min
a sample, every other bench 1 min, a corner. The table goes between the markers of docs/bench-times.md
"<!-- cpu: begin ... -->" and "<!-- cpu: end -->", with the commit and date of the run.
A bench whose run fails is written as failed. Exits non-zero if a run failed or a marker is missing.
"""
import argparse
import datetime
import os
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN = "<!-- cpu: begin (written by tools/cpu.py; do not edit) -->"
END = "<!-- cpu: end -->"
BUDGET_S = {"whole": 900, "chain_1m": 300, "chain_200k": 300, "model_search": 90,
            "model_agree": 450, "chain_100k": 300, "chain_500k": 300, "chain_1m_c32": 300,
            "chain_200k_c32": 300, "chain_100k_c32": 300, "chain_500k_c32": 300}
DEFAULT_BUDGET_S = 60


def benches(config):
    with open(os.path.join(ROOT, config), "rb") as f:
        return [b["name"] for b in tomllib.load(f).get("bench", [])]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--benches")
    ap.add_argument("--out", default="build/cpu")
    ap.add_argument("readme", nargs="?", default="docs/bench-times.md")
    a = ap.parse_args()
    todo = []
    for cfg in ("signoff/bident_sine.toml", "signoff/biquad.toml"):
        if os.path.exists(os.path.join(ROOT, cfg)):
            todo += [(cfg, b) for b in benches(cfg)]
    if a.benches:
        keep = set(a.benches.split(","))
        todo = [t for t in todo if t[1] in keep]
    if not todo:
        print("cpu: no benches", file=sys.stderr)
        return 2
    readme = os.path.join(ROOT, a.readme)
    text = open(readme).read()
    if BEGIN not in text or END not in text:
        print(f"cpu: {a.readme} has no cpu markers", file=sys.stderr)
        return 2
    # the longest first, so that they do not finish last alone
    todo.sort(key=lambda t: -BUDGET_S.get(t[1], DEFAULT_BUDGET_S))
    running, result = {}, {}
    pending = list(todo)
    while pending or running:
        while pending and len(running) < a.jobs:
            cfg, b = pending.pop(0)
            os.makedirs(os.path.join(ROOT, a.out), exist_ok=True)
            log = open(os.path.join(ROOT, a.out, f"{b}.log"), "w")
            p = subprocess.Popen(["signoff", "sim", cfg, b, "--corner", "tt", "--out",
                                  os.path.join(a.out, b)], cwd=ROOT, stdout=log,
                                 stderr=subprocess.STDOUT)
            running[p.pid] = (cfg, b, time.time(), log)
        pid, status, ru = os.wait4(-1, 0)
        if pid not in running:
            continue
        cfg, b, t0, log = running.pop(pid)
        log.close()
        ok = os.waitstatus_to_exitcode(status) == 0
        result[b] = (cfg, ok, ru.ru_utime + ru.ru_stime, time.time() - t0)
        print(f"{b:14s} {'ok' if ok else 'FAILED'} cpu {ru.ru_utime + ru.ru_stime:7.1f} s", flush=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", ":!README.md"],
                           cwd=ROOT).returncode != 0
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    L = [BEGIN,
         f"CPU time of each bench at tt (one corner, nominal sample), from `make cpu` (tools/cpu.py) "
         f"at commit {commit}{' with uncommitted changes' if dirty else ''}, {when}, {a.jobs} runs "
         "at a time on this project's 8-core machine; budgets from the architecture (CI time). "
         "A signoff run also runs every bench at ss_cold and ff_hot, the faults and the samples.", "",
         "| bench | configuration | CPU at tt, s | budget, s | wall, s | status |",
         "|---|---|---|---|---|---|"]
    failed = 0
    for cfg, b in sorted(todo, key=lambda t: t[1]):
        _, ok, cpu, wall = result[b]
        bud = BUDGET_S.get(b, DEFAULT_BUDGET_S)
        st = ("within" if cpu <= bud else "**over**") if ok else "**run failed**"
        failed += not ok
        L.append(f"| {b} | {cfg} | {cpu:.0f} | {bud} | {wall:.0f} | {st} |")
    L.append(END)
    i, j = text.index(BEGIN), text.index(END) + len(END)
    with open(readme, "w") as f:
        f.write(text[:i] + "\n".join(L) + text[j:])
    print(f"cpu: {len(todo) - failed} runs ok, {failed} failed; table written to {a.readme}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
