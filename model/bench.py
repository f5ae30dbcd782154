"""VETIQ command bench `model` (signoff/vetiq.toml): transistor sweeps at the corner,
the model's tables, its 64-QAM burst in Icarus, and its agreement with the whole circuit.

Run by signoff once a corner (`signoff sim signoff/vetiq.toml model --corner tt`), in the
project's root, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set;
its decks include signoff's model header and its netlist of the five blocks (the array
as its merged extraction). Prints, as `name = number`:
  evm_db      the model's pulse-shaped 64-QAM burst (model/burst.py), no predistortion,
              scored after the matched filter
  agree_db    largest amplitude difference, model against the whole circuit, at the
  agree_deg   eight agreement codes (and the same for each code: agree_db_1 .. 8, ...)
  cpu_s       CPU seconds of every simulation this run made
Any failed simulation or measurement exits non-zero and prints no figure.

What is swept where (VETIQ design notes, the model bench):
1. The whole circuit (sgen, the drawn array's extraction, every block), 8 frames, one
   agreement code a frame, words stepped where the logic launches them. It gives the
   eight codes' frame phasors, and records sgen's four pulses (each line over one
   carrier cycle, for each sign of its axis) and the data lines' levels.
2. The drawn array alone, driven by those pulses on the same carrier grid, its data
   lines stepped in each axis's idle quarter: one sweep an axis, the other at zero,
   each code of -63..63 for one carrier cycle in order (neighbouring cycles a unit
   apart, through zero), the first held from rest (the network's step response) and
   the last held as the solution's anchor. Each code's settled phasor comes from a
   least-squares solution of the cycles through that response.
3. The model (model/vetiq_model.sv) with that table, in Icarus behind the encoder RTL:
   the same eight codes (its frames' last four cycles against the circuit's), and the
   burst.
"""
import os
import pathlib
import resource
import sys
import time

import numpy as np

from meas.ngspice import run as run_deck
from meas.wave import MeasError, read_wrdata

from . import burst, decks, icarus, tables
from .decks import TC

# The eight agreement codes (I, Q), in the order run: the four quadrants twice, full
# scale, an LSB-only code, both sides of the segment boundaries 7|8 and 56|57 on both
# axes, unequal MSB and LSB counts (5 = 0+5, 21 = 2x8+5, 42 = 5x8+2, 57 = 7x8+1; CR-2).
# Small codes come first, after small steps: the network's response is fitted on a rise
# from rest, and a large fall before a small code leaves the most of what it does not
# describe (VETIQ design notes, the model bench). The first must have Q >= 0 (grid).
AGREE_CODES = [(5, 3), (-7, 8), (8, -7), (-21, -42), (57, -56), (-56, -57), (63, 63), (-42, 21)]
# The longer record's codes (make model-record, outside CI; VETIQ design notes, the model
# bench): every segment boundary of the magnitude on both axes and signs, the four
# full-scale corners, small codes and codes with one axis near zero.
RECORD_CODES = [(3, 1), (-1, 4), (7, -8), (-8, 7), (-15, -16), (16, 15), (24, -23), (-31, 32),
                (32, 31), (-40, -39), (39, -40), (47, 48), (-48, -47), (55, -56), (-57, 56),
                (56, 57), (63, -63), (-63, 63), (-63, -63), (45, 9), (-9, -45), (2, 61),
                (-61, -2), (63, 63)]
COMPARE = slice(4, 8)       # cycles of each frame compared: the last four
LEAD = 2                    # zero frames before the agreement codes in Icarus


class SimError(Exception):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise MeasError(f"{name} is not set (run by signoff, or scripts/model_record.py)")
    return v


def ngspice(deck_text, workdir, name, log):
    """Run one deck in workdir; any error voids the run (meas/ngspice.py)."""
    path = workdir / f"{name}.sp"
    path.write_text(deck_text)
    t0 = time.time()
    try:
        run_deck(path, workdir)
    except MeasError as err:
        raise SimError(str(err)) from err
    log.append(f"{name}: {time.time() - t0:.0f} s")


def whole_circuit(work, header, netlist, vdd, codes, log):
    deck, steps, _ = decks.circuit_deck(header, netlist, codes)
    ngspice(deck, work, "circuit", log)
    t, v = read_wrdata(work / "circuit.txt", decks.CIRCUIT_NAMES)
    tables.check_steps(t, v, steps, vdd)
    t_qn0 = tables.carrier_grid(t, v, vdd, codes[0][1] >= 0)
    ph = tables.frame_phasors(t, v["out"], t_qn0, len(codes))
    tpl = tables.record_templates(t, v, t_qn0, codes)
    levels = tables.data_levels(t, v, t_qn0, codes, vdd)
    return t_qn0, ph, tpl, levels


