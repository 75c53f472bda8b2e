"""Write the README's results table from the last `signoff run` (make summary).

    python3 tools/summary.py [signoff/bident_sine.toml] [build/signoff/bident_sine] [README.md] [COMMIT]
                             [--times docs/bench-times.md]

For every [[spec]] row of the configuration and its included limits, the figure each corner's
run printed ("name = number" in run.log, post.log or command.log of
RUN/spec/BENCH/CORNER/), the limit, and met / missed / no value / no bench. Also each bench's
wall time per corner, from its run folder's first and last file (runs share the machine's
cores, so this is not CPU time), written to the --times file (docs/bench-times.md) between its own
marker lines for the configuration. The results table goes between the README's two marker lines; the
header names the run (the commit that `make results` stamped, or the one given as a fourth
argument, and the date). Each row says which netlist its figures come from: the schematic, or the
schematic with biquad 2 extracted (a bench that holds the filter, whose biquad2 cell has a layout
key). A row with samples shows the nominal figure and the range over its fixed seeds, and is met
only if every seed is.
Exits non-zero if the run folder, its report or a marker is missing.
"""
import datetime
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN = "<!-- results: begin (written by tools/summary.py from the last signoff run; do not edit) -->"
END = "<!-- results: end -->"


def markers(config):
    """The README's marker lines for a configuration: bident_sine's are BEGIN and END, another's
    carry its name (e.g. "<!-- results biquad: begin ...")."""
    name = os.path.basename(config).rsplit(".", 1)[0]
    if name == "bident_sine":
        return BEGIN, END
    return (BEGIN.replace("results:", f"results {name}:"), END.replace("results:", f"results {name}:"))


def kind_of(config):
    with open(os.path.join(ROOT, config), "rb") as f:
        c = tomllib.load(f)
    if "kind" in c:
        return c["kind"]
    for inc in ([c["include"]] if isinstance(c.get("include"), str) else c.get("include", [])):
        k = kind_of(inc)
        if k:
            return k
    return None
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_{}]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def load(config):
    with open(os.path.join(ROOT, config), "rb") as f:
        c = tomllib.load(f)
    rows, corners, benches = [], [], []
    for inc in ([c["include"]] if isinstance(c.get("include"), str) else c.get("include", [])):
        r, k, b = load(inc)
        rows += r; corners += k; benches += b
    rows += c.get("spec", [])
    corners += [k["name"] for k in c.get("corner", [])]
    benches += [b["name"] for b in c.get("bench", [])]
    return rows, corners, benches


def figures(folder):
    """Last value printed under each name in the folder's logs; None if no log is there."""
    out, seen = {}, False
    for log in ("run.log", "command.log", "post.log"):
        p = os.path.join(folder, log)
        if not os.path.exists(p):
            continue
        seen = True
        with open(p, errors="replace") as f:
            for line in f:
                m = LINE.match(line)
                if m:
                    out[m.group(1)] = float(m.group(2))
    return out if seen else None


def netlist_of(config, bench):
    """'schematic, biquad 2 extracted' for a bench whose deck or command holds the filter (it
    includes spice/filter.spice, core.spice or bident_sine.spice), else 'schematic'."""
    with open(os.path.join(ROOT, config), "rb") as f:
        c = tomllib.load(f)
    for inc in ([c["include"]] if isinstance(c.get("include"), str) else c.get("include", [])):
        got = netlist_of(inc, bench)
        if got:
            return got
    for b in c.get("bench", []):
        if b["name"] != bench:
            continue
        src = b.get("deck") or next((t for t in b.get("command", "").split()
                                     if t.endswith((".py", ".sp", ".sh"))), "")
        try:
            text = open(os.path.join(ROOT, src)).read()
        except OSError:
            text = ""
        # an .include of a level that holds the filter, or a script that names one in quotes
        holds = re.search(r"""(?im)(^\.include\s+\S*|["'])(filter|core|bident_sine)\.spice""", text)
        return "schematic, biquad 2 extracted" if holds else "schematic"
    return None


def wall_minutes(folder):
    times = [os.lstat(os.path.join(folder, n)).st_mtime for n in os.listdir(folder)]
    return (max(times) - min(times)) / 60 if times else None


def fmt(v):
    return f"{v:.4g}" if abs(v) < 1e4 else f"{v:.0f}"


def times_markers(config):
    """The times file's marker lines for a configuration ("<!-- times bident_sine: begin ...")."""
    name = os.path.basename(config).rsplit(".", 1)[0]
    return (f"<!-- times {name}: begin (written by tools/summary.py from the last signoff run; do not edit) -->",
            f"<!-- times {name}: end -->")


def put_between(path, begin, end, lines):
    """Replace the text between the marker lines begin and end of file path; False if either is missing."""
    with open(path) as f:
        text = f.read()
    if begin not in text or end not in text:
        return False
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    with open(path, "w") as f:
        f.write(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)
    return True


