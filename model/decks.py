"""The model bench's ngspice decks: the whole circuit at the eight agreement codes, and
the drawn array alone driven by sgen's recorded pulses for the table sweeps.

Both decks include signoff's model header ($SIGNOFF_HEADER: the kit's models at the
corner, temperature, .param vdd, seed, options) and its netlist of the five blocks
($SIGNOFF_NETLIST: the array as its extraction with the fingers merged). The project's
bench files (harness, balun, bias, the core's wiring) are written into the deck with
their own includes resolved from the project's root, since ngspice resolves a nested
relative include from neither the deck's folder nor the including file's.
"""
import pathlib
import re

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

FC = 433.92e6
TC = 1.0 / FC             # carrier period, 2.3046 ns
TCK = TC / 4              # input clock period
FRAME = 8 * TC            # CKR period

# ---- the whole-circuit deck ------------------------------------------------------
# EN rises at 2 ns through a kit buffer, as in the phase and leak benches; CKR's first
# rise follows at about 3.04 ns (tt: model bench's whole-circuit run) and sgen's first
# load after its first fall, so frame 0's first QN-slot pulse comes at about 15.55 ns.
EN_RISE = 2.0e-9
CKR_RISE0 = 3.04e-9       # nominal first CKR rise (tt); the corners move it by a fraction
LAUNCH = 1.6e-9           # the words step this long after each nominal CKR rise, where the
                          # logic launches them (meas.post checks 0.3 ns to 3 cycles)
QN0_NOMINAL = 15.55e-9    # nominal first QN-slot pulse (tt)
END_MARGIN = 0.5e-9       # run past the last compared cycle's nominal end (the first QN-slot
                          # pulse came 15.56 ns at tt, 15.81 and 15.82 ns at ss_hot and ss_cold)
WORD_R = "1k"             # the words' source resistance, about a kit flip-flop's output
WORD_EDGE = 100e-12


def thermometer(code):
    """(sign, [14 bits]) of a signed code as the encoder launches it: bits 0..6 the LSB
    thermometer (bit k set when magnitude[2:0] > k), 7..13 the MSB thermometer."""
    if not -63 <= code <= 63:
        raise ValueError(f"code {code} out of range")
    mag = abs(code)
    hi, lo = mag >> 3, mag & 7
    return (1 if code < 0 else 0), [1 if lo > k else 0 for k in range(7)] + [1 if hi > k else 0 for k in range(7)]


def project_lines(rel, seen=None):
    """A project file's lines with its .include lines replaced by the files' text,
    resolved from the project's root."""
    seen = set() if seen is None else seen
    path = (ROOT / rel).resolve()
    if path in seen:
        raise ValueError(f"{rel} includes itself")
    seen = seen | {path}
    out = [f"* ---- {rel}"]
    for line in path.read_text().splitlines():
        m = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if m:
            out += project_lines(m.group(1), seen)
        else:
            out.append(line)
    return out


def _pwl_lines(name, nodes, points):
    """A PWL voltage source, its points (time s, value string) over continuation lines."""
    words = [f"{t * 1e9:.5f}n {v}" for t, v in points]
    out = [f"{name} {nodes} PWL("]
    for i in range(0, len(words), 8):
        out.append("+ " + " ".join(words[i:i + 8]))
    out.append("+ )")
    return out


def _step_points(levels, times, high, edge):
    """PWL points of a signal at levels[k] (0/1) from times[k]: edges of `edge`."""
    pts = [(0.0, high if levels[0] else "0")]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            pts.append((times[k] - edge / 2, high if levels[k - 1] else "0"))
            pts.append((times[k] + edge / 2, high if levels[k] else "0"))
    return pts


