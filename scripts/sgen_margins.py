"""sgen's block bench: timing margins, pulses, edges, stress, size, power and the
CK -> line delay slope against VDDC, at each corner (make sgen-margins).

Runs, through scripts/blockbench.py (the corner's model header, one thread, at most
two ngspice runs at a time):
  bench/blocks/sgen_ff_setup.sp  the retiming flip-flop's setup and hold times (D swept
                          against CK), at each corner
  bench/blocks/sgen_timing.sp    sgen between the real clkbuf and div4 and the real array,
                          words stepped 0 -> +63 -> -9 -> +5 on both axes, EN falling
                          and rising once (92 ns), at each corner
  bench/blocks/sgen_timing.sp    with VDDC at +/- 20 mV (DC) and with a 20 mV 27.12 MHz sine
                          on VDDC, at the slope corners (tt and ss_cold by default)
Prints one block of `name = value` lines a corner. Levels: every crossing is taken
at half the corner's nominal VDDC (a fixed level, so that a moving supply does not
move the threshold), edges 20-80 % of nominal VDDC.

Usage: python3 scripts/sgen_margins.py [--corners tt,ss_cold,...] [--slope tt,ss_cold]
       [--jobs 2] [--out build/sgen] [--reuse]
"""
import argparse
import concurrent.futures as cf
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from blockbench import CORNERS  # noqa: E402
from meas.pulses import edges, axis_glitches  # noqa: E402
from meas.wave import read_wrdata, MeasError  # noqa: E402

TC = 1 / 433.92e6          # carrier period
TCK = TC / 4               # CK period
FR = 27.12e6               # ripple tone
MAIN = ("ck p0 p90 p180 p270 ckr en si sq iw0 iw7 qw0 qw7 ip in qp qn "
        "im0 im1 im2 im3 im4 im5 im6 il0 il1 il2 il3 il4 il5 il6 "
        "qm0 qm1 qm2 qm3 qm4 qm5 qm6 ql0 ql1 ql2 ql3 ql4 ql5 ql6 "
        "sd rs s1 s2 r0 r1 r2 r3 li lq w vddf vddl sis sin sqs sqn "
        "ipb inb qpb qnb vdds i_vdds").split()
LINES = ["ip", "in", "qp", "qn"]
DATA = {"I": [f"im{k}" for k in range(7)] + [f"il{k}" for k in range(7)],
        "Q": [f"qm{k}" for k in range(7)] + [f"ql{k}" for k in range(7)]}
AXIS = {"I": ("ip", "in"), "Q": ("qp", "qn")}
T_EN_OFF, T_EN_ON = 72e-9, 76e-9       # EN's fall and second rise (bench/blocks/sgen_timing.sp)
T_RIP0 = 28e-9                          # ripple fit window: two ripple periods from here
T_RIP1 = T_RIP0 + 2 / FR
DMIN = 150e-12                          # shortest CK -> line delay (ff_cold about 230 ps)


def vddc_nom(corner):
    return CORNERS[corner][2]


REUSE = False


def blockbench(deck_text, name, corner, out, sets):
    d = out / f"{name}_{corner}"
    if REUSE and (d / "blockbench.out").exists():
        m = re.search(r"cpu_s = ([0-9.]+)", (d / "blockbench.out").read_text())
        return d, float(m.group(1)) if m else float("nan")
    d.mkdir(parents=True, exist_ok=True)
    deck = d / "deck.sp"
    deck.write_text(deck_text)
    cmd = [sys.executable, str(ROOT / "scripts" / "blockbench.py"), str(deck), corner, "--out", str(d)]
    for s in sets:
        cmd += ["--set", s]
    r = subprocess.run(cmd, capture_output=True, text=True)
    (d / "blockbench.out").write_text(r.stdout + r.stderr)
    if r.returncode:
        raise MeasError(f"{name} at {corner} failed (see {d}/run.log)")
    m = re.search(r"cpu_s = ([0-9.]+)", r.stdout)
    return d, float(m.group(1)) if m else float("nan")


