"""Merge parallel kit transistors of a SPICE netlist into one instance each, for simulation.

usage: python3 tools/merge_parallel.py IN.spice OUT.spice

Magic writes each finger of a drawn transistor as an instance of its own (biquad 2 extracted: 326
transistors, most of them fingers side by side). Every instance costs the simulator a model
evaluation and, in sky130, a model card of its own, so the extracted biquad 2 and its fingers set
the time of every bench that holds the filter (docs/notes/bench-op-cost.md). Instances of one kit
transistor model (sky130_fd_pr__*fet*) inside one .subckt are merged when their gate and bulk
nets are the same, their drain and source nets are the same pair (either way round: the kit's
transistors are symmetric, so a finger drawn source-drain is turned and its ad/as, pd/ps, nrd/nrs
swapped with it), and every other parameter (w, l, nf, ...) is the same. The merged instance
carries mult = m = the fingers' count (the kit's mismatch falls as 1/sqrt(l w mult), as for that
many fingers drawn apart) and each area and perimeter given as a number as the fingers' mean, so m
times it is their sum (one given as an expression must be the same on every finger). Other lines (capacitors, resistors, subcircuit calls, comments) are copied unchanged.
A line that cannot be read (a transistor with other than four nets, a parameter without '=', an
instance with its own mult or m) stops the tool with a message and no output file.
"""
import re
import sys

AREAS = ("ad", "as", "pd", "ps")
SWAP = (("ad", "as"), ("pd", "ps"), ("nrd", "nrs"))


class NetlistError(Exception):
    pass


def logical_lines(text):
    """The netlist's lines with '+' continuations joined on."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def tokens(line):
    """Whitespace-separated words, a quoted expression ('...') kept as one."""
    return re.findall(r"(?:[^\s']+|'[^']*')+", line)


def transistor(words):
    """(nets, model, params) of a kit transistor's instance line, else None."""
    if not words or words[0][0] not in "Xx":
        return None
    models = [i for i, w in enumerate(words) if re.fullmatch(r"sky130_fd_pr__\w*fet\w*", w)]
    if not models:
        return None
    k = models[0]
    nets, params = words[1:k], {}
    if len(nets) != 4:
        raise NetlistError(f"{words[0]}: a transistor with {len(nets)} nets, 4 expected")
    for p in words[k + 1:]:
        if "=" not in p:
            raise NetlistError(f"{words[0]}: parameter {p!r} has no '='")
        name, value = p.split("=", 1)
        params[name.lower()] = value
    if "mult" in params or "m" in params:
        raise NetlistError(f"{words[0]}: already multiplied (mult/m given); merge a netlist of fingers")
    return nets, words[k], params


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


def number(value):
    """A SPICE number, with its scale suffix (Magic writes 3.83776k)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", value.lower())
    if not found:
        raise NetlistError(f"area or perimeter {value!r} is not a number")
    return float(found[1]) * SCALE.get(found[2] or "", 1.0)


def merge(text):
    """The netlist with parallel kit transistors merged; (text, transistors in, instances out)."""
    out, groups, count_in, count_out = [], None, 0, 0
    for line in logical_lines(text):
        words = tokens(line)
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if groups is not None:
                raise NetlistError(".subckt inside .subckt")
            groups = {}
            out.append(line)
            continue
        if head == ".ends":
            if groups is None:
                raise NetlistError(".ends without .subckt")
            for (d, g, s, b, model, fixed), fingers in groups.items():
                n = len(fingers)
                params = dict(fixed)
                for a in AREAS:
                    vals = [f[a] for f in fingers if a in f]
                    if vals:
                        params[a] = f"{sum(vals) / len(vals):.6g}"
                count_out += 1
                text_params = " ".join(f"{k}={v}" for k, v in params.items())
                out.append(f"XM{count_out} {d} {g} {s} {b} {model} {text_params} mult={n} m={n}")
            groups = None
            out.append(line)
            continue
        found = transistor(words)
        if found is None:
            out.append(line)
            continue
        if groups is None:
            raise NetlistError(f"{words[0]}: a transistor outside any .subckt")
        (d, g, s, b), model, params = found
        count_in += 1
        if d > s:
            d, s = s, d
            for x, y in SWAP:
                px, py = params.pop(x, None), params.pop(y, None)
                if py is not None:
                    params[x] = py
                if px is not None:
                    params[y] = px
        # numbers are averaged; an expression (xschem's 'int((nf+1)/2) * W/nf * 0.29') must match
        areas = {a: number(params.pop(a)) for a in AREAS if a in params and not params[a].startswith("'")}
        fixed = tuple(sorted(params.items()))
        groups.setdefault((d, g, s, b, model, fixed), []).append(areas)
    if groups is not None:
        raise NetlistError(".subckt without .ends")
    return "\n".join(out) + "\n", count_in, count_out


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            text, n_in, n_out = merge(f.read())
    except (OSError, NetlistError) as e:
        print(f"merge_parallel: {e}", file=sys.stderr)
        return 1
    if n_in == 0:
        print(f"merge_parallel: {argv[1]} holds no kit transistor", file=sys.stderr)
        return 1
    header = (f"* written by tools/merge_parallel.py from {argv[1]}: {n_in} kit transistors merged into "
              f"{n_out} instances (parallel fingers as one, mult = m = their count)\n")
    with open(argv[2], "w") as f:
        f.write(header + text)
    print(f"merge_parallel: {n_in} transistors -> {n_out} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
