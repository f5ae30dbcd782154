"""Post scripts of the VETIQ benches: read what a deck wrote in $SIGNOFF_DIR and print
its figures as `name = number`. Any fault raises MeasError and exits non-zero: no
figure is printed from a run that cannot give one.

Usage: python3 -m meas.post BENCH   (BENCH: pout ripple phase leak start top scoring clkbuf array_leak)
"""
import math
import os
import pathlib
import re
import sys

import numpy as np

from . import evm, pulses, spectrum, stress
from .wave import MeasError, read_wrdata

FC = 433.92e6              # carrier
TC = 1.0 / FC              # carrier period, 2.3046 ns
TCK = TC / 4               # input clock period, 576.14 ps
FRAME = 8 * TC             # one CKR period
FR = 27.12e6               # ripple tone
R_LOAD = 50.0


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasError("SIGNOFF_DIR is not set")
    return pathlib.Path(d)


def vdd():
    v = os.environ.get("SIGNOFF_VDD")
    if v is None:
        raise MeasError("SIGNOFF_VDD is not set")
    return float(v)


def rising(t, x, level):
    r, _ = pulses.edges(t, x, level)
    return r


def check_launch_window(t, ckr, t_change, level):
    """A deck's stepped words must change where the logic launches a word: 0.3 ns to
    three carrier cycles after a rising CKR edge, clear of sgen's load after the fall."""
    r = rising(t, ckr, level)
    before = r[r < t_change]
    if len(before) == 0:
        raise MeasError("CKR does not rise before the code change: the divider did not run")
    d = t_change - before[-1]
    if not 0.3e-9 <= d <= 3 * TC:
        raise MeasError(f"the code change at {t_change * 1e9:.2f} ns is {d * 1e9:.2f} ns after CKR's rise, "
                        "outside the logic's launch window (0.3 ns to 3 carrier cycles)")


def pout():
    names = ["out", "vdd", "i_vrf", "vddc", "i_vddc", "vddd", "i_vddd", "vddb", "i_vbias", "rfp", "rfn", "ckr"]
    t, v = read_wrdata(run_dir() / "pout.txt", names)
    t1 = t[-1]
    t0 = t1 - FRAME
    a = abs(spectrum.phasor(t, v["out"], FC, t0, t1))
    # ngspice's source current flows into the + node: delivered power is -v i
    supplies = (("vrf", "vdd"), ("vddc", "vddc"), ("vddd", "vddd"), ("vbias", "vddb"))
    power = {s: -spectrum.mean_power(t, v[node], v["i_" + s], t0, t1, FC / 8) for s, node in supplies}
    print(f"pout_dbm = {spectrum.dbm(a, R_LOAD):.3f}")
    print(f"pdc_mw = {sum(power.values()) * 1e3:.3f}")
    for s, p in power.items():
        print(f"p_{s}_mw = {p * 1e3:.3f}")
    worst, where, n = stress.worst(run_dir() / "run.sp", run_dir() / "stress.raw")
    print(f"thin_oxide_max_v = {worst:.4f}")
    print(f"thin_oxide_devices = {n}")
    print(f"# thin_oxide worst at {where}")
    swing = v["rfp"] - v["rfn"]
    print(f"drain_swing_v = {abs(spectrum.phasor(t, swing, FC, t0, t1)):.3f}")


def ripple():
    t, v = read_wrdata(run_dir() / "ripple.txt", ["out"])
    t1 = t[-1]
    t0 = t1 - 2 / FR
    print(f"sideband_dbc = {spectrum.sideband_dbc(t, v['out'], FC, FR, t0, t1):.2f}")