# ---------------------------------------------------------------- flip-flop setup / hold
def ff_deck(vdd):
    """D schedule: setup sweep (D changes s before CK's edge, s = 300 .. -60 ps, D
    alternating), then hold sweep (D set 1 ns before the edge, flipped h after it,
    h = -40 .. 160 ps). Times refer to the CK source's edge; the script measures the
    real crossings."""
    t0, per = 1e-9, 2304.6e-12
    pts, val, t = [(0.0, 0.0)], 0.0, []
    k = 1
    sweep = []
    for s in np.arange(300e-12, -61e-12, -10e-12):
        te = t0 + k * per
        val = vdd - val
        pts += [(te - s, vdd - val), (te - s + 50e-12, val)]
        sweep.append(("setup", k))
        k += 1
    for h in np.arange(-40e-12, 161e-12, 10e-12):
        te = t0 + k * per
        a = vdd - val            # value to capture
        pts += [(te - 1e-9, val), (te - 1e-9 + 50e-12, a), (te + h, a), (te + h + 50e-12, vdd - a)]
        val = vdd - a
        sweep.append(("hold", k))
        k += 1
    text = " ".join(f"{p[0]:.5e} {p[1]:.4f}" for p in pts)
    return text, sweep, t0 + (k + 1) * per


def ff_times(d, corner, sweep):
    t, v = read_wrdata(d / "sgen_ff_setup.txt", ["ck", "d", "r"])
    h = vddc_nom(corner) / 2
    ckr, _ = edges(t, v["ck"], h)
    dr, df = edges(t, v["d"], h)
    dx = np.sort(np.concatenate([dr, df]))
    rr, rf = edges(t, v["r"], h)
    rx = np.sort(np.concatenate([rr, rf]))
    res = {"setup": [], "hold": []}
    for kind, k in sweep:
        te = ckr[np.argmin(abs(ckr - (1e-9 + k * 2304.6e-12)))]
        if kind == "setup":
            dl = dx[(dx < te + 200e-12) & (dx > te - 600e-12)]
            if len(dl) == 0:
                continue
            s = te - dl[-1]                       # D-to-CK time (negative: after CK)
            want = v["d"][np.searchsorted(t, te + 600e-12)] > h   # R = D
        else:
            dl = dx[(dx > te - 1.2e-9) & (dx < te - 0.5e-9)]
            da = dx[(dx > te - 100e-12) & (dx < te + 400e-12)]
            if len(dl) == 0 or len(da) == 0:
                continue
            s = da[0] - te                        # D change after CK (hold side)
            want = v["d"][np.searchsorted(t, te - 300e-12)] > h
        rnow = v["r"][np.searchsorted(t, te + 500e-12)] > h
        rprev = v["r"][np.searchsorted(t, te - 50e-12)] > h
        ok = rnow == want
        tr = rx[(rx > te) & (rx < te + 500e-12)]
        dly = tr[0] - te if (len(tr) and rnow != rprev) else np.nan
        res[kind].append((s, ok, dly, len(tr), bool(want)))
    setup = res["setup"]
    # CK -> R with D long settled, for R rising and for R falling
    ref = {w: np.nanmedian([x[2] for x in setup[:8] if x[4] == w]) for w in (True, False)}

    def fine(ok, dly, n, w, hold=False):
        if hold:
            return ok and (np.isnan(dly) or dly <= 1.1 * ref[w]) and n <= 1
        return ok and dly <= 1.1 * ref[w] and n == 1
    good = [s for s, ok, dly, n, w in setup if fine(ok, dly, n, w)]
    bad = [s for s, ok, dly, n, w in setup if not fine(ok, dly, n, w)]
    # setup time: the smallest D-to-CK time above every failing one
    t_setup = min(s for s in good if s > max(bad)) if bad else min(good)
    hold = res["hold"]
    okh = [s for s, ok, dly, n, w in hold if fine(ok, dly, n, w, True)]
    badh = [s for s, ok, dly, n, w in hold if not fine(ok, dly, n, w, True)]
    t_hold = min(s for s in okh if s > max(badh)) if badh else min(okh)
    return t_setup, t_hold, max(ref.values())


# ---------------------------------------------------------------- main run
def crossings(t, x, h):
    r, f = edges(t, x, h)
    return np.sort(np.concatenate([r, f]))


