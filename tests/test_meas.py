"""Tests of meas/ on synthetic inputs of known answer (tests/cases/meas_cases.toml)
and on bad input, which must raise MeasError and never give a figure."""
import math
import pathlib
import tomllib

import numpy as np
import pytest

from meas import evm, pulses, spectrum
from meas.wave import MeasError, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"
CFG = tomllib.loads((CASES / "meas_cases.toml").read_text())


def ngspice_time(t1, step, seed=1):
    """An uneven time axis like a transient's: steps between 0.3 and 1.7 of `step`."""
    rng = np.random.default_rng(seed)
    n = int(t1 / step * 1.2) + 10
    t = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.3, 1.7, n))))
    t = t[t < t1]
    return np.append(t, t1)


def write_wrdata(path, t, columns):
    data = np.column_stack([c for x in columns for c in (t, x)])
    np.savetxt(path, data, fmt="%.12e")


def bessel_j(n, x, terms=20):
    return sum((-1) ** k / (math.factorial(k) * math.factorial(k + n)) * (x / 2) ** (2 * k + n) for k in range(terms))


def test_tone_amplitude_phase_and_dbm(tmp_path):
    c = CFG["tone"]
    f = c["freq_hz"]
    t1 = c["periods"] / f
    t = ngspice_time(t1, c["step_ps"] * 1e-12)
    x = c["amplitude_v"] * np.cos(2 * np.pi * f * t + math.radians(c["phase_deg"]))
    write_wrdata(tmp_path / "w.txt", t, [x])
    tt, v = read_wrdata(tmp_path / "w.txt", ["out"])
    p = spectrum.phasor(tt, v["out"], f, 0.0, t1, points_per_period=256)
    assert abs(abs(p) - c["amplitude_v"]) < 1e-3 * c["amplitude_v"]
    assert abs(math.degrees(np.angle(p)) - c["phase_deg"]) < 0.1
    assert abs(spectrum.dbm(abs(p)) - c["dbm_50ohm"]) < 0.01


def test_am_sideband(tmp_path):
    c = CFG["am"]
    t1 = c["window_fm_periods"] / c["fm_hz"]
    t = np.linspace(0, t1, 200001)
    x = (1 + c["index"] * np.cos(2 * np.pi * c["fm_hz"] * t)) * np.cos(2 * np.pi * c["fc_hz"] * t)
    s = spectrum.sideband_dbc(t, x, c["fc_hz"], c["fm_hz"], 0.0, t1)
    assert abs(s - c["sideband_dbc"]) < 0.05


def test_pm_sideband(tmp_path):
    c = CFG["pm"]
    t1 = c["window_fm_periods"] / c["fm_hz"]
    t = np.linspace(0, t1, 200001)
    x = np.cos(2 * np.pi * c["fc_hz"] * t + c["beta"] * np.sin(2 * np.pi * c["fm_hz"] * t))
    want = 20 * math.log10(bessel_j(1, c["beta"]) / bessel_j(0, c["beta"]))
    s = spectrum.sideband_dbc(t, x, c["fc_hz"], c["fm_hz"], 0.0, t1)
    assert abs(s - want) < 0.05


def qam64(n, rng):
    levels = np.arange(-7, 8, 2)
    return rng.choice(levels, n) + 1j * rng.choice(levels, n)


def test_constellation_of_known_evm():
    c = CFG["constellation"]
    rng = np.random.default_rng(c["seed"])
    s = qam64(c["symbols"], rng)
    g = c["gain_re"] + 1j * c["gain_im"]
    e = rng.normal(size=s.size) + 1j * rng.normal(size=s.size)
    e -= np.vdot(s, e) / np.vdot(s, s) * s          # orthogonal to s: the fit leaves it whole
    e *= 10 ** (c["evm_db"] / 20) * np.linalg.norm(g * s) / np.linalg.norm(e)
    got = evm.evm_db(g * s + e, s)
    assert abs(got - c["evm_db"]) < 0.01
    _, gain = evm.evm(g * s + e, s)
    assert abs(gain - g) < 1e-9


