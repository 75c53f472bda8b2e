"""Piecewise-linear test waveforms shared by the measurement tests (not a test module itself)."""


def sample(pts, times):
    """Values of the piecewise-linear wave through pts [(t, v), ...] at each of times (held flat
    after the last point)."""
    out, k = [], 0
    for t in times:
        while k + 1 < len(pts) and pts[k + 1][0] <= t:
            k += 1
        if k + 1 == len(pts):
            out.append(pts[-1][1])
        else:
            (t0, v0), (t1, v1) = pts[k], pts[k + 1]
            out.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1)
    return out
