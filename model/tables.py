"""The model bench's measurements: the whole circuit's carrier grid and frame phasors,
sgen's recorded pulses, the table sweeps' cycle phasors, the network's response, the
per-code table, and the table file.

Phasors are carrier phasors over one carrier cycle (meas.spectrum), their phase referred
to t = 0 of the whole-circuit run's CLKIN source; the table sweeps replay sgen's pulses
on the same carrier grid, so their phasors share that reference. A cycle runs from a
QN-slot edge: sgen loads Q's word in IP's slot and I's in QN's slot, so a frame's first
cycle holds the new code's QN, IN, QP and IP pulses (meas.post, frame phasors).
"""
import numpy as np

from meas import pulses, spectrum
from meas.post import check_launch_window
from meas.wave import MeasError

from .decks import FC, TC, TCK, compress, thermometer

CODES = list(range(-63, 64))
HOLD = 10          # cycles of the sweep's first code, from rest: the network's step response
END_HOLD = 2       # cycles of its last code: the solution's anchor at the end
TAPS = HOLD        # response taps (the step response settles to 0.05 % in 8 cycles at tt;
                   # the taps beyond 10 held 0.02 % of the step in 12-cycle holds)


def sweep_codes():
    """One axis's sweep: -63 from rest for HOLD cycles, one cycle each of -62..62, then
    +63 for END_HOLD cycles: neighbouring cycles one unit apart, through zero."""
    return [-63] * HOLD + list(range(-62, 63)) + [63] * END_HOLD


# ---- the whole circuit ---------------------------------------------------------------
def carrier_grid(t, v, vdd, first_q_positive=True):
    """The first QN-slot edge of the run and the check that the QN pulses come one a
    carrier cycle through frame 0 (whose Q sign is +, so QN carries the slot-2 pulses)."""
    if not first_q_positive:
        raise MeasError("the first agreement code must have Q >= 0 (its QN pulses set the grid)")
    r, _ = pulses.edges(t, v["qn"], vdd / 2)
    if len(r) < 8:
        raise MeasError(f"only {len(r)} QN pulses: sgen did not load or the lines did not run")
    r = r[:8]
    if np.any(np.abs(np.diff(r) - TC) > 0.05 * TC):
        raise MeasError("the first frame's QN pulses are not one a carrier cycle")
    return float(np.mean(r - TC * np.arange(8)))


def check_steps(t, v, steps, vdd):
    """Each word step lies where the logic launches a word (meas.post)."""
    for s in steps:
        check_launch_window(t, v["ckr"], s, vdd / 2)


def frame_phasors(t, out, t_qn0, nframes):
    """Carrier phasor of each cycle of each frame: array [frame, cycle]."""
    n = 8 * nframes
    if t_qn0 + n * TC > t[-1] + 1e-15:
        raise MeasError(f"the run ends at {t[-1] * 1e9:.3f} ns, before the last frame's end "
                        f"({(t_qn0 + n * TC) * 1e9:.3f} ns)")
    return spectrum.cycle_phasors(t, out, FC, t_qn0, n).reshape(nframes, 8)


def record_templates(t, v, t_qn0, codes, tol=2e-3, points=1024):
    """sgen's pulses as the array sees them: each line's waveform over one carrier cycle
    from its cut point (I lines: the middle of the QN slot; Q lines: the middle of the IP
    slot), averaged over cycles 1 to 7 of every frame in which its axis has that sign
    (cycle 0, the first after a load, is left out: a sign change widens its first pulse),
    then as a piecewise-linear path within tol. Returns {line + sign: (tau, v)}."""
    out = {}
    tau = TC * np.arange(points + 1) / points
    for line in ("ip", "in", "qp", "qn"):
        ax = 0 if line[0] == "i" else 1
        cut = TCK / 2 if ax == 0 else -TCK / 2
        for sign in ("+", "-"):
            frames = [j for j, c in enumerate(codes) if (c[ax] < 0) == (sign == "-")]
            if not frames:
                raise MeasError(f"no agreement code gives {line}'s {sign} sign: no pulse recorded")
            acc = np.zeros_like(tau)
            count = 0
            for j in frames:
                for c in range(1, 8):
                    t_a = t_qn0 + (8 * j + c) * TC + cut
                    acc += np.interp(t_a + tau, t, v[line])
                    count += 1
            w = acc / count
            w[-1] = w[0]            # one period
            k = compress(tau, w, tol)
            out[line + sign] = (tau[k], w[k])
    return out


