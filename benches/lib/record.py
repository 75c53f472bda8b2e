"""record: the one reader of ngspice `wrdata` records (with `set wr_vecnames` and
`set wr_singlescale`: a header line of names, the first the scale) for the measurements in
benches/lib. Strict: a missing file, a short record, a header of fewer than two names, a row of the
wrong width, a field that is no finite number, all raise the caller's error class, so that a row
fed from it fails rather than reads a wrong figure; and the crossing times the period and start
measures take from such a record."""
import math
import os


def read_table(path, error, min_rows=2, lower=False):
    """Return (names, {name: list of floats}); names lower-cased if `lower`. `error` is the
    exception class raised on any fault of the record; at least `min_rows` data rows."""
    if not os.path.isfile(path):
        raise error("no file %s" % path)
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < min_rows + 1:
        raise error("%s holds fewer than %d data rows" % (path, min_rows))
    names = [n.lower() for n in lines[0].split()] if lower else lines[0].split()
    if len(names) < 2:
        raise error("%s: header line has fewer than two names" % path)
    cols = {n: [] for n in names}
    for k, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(names):
            raise error("%s line %d: %d fields, header has %d" % (path, k, len(fields), len(names)))
        try:
            vals = [float(x) for x in fields]
        except ValueError:
            raise error("%s line %d: not a number: %r" % (path, k, ln))
        if not all(math.isfinite(x) for x in vals):
            raise error("%s line %d: not finite: %r" % (path, k, ln))
        for n, x in zip(names, vals):
            cols[n].append(x)
    return names, cols


def rising_crossings(t, v, level):
    """Times where v crosses level upwards (from below to at or above), linearly interpolated."""
    out = []
    for k in range(1, len(t)):
        if v[k - 1] < level <= v[k]:
            frac = (level - v[k - 1]) / (v[k] - v[k - 1])
            out.append(t[k - 1] + frac * (t[k] - t[k - 1]))
    return out
