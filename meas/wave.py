"""Reading ngspice `wrdata` files and putting them on a uniform time grid.

ngspice's wrdata writes, for each saved vector, a time column and a value column,
so a file of n vectors has 2n columns. Any fault in the file is an error: an empty
file, a ragged or truncated row, a non-number, time that does not increase.
"""
import numpy as np


class MeasError(Exception):
    """A measurement that cannot give a figure. Never turned into a number."""


def read_wrdata(path, names):
    """Read a wrdata file holding the vectors `names`, in order.

    Returns (t, {name: values}). Raises MeasError on any malformed content.
    """
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise MeasError(f"cannot read {path}: {e}") from e
    if not lines:
        raise MeasError(f"{path} is empty")
    ncol = 2 * len(names)
    rows = []
    for k, ln in enumerate(lines):
        parts = ln.split()
        if len(parts) != ncol:
            raise MeasError(f"{path} line {k + 1}: {len(parts)} columns, expected {ncol} (truncated?)")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as e:
            raise MeasError(f"{path} line {k + 1}: not a number ({e})") from e
    data = np.array(rows)
    if len(data) < 2:
        raise MeasError(f"{path} has fewer than two time points")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        # ngspice may repeat a time point at a breakpoint; drop exact repeats only.
        keep = np.concatenate(([True], np.diff(t) > 0))
        if np.any(np.diff(t[keep]) <= 0):
            raise MeasError(f"{path}: time does not increase")
        data = data[keep]
        t = data[:, 0]
    for j in range(1, len(names)):
        if not np.allclose(data[:, 2 * j], t, rtol=0, atol=1e-18):
            raise MeasError(f"{path}: column {2 * j + 1} is not the same time axis")
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{path} holds a value that is not finite")
    return t, {n: data[:, 2 * j + 1] for j, n in enumerate(names)}


def uniform(t, x, t0, t1, n):
    """x interpolated onto n points spanning [t0, t1) uniformly."""
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasError(f"window {t0:.4g}..{t1:.4g} s is outside the run's {t[0]:.4g}..{t[-1]:.4g} s")
    tu = t0 + (t1 - t0) * np.arange(n) / n
    return tu, np.interp(tu, t, x)
