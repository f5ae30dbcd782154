"""Post scripts of the VETIQ benches: read what a deck wrote in $SIGNOFF_DIR and print
its figures as `name = number`. Any fault raises MeasError and exits non-zero: no
figure is printed from a run that cannot give one.

Usage: python3 -m meas.post BENCH   (BENCH: pout ripple phase leak start top scoring clkbuf array_leak)
"""
import math
import os
import pathlib
import sys

import numpy as np

from . import evm, pulses, spectrum
from .wave import MeasError, read_wrdata

FC = 433.92e6              # carrier
TC = 1.0 / FC              # carrier period, 2.3046 ns
TCK = TC / 4               # input clock period, 576.14 ps
FRAME = 8 * TC             # one CKR period
FR = 27.12e6               # ripple tone
R_LOAD = 50.0
T_STEP = 60e-9            # code change of the phase and leak benches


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
    worst, where = thin_oxide(run_dir() / "stress.txt")
    print(f"thin_oxide_max_v = {worst:.4f}")
    print(f"# thin_oxide worst at {where}")
    swing = v["rfp"] - v["rfn"]
    print(f"drain_swing_v = {abs(spectrum.phasor(t, swing, FC, t0, t1)):.3f}")


def stress_names():
    """Vectors of bench/pout.sp's stress.txt, in order, and the thin-oxide devices as
    (name, gate, drain, source) over them; 'vss' is 0 V."""
    names, devices = [], []
    for ax, kp, kn, bm, bl in (("i", "ip", "in", "im0", "il0"), ("q", "qp", "qn", "qm0", "ql0")):
        for cell, bit in (("l0", bl), ("m0", bm)):
            for br, k in (("p", kp), ("n", kn)):
                b = f"{ax}.{cell}.{br}"
                names += [b + ".s", b + ".m"]
                devices.append((b + " data", bit, b + ".s", b + ".m"))
                devices.append((b + " clock", k, b + ".m", "vss"))
    names += ["ip", "in", "qp", "qn", "im0", "il0", "qm0", "ql0"]
    return names, devices


def thin_oxide(path):
    names, devices = stress_names()
    t, v = read_wrdata(path, names)
    v["vss"] = np.zeros_like(t)
    worst, where = 0.0, ""
    for name, g, d, s in devices:
        for a, b in ((g, d), (g, s), (d, s)):
            m = float(np.max(np.abs(v[a] - v[b])))
            if m > worst:
                worst, where = m, f"{name} {a}-{b}"
    return worst, where


def ripple():
    t, v = read_wrdata(run_dir() / "ripple.txt", ["out"])
    t1 = t[-1]
    t0 = t1 - 2 / FR
    print(f"sideband_dbc = {spectrum.sideband_dbc(t, v['out'], FC, FR, t0, t1):.2f}")


def _two_windows(bench, t_change):
    t, v = read_wrdata(run_dir() / f"{bench}.txt", ["out", "ckr"])
    check_launch_window(t, v["ckr"], t_change, vdd() / 2)
    a = spectrum.phasor(t, v["out"], FC, t_change - FRAME, t_change)
    b = spectrum.phasor(t, v["out"], FC, t[-1] - FRAME, t[-1])
    return a, b


def phase():
    i_only, q_only = _two_windows("phase", T_STEP)
    if abs(i_only) == 0 or abs(q_only) == 0:
        raise MeasError("no carrier in one of the windows")
    d = math.degrees(np.angle(q_only / i_only))
    print(f"iq_phase_deg = {d:.3f}")
    print(f"iq_gain_db = {20 * math.log10(abs(q_only) / abs(i_only)):.3f}")


def leak():
    zero, i_only = _two_windows("leak", T_STEP)
    print(f"carrier_dbc = {spectrum.dbc(abs(zero), abs(i_only)):.2f}")
    print(f"ifull_dbm = {spectrum.dbm(abs(i_only), R_LOAD):.3f}")


# bench/array_leak.sp: the I lines step at 16.875 carrier periods (in I's idle quarter),
# the run ends 16 periods later
ARRAY_STEP = 16.875 * TC
ARRAY_END = 32.875 * TC
ARRAY_MIN_DBM = -10.0      # an I-only carrier below this is a dead array, not a figure