# Phase and leak benches: the code steps where the deck's source VION begins to change
# (read from the deck as run, run.sp, so that deck and figure hold one number). It must
# lie where the logic would launch a word (1.6 ns after a CKR rise); sgen loads it after
# CKR's next fall. The first window is the 4 carrier cycles before that fall, the
# second the 4 carrier cycles from 8 cycles after it: after the I-only to Q-only step
# the phase still moved 0.4 deg a cycle 6 cycles after the load and 0.04 deg 8.6 cycles
# after it (bench phase, tt, schematic, first-cut sgen). The phase bench steps after
# CKR's third rise, with the clock path's local supplies (clkbuf's and sgen's) started
# at their running level (bench/phase.sp's header). The leak bench steps after CKR's
# second rise: its first window holds code zero, settled since the clocks started; its second window starts 4 cycles after the load, where the
# I-only carrier's amplitude is settled: carrier_dbc read from 4 and from 8 cycles
# after it differ by 0.02 to 0.03 dB at the four corners (the verification run's leak
# runs of the previous landing, read again from their waveforms).
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(word):
    """A SPICE number with an optional scale suffix ('78.37n'), or MeasError."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?s?", word.strip().lower())
    if not m:
        raise MeasError(f"not a SPICE number: {word!r}")
    return float(m.group(1)) * SPICE_SCALE.get(m.group(2), 1.0)


def deck_step_time():
    """The time at which the deck's code-step source VION leaves its first level: the
    second corner of its PWL(0 V0 T V0 T' V1), from the deck as run."""
    deck = run_dir() / "run.sp"
    if not deck.exists():
        raise MeasError(f"{deck} is missing: the code step's time is read from the deck")
    for line in deck.read_text().splitlines():
        if line.upper().startswith("VION "):
            m = re.search(r"PWL\s*\(([^)]*)\)", line, re.I)
            if not m:
                break
            words = m.group(1).split()
            if len(words) < 6 or spice_number(words[0]) != 0.0 or words[1] != words[3]:
                raise MeasError(f"VION's PWL is not a single step: {line.strip()}")
            return spice_number(words[2])
    raise MeasError("the deck has no VION PWL source: no code step to read")


WINDOW = 4 * TC
SETTLE = {"phase": 8 * TC, "leak": 4 * TC}
PRESENT_DBM = -10.0     # a full-scale single-axis carrier is near +4.5 dBm


def require_carrier(p, what):
    """The carrier's power in dBm, or MeasError if it is absent (under PRESENT_DBM)."""
    if abs(p) == 0 or spectrum.dbm(abs(p), R_LOAD) < PRESENT_DBM:
        raise MeasError(f"no {what} carrier (under {PRESENT_DBM} dBm)")
    return spectrum.dbm(abs(p), R_LOAD)


def _two_windows(bench):
    t, v = read_wrdata(run_dir() / f"{bench}.txt", ["out", "ckr"])
    level = vdd() / 2
    t_step = deck_step_time()
    check_launch_window(t, v["ckr"], t_step, level)
    _, fall = pulses.edges(t, v["ckr"], level)
    fall = fall[fall > t_step]
    if len(fall) == 0:
        raise MeasError("CKR does not fall after the code change")
    tf = fall[0]
    settle = SETTLE[bench]
    if tf + settle + WINDOW > t[-1]:
        raise MeasError("the run ends before the second window")
    a = spectrum.phasor(t, v["out"], FC, tf - WINDOW, tf)
    b = spectrum.phasor(t, v["out"], FC, tf + settle, tf + settle + WINDOW)
    return a, b


def phase():
    i_only, q_only = _two_windows("phase")
    for name, p in (("I-only", i_only), ("Q-only", q_only)):
        require_carrier(p, name + " (R-7: no phase between carriers)")
    gain = 20 * math.log10(abs(q_only) / abs(i_only))
    if abs(gain) > 1.0:
        raise MeasError(f"the Q-only and I-only carriers differ by {gain:.2f} dB, more than 1 dB (R-7)")
    d = math.degrees(np.angle(q_only / i_only))
    print(f"iq_phase_deg = {d:.3f}")
    print(f"iq_gain_db = {gain:.3f}")


def leak():
    zero, i_only = _two_windows("leak")
    ifull = require_carrier(i_only, "I-only")
    print(f"carrier_dbc = {spectrum.dbc(abs(zero), abs(i_only)):.2f}")
    print(f"ifull_dbm = {ifull:.3f}")


# bench/array_leak.sp: the I lines step at 16.875 carrier periods (in I's idle quarter),
# the run ends 16 periods later
ARRAY_STEP = 16.875 * TC
ARRAY_END = 32.875 * TC


def array_leak():
    """Carrier at code zero (8 carrier cycles before the step) relative to the I-only
    carrier (the last 8 cycles), the drawn array alone with bench pulses."""
    t, v = read_wrdata(run_dir() / "array_leak.txt", ["out"])
    if t[-1] < ARRAY_END - 1e-12:
        raise MeasError(f"the run ends at {t[-1] * 1e9:.3f} ns, before {ARRAY_END * 1e9:.3f} ns")
    zero = spectrum.phasor(t, v["out"], FC, ARRAY_STEP - FRAME, ARRAY_STEP)
    i_only = spectrum.phasor(t, v["out"], FC, ARRAY_END - FRAME, ARRAY_END)
    ifull = require_carrier(i_only, "I-only (a dead array)")
    print(f"carrier_dbc = {spectrum.dbc(abs(zero), abs(i_only)):.2f}")
    print(f"ifull_dbm = {ifull:.3f}")
    print(f"zero_dbm = {spectrum.dbm(abs(zero), R_LOAD) if abs(zero) > 0 else -300.0:.2f}")


EN_RISE = [70 * TCK, 96.25 * TCK, 122.5 * TCK, 148.75 * TCK]   # bench/start.sp
EN_HOLD = 10e-9
DISABLED = (30e-9, 40e-9)


def start_cycles(t, v, t_en, t_end, level):
    """CK periods from EN's rise until all four phases have risen in order, one CK
    period apart, and go on so: counted to the fourth rise of the ordered run."""
    seq = []
    for k, n in enumerate(("p0", "p90", "p180", "p270")):
        for r in rising(t, v[n], level):
            if t_en < r < t_end:
                seq.append((r, k))
    seq.sort()
    if len(seq) < 8:
        return None
    good_from = None
    for j in range(len(seq)):
        ok = all(seq[m + 1][1] == (seq[m][1] + 1) % 4 and abs(seq[m + 1][0] - seq[m][0] - TCK) < 0.25 * TCK
                 for m in range(j, len(seq) - 1))
        if ok:
            good_from = j
            break
    if good_from is None or len(seq) - good_from < 8:
        return None
    return math.ceil((seq[good_from + 3][0] - t_en) / TCK - 1e-9)


def start():
    names = ["en", "ck", "p0", "p90", "p180", "p270", "i_vrf", "i_vddc", "i_vddd", "i_vbias"]
    t, v = read_wrdata(run_dir() / "start.txt", names)
    level = vdd() / 2
    worst = 0
    for k, t_en in enumerate(EN_RISE):
        n = start_cycles(t, v, t_en, min(t_en + EN_HOLD, t[-1]), level)
        if n is None:
            n = 1000   # never in order within the segment: printed as a failing count
        print(f"cycles_{k} = {n}")
        worst = max(worst, n)
    print(f"cycles = {worst}")
    sel = (t >= DISABLED[0]) & (t <= DISABLED[1])
    if not np.any(sel):
        raise MeasError("no samples in the disabled window")
    # ngspice's source current flows into the + node: the supply's current is -i
    for s, name in (("vrf", "vdd"), ("vddc", "vddc"), ("vddd", "vddd"), ("vbias", "vbias")):
        i = -np.trapezoid(v["i_" + s][sel], t[sel]) / (t[sel][-1] - t[sel][0])
        print(f"disabled_{name}_ua = {i * 1e6:.3f}")


def clkbuf():
    """Start-up of the input buffer: the end of the last CK-period window, counted from
    the start of the VDDC ramp, in which CK fails to reach both 10 % and 90 % of the
    instantaneous VDDC; the run must end with at least 20 good windows."""
    t, v = read_wrdata(run_dir() / "clkbuf_su.txt", ["ck", "vddc"])
    n = int(math.floor(t[-1] / TCK))
    last_bad = -1
    for k in range(n):
        sel = (t >= k * TCK) & (t < (k + 1) * TCK)
        if not np.any(sel):
            raise MeasError(f"no samples in CK window {k}")
        ck, vd = v["ck"][sel], v["vddc"][sel]
        if not (np.max(ck - 0.9 * vd) > 0 and np.min(ck - 0.1 * vd) < 0):
            last_bad = k
    if n - (last_bad + 1) < 20:
        raise MeasError("CK has no lasting full-swing edges by the end of the run")
    print(f"startup_ns = {(last_bad + 1) * TCK * 1e9:.2f}")


def symbols():
    """Frames of bench/top_symbols.mem as complex codes I + jQ."""
    out = []
    for line in open(pathlib.Path(__file__).resolve().parent.parent / "bench" / "top_symbols.mem"):
        line = line.split("//")[0].strip()
        if not line:
            continue
        w = int(line, 16)
        i, q = w >> 7, w & 0x7F
        sm = lambda c: -(c & 63) if c & 64 else (c & 63)
        out.append(complex(sm(i), sm(q)))
    return out


LEAD, BURST = 1, 12   # frames of each section (scripts/make_symbols.py)
REF_T0 = 5e-9         # the reference modulator's first IP-slot edge (bench/reference.spice)
# Frames and cycles are counted from QN's slot: sgen loads Q in IP's quarter and I in
# QN's quarter (each idle for that axis), so a frame's first new pulses are QN and IN,
# and a cycle from QN's slot holds QN, IN, QP and IP of one code.
# Where each bench's modulator starts frame k: its QN-slot edge nearest to CKR's rising
# edge k + 2 plus this many carrier cycles. The logic launches frame k on rising edge
# k + 2 (two edges of reset release, then sample, then launch); sgen loads it after
# CKR's fall, four carrier cycles later.
# top: set from the circuit at tt (design notes, "The top bench's frame offset"); the
# corners move it by a small part of a cycle, a load one cycle early or late by a whole one.
# scoring: its modulator's QN-slot edge sits 5.25 TC after the edge by construction.
NOMINAL_CYCLES = {"top": 5.4, "scoring": 5.25}


def slot_grid(t, line, level, t0, t1):
    """Time of one IP-slot rising edge, from the pulses of `line` in [t0, t1], which
    must be one a carrier cycle (the sign is + there, so IP carries the I pulses)."""
    r = rising(t, line, level)
    r = r[(r >= t0) & (r <= t1)]
    if len(r) < 3:
        raise MeasError(f"fewer than three IP-slot pulses between {t0 * 1e9:.1f} and {t1 * 1e9:.1f} ns")
    if np.any(np.abs(np.diff(r) - TC) > 0.05 * TC):
        raise MeasError("the IP-slot pulses are not one a carrier cycle before the first frame")
    return float(np.mean(r - TC * np.arange(len(r))))


def frame_phasors(t, out, t_edge, t_nominal):
    """Carrier phasor of every carrier cycle of the sequence (LEAD + BURST frames), each
    cycle from a QN-slot edge (t_edge is one); frame 0 from the edge nearest to t_nominal."""
    n0 = round((t_nominal - t_edge) / TC)
    start = t_edge + n0 * TC
    n_cyc = (LEAD + BURST) * 8
    if start + n_cyc * TC > t[-1]:
        raise MeasError("the run ends before the burst's last frame")
    return spectrum.cycle_phasors(t, out, FC, start, n_cyc), start


def score(t, v, bench, level, ip_level):
    """EVM of the burst: every carrier cycle of the modulator under test against the
    same cycle of the reference modulator in the same deck (one complex gain; nothing
    else fitted). Returns (evm_db, start of the test's frame 0)."""
    r = rising(t, v["ckr"], level)
    if len(r) < 3:
        raise MeasError(f"only {len(r)} CKR edges: the frame clock did not run")
    nominal = r[2] + NOMINAL_CYCLES[bench] * TC
    edge = slot_grid(t, v["ip"], ip_level, r[1], nominal) + TCK
    y, start = frame_phasors(t, v["out"], edge, nominal)
    ref_edge = slot_grid(t, v["refip"], 0.5, 0.0, REF_T0 + 4 * TC) + TCK
    y_ref, _ = frame_phasors(t, v["refout"], ref_edge, REF_T0 + TCK)
    burst = slice(LEAD * 8, (LEAD + BURST) * 8)
    return evm.evm_db(y[burst], y_ref[burst]), start


def word_changes(path):
    """Times at which the PWL sources of a words file (scripts/top_bench.py) start a
    change, in s, from the file as the deck read it."""
    times = set()
    for line in path.read_text().splitlines():
        if line.startswith("*") or not line.strip():
            continue
        m = re.fullmatch(r"V\S+ \S+ 0 PWL\(([^)]*)\)", line.strip())
        if not m:
            raise MeasError(f"unparsed line in {path.name}: {line.strip()!r}")
        w = m.group(1).split()
        if len(w) % 2 or w[:2] != ["0", "0"]:
            raise MeasError(f"a PWL of {path.name} does not start low at time zero: {line.strip()!r}")
        times.update(spice_number(x) for x in w[2::4])
    if not times:
        raise MeasError(f"{path.name} holds no word change")
    return sorted(times)


def top():
    names = ["out", "refout", "ckr", "ip", "in", "qp", "qn", "refip"]
    t, v = read_wrdata(run_dir() / "top.txt", names)
    level = vdd() / 2
    # the logic's words were launched at times from CKR's first rise in a shorter run:
    # each change must lie in the launch window of this run's own CKR
    for tc in word_changes(run_dir() / "top_words.spice"):
        if tc < t[-1]:
            check_launch_window(t, v["ckr"], tc, level)
    e, start = score(t, v, "top", level, level)
    print(f"evm_db = {e:.2f}")
    # An axis's two lines carry one pulse in each of its two quarters of a carrier
    # cycle; half cycles are counted from half a CK period before the slot of its
    # positive line (IP or QP), found in the lead frame (code zero, signs +).
    bad = pulses.swap_glitches(t, ((v["ip"], v["in"]), (v["qp"], v["qn"])), vdd(),
                               start, start + (LEAD + BURST) * FRAME, TC, TCK)
    for name, n in bad.items():
        print(f"swap_glitches_{name} = {n}")
    print(f"swap_glitches = {sum(bad.values())}")


def scoring():
    t, v = read_wrdata(run_dir() / "scoring.txt", ["out", "refout", "ckr", "ip", "refip"])
    e, _ = score(t, v, "scoring", vdd() / 2, 0.5)
    print(f"evm_db = {e:.2f}")


def main(argv):
    benches = {"pout": pout, "ripple": ripple, "phase": phase, "leak": leak, "start": start, "top": top,
               "scoring": scoring, "clkbuf": clkbuf, "array_leak": array_leak}
    if len(argv) != 1 or argv[0] not in benches:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        benches[argv[0]]()
    except MeasError as e:
        print(f"measurement failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
