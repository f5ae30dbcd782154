"""sgen alone with an ideal clock and ideal phases: every node's excursion against its
supply, and the pulses (a design aid for sgen's stress, R-8, and its pulse width; the
product figures come from bench/blocks/sgen_timing.sp through scripts/sgen_margins.py).

The deck (written to OUT/deck.sp and run through scripts/blockbench.py at CORNER):
vetiq_sgen from SGEN (default ip/vetiq_sgen.spice) on its own VDDC; CK a 1735.68 MHz
trapezoid (35/40 ps edges, 0 to 1.92 V at VDDC 1.98 V, else to VDDC - 40 mV: about
clkbuf's fourth cut); P0..P270 and CKR as div4 makes them (120 ps after their CK edges,
40 ps edges; CKR = P0 / 8, 0.8 ns after P0's edge); EN rises at 2 ns; words static at
VDDC (I = Q = +63), SI steps 0 -> 1 and SQ 1 -> 0 at 22 ns (loaded in the next frame,
about 30 ns); the array as capacitors (0.55 pF a line, 0.17 pF an MSB data line, 30 fF
an LSB one). Every node is saved (write, binary raw).

A node's stress is the larger of its highest voltage and its supply less its lowest
voltage, the supply by the node's place: the flip-flops, the seed gate, the frame window
and the strobes' own gates on VDDF; the sign gates, the drivers and the select gates on
VDDL; the rest on VDDC. (The strobes' outputs also drive the word latches on VDDC: the
block bench's figure takes them against VDDC.)

Usage: python3 scripts/sgen_nodes.py CORNER [--sgen FILE] [--out DIR] [--tstop NS] [--top N]
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from blockbench import CORNERS  # noqa: E402

TCK = 1 / 1735.68e6
TC = 4 * TCK
T0 = 1e-9          # first CK rise
DP = 0.12e-9       # CK edge -> phase edge


def phase(first_k, per_k, hi_k, delay, vh, tstop, start_high=False):
    """PWL text of a square wave high for hi_k CK periods from CK edge first_k (+ delay),
    repeating every per_k periods; start_high gives the complement."""
    lo, hi = (vh, 0.0) if start_high else (0.0, vh)
    pts, k = [(0.0, lo)], first_k
    while T0 + k * TCK + delay < tstop:
        a = T0 + k * TCK + delay
        b = a + hi_k * TCK
        pts += [(a, lo), (a + 40e-12, hi), (b, hi), (b + 40e-12, lo)]
        k += per_k
    return " ".join(f"{x:.5e} {y:.3f}" for x, y in pts)


def deck(sgen, corner, tstop):
    vddc = CORNERS[corner][2]
    ckhi = 1.92 if vddc > 1.9 else vddc - 0.04
    ts = tstop * 1e-9
    lines = [f"* sgen alone, ideal clock and phases (scripts/sgen_nodes.py, {corner})",
             f".include {sgen}",
             "VDDC vddc 0 {vddc}",
             f"VCK ck 0 PULSE(0 {ckhi} {T0} 35p 40p {TCK / 2 - 37e-12:.5e} {TCK:.6e})",
             f"VP0 p0 0 PWL({phase(0, 4, 2, DP, vddc, ts)})",
             f"VP90 p90 0 PWL({phase(1, 4, 2, DP, vddc, ts)})",
             f"VP180 p180 0 PWL({phase(0, 4, 2, DP, vddc, ts, True)})",
             f"VP270 p270 0 PWL({phase(1, 4, 2, DP, vddc, ts, True)})",
             f"VCKR ckr 0 PWL({phase(0, 32, 16, 0.8e-9, vddc, ts)})",
             "VEN en 0 PWL(0 0 2n 0 2.05n {vddc})",
             "VSI si 0 PWL(0 0 22n 0 22.1n {vddc})",
             "VSQ sq 0 PWL(0 {vddc} 22n {vddc} 22.1n 0)",
             "VW w 0 {vddc}",
             "xs vddc 0 ck en p0 p90 p180 p270 ckr si sq" + " w" * 28,
             "+ ip in qp qn im0 im1 im2 im3 im4 im5 im6 il0 il1 il2 il3 il4 il5 il6",
             "+ qm0 qm1 qm2 qm3 qm4 qm5 qm6 ql0 ql1 ql2 ql3 ql4 ql5 ql6 vetiq_sgen",
             "Cck ck 0 30f"]
    lines += [f"C{n} {n} 0 0.55p" for n in ("ip", "in", "qp", "qn")]
    lines += [f"C{a}{k} {a}{k} 0 0.17p" for a in ("im", "qm") for k in range(7)]
    lines += [f"C{a}{k} {a}{k} 0 30f" for a in ("il", "ql") for k in range(7)]
    lines += [".control", "set num_threads=1", "save all", f"tran 10p {tstop}n", "write sgen_nodes.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def readraw(path):
    """ngspice binary raw file: (names, array points x variables)."""
    with open(path, "rb") as f:
        names, nv = [], 0
        while True:
            ln = f.readline().decode("latin1")
            if not ln:
                raise SystemExit(f"{path}: no binary section")
            if ln.startswith("No. Variables:"):
                nv = int(ln.split(":")[1])
            elif ln.startswith("Variables:"):
                names = [f.readline().decode("latin1").split()[1].lower() for _ in range(nv)]
            elif ln.startswith("Binary:"):
                break
        d = np.frombuffer(f.read(), dtype="<f8")
    n = len(d) // nv
    return names, d[:n * nv].reshape(n, nv)


F_RE = re.compile(r"^(xf[0-3st]\.|xsd\.|xcsd\.|xdr0\.|xdn[023]\.|xds[03]\.|xc2n\.|xw\.|xwb\.|xst[iq]\.|xss[iq]\.|"
                  r"xdl[03]\.|s[0-3st]$|r[0-3st]$|q[0-3]$|sd$|w$|wb$|c2b$|l[iq]b?$|ls[iq]b?$)")
L_RE = re.compile(r"^(xa[iq][pn]\.|xd[iq][pn]\.|xs[iq][sn]\.|[iq][pn]b$|s[iq][sn]$|rb[iq]$)")


def stress(names, d, t_from=0.0):
    idx = {n: i for i, n in enumerate(names)}
    t = d[:, 0]
    m = t >= t_from
    sup = {"F": d[m, idx["v(xs.vddf)"]], "L": d[m, idx["v(xs.vddl)"]], "C": d[m, idx["v(vddc)"]]}
    rows = []
    for n, i in idx.items():
        if not n.startswith("v(xs.") or n in ("v(xs.vddf)", "v(xs.vddl)"):
            continue
        nm = n[5:-1]
        dom = "F" if F_RE.match(nm) else "L" if L_RE.match(nm) else "C"
        x = d[m, i]
        hi, lo = float(x.max()), float((sup[dom] - x).max())
        rows.append((max(hi, lo), hi, lo, dom, nm))
    rows.sort(reverse=True)
    return rows, sup


def widths(names, d, vddc, t_from=12e-9):
    idx = {n: i for i, n in enumerate(names)}
    t = d[:, 0]
    h = vddc / 2

    def cross(x):
        s = x > h
        k = np.where(s[1:] != s[:-1])[0]
        tt = t[k] + (h - x[k]) * (t[k + 1] - t[k]) / (x[k + 1] - x[k])
        return tt[s[k + 1]], tt[~s[k + 1]]
    ck, _ = cross(d[:, idx["v(ck)"]])
    out = {}
    for n in ("ip", "in", "qp", "qn"):
        r, f = cross(d[:, idx[f"v({n})"]])
        w, dr, df = [], [], []
        for a in r[r > t_from]:
            b = f[f > a]
            if len(b):
                w.append((b[0] - a) / TC * 100)
                dr.append(a - ck[ck < a - 150e-12][-1])
                df.append(b[0] - ck[ck < b[0] - 150e-12][-1])
        out[n] = (np.array(w), np.mean(dr), np.mean(df))
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("--sgen", default=str(ROOT / "ip" / "vetiq_sgen.spice"))
    ap.add_argument("--out")
    ap.add_argument("--tstop", type=float, default=45)
    ap.add_argument("--top", type=int, default=25)
    ap.add_argument("--reuse", action="store_true")
    a = ap.parse_args()
    out = pathlib.Path(a.out or ROOT / "build" / "sgen_nodes" / a.corner)
    out.mkdir(parents=True, exist_ok=True)
    if not (a.reuse and (out / "sgen_nodes.raw").exists()):
        (out / "deck.sp").write_text(deck(pathlib.Path(a.sgen).resolve(), a.corner, a.tstop))
        r = subprocess.run([sys.executable, str(ROOT / "scripts" / "blockbench.py"), str(out / "deck.sp"),
                            a.corner, "--out", str(out)], capture_output=True, text=True)
        (out / "blockbench.out").write_text(r.stdout + r.stderr)
        if r.returncode:
            print(f"sgen_nodes: ngspice failed (see {out}/run.log)")
            return 1
        print(re.findall(r"cpu_s = .*", r.stdout)[-1])
    names, d = readraw(out / "sgen_nodes.raw")
    vddc = CORNERS[a.corner][2]
    rows, sup = stress(names, d)
    print(f"== sgen alone at {a.corner}: {a.sgen}")
    print(f"VDDF {sup['F'].min():.3f}-{sup['F'].max():.3f} V, VDDL {sup['L'].min():.3f}-{sup['L'].max():.3f} V")
    for s, hi, lo, dom, nm in rows[:a.top]:
        print(f"{nm:16s} {dom}  stress {s:.3f}  highest {hi:.3f}  supply-lowest {lo:.3f}")
    devs = devices(a.sgen)
    drows = device_stress(names, d, devs)
    print(f"devices: {len(devs)}; over 1.98 V: {sum(1 for r in drows if r[0] > 1.9805)}, over 1.97 V: {sum(1 for r in drows if r[0] > 1.97)}")
    for x, name, k, dn, gn, sn in drows[:a.top]:
        print(f"{name:22s} {x:.3f} V {k}  (d {dn}, g {gn}, s {sn})")
    allw = []
    for n, (w, dr, df) in widths(names, d, vddc).items():
        allw += list(w)
        print(f"{n}: {len(w)} pulses {w.min():.2f}-{w.max():.2f} %, CK->rise {dr * 1e12:.1f} ps, CK->fall {df * 1e12:.1f} ps")
    print(f"width {min(allw):.2f}-{max(allw):.2f} %")
    return 0




TOP_NETS = (["vddc", "vss", "ck", "en", "p0", "p90", "p180", "p270", "ckr", "si", "sq"] + ["w"] * 28 +
            ["ip", "in", "qp", "qn"] + [f"{a}{k}" for a in ("im", "il", "qm", "ql") for k in range(7)])


def devices(path, top="vetiq_sgen", prefix="xs", nets=TOP_NETS):
    """Every MOSFET of the block, flattened: (name, d, g, s, b) as the deck's node names."""
    subs, cur = {}, None
    text = pathlib.Path(path).read_text().splitlines()
    lines = []
    for ln in text:                      # join continuation lines
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        s = ln.split()
        if not s or s[0].startswith("*"):
            continue
        if s[0].lower() == ".subckt":
            cur = s[1].lower()
            subs[cur] = ([p.lower() for p in s[2:]], [])
        elif s[0].lower() == ".ends":
            cur = None
        elif cur and s[0][0] in "Xx":
            words = [w for w in s[1:] if "=" not in w]
            subs[cur][1].append((s[0].lower(), [w.lower() for w in words[:-1]], words[-1].lower()))
    out = []

    def walk(sub, path, conn):
        pins, body = subs[sub]
        for name, nets, model in body:
            m = [conn.get(n, f"{path}.{n}" if path else n) for n in nets]
            if model in subs:
                walk(model, f"{path}.{name}", dict(zip(subs[model][0], m)))
            elif "fet" in model:
                out.append((f"{path}.{name}", *m[:4]))
    walk(top, prefix, dict(zip(subs[top][0], nets)))
    return out


def device_stress(names, d, devs, t_from=0.0):
    idx = {n: i for i, n in enumerate(names)}
    t = d[:, 0]
    m = t >= t_from

    def vec(n):
        if n in ("vss", "0"):
            return np.zeros(m.sum())
        return d[m, idx[f"v({n})"]]
    rows = []
    for name, dn, gn, sn, bn in devs:
        vd, vg, vs, vb = vec(dn), vec(gn), vec(sn), vec(bn)
        pairs = {"g-d": vg - vd, "g-s": vg - vs, "d-s": vd - vs}   # as meas/post.py
        k, x = max(((k, float(np.abs(v).max())) for k, v in pairs.items()), key=lambda z: z[1])
        rows.append((x, name, k, dn, gn, sn))
    rows.sort(reverse=True)
    return rows


if __name__ == "__main__":
    sys.exit(main())