def array_leak():
    """Carrier at code zero (8 carrier cycles before the step) relative to the I-only
    carrier (the last 8 cycles), the drawn array alone with bench pulses."""
    t, v = read_wrdata(run_dir() / "array_leak.txt", ["out"])
    if t[-1] < ARRAY_END - 1e-12:
        raise MeasError(f"the run ends at {t[-1] * 1e9:.3f} ns, before {ARRAY_END * 1e9:.3f} ns")
    zero = spectrum.phasor(t, v["out"], FC, ARRAY_STEP - FRAME, ARRAY_STEP)
    i_only = spectrum.phasor(t, v["out"], FC, ARRAY_END - FRAME, ARRAY_END)
    ifull = spectrum.dbm(abs(i_only), R_LOAD)
    if ifull < ARRAY_MIN_DBM:
        raise MeasError(f"no I-only carrier: {ifull:.2f} dBm")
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
    names = ["en", "ck", "p0", "p90", "p180", "p270", "i_vrf"]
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
    i = -np.trapezoid(v["i_vrf"][sel], t[sel]) / (t[sel][-1] - t[sel][0])
    print(f"disabled_vdd_ua = {i * 1e6:.3f}")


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


LEAD, STEPS, BURST = 3, 6, 16   # frames of each section (scripts/make_symbols.py)


def score(t, out, ckr, level):
    """EVM of the burst, every carrier cycle scored against the ideal codes passed
    through the output network's response fitted on the step frames; and the naive
    reading (each cycle against the codes alone, first cycle after a load left out).
    Returns (evm_db, evm_naive_db, start time of frame 0)."""
    r = rising(t, ckr, level)
    codes = symbols()
    # The source moves to frame k's codes on the k-th falling CKR edge while EN = 1; the
    # encoder samples them on the next rising edge and launches them on the one after;
    # sgen loads them after the following fall. Frame k thus starts at the switches
    # about 4.75 carrier cycles after rising edge k + 2 (launch delay
    # and 4.5 cycles). The fit's lead and lag taps
    # take up what is left of the alignment.
    if len(r) < 3:
        raise MeasError(f"only {len(r)} CKR edges: the frame clock did not run")
    start = r[2] + 4.75 * TC
    n_cyc = (LEAD + STEPS + BURST) * 8      # through the burst's last frame
    if len(codes) < LEAD + STEPS + BURST:
        raise MeasError("the codes file is shorter than its sections")
    if start + n_cyc * TC > t[-1]:
        raise MeasError("the run ends before the burst's last frame")
    y = spectrum.cycle_phasors(t, out, FC, start, n_cyc)
    x = np.repeat(np.array(codes[:LEAD + STEPS + BURST]), 8)
    fit = slice((LEAD - 1) * 8, (LEAD + STEPS) * 8)
    resp = evm.fit_response(x[fit], y[fit], taps=9, lead=2)
    burst = slice((LEAD + STEPS) * 8, (LEAD + STEPS + BURST) * 8)
    ideal = evm.apply_response(resp, x)[burst]
    keep = (np.arange(n_cyc) % 8 != 0)[burst]
    naive = evm.evm_db(y[burst][keep], x[burst][keep])
    return evm.evm_db(y[burst], ideal), naive, start


def top():
    names = ["out", "ckr", "ip", "in", "qp", "qn"]
    t, v = read_wrdata(run_dir() / "top.txt", names)
    level = vdd() / 2
    e, naive, start = score(t, v["out"], v["ckr"], level)
    print(f"evm_db = {e:.2f}")
    print(f"evm_naive_db = {naive:.2f}")
    # An axis's two lines carry one pulse in each of its two quarters of a carrier
    # cycle; half cycles are counted from half a CK period before the slot of its
    # positive line (IP or QP), found in the last step frame, where both codes are
    # positive.
    t0, t1 = start + (LEAD + STEPS - 1) * FRAME, start + (LEAD + STEPS + BURST) * FRAME
    last_step = symbols()[LEAD + STEPS - 1]
    if min(last_step.real, last_step.imag) <= 0:
        raise MeasError("the last step frame must have both codes positive")
    bad = 0
    for pos, neg in (("ip", "in"), ("qp", "qn")):
        found = pulses.pulses(t, v[pos], level, t0, t0 + FRAME)
        if not found:
            raise MeasError(f"no pulse on {pos} in the last step frame")
        edge = found[0][0] - TCK / 2
        n_half = math.floor((t1 - edge) / (TC / 2))
        bad += pulses.axis_glitches(t, (v[pos], v[neg]), level, edge, edge + n_half * TC / 2, TC / 2, TCK)
    print(f"swap_glitches = {bad}")


def scoring():
    t, v = read_wrdata(run_dir() / "scoring.txt", ["out", "ckr"])
    e, naive, _ = score(t, v["out"], v["ckr"], vdd() / 2)
    print(f"evm_db = {e:.2f}")
    print(f"evm_naive_db = {naive:.2f}")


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