def circuit_deck(header, netlist, codes, out="circuit.txt"):
    """The whole circuit (harness, clock path started at its running level, sgen's local
    supplies at theirs) with the codes stepped once a frame: code k's words are launched
    LAUNCH after the k-th nominal CKR rise (code zero before). Returns (deck, word step
    times, tstop)."""
    n = len(codes)
    steps = [CKR_RISE0 + k * FRAME + LAUNCH for k in range(n)]
    tstop = QN0_NOMINAL + 8 * n * TC + END_MARGIN
    seq = [(0, 0)] + list(codes)
    times = [0.0] + steps
    L = ["* VETIQ model bench: the whole circuit at the agreement codes (written by model/decks.py)",
         f".include {header}", f".include {netlist}"]
    L += project_lines("bench/harness.spice")
    L += project_lines("bench/clock_running.spice")
    L += ["* sgen's local supplies VDDF and VDDL start at their running level too: about",
          "* 0.986 and 0.952 of VDDC with the lines running (tt 1.7744 and 1.7129 V, ss_cold",
          "* 1.5969 and 1.5394 V, ff_cold 1.9567 and 1.9002 V: VETIQ design notes, the clock path",
          "* started at its running level), rather than the operating point's, so their 20 ns",
          "* poles do not drift through the compared frames",
          ".ic v(xcore.xsgen.vddf)={0.986*vdd} v(xcore.xsgen.vddl)={0.952*vdd}",
          "VDDC vddc 0 {vdd}",
          f"VENS ens 0 PWL(0 0 {EN_RISE * 1e9:.3f}n 0 {(EN_RISE + 0.1e-9) * 1e9:.3f}n {{vdd}})",
          "xenb ens 0 0 vddd vddd en sky130_fd_sc_hd__buf_2",
          "* the words: bench sources with 100 ps edges behind 1 kohm (about a kit flip-flop's",
          "* output), stepped where the logic launches them; sgen latches them after CKR falls"]
    for ax, idx in (("i", 0), ("q", 1)):
        enc = [thermometer(c[idx]) for c in seq]
        L += _pwl_lines(f"VS{ax}", f"a{ax}s 0", _step_points([e[0] for e in enc], times, "{vdd}", WORD_EDGE))
        L.append(f"RS{ax} a{ax}s s{ax} {WORD_R}")
        for b in range(14):
            L += _pwl_lines(f"V{ax}W{b}", f"a{ax}w{b} 0", _step_points([e[1][b] for e in enc], times, "{vdd}", WORD_EDGE))
            L.append(f"R{ax}W{b} a{ax}w{b} {ax}w{b} {WORD_R}")
    L += ["xcore vdd vddc 0 clkin vcas en ckr t_lo t_lo t_lo t_hi rfp rfn si sq",
          "+ " + " ".join(f"iw{b}" for b in range(14)),
          "+ " + " ".join(f"qw{b}" for b in range(14)) + " vetiq_core"]
    vec = ("v(out) v(ckr) v(xcore.ip) v(xcore.in) v(xcore.qp) v(xcore.qn) "
           "v(xcore.il0) v(xcore.im0) v(xcore.ql0) v(xcore.qm0)")
    L += [".control", "set num_threads=1", f"save {vec}", f"tran 10p {tstop * 1e9:.3f}n",
          f"wrdata {out} {vec}", "rusage totiter traniter tranpoints", ".endc", ".end"]
    return "\n".join(L) + "\n", steps, tstop


CIRCUIT_NAMES = ["out", "ckr", "ip", "in", "qp", "qn", "il0", "im0", "ql0", "qm0"]


# ---- the array-alone sweep deck -----------------------------------------------------
def pwl_expr(tau, v, t_cut):
    """A B-source pwl() of a periodic one-cycle template: (tau, v) over [0, TC], tau
    counted from t_cut (a cut point of the carrier grid, so from every t_cut + n TC)."""
    arg = f"(time-{t_cut:.7e})-floor((time-{t_cut:.7e})/{TC:.10e})*{TC:.10e}"
    pts = ", ".join(f"{a:.5e}, {b:.5f}" for a, b in zip(tau, v))
    return f"pwl({arg}, {pts})"


def _b_lines(name, nodes, expr):
    out, line = [f"{name} {nodes} V ="], "+"
    for w in expr.split(" "):
        if len(line) + len(w) > 180:
            out.append(line)
            line = "+"
        line += " " + w
    out.append(line)
    return out