def test_response_fit_recovers_a_known_network():
    rng = np.random.default_rng(3)
    x = np.repeat(qam64(12, rng), 16)
    # y[n] = sum over k = -1..4 of h[k] x[n-k], plus a small image term on x[n]
    h = {-1: 0.05, 0: 0.6 - 0.2j, 1: 0.25, 2: 0.08, 3: 0.02}
    y = 0.01j * np.conj(x)
    for k, hk in h.items():
        y = y + hk * np.roll(x, k) * (np.arange(len(x)) >= k) * (np.arange(len(x)) < len(x) + k)
    resp = evm.fit_response(x, y, taps=6, lead=1)
    assert np.max(np.abs(evm.apply_response(resp, x) - y)) < 1e-9


def test_pulse_glitches_found():
    period, width = 2.3046e-9, 0.5761e-9
    t = np.linspace(0, 10 * period, 100001)
    x = np.where((t % period) < width, 1.8, 0.0)
    assert pulses.glitches(t, x, 0.9, 0.5 * period, 9.5 * period, period, width) == 0
    sliver = (t > 3.6 * period) & (t < 3.6 * period + 40e-12)
    assert pulses.glitches(t, np.where(sliver, 1.8, x), 0.9, 0.5 * period, 9.5 * period, period, width) >= 1


def test_axis_glitches_allow_a_clean_sign_swap_and_find_a_sliver():
    period, width = 2.3046e-9, 0.5761e-9
    t = np.linspace(0, 12 * period, 200001)
    slot = (t % period) // width                     # quarter of the cycle: 0..3
    swapped = t >= 6 * period + 2 * width            # sign change at a half-cycle boundary
    pos = np.where(np.where(swapped, slot == 2, slot == 0), 1.8, 0.0)
    neg = np.where(np.where(swapped, slot == 0, slot == 2), 1.8, 0.0)
    t0, t1 = -width / 2 + period, -width / 2 + 11 * period
    assert pulses.axis_glitches(t, (pos, neg), 0.9, t0, t1, period / 2, width) == 0
    sliver = (t > 4.1 * period) & (t < 4.1 * period + 50e-12)
    assert pulses.axis_glitches(t, (pos, np.where(sliver, 1.8, neg)), 0.9, t0, t1, period / 2, width) >= 1


def test_window_of_no_whole_period_raises():
    c = CFG["bad_window"]
    t = np.linspace(0, 20e-9, 20001)
    x = np.cos(2 * np.pi * c["freq_hz"] * t)
    with pytest.raises(MeasError):
        spectrum.phasor(t, x, c["freq_hz"], 0.0, c["window_ns"] * 1e-9)


def test_empty_wrdata_raises():
    with pytest.raises(MeasError):
        read_wrdata(CASES / "wrdata_empty.txt", ["a", "b"])


def test_truncated_wrdata_raises():
    with pytest.raises(MeasError):
        read_wrdata(CASES / "wrdata_truncated.txt", ["a", "b"])


def test_window_outside_the_run_raises():
    t = np.linspace(0, 5e-9, 1001)
    with pytest.raises(MeasError):
        spectrum.phasor(t, np.cos(2 * np.pi * 433.92e6 * t), 433.92e6, 0.0, 2 / 433.92e6 * 3)


def test_array_leak_reads_a_known_leak_and_refuses_a_dead_array(tmp_path, monkeypatch, capsys):
    """array_leak: a carrier 60 dB down before the step reads -60 dBc; an I-only
    carrier below -10 dBm is a dead array and gives no figure."""
    from meas import post
    fc = post.FC
    t = ngspice_time(76e-9, 10e-12)
    step = post.ARRAY_STEP
    for full, expect in ((1.0, -60.0), (0.05, None)):
        x = np.where(t < step, full * 1e-3, full) * np.cos(2 * np.pi * fc * t + 0.3)
        write_wrdata(tmp_path / "array_leak.txt", t, [x])
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        if expect is None:
            with pytest.raises(MeasError):
                post.array_leak()
        else:
            post.array_leak()
            out = capsys.readouterr().out
            figs = dict(line.split(" = ") for line in out.strip().splitlines())
            assert abs(float(figs["carrier_dbc"]) - expect) < 0.05