def data_levels(t, v, t_qn0, codes, vdd):
    """The data lines' high level (V): il0, im0, ql0, qm0 averaged over cycles 1 to 7 of
    the frames in which each is on. Returns {"il", "im", "ql", "qm"}."""
    out = {}
    for key, ax, seg in (("il", 0, 0), ("im", 0, 7), ("ql", 1, 0), ("qm", 1, 7)):
        vals = []
        for j, c in enumerate(codes):
            if thermometer(c[ax])[1][seg]:
                a, b = t_qn0 + (8 * j + 1) * TC, t_qn0 + (8 * j + 8) * TC
                sel = (t >= a) & (t < b)
                vals.append(np.mean(v[key + "0"][sel]))
        if not vals:
            raise MeasError(f"no agreement code turns {key}0 on: its level is not recorded")
        level = float(np.mean(vals))
        if not 0.8 * vdd < level < 1.1 * vdd:
            raise MeasError(f"data line {key}0 sits at {level:.3f} V when on")
        out[key] = level
    return out


# ---- the sweeps: response and per-code phasors ------------------------------------------
def sweep_phasors(t, out, t0, n):
    if t0 + n * TC > t[-1] + 1e-15:
        raise MeasError("the sweep ends before its last cycle")
    return spectrum.cycle_phasors(t, out, FC, t0, n)


def step_response(y, hold=HOLD, taps=TAPS):
    """The network's response, one complex tap a carrier cycle, from the sweep's first
    code held from rest: s[k] = y[k] / y[hold-1], h[k] = s[k] - s[k-1], the last tap
    taking what is left, so that sum(h) = 1 (a held code settles to its phasor)."""
    if taps > hold:
        raise MeasError("more taps than cycles of the hold")
    ref = y[hold - 1]
    if abs(ref) == 0:
        raise MeasError("no output at the end of the hold")
    s = y[:hold] / ref
    if abs(s[hold - 2] - 1) > 5e-3:
        raise MeasError(f"the hold has not settled: its last two cycles differ by {abs(s[hold - 2] - 1):.2%}")
    h = np.diff(np.concatenate(([0.0], s[:taps - 1])))
    return np.append(h, 1.0 - s[taps - 2])


def solve_codes(y, seq, h):
    """Per-code phasors x[c] from a sweep's cycle phasors y, its code a cycle seq and the
    response h: least squares over every cycle of y[n] = sum_k h[k] x[seq[n-k]], the
    network at rest before cycle 0. Returns ({code: phasor}, rms residual, condition)."""
    seq = list(seq)
    codes = sorted(set(seq))
    col = {c: i for i, c in enumerate(codes)}
    rows = list(range(len(seq)))
    a = np.zeros((len(rows), len(codes)), complex)
    for i, r in enumerate(rows):
        for k in range(len(h)):
            if r - k >= 0:
                a[i, col[seq[r - k]]] += h[k]
    yr = np.asarray(y)[rows]
    x, _, rank, sv = np.linalg.lstsq(a, yr, rcond=None)
    if rank < len(codes):
        raise MeasError("the sweep does not determine every code")
    resid = yr - a @ x
    return {c: x[col[c]] for c in codes}, float(np.sqrt(np.mean(np.abs(resid) ** 2))), float(sv[0] / sv[-1])


# ---- the table file -------------------------------------------------------------------
def write_table(path, ti, tq, hi, hq, header_lines):
    lines = ["# " + h for h in header_lines]
    lines.append("# tag code/tap re im   (I, Q: V peak at the 50-ohm load; HI, HQ: response taps)")
    for tag, tab in (("I", ti), ("Q", tq)):
        for c in CODES:
            lines.append(f"{tag} {c} {tab[c].real:.9e} {tab[c].imag:.9e}")
    for tag, h in (("HI", hi), ("HQ", hq)):
        for k, v in enumerate(h):
            lines.append(f"{tag} {k} {v.real:.9e} {v.imag:.9e}")
    path.write_text("\n".join(lines) + "\n")


def read_table(path):
    """(ti, tq, hi, hq) of a table file: dicts code -> phasor and tap arrays."""
    ti, tq, hi, hq = {}, {}, {}, {}
    for n, line in enumerate(path.read_text().splitlines()):
        if not line.strip() or line.startswith("#"):
            continue
        w = line.split()
        if len(w) != 4:
            raise MeasError(f"{path} line {n + 1}: {line!r}")
        d = {"I": ti, "Q": tq, "HI": hi, "HQ": hq}.get(w[0])
        if d is None:
            raise MeasError(f"{path} line {n + 1}: unknown tag {w[0]}")
        d[int(w[1])] = complex(float(w[2]), float(w[3]))
    if sorted(ti) != CODES or sorted(tq) != CODES or not hi or not hq:
        raise MeasError(f"{path} is not a whole table")
    return ti, tq, np.array([hi[k] for k in sorted(hi)]), np.array([hq[k] for k in sorted(hq)])
