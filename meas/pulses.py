"""Pulse counting on the four clock lines, for the sign-swap glitch figure (DR-4).

Every clock line must carry exactly one pulse in each carrier cycle, one CK period
wide, whatever the code or sign. Any other pulse (a sliver, a missing or a doubled
pulse, a stretched one) is counted as a glitch.
"""
import numpy as np

from .wave import MeasError


def edges(t, x, level):
    """Times of rising and falling crossings of `level`, linearly interpolated."""
    above = x > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    tc = t[k] + (level - x[k]) * (t[k + 1] - t[k]) / (x[k + 1] - x[k])
    return tc[above[k + 1]], tc[~above[k + 1]]


def pulses(t, x, level, t0, t1):
    """(start, width) of each complete high pulse inside [t0, t1]."""
    rise, fall = edges(t, x, level)
    out = []
    for r in rise[(rise >= t0) & (rise <= t1)]:
        f = fall[fall > r]
        if len(f) == 0 or f[0] > t1:
            continue
        out.append((r, f[0] - r))
    return out


def glitches(t, x, level, t0, t1, period, width, tol=0.25):
    """Count pulses whose width is off `width` by more than tol * width, and cycles
    (of `period`) from t0 to t1 that do not hold exactly one pulse start."""
    if t1 - t0 < period:
        raise MeasError("pulse window shorter than one carrier cycle")
    found = pulses(t, x, level, t0, t1)
    bad = sum(1 for _, w in found if abs(w - width) > tol * width)
    ncyc = int(np.floor((t1 - t0) / period))
    starts = np.array([s for s, _ in found])
    for c in range(ncyc):
        a = t0 + c * period
        n = np.count_nonzero((starts >= a) & (starts < a + period))
        if n != 1:
            bad += abs(n - 1) if n else 1
    return bad
