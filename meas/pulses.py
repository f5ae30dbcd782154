"""Pulse counting on the four clock lines, for the sign-swap glitch figure (DR-4).

An axis's two lines (IP and IN, or QP and QN) together carry one pulse, one CK period
wide, in each of the axis's two quarters of every carrier cycle, whatever the code;
the sign only decides which line carries which. A sign change may move the pulses
between the lines at any half-cycle boundary. Any other pulse (a sliver, a missing
or a doubled pulse, a stretched one) is counted as a glitch.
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


def axis_glitches(t, lines, level, t0, t1, half, width, tol=0.25):
    """Glitches of one axis: `lines` are its two line waveforms; from t0, every window
    of `half` (half a carrier cycle) must hold exactly one pulse start, on either line,
    and every pulse must be `width` wide within tol."""
    if t1 - t0 < 2 * half:
        raise MeasError("pulse window shorter than one carrier cycle")
    found = [p for x in lines for p in pulses(t, x, level, t0, t1)]
    bad = sum(1 for _, w in found if abs(w - width) > tol * width)
    starts = np.array([s for s, _ in found])
    for c in range(int(np.floor((t1 - t0) / half))):
        a = t0 + c * half
        n = np.count_nonzero((starts >= a) & (starts < a + half))
        bad += abs(n - 1) if n else 1
    return bad


def swap_glitches(t, axes, vddc, t0, t1, tc, tck):
    """Glitches of both axes over [t0, t1], counted at VDDC / 2 and at the clock
    switch's turn-on level, 0.3 VDDC (a runt that stays under VDDC / 2 still turns
    the switches on). `axes` holds each axis's (positive line, negative line); in the
    carrier cycle about t0 (from t0 - tck/2) the signs must be + (the positive line
    carries the axis's pulses), which sets the axis's half-cycle windows.
    Returns {level name: count}."""
    bad = {}
    for name, level in (("half", vddc / 2), ("turn_on", 0.3 * vddc)):
        bad[name] = 0
        for pos, neg in axes:
            found = pulses(t, pos, level, t0 - tck / 2, t0 + tc + tck)
            if not found:
                raise MeasError("no pulse on an axis's positive line where its sign is +")
            edge = found[0][0] - tck / 2
            n_half = int(np.floor((t1 - edge) / (tc / 2)))
            bad[name] += axis_glitches(t, (pos, neg), level, edge, edge + n_half * tc / 2, tc / 2, tck)
    return bad
