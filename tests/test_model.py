"""Tests of the model (model/vetiq_model.sv in Icarus) and of the model bench's Python
(model/) on inputs of known answer: the ideal modulator's burst, a modulator whose MSB
cells weigh 7 units, the table's reading, the sweep's solution, and bad input, which
must fail and never give a figure."""
import math

import numpy as np
import pytest

from meas.wave import MeasError
from model import bench, burst, decks, icarus, tables

G = 8.0e-3                  # the model's G_IDEAL
TAU_NS = 6.0                # the model's TAU_NS
KMAX = 32


def ideal_taps():
    """The ideal modulator's response as the model computes it."""
    p = math.exp(-decks.TC * 1e9 / TAU_NS)
    return np.array([(1 - p) * p ** k / (1 - p ** KMAX) for k in range(KMAX)], complex)


def table_file(path, units_of, taps=None):
    """A table whose axes give G x units_of(code), Q at +90 degrees."""
    h = ideal_taps() if taps is None else taps
    ti = {c: complex(G * units_of(c), 0) for c in tables.CODES}
    tq = {c: complex(0, G * units_of(c)) for c in tables.CODES}
    tables.write_table(path, ti, tq, h, h, ["test table"])
    return path


def msb_weight(w):
    def units(c):
        m, lsb = abs(c) >> 3, abs(c) & 7
        return math.copysign(w * m + lsb, c) if c else 0
    return units


def burst_evm(tmp_path, table):
    """The model bench's own burst (model.bench.run_burst) on a table."""
    return bench.run_burst(tmp_path, table)[0]


@pytest.fixture(scope="module")
def ideal_evm(tmp_path_factory):
    return burst_evm(tmp_path_factory.mktemp("ideal"), None)


def test_burst_is_at_least_1000_symbols_of_64qam_within_full_scale():
    sym = burst.symbols()
    codes = burst.codes(sym)
    assert len(sym) >= 1000
    assert set(np.unique(sym.real)) == {-7, -5, -3, -1, 1, 3, 5, 7}
    assert max(max(abs(i), abs(q)) for i, q in codes) == 63
    assert codes[:burst.LEAD] == [(0, 0)] * burst.LEAD
    assert burst.codes(burst.symbols()) == codes          # fixed seed


def test_ideal_model_reads_better_than_minus_40_db(ideal_evm):
    assert ideal_evm < -40


def test_msb_cells_of_7_units_read_clearly_worse(tmp_path, ideal_evm):
    e7 = burst_evm(tmp_path, table_file(tmp_path / "msb7.txt", msb_weight(7)))
    assert e7 > ideal_evm + 3


def test_a_table_of_ideal_weights_gives_the_ideal_output(tmp_path):
    codes = [(0, 0)] * 2 + [(5, 3), (-7, 8), (63, -63), (-56, 57)] + [(0, 0)] * 2
    a = icarus.run(codes, tmp_path, table=None, name="ideal")
    b = icarus.run(codes, tmp_path, table=table_file(tmp_path / "w8.txt", msb_weight(8)), name="table")
    assert len(a) == len(b) > 0
    assert max(abs(x[6] - y[6]) for x, y in zip(a, b)) < 1e-7       # 0.2 ppm of full scale


def test_model_settles_to_g_times_the_code_and_takes_words_at_ckr_fall(tmp_path):
    held = [(21, -42)] * 8
    rows = icarus.run([(0, 0)] * 2 + held + [(0, 0)] * 2, tmp_path, name="held")
    ys, first = icarus.frame_rows(rows, held)
    assert abs(ys[-1][-1] - G * complex(21, -42)) < 1e-6
    # the first update of the first frame moves by (1 - p) of the step, no more
    p = math.exp(-decks.TC * 1e9 / TAU_NS)
    assert abs(ys[0][0] / ((1 - p) / (1 - p ** KMAX) * G * complex(21, -42)) - 1) < 1e-6
    # words zero before that frame
    assert rows[first - 1][3] == 0 and rows[first - 1][5] == 0


def test_a_table_missing_a_code_stops_the_model(tmp_path):
    path = table_file(tmp_path / "t.txt", msb_weight(8))
    lines = [ln for ln in path.read_text().splitlines() if not ln.startswith("I 17 ")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError):
        icarus.run([(0, 0), (1, 1)], tmp_path, table=path, name="bad")


def test_a_missing_table_file_stops_the_model(tmp_path):
    with pytest.raises(MeasError):
        icarus.run([(0, 0), (1, 1)], tmp_path, table=tmp_path / "none.txt", name="none")


def test_thermometer_words_match_the_encoder():
    assert decks.thermometer(57) == (0, [1, 0, 0, 0, 0, 0, 0] + [1] * 7)
    assert decks.thermometer(-7) == (1, [1] * 7 + [0] * 7)
    assert decks.thermometer(8) == (0, [0] * 7 + [1, 0, 0, 0, 0, 0, 0])
    assert decks.thermometer(0) == (0, [0] * 14)


def test_sweep_solution_recovers_known_code_phasors():
    rng = np.random.default_rng(3)
    seq = tables.sweep_codes()
    # a known response (rise with overshoot, complex) and codes with a segment step
    h = np.zeros(tables.TAPS, complex)
    h[:7] = [0.30 + 0.05j, 0.52 - 0.04j, 0.15 - 0.01j, 0.03, 0.008, -0.006, -0.002]
    h[-1] += 1 - h.sum()
    x = {c: (0.0078 * c + (0.0005 * c / 8 if abs(c) >= 8 else 0)) * np.exp(0.1j) + 2e-5 for c in tables.CODES}
    y = np.convolve([x[c] for c in seq], h)[:len(seq)]
    s = y[:tables.HOLD] / y[tables.HOLD - 1]
    # the hold of a settled response gives back h exactly
    got_h = tables.step_response(y)
    assert np.allclose(got_h, h, atol=1e-12)
    got, resid, cond = tables.solve_codes(y + 1e-7 * rng.normal(size=len(y)), seq, got_h)
    assert max(abs(got[c] - x[c]) for c in tables.CODES) < 2e-6
    assert cond < 100
    assert abs(s[-1] - 1) < 1e-12


def test_an_unsettled_hold_gives_no_response():
    y = np.concatenate([np.linspace(0.1, 0.5, tables.HOLD), np.zeros(10)])
    with pytest.raises(MeasError):
        tables.step_response(y)


def test_the_table_file_reads_back(tmp_path):
    path = table_file(tmp_path / "t.txt", msb_weight(8))
    ti, tq, hi, hq = tables.read_table(path)
    assert ti[-63] == pytest.approx(complex(-63 * G, 0))
    assert tq[5] == pytest.approx(complex(0, 5 * G))
    assert len(hi) == KMAX and abs(hi.sum() - 1) < 1e-9


def test_frame_rows_refuses_words_never_given(tmp_path):
    rows = icarus.run([(0, 0)] * 2 + [(5, 3)] * 2, tmp_path, name="w")
    with pytest.raises(MeasError):
        icarus.frame_rows(rows, [(5, 4)])