def main_figures(d, corner, t_setup, t_hold):
    t, v = read_wrdata(d / "sgen_timing.txt", MAIN)
    vn = vddc_nom(corner)
    h = vn / 2
    fig = {}
    ck, _ = edges(t, v["ck"], h)
    # lines running: from the first line pulse to EN's fall, and after the restart
    lr = {n: edges(t, v[n], h) for n in LINES}
    first = min(lr[n][0][0] for n in LINES if len(lr[n][0]))
    run = [(first, T_EN_OFF - TC)]
    after = [x for n in LINES for x in lr[n][0] if x > T_EN_ON]
    if not after:
        raise MeasError("the lines do not restart after EN rises again")
    run.append((min(after), t[-1] - TC))

    def inrun(x, pad=0.0):
        return any(a - pad <= x <= b for a, b in run)

    # setup and hold of the seed flip-flops (FS: D = P270 from the divider; FT: D = RS)
    # and of the four line flip-flops (D = the seed SD of F1, R1 of F2, R2 of F3, R3
    # of F0)
    su, ho = [], []
    for net in ("p270", "rs", "sd", "r1", "r2", "r3"):
        dx = crossings(t, v[net], h)
        for te in ck:
            if not (first - 3 * TC < te < T_EN_OFF):
                continue
            b = dx[dx < te]
            a = dx[dx > te]
            if len(b):
                su.append((te - b[-1] - t_setup, net))
            if len(a):
                ho.append((a[0] - te - t_hold, net))
    fig["setup_margin_ps"] = min(su)[0] * 1e12
    fig["setup_margin_net"] = min(su)[1]
    fig["hold_margin_ps"] = min(ho)[0] * 1e12
    fig["hold_margin_net"] = min(ho)[1]

    # load strobes: L = W.R; W must be settled before the R pulse it gates and
    # after it, and clear of the R pulses next to it
    wr, wf = edges(t, v["w"], h)
    sm_b, sm_a, sm_x = [], [], []
    for ax, rn in (("I", "r2"), ("Q", "r1")):
        rr, rf = edges(t, v[rn], h)
        for a in wr:
            if a > T_EN_OFF and a < T_EN_ON:
                continue
            b = wf[wf > a][0] if len(wf[wf > a]) else t[-1]
            inside = [(x, rf[rf > x][0]) for x in rr if a < x < b and len(rf[rf > x])]
            for x, y in inside:
                sm_b.append(x - a)
                sm_a.append(b - y)
            prev = rf[rf < a]
            nxt = rr[rr > b]
            if len(prev):
                sm_x.append(a - prev[-1])
            if len(nxt):
                sm_x.append(nxt[0] - b)
    fig["strobe_w_before_ps"] = min(sm_b) * 1e12
    fig["strobe_w_after_ps"] = min(sm_a) * 1e12
    fig["strobe_w_clear_ps"] = min(sm_x) * 1e12
    # the words at sgen's inputs are stable around each strobe
    wd = []
    for ax, ln, wn in (("I", "li", ("si", "iw0", "iw7")), ("Q", "lq", ("sq", "qw0", "qw7"))):
        lr_, lf_ = edges(t, v[ln], h)
        for a in lr_:
            b = lf_[lf_ > a][0] if len(lf_[lf_ > a]) else t[-1]
            for n in wn:
                x = crossings(t, v[n], float(CORNERS[corner][1]) / 2)
                before = x[x < a]
                aft = x[x > b]
                if len(before):
                    wd.append(a - before[-1])
                if len(aft):
                    wd.append(aft[0] - b)
    fig["strobe_word_stable_ns"] = min(wd) * 1e9
    fig["strobes"] = f"{len(edges(t, v['li'], h)[0])} I, {len(edges(t, v['lq'], h)[0])} Q"

    # data lines: each change inside its axis's idle quarter
    db, da, nchg = [], [], 0
    for ax, names in DATA.items():
        pr = np.sort(np.concatenate([lr[n][0] for n in AXIS[ax]]))
        pf = np.sort(np.concatenate([lr[n][1] for n in AXIS[ax]]))
        for n in names:
            for x in crossings(t, v[n], h):
                if not inrun(x, pad=TC):
                    continue
                nchg += 1
                e = pf[pf < x]
                s = pr[pr > x]
                if len(e):
                    db.append(x - e[-1])
                if len(s):
                    da.append(s[0] - x)
    fig["data_changes"] = nchg
    fig["data_after_pulse_ps"] = min(db) * 1e12
    fig["data_before_pulse_ps"] = min(da) * 1e12
    # sign selects: each change lies where both of the axis's R inputs are low (at the
    # AOI22); margin to the R edges around it (negative: inside an R pulse)
    sm = []
    for ax, sel, rs in (("I", ("sis", "sin"), ("r1", "r3")), ("Q", ("sqs", "sqn"), ("r0", "r2"))):
        rise = np.sort(np.concatenate([edges(t, v[r], h)[0] for r in rs]))
        fall = np.sort(np.concatenate([edges(t, v[r], h)[1] for r in rs]))
        for n in sel:
            for x in crossings(t, v[n], h):
                if not (first - TC < x < T_EN_OFF or x > T_EN_ON + TC):
                    continue
                lr_ = rise[rise < x]
                lf_ = fall[fall < x]
                nr = rise[rise > x]
                if len(lr_) and (not len(lf_) or lf_[-1] < lr_[-1]):
                    sm.append((-(x - lr_[-1]), "inside"))          # an R pulse is high
                    continue
                if len(lf_):
                    sm.append((x - lf_[-1], "after"))
                if len(nr):
                    sm.append((nr[0] - x, "before"))
    fig["select_margin_ps"] = min(sm)[0] * 1e12 if sm else float("nan")

    # pulses: widths, glitches, edges, skew
    widths = []
    for n in LINES:
        rr, rf = lr[n]
        for a in rr:
            f = rf[rf > a]
            if len(f) and inrun(a):
                widths.append(f[0] - a)
    widths = np.array(widths)
    fig["pulses"] = len(widths)
    fig["width_min_pct"] = widths.min() / TC * 100
    fig["width_max_pct"] = widths.max() / TC * 100
    gl = 0
    for (a, b) in run:
        b2 = min(b, t[-1]) - 2e-12
        a2 = a - TCK / 2
        if b2 - a2 < TC:
            continue
        for ax in ("I", "Q"):
            # each axis starts a half cycle after its first line's pulse window
            xs = np.sort(np.concatenate([lr[n][0] for n in AXIS[ax]]))
            xs = xs[(xs >= a2) & (xs <= b2)]
            if len(xs) == 0:
                gl += 1
                continue
            t0 = xs[0] - TCK / 2
            n_half = int((b2 - t0) / (TC / 2))
            t1 = t0 + n_half * (TC / 2)
            gl += axis_glitches(t, [v[n] for n in AXIS[ax]], h, t0, t1, TC / 2, TCK)
    fig["glitches"] = gl
    lo, hi = 0.2 * vn, 0.8 * vn
    er, ef = [], []
    for n in LINES:
        r20, f20 = edges(t, v[n], lo)
        r80, f80 = edges(t, v[n], hi)
        for a in r20:
            b = r80[r80 > a]
            if len(b) and inrun(a) and b[0] - a < TCK:
                er.append(b[0] - a)
        for a in f80:
            b = f20[f20 > a]
            if len(b) and inrun(a) and b[0] - a < TCK:
                ef.append(b[0] - a)
    fig["edge_rise_ps"] = max(er) * 1e12
    fig["edge_fall_ps"] = max(ef) * 1e12
    dr, df = {}, {}
    for n in LINES:
        rr, rf = lr[n]
        dr[n] = np.mean([ck_delay(ck, x) for x in rr if inrun(x) and x < T_EN_OFF - 5e-9])
        df[n] = np.mean([ck_delay(ck, x) for x in rf if inrun(x) and x < T_EN_OFF - 5e-9])
    fig["ck_to_line_rise_ps"] = np.mean(list(dr.values())) * 1e12
    fig["ck_to_line_fall_ps"] = np.mean(list(df.values())) * 1e12
    fig["skew_rise_ps"] = (max(dr.values()) - min(dr.values())) * 1e12
    fig["skew_fall_ps"] = (max(df.values()) - min(df.values())) * 1e12

    # stress: the lines (clock-switch gates) and the drivers' devices
    vmax = max(v[n].max() for n in LINES)
    vmin = min(v[n].min() for n in LINES)
    # pointwise, across each terminal pair of the driver (inverter on the local supply
    # VDDL, input nb from the sign gate, also on VDDL) and of the clock switches (gate =
    # line, source = VSS)
    across = []
    for n, nb in zip(LINES, ("ipb", "inb", "qpb", "qnb")):
        across += [np.max(np.abs(v[n])), np.max(np.abs(v["vddl"] - v[n])),
                   np.max(np.abs(v[nb] - v[n])), np.max(np.abs(v[nb])),
                   np.max(np.abs(v["vddl"] - v[nb]))]
    dmax = max(v[n].max() for names in DATA.values() for n in names)
    fig["line_max_v"] = vmax
    fig["line_min_v"] = vmin
    fig["driver_device_max_v"] = max(across)
    fig["data_line_max_v"] = dmax
    fig["vddf_min_v"] = v["vddf"][t > first].min()
    fig["vddl_min_v"] = v["vddl"][t > first].min()
    # power of sgen's supply over whole carrier cycles with the lines running
    a = first + 2 * TC
    b = a + int((T_EN_OFF - 2e-9 - a) / TC) * TC
    m = (t >= a) & (t <= b)
    p = -v["vdds"][m] * v["i_vdds"][m]
    fig["power_mw"] = np.trapezoid(p, t[m]) / (t[m][-1] - t[m][0]) * 1e3
    # EN: lines low after EN falls, and when
    off = [x for n in LINES for x in lr[n][1] if T_EN_OFF < x < T_EN_ON]
    m = (t > T_EN_OFF + 1.5e-9) & (t < T_EN_ON)
    fig["en_off_lines_max_v"] = max(v[n][m].max() for n in LINES)
    fig["en_off_data_max_v"] = max(v[n][m].max() for names in DATA.values() for n in names)
    fig["en_off_last_fall_ns"] = (max(off) - T_EN_OFF) * 1e9 if off else 0.0
    return fig


