"""Tests of meas/ on synthetic inputs of known answer (tests/cases/meas_cases.toml)
and on bad input, which must raise MeasError and never give a figure."""
import math
import pathlib
import tomllib

import numpy as np
import pytest

from meas import evm, post, pulses, spectrum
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


# ---- the top bench's EVM against the reference modulator (R-1) ----

def burst_cycles():
    """Per-cycle codes of the top bench's sequence (lead and burst, 8 cycles a frame)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_symbols", pathlib.Path(__file__).parent.parent / "scripts" / "make_symbols.py")
    ms = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ms)
    return np.repeat(np.array([complex(i, q) for _, (i, q) in ms.frames()]), 8)


def network(x):
    """A network with memory, as the balun and tuned primary: a few cycles of tail and
    a small image term at each step."""
    h = [0.55 - 0.25j, 0.28 + 0.05j, 0.09, 0.03j, 0.01]
    y = np.zeros(len(x), complex)
    for k, hk in enumerate(h):
        y[k:] += hk * x[:len(x) - k]
    y[1:] += 0.02 * np.conj(np.diff(x))
    return y


def score_case(modulated):
    x = burst_cycles()
    burst = slice(post.LEAD * 8, len(x))
    return evm.evm_db(network(modulated(x))[burst], network(x)[burst])


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending, test-scoring-image): with the "
                   "CR-2 sequence, one code change a frame, this network's 2 % image term at each step "
                   "reads -37.4 dB on an ideal modulator at another complex gain")
def test_reference_scoring_passes_an_ideal_modulator():
    # the same network, another complex gain (the circuit's delay and level)
    assert score_case(lambda x: (0.7 + 0.4j) * x) < -40


def msb_weight(x, w):
    """Codes as a modulator whose MSB cells weigh w units (8 in the IP) would send them."""
    def axis(c):
        m = int(round(abs(c)))
        return math.copysign(w * (m // 8) + m % 8, c)
    return np.array([complex(axis(z.real), axis(z.imag)) for z in x])


def test_reference_scoring_sees_msb_cells_of_7_units():
    """CR-2: codes 9 n alone hide the MSB:LSB weight; the sequence must not."""
    ideal = score_case(lambda x: x)
    seven = score_case(lambda x: msb_weight(x, 7))
    assert seven > ideal + 10
    assert seven > -45


def test_reference_scoring_fails_a_dead_axis():
    assert score_case(lambda x: x.real + 0j) > -26


def test_reference_scoring_fails_an_iq_error_of_1db_and_3deg():
    g = 10 ** (1 / 20) * np.exp(1j * math.radians(3))
    assert score_case(lambda x: x.real + 1j * g * x.imag) > -26


def test_reference_scoring_fails_a_sign_one_cycle_late():
    def late(x):
        y = x.copy()
        for n in range(1, len(x)):
            for part in ("real", "imag"):
                a, b = getattr(x[n - 1], part), getattr(x[n], part)
                if a * b < 0 and n % 8 == 0:          # a sign change at a frame's first cycle
                    v = -b                             # the old sign, the new magnitude
                    y[n] = complex(v, y[n].imag) if part == "real" else complex(y[n].real, v)
        return y
    assert score_case(late) > -26


def test_slot_grid_refuses_irregular_pulses():
    tc = post.TC
    t = np.linspace(0, 12 * tc, 120001)
    x = np.where((t % tc) < tc / 4, 1.8, 0.0)
    got = post.slot_grid(t, x, 0.9, 0.0, 11 * tc)
    assert abs((got + tc / 2) % tc - tc / 2) < 1e-12
    gap = (t > 3.9 * tc) & (t < 5 * tc)
    with pytest.raises(MeasError):
        post.slot_grid(t, np.where(gap, 0.0, x), 0.9, 0.0, 11 * tc)


# ---- swap_glitches counts a runt under VDDC / 2 (R-4) ----

def test_swap_glitches_count_a_runt_of_0p85_v():
    tc, tck, vddc = post.TC, post.TCK, 1.8
    t = np.linspace(0, 10 * tc, 200001)
    slot = (t % tc) // tck
    lines = [np.where(slot == k, vddc, 0.0) for k in (0, 2, 3, 1)]   # IP IN QP QN
    runt = (t > 5.3 * tc) & (t < 5.3 * tc + 0.15e-9)
    clean = pulses.swap_glitches(t, ((lines[0], lines[1]), (lines[2], lines[3])), vddc, tc, 9 * tc, tc, tck)
    assert clean == {"half": 0, "turn_on": 0}
    lines[1] = np.where(runt, 0.85, lines[1])
    got = pulses.swap_glitches(t, ((lines[0], lines[1]), (lines[2], lines[3])), vddc, tc, 9 * tc, tc, tck)
    assert got["half"] == 0 and got["turn_on"] >= 1


# ---- the phase bench gives no figure without both carriers (R-7) ----

def phase_run(tmp_path, monkeypatch, amp_i, amp_q, q_deg):
    """A synthetic phase.txt: CKR from 3.3 ns, I-only until the load after CKR's fall
    following the step (after its fifth rise, where bench/phase.sp stepped before it
    was shortened), then Q-only leading by q_deg; run.sp holds the deck's step source."""
    tc = post.TC
    t = ngspice_time(116e-9, 5e-12)
    ckr = np.where(((t - 3.3e-9) % post.FRAME) < post.FRAME / 2, 1.8, 0.0) * (t > 3.3e-9)
    t_load = 3.3e-9 + 4.5 * post.FRAME + 0.5 * tc
    (tmp_path / "run.sp").write_text("* a step source of bench/phase.sp's form\n"
                                     "VION ion 0 PWL(0 {vdd} 78.37n {vdd} 78.47n 0)\n")
    w = 2 * np.pi * post.FC
    out = np.where(t < t_load, amp_i * np.cos(w * t), amp_q * np.cos(w * t + math.radians(q_deg)))
    write_wrdata(tmp_path / "phase.txt", t, [out, ckr])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def test_phase_reads_quadrature(tmp_path, monkeypatch, capsys):
    phase_run(tmp_path, monkeypatch, 0.5, 0.5, 90.0)
    post.phase()
    got = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert abs(float(got["iq_phase_deg"]) - 90.0) < 0.05


