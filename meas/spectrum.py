"""Coherent DFT phasors, power and sideband figures.

A phasor here is the complex amplitude X of a tone x(t) = Re{X exp(j 2 pi f t)},
so |X| is the peak amplitude and arg X the phase at t = 0 (cosine reference).
The window must hold a whole number of periods of every tone asked for, so no
leakage window is needed; a window that does not is an error, not a figure.
"""
import numpy as np

from .wave import MeasError, uniform

WHOLE_TOL = 1e-6  # relative tolerance on "a whole number of periods"


def whole_periods(f, t0, t1):
    """Number of whole periods of f in [t0, t1), or MeasError if not whole."""
    n = f * (t1 - t0)
    if round(n) < 1 or abs(n - round(n)) > WHOLE_TOL * max(1.0, n):
        raise MeasError(f"window of {(t1 - t0) * 1e9:.6g} ns holds {n:.6f} periods of {f / 1e6:.6g} MHz, not a whole number")
    return int(round(n))


def phasor(t, x, f, t0, t1, points_per_period=64):
    """Complex amplitude of the tone f in x over [t0, t1), phase referred to t = 0."""
    n_per = whole_periods(f, t0, t1)
    n = n_per * points_per_period
    tu, xu = uniform(t, x, t0, t1, n)
    return 2.0 / n * np.sum(xu * np.exp(-2j * np.pi * f * tu))


def phasors(t, x, freqs, t0, t1, samples=None):
    """Phasors of several tones, each of which must be whole in the window."""
    for f in freqs:
        whole_periods(f, t0, t1)
    if samples is None:
        samples = int(64 * max(freqs) * (t1 - t0))
    tu, xu = uniform(t, x, t0, t1, samples)
    return [2.0 / samples * np.sum(xu * np.exp(-2j * np.pi * f * tu)) for f in freqs]


def dbm(amplitude_v, r_ohm=50.0):
    """Power in dBm of a sine of peak amplitude `amplitude_v` into r_ohm."""
    if amplitude_v <= 0:
        raise MeasError("no tone: amplitude is zero")
    return 10.0 * np.log10(amplitude_v ** 2 / (2.0 * r_ohm) / 1e-3)


def dbc(a, ref):
    """Ratio of two amplitudes in dB (dBc when ref is the carrier)."""
    if ref <= 0:
        raise MeasError("reference carrier is zero")
    if a <= 0:
        return -300.0
    return 20.0 * np.log10(a / ref)


def sideband_dbc(t, x, fc, fm, t0, t1):
    """Larger of the two sidebands at fc +/- fm, relative to the carrier fc."""
    c, lo, hi = phasors(t, x, [fc, fc - fm, fc + fm], t0, t1)
    return dbc(max(abs(lo), abs(hi)), abs(c))


def mean_power(t, v, i, t0, t1, f):
    """Mean of v * i over [t0, t1), which must hold whole periods of f."""
    n_per = whole_periods(f, t0, t1)
    n = n_per * 256
    _, vu = uniform(t, v, t0, t1, n)
    _, iu = uniform(t, i, t0, t1, n)
    return float(np.mean(vu * iu))


def cycle_phasors(t, x, fc, t_start, count):
    """Phasor of the carrier over each of `count` successive carrier cycles from t_start."""
    tc = 1.0 / fc
    return np.array([phasor(t, x, fc, t_start + k * tc, t_start + (k + 1) * tc) for k in range(count)])