def ck_delay(ck, x):
    """A line edge's delay from the CK edge that launched it: the last CK edge at least
    DMIN before it (a CK -> line delay is never under DMIN, and it can exceed one CK
    period at ss_hot and at VDDC 1.59 V, where the last CK edge before the line edge is
    the next one)."""
    return x - ck[ck < x - DMIN][-1]


def line_delays(d, corner, t_lo, t_hi):
    t, v = read_wrdata(d / "sgen_timing.txt", MAIN)
    h = vddc_nom(corner) / 2
    ck, _ = edges(t, v["ck"], h)
    out = {"rise": [], "fall": []}
    for n in LINES:
        rr, rf = edges(t, v[n], h)
        for kind, xs in (("rise", rr), ("fall", rf)):
            for x in xs:
                if t_lo < x < t_hi:
                    out[kind].append((x, ck_delay(ck, x)))
    return {k: np.array(sorted(x)) for k, x in out.items()}


def slope_deck(deck, tstop):
    """The main deck for the slope runs: static words (I = Q = +63), EN rising once,
    transient to tstop."""
    out = []
    for ln in deck.splitlines():
        if re.match(r"VS0 ", ln):
            ln = "VS0 s0 0 0"
        elif re.match(r"VS[1-5] ", ln):
            ln = ln.split()[0] + " " + ln.split()[1] + " 0 {vdd}"
        elif ln.startswith("VENS "):
            ln = "VENS ens 0 PWL(0 0 2n 0 2.1n {vdd})"
        elif ln.startswith("tran 10p"):
            ln = f"tran 10p {tstop}"
        out.append(ln)
    return "\n".join(out) + "\n"


