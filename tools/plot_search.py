"""plot_search: the datasheet's plot of one search on the real-number model, from the trace that
benches/model_search_tb.sv writes with +trace=FILE (time, code, HIT, TRACK, held value, crest).

    python3 tools/plot_search.py TRACE --ref N --found N --source TEXT --out PNG

Top: the code against time, with the transistor reference code and the code found. Bottom:
the output's crest at each code and the detector's held value. The figure's caption carries
--source (the run and the parameter file it came from). A missing or garbled trace fails.
"""
import argparse
import sys


def read_trace(path):
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, start=1):
            if not line.strip() or line.startswith("#"):
                continue
            parts = line.split()
            if len(parts) != 6:
                raise ValueError(f"{path}:{n}: {len(parts)} fields, 6 expected")
            t, code, hit, track, held, crest = parts
            rows.append((float(t), int(code), int(hit), int(track), float(held), float(crest)))
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two trace lines")
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("trace")
    ap.add_argument("--ref", type=int, required=True)
    ap.add_argument("--found", type=int, required=True)
    ap.add_argument("--source", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        rows = read_trace(a.trace)
    except (OSError, ValueError) as e:
        print(f"plot_search: {e}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = [r[0] / 1e3 for r in rows]
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True, dpi=90)
    ax1.step(t, [r[1] for r in rows], where="post", color="k", lw=1)
    ax1.axhline(a.ref, color="tab:blue", ls="--", lw=0.8, label=f"reference code {a.ref} (transistor AC)")
    ax1.axhline(a.found, color="tab:red", ls=":", lw=0.8, label=f"code found {a.found}")
    ax1.set_ylabel("code")
    ax1.legend(fontsize=7, loc="lower right")
    ax2.step(t, [r[5] for r in rows], where="post", color="tab:gray", lw=0.8, label="output crest over the code, its settling included")
    ax2.step(t, [r[4] for r in rows], where="post", color="tab:green", lw=1, label="detector's held value at its end")
    ax2.set_ylabel("mV (peak differential)")
    ax2.set_xlabel("time from RST_N (ms)")
    ax2.legend(fontsize=7, loc="lower right")
    fig.suptitle("Search on the real-number model", fontsize=9)
    fig.text(0.01, 0.005, a.source, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(a.out, metadata={"Software": "tools/plot_search.py", "Description": a.source})
    return 0


if __name__ == "__main__":
    sys.exit(main())