def main(argv):
    times = os.path.join(ROOT, "docs", "bench-times.md")
    if "--times" in argv:
        i = argv.index("--times")
        if i + 1 >= len(argv):
            print("summary: --times needs a file", file=sys.stderr)
            return 1
        times = os.path.join(ROOT, argv[i + 1])
        argv = argv[:i] + argv[i + 2:]
    config = argv[1] if len(argv) > 1 else "signoff/bident_sine.toml"
    run = os.path.join(ROOT, argv[2] if len(argv) > 2 else "build/signoff/bident_sine")
    readme = os.path.join(ROOT, argv[3] if len(argv) > 3 else "README.md")
    report = os.path.join(run, "report.json")
    if not os.path.exists(report):
        print(f"summary: no signoff report in {run}: run `signoff run {config}` first", file=sys.stderr)
        return 1
    rows, corners, benches = load(config)
    when = datetime.datetime.fromtimestamp(os.path.getmtime(report), datetime.timezone.utc)
    # make results writes the commit (and whether the tree had changes) before the run
    stamp = run.rstrip("/") + ".commit"
    commit = (argv[4] if len(argv) > 4 else open(stamp).read().strip() if os.path.exists(stamp)
              else "unknown (run not made by make results)")
    what = ("the drawn cell's extracted layout (Magic, capacitance only) and kit models"
            if kind_of(config) == "analog" else
            "xschem netlists of the leaves and kit models; biquad 2 of the filter from its extracted "
            "layout (capacitance only) wherever a bench holds the filter, as the netlist column says")
    lines = [f"From `signoff run {config}` at commit {commit}, {when:%Y-%m-%d %H:%M} UTC: {what}. "
             + ("Nothing here is from the model. " if kind_of(config) == "analog" else
                "Rows search and model_amp are from the real-number model (model/, its parameters "
                "written by benches/model_search.py from block runs; the netlist column's word is "
                "signoff's); the logic rows from Icarus and OpenROAD; the rest from transistors. ")
             + "A row with samples gives the nominal figure and, in "
             "brackets, the range over its fixed mismatch seeds. "
             "Only SIGNOFF PASS signs off; what is not met stands in `signoff/pending`.", "",
             "| row | limit | " + " | ".join(corners) + " | unit | netlist | status |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for r in rows:
        bench, name = r["figure"].split(".", 1)
        lim = " and ".join(s for s in (f">= {r['min']}" if "min" in r else "",
                                       f"<= {r['max']}" if "max" in r else "") if s)
        cells, status = [], []
        for k in corners:
            if k not in r.get("corners", corners):
                cells.append("")
                continue
            if bench not in benches:
                cells.append("no bench")
                status.append("no bench")
                continue
            folder = os.path.join(run, "spec", bench, k)
            f = figures(folder) if os.path.isdir(folder) else None
            inside = lambda v: ("min" not in r or v >= r["min"]) and ("max" not in r or v <= r["max"])
            n = int(r.get("samples", 0))
            # a row with samples is judged on its seeds, which signoff run draws at typical only
            seeded = n and os.path.isdir(os.path.join(run, "spec", bench, f"{k}_sample_1"))
            if n and not seeded:
                cells.append("")
                continue
            ok, cell = True, ""
            if f is not None and name in f:
                ok = inside(f[name])
                cell = fmt(f[name]) if ok else f"**{fmt(f[name])}**"
            elif not seeded:
                cells.append("no value")
                status.append("no value")
                continue
            else:
                cell = "nominal not run"
            if seeded:
                seeds = []
                for j in range(1, n + 1):
                    g = os.path.join(run, "spec", bench, f"{k}_sample_{j}")
                    fs = figures(g) if os.path.isdir(g) else None
                    seeds.append(fs.get(name) if fs else None)
                got = [x for x in seeds if x is not None]
                bad = sum(1 for x in got if not inside(x))
                lost = len(seeds) - len(got)
                rng = f"{fmt(min(got))} .. {fmt(max(got))}" if got else "none"
                cell += f" [{n} seeds: {rng}" + (f"; {bad} outside" if bad else "") + \
                    (f"; {lost} no value" if lost else "") + "]"
                if lost:
                    status.append("no value")
                ok = not bad and not lost
            cells.append(cell)
            status.append("met" if ok else "missed")
        st = "met" if status and all(s == "met" for s in status) else \
            ", ".join(sorted(set(s for s in status if s != "met"))) or "not run"
        if r.get("stretch"):
            st += " (stretch)"
        where = ("extracted layout" if kind_of(config) == "analog" else netlist_of(config, bench)) or ""
        lines.append(f"| {r['name']} | {lim} | " + " | ".join(cells) + f" | {r.get('unit', '')} | {where} | {st} |")
    lines += ["", "Missed figures are in bold. Each bench's wall and CPU time: docs/bench-times.md."]
    tlines = [f"From `signoff run {config}` at commit {commit}, {when:%Y-%m-%d %H:%M} UTC.", "",
              "Wall time of each bench's run (minutes, the runs sharing 8 cores, so longer than the CPU "
              "time of a run alone):", "",
              "| bench | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    used = {r["figure"].split(".", 1)[0] for r in rows}
    for b in benches:
        if b not in used:
            tlines.append(f"| {b} | " + " | ".join("no row: not run" for _ in corners) + " |")
            continue
        cells = []
        for k in corners:
            folder = os.path.join(run, "spec", b, k)
            w = wall_minutes(folder) if os.path.isdir(folder) else None
            cells.append(f"{w:.1f}" if w is not None else "not run")
        tlines.append(f"| {b} | " + " | ".join(cells) + " |")
    begin, end = markers(config)
    if not put_between(readme, begin, end, lines):
        print(f"summary: {readme} has no results markers for {config}", file=sys.stderr)
        return 1
    tb, te = times_markers(config)
    if not os.path.exists(times) or not put_between(times, tb, te, tlines):
        print(f"summary: {times} has no times markers for {config}", file=sys.stderr)
        return 1
    print(f"summary: {len(rows)} rows written to {os.path.relpath(readme, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