def sweep_deck(header, netlist, templates, codes_i, codes_q, t0, levels, out="sweep.txt"):
    """The extracted array alone with its drains into the comb at T = 1000, the balun and
    50 ohms, VCAS from the replica bias, and the wire loads of vetiq_core on the drains.

    templates: {line + sign: (tau, v)}, sign "+" or "-", one carrier cycle of the
    line's waveform recorded in the whole circuit, from the line's cut point (I lines:
    the middle of the QN slot; Q lines: the middle of the IP slot, each in its axis's idle
    quarter). Cycle n (n = 0..N-1) of the sweep is the carrier cycle from t0 + n TC, t0 a
    QN-slot edge of the recorded grid; in it the I lines carry codes_i[n]'s sign, the Q
    lines codes_q[n]'s, and the data lines its words, changed as sgen changes them (I in
    the QN slot, Q in the IP slot, half a CK period before and after t0 + n TC). The lines
    start pulsing at cycle 0 (the network at rest before). levels: the data lines' high
    level {"il", "im", "ql", "qm"} (V), as recorded. Returns (deck, tstop)."""
    n = len(codes_i)
    if len(codes_q) != n:
        raise ValueError("codes_i and codes_q differ in length")
    tstop = t0 + n * TC + TCK
    L = ["* VETIQ model bench: table sweep, the drawn array alone (written by model/decks.py)",
         f".include {header}", f".include {netlist}"]
    L += project_lines("bench/bias.spice") + project_lines("bench/balun.spice")
    L += ["* bypass: the sweep's cycle phasors move 0.006 dB and 0.03 deg with it (model bench,",
          "* tt, extracted array) for 28 % less CPU",
          ".option bypass=1",
          "VRF vdd 0 {vdd}", "VBIAS vddb 0 {vdd}", "xbias vddb 0 vcas vetiq_bias",
          "xbalun rfp rfn vdd out 0 vetiq_balun", "RLOAD out 0 50",
          "xcomb 0 vdd rfp rfn 0 0 0 vdd vetiq_comb",
          "* drain bus to the comb and the pad (vetiq_core)",
          "Cw_rfp rfp 0 100f", "Cw_rfn rfn 0 100f"]
    cut = {"i": TCK / 2, "q": -TCK / 2}
    # gate: the lines stay low until the sweep's first cycle; sign state of each axis
    for ax in ("i", "q"):
        tg = t0 + cut[ax]
        L += _pwl_lines(f"VG{ax}", f"g{ax} 0", [(0.0, "0"), (tg - 50e-12, "0"), (tg + 50e-12, "1")])
        sg = [1 if c < 0 else 0 for c in (codes_i if ax == "i" else codes_q)]
        times = [t0 + k * TC + cut[ax] for k in range(n)]
        L += _pwl_lines(f"VSG{ax}", f"sg{ax} 0", _step_points(sg, times, "1", 100e-12))
    for line in ("ip", "in", "qp", "qn"):
        ax = line[0]
        pos = pwl_expr(*templates[line + "+"], t0 + cut[ax])
        neg = pwl_expr(*templates[line + "-"], t0 + cut[ax])
        L += _b_lines(f"BK{line}", f"{line} 0",
                      f"v(g{ax}) * ( (1-v(sg{ax})) * ( {pos} ) + v(sg{ax}) * ( {neg} ) )")
    for ax, cs in (("i", codes_i), ("q", codes_q)):
        words = [thermometer(c)[1] for c in cs]
        times = [t0 + k * TC + cut[ax] for k in range(n)]
        for seg, off in (("l", 0), ("m", 7)):
            high = f"{levels[ax + seg]:.5f}"
            for k in range(7):
                lev = [w[off + k] for w in words]
                L += _pwl_lines(f"VD{ax}{seg}{k}", f"{ax}{seg}{k} 0", _step_points(lev, times, high, 100e-12))
    L += ["xarray 0 vcas ip in qp qn " + " ".join(f"im{k}" for k in range(7)) + " "
          + " ".join(f"il{k}" for k in range(7)),
          "+ " + " ".join(f"qm{k}" for k in range(7)) + " " + " ".join(f"ql{k}" for k in range(7))
          + " rfp rfn vetiq_array"]
    vec = "v(out) v(ip) v(qn)"
    L += [".control", "set num_threads=1", f"save {vec}", f"tran 10p {tstop * 1e9:.3f}n",
          f"wrdata {out} {vec}", "rusage totiter traniter tranpoints", ".endc", ".end"]
    return "\n".join(L) + "\n", tstop


SWEEP_NAMES = ["out", "ip", "qn"]


def compress(tau, v, tol):
    """Indices of a piecewise-linear path through (tau, v) within tol of every sample."""
    keep, i, n = [0], 0, len(tau)
    while i < n - 1:
        j = i + 2
        while j < n:
            seg = slice(i, j + 1)
            lin = v[i] + (v[j] - v[i]) * (tau[seg] - tau[i]) / (tau[j] - tau[i])
            if np.max(np.abs(lin - v[seg])) > tol:
                break
            j += 1
        keep.append(j - 1)
        i = j - 1
    return keep