def sweeps(work, header, netlist, t_qn0, tpl, levels, log):
    """Both axes' sweeps. Returns (ti, tq, hi, hq, notes)."""
    seq = tables.sweep_codes()
    zero = [0] * len(seq)
    # the sweep's cycle 0 on the recorded grid, whole cycles earlier, at least 1 ns in
    m = int(np.floor((t_qn0 - 1.0e-9) / TC))
    t0 = t_qn0 - m * TC
    out, notes = {}, []
    for ax, ci, cq in (("i", seq, zero), ("q", zero, seq)):
        deck, _ = decks.sweep_deck(header, netlist, tpl, ci, cq, t0, levels, out=f"sweep_{ax}.txt")
        ngspice(deck, work, f"sweep_{ax}", log)
        t, v = read_wrdata(work / f"sweep_{ax}.txt", decks.SWEEP_NAMES)
        y = tables.sweep_phasors(t, v["out"], t0, len(seq))
        np.save(work / f"sweep_{ax}_phasors.npy", y)
        h = tables.step_response(y)
        x, resid, cond = tables.solve_codes(y, seq, h)
        notes.append(f"sweep {ax}: residual {resid * 1e3:.3f} mV rms, condition {cond:.1f}")
        out[ax] = (x, h)
    return out["i"][0], out["q"][0], out["i"][1], out["q"][1], notes


def agreement(work, table, ph, codes):
    """Per code: (dB, deg) of the circuit against the model, means of COMPARE cycles."""
    seq = [(0, 0)] * LEAD + list(codes) + [(0, 0)] * 2
    rows = icarus.run(seq, work, table=table, name="agree")
    ym, _ = icarus.frame_rows(rows, codes)
    res = []
    for j in range(len(codes)):
        c = np.mean(ph[j, COMPARE])
        m = np.mean(ym[j][COMPARE])
        if abs(m) == 0 or abs(c) == 0:
            raise MeasError(f"no output at agreement code {codes[j]}")
        res.append((20 * np.log10(abs(c) / abs(m)), float(np.degrees(np.angle(c / m))), c, m))
    return res, ym


def run_burst(work, table):
    sym = burst.symbols()
    codes = burst.codes(sym)
    rows = icarus.run(codes, work, table=table, name="burst")
    _, first = icarus.frame_rows(rows, codes[burst.LEAD:])
    y = np.array([r[6] for r in rows])
    e, delay, gain, zs = burst.score(y, sym, first)
    np.savetxt(work / "burst_constellation.txt", np.column_stack([(zs / gain).real, (zs / gain).imag,
                                                                  sym.real, sym.imag]),
               fmt="%.6f", header="matched-filter samples / gain (re im), symbol (re im)")
    return e, delay, codes


def main():
    work = pathlib.Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    # MODEL_CODES=record: the longer record (scripts/model_record.py); signoff sets nothing
    record = os.environ.get("MODEL_CODES", "") == "record"
    codes = [tuple(c) for c in (RECORD_CODES if record else AGREE_CODES)]
    log = []
    t_qn0, ph, tpl, levels = whole_circuit(work, header, netlist, vdd, codes, log)
    ti, tq, hi, hq, notes = sweeps(work, header, netlist, t_qn0, tpl, levels, log)
    table = work / "model_table.txt"
    tables.write_table(table, ti, tq, hi, hq, [
        f"VETIQ model table, corner {corner}: written by the model bench (model/bench.py, model/tables.py)",
        "from transistor sweeps of the drawn array's extraction driven by sgen's pulses, recorded",
        "in the whole circuit at the same corner; phases referred to t = 0 of that run's CLKIN",
        f"first QN-slot edge of the run {t_qn0 * 1e9:.4f} ns; data lines "
        + ", ".join(f"{k} {v:.4f} V" for k, v in levels.items())] + notes)
    res, _ = agreement(work, table, ph, codes)
    e, delay, _ = run_burst(work, table)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = cpu.ru_utime + cpu.ru_stime
    with open(work / "model_bench.log", "w") as f:
        f.write("\n".join(log + notes) + "\n")
        f.write(f"burst delay {delay} cycles\n")
        for (db, deg, c, m), code in zip(res, codes):
            f.write(f"code {code}: circuit {abs(c):.5f} V {np.degrees(np.angle(c)):8.3f} deg, "
                    f"model {abs(m):.5f} V {np.degrees(np.angle(m)):8.3f} deg: {db:+.3f} dB {deg:+.3f} deg\n")
    print(f"evm_db = {e:.2f}")
    print(f"agree_db = {max(abs(r[0]) for r in res):.3f}")
    print(f"agree_deg = {max(abs(r[1]) for r in res):.3f}")
    for k, r in enumerate(res, 1):
        print(f"agree_db_{k} = {r[0]:.3f}")
        print(f"agree_deg_{k} = {r[1]:.3f}")
    print(f"cpu_s = {cpu_s:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasError, SimError, OSError, ValueError) as err:
        print(f"model bench failed: {err}", file=sys.stderr)
        sys.exit(1)
