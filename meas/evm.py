"""EVM with a best-fit complex gain.

EVM = sqrt( sum |m_k - G s_k|^2 / sum |G s_k|^2 ),  G = sum m_k conj(s_k) / sum |s_k|^2,
where m are measured phasors and s the ideal ones. G takes out the gain and the
fixed phase of the chain; nothing else is fitted (no predistortion).

The balun and the tuned primary remember a symbol for a few carrier cycles, so the
whole-circuit bench scores each carrier cycle against the same cycle of a reference
modulator behind its own copy of that network (meas/post.py, score): `s` is then the
reference's phasors, and G the one complex gain between the two modulators.
"""
import numpy as np

from .wave import MeasError


def best_gain(measured, ideal):
    m = np.asarray(measured, complex)
    s = np.asarray(ideal, complex)
    if m.shape != s.shape or m.size == 0:
        raise MeasError("EVM needs equal, non-empty sequences of measured and ideal symbols")
    p = np.sum(np.abs(s) ** 2)
    if p == 0:
        raise MeasError("the ideal symbols are all zero")
    return np.sum(m * np.conj(s)) / p


def evm(measured, ideal):
    """(EVM as a ratio, best-fit gain)."""
    m = np.asarray(measured, complex)
    s = np.asarray(ideal, complex)
    g = best_gain(m, s)
    ref = np.sum(np.abs(g * s) ** 2)
    if ref == 0:
        raise MeasError("the best-fit gain is zero: no output")
    return float(np.sqrt(np.sum(np.abs(m - g * s) ** 2) / ref)), g


def evm_db(measured, ideal):
    e, _ = evm(measured, ideal)
    if e <= 0:
        return -300.0
    return 20.0 * np.log10(e)
