"""EVM with a best-fit complex gain, and the linear response of the output network.

EVM = sqrt( sum |m_k - G s_k|^2 / sum |G s_k|^2 ),  G = sum m_k conj(s_k) / sum |s_k|^2,
where m are measured phasors and s the ideal ones. G takes out the gain and the
fixed phase of the chain; nothing else is fitted (no predistortion).

The balun and the tuned primary have a settling of about one carrier cycle, so
per-cycle phasors after a symbol step carry the network's memory. `fit_response`
fits, once, a short complex FIR h (and its image term g) from a separate step
sequence: y[n] = sum_k h[k] x[n-k] + g[k] conj(x[n-k]); `apply_response` passes
the ideal words of the scored burst through it, so that every carrier cycle,
the first after each load included, is scored against what an ideal modulator
behind the same network gives.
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


def _regressors(x, taps, lead):
    """Matrix whose columns are x[n-k] and conj(x[n-k]) for k = -lead .. taps-lead-1."""
    x = np.asarray(x, complex)
    n = len(x)
    cols = []
    for k in range(-lead, taps - lead):
        shifted = np.zeros(n, complex)
        if k >= 0:
            shifted[k:] = x[:n - k]
        else:
            shifted[:n + k] = x[-k:]
        cols.append(shifted)
    cols += [np.conj(c) for c in cols]
    return np.array(cols).T


def fit_response(x, y, taps=6, lead=1):
    """Least-squares FIR (h, g) with y ~ sum h[k] x[n-k] + g[k] conj(x[n-k])."""
    a = _regressors(x, taps, lead)
    y = np.asarray(y, complex)
    if len(y) != a.shape[0] or len(y) < 3 * a.shape[1]:
        raise MeasError(f"response fit needs at least {3 * a.shape[1]} cycles, has {len(y)}")
    if np.linalg.matrix_rank(a) < a.shape[1]:
        raise MeasError("the step sequence does not excite every tap of the response")
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    return {"taps": taps, "lead": lead, "coef": coef}


def apply_response(resp, x):
    return _regressors(x, resp["taps"], resp["lead"]) @ resp["coef"]