def ripple_slope(dl, amp):
    """Fit delay(t) = c0 + c1 t + c2 exp(-t / 10 ns) + a sin(w t) + b cos(w t) (the
    drift terms take up the local supply's settling); |S| = sqrt(a2 + b2) / amp."""
    res = {}
    for k, arr in dl.items():
        t, y = arr[:, 0], arr[:, 1]
        w = 2 * np.pi * FR
        A = np.column_stack([np.ones_like(t), t, np.exp(-(t - t[0]) / 10e-9), np.sin(w * t), np.cos(w * t)])
        c, *_ = np.linalg.lstsq(A, y, rcond=None)
        res[k] = np.hypot(c[3], c[4]) / amp * 1e12
    return res


def count_devices():
    text = (ROOT / "ip" / "vetiq_sgen.spice").read_text()
    subs, cur = {}, None
    for ln in text.splitlines():
        s = ln.split()
        if not s or ln.startswith("*") or ln.startswith("+"):
            continue
        if s[0].lower() == ".subckt":
            cur = s[1]
            subs[cur] = []
        elif s[0].lower() == ".ends":
            cur = None
        elif cur and s[0][0] in "Xx":
            model = [w for w in s[1:] if "=" not in w][-1]
            subs[cur].append(model)

    def n(c):
        return sum(1 if ("nfet" in m or "pfet" in m) else (n(m) if m in subs else 0) for m in subs[c])
    return n("vetiq_sgen")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_cold,ss_cold_159,ss_hot_159")
    ap.add_argument("--slope", default="tt,ss_cold")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", default=str(ROOT / "build" / "sgen"))
    ap.add_argument("--reuse", action="store_true",
                    help="take the figures from the runs already in --out (no simulation)")
    a = ap.parse_args()
    global REUSE
    REUSE = a.reuse
    out = pathlib.Path(a.out)
    corners = [c for c in a.corners.split(",") if c]
    slope = [c for c in a.slope.split(",") if c]
    main_deck = (ROOT / "bench" / "blocks" / "sgen_timing.sp").read_text()
    ff_tmpl = (ROOT / "bench" / "blocks" / "sgen_ff_setup.sp").read_text()
    jobs = {}
    with cf.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        for c in corners:
            dp, sweep, tstop = ff_deck(vddc_nom(c))
            deck = ff_tmpl.replace("@DPWL@", dp).replace("@TSTOP@", f"{tstop * 1e9:.1f}n")
            jobs[("ff", c)] = (ex.submit(blockbench, deck, "ff", c, out, []), sweep)
        for c in corners:
            jobs[("main", c)] = (ex.submit(blockbench, main_deck, "main", c, out, ["dv=0", "rip=0"]), None)
        for c in slope:
            short = slope_deck(main_deck, "24n")
            jobs[("dcp", c)] = (ex.submit(blockbench, short, "dcp", c, out, ["dv=0.02", "rip=0"]), None)
            jobs[("dcm", c)] = (ex.submit(blockbench, short, "dcm", c, out, ["dv=-0.02", "rip=0"]), None)
            rip = slope_deck(main_deck, f"{T_RIP1 * 1e9:.2f}n")
            jobs[("rip", c)] = (ex.submit(blockbench, rip, "rip", c, out, ["dv=0", "rip=0.02"]), None)
    res = {}
    for k, (fut, extra) in jobs.items():
        try:
            res[k] = (fut.result(), extra)
        except MeasError as e:
            res[k] = (e, extra)
    ndev = count_devices()
    bad = 0
    for c in corners:
        print(f"== sgen block bench at {c} (schematic; {CORNERS[c]})")
        print(f"transistors = {ndev}")
        (ffr, sweep) = res[("ff", c)]
        if isinstance(ffr, Exception):
            print(f"ff_setup: FAILED {ffr}")
            bad += 1
            continue
        t_setup, t_hold, ref = ff_times(ffr[0], c, sweep)
        print(f"ff_setup_ps = {t_setup * 1e12:.1f}\nff_hold_ps = {t_hold * 1e12:.1f}\nff_ck_to_r_ps = {ref * 1e12:.1f}")
        mr = res[("main", c)][0]
        if isinstance(mr, Exception):
            print(f"main: FAILED {mr}")
            bad += 1
            continue
        try:
            fig = main_figures(mr[0], c, t_setup, t_hold)
        except (MeasError, ValueError, IndexError) as e:
            print(f"main: no figures ({e})")
            bad += 1
            continue
        for k, x in fig.items():
            print(f"{k} = {x:.4g}" if isinstance(x, float) else f"{k} = {x}")
        print(f"cpu_s_main = {mr[1]:.0f}")
        if c in slope:
            try:
                hh = (16e-9, 24e-9)
                dp = line_delays(res[("dcp", c)][0][0], c, *hh)
                dm = line_delays(res[("dcm", c)][0][0], c, *hh)
                for k in ("rise", "fall"):
                    s = (np.mean(dp[k][:, 1]) - np.mean(dm[k][:, 1])) / 0.04 * 1e12
                    print(f"slope_dc_{k}_ps_per_v = {s:.0f}")
                rr = ripple_slope(line_delays(res[("rip", c)][0][0], c, T_RIP0, T_RIP1), 0.02)
                for k in ("rise", "fall"):
                    print(f"slope_27mhz_{k}_ps_per_v = {rr[k]:.0f}")
            except (MeasError, TypeError, ValueError, IndexError) as e:
                print(f"slope: no figures ({e})")
                bad += 1
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