def test_phase_step_read_from_the_deck_outside_the_launch_window_fails(tmp_path, monkeypatch):
    """The step's time comes from the deck as run: a deck whose words change 17 ns after
    CKR's rise (not where the logic launches), or with no step source, gives no figure."""
    phase_run(tmp_path, monkeypatch, 0.5, 0.5, 90.0)
    (tmp_path / "run.sp").write_text("VION ion 0 PWL(0 {vdd} 76n {vdd} 76.1n 0)\n")
    with pytest.raises(MeasError):
        post.phase()
    (tmp_path / "run.sp").write_text("* no step source\n")
    with pytest.raises(MeasError):
        post.phase()


def test_phase_of_leakage_only_gives_no_figure(tmp_path, monkeypatch):
    phase_run(tmp_path, monkeypatch, 3e-6, 3e-6, 90.0)      # about -100 dBm in both windows
    with pytest.raises(MeasError):
        post.phase()


def test_phase_of_carriers_1p5_db_apart_gives_no_figure(tmp_path, monkeypatch):
    phase_run(tmp_path, monkeypatch, 0.5, 0.5 * 10 ** (-1.5 / 20), 90.0)
    with pytest.raises(MeasError):
        post.phase()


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


# ---- thin-oxide stress over every 1.8 V device (CR-1) ----

def test_stress_reads_every_device_of_the_deck_as_run(tmp_path):
    """A known kick: 2.10 V on an inverter's input inside a subcircuit; the probes come
    from the flattened deck, the voltages from ngspice's own binary rawfile."""
    import shutil
    import subprocess
    from meas import stress
    deck = tmp_path / "run.sp"
    shutil.copy(CASES / "stress_deck.sp", deck)
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-500:]
    v, where, n = stress.worst(deck, tmp_path / "stress.raw")
    assert n == 2
    assert v == pytest.approx(2.10, abs=0.002)
    assert where.startswith("x1.x") and ": in - " in where


def test_stress_refuses_a_rawfile_without_the_netlists_nodes(tmp_path):
    import shutil
    import subprocess
    from meas import stress
    deck = tmp_path / "run.sp"
    text = (CASES / "stress_deck.sp").read_text().replace("save all", "save v(in)")
    deck.write_text(text)
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0
    with pytest.raises(MeasError):
        stress.worst(deck, tmp_path / "stress.raw")


def test_stress_refuses_an_undefined_subcircuit(tmp_path):
    from meas import stress
    deck = tmp_path / "run.sp"
    deck.write_text("* t\nx1 a b c nosuchcell\n.end\n")
    with pytest.raises(MeasError):
        stress.flatten(deck)


# ---- the command benches' ngspice runs (meas/ngspice.py) ----

def test_ngspice_run_voids_a_deck_that_errs(tmp_path):
    from meas import ngspice
    good = tmp_path / "good.sp"
    good.write_text("* a divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.end\n")
    ngspice.run(good, tmp_path)
    assert (tmp_path / "good.log").exists()
    bad = tmp_path / "bad.sp"
    bad.write_text("* a divider with an undefined subcircuit\nv1 a 0 1\nx1 a b nosuchcell\n.op\n.end\n")
    with pytest.raises(MeasError):
        ngspice.run(bad, tmp_path)
