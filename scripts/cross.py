"""Crossed corners of the clock path's front (architecture, Corners; run outside CI):
each block's shortest bench once at each crossing (ff_hot_lv tt_rc_high tt_rc_low
tt_vddc_lo tt_vddc_hi unless told), through scripts/blockbench.py, two runs at a time.

  clkbuf  bench/clkbuf.sp (signoff's clkbuf bench) on VDDC: the deck's {vdd} becomes {vddc}
          and the two blocks' netlists are included. Loop gain and phase margin (>= 60 deg),
          start-up (<= 1000 ns, meas/post.py); and bench/blocks/clkbuf_margin.sp: 27.12 MHz
          ripple sensitivity, 0.2 V input swing
  div4    bench/blocks/div4_start.sp: CK edges from EN to the phases' order at four EN timings
          (<= 10, budget 5), CKR's period (8 carrier periods, 18.437 ns) and duty

Usage: python3 scripts/cross.py [--corners ...] [--blocks clkbuf div4] [--out build/cross] [--reuse]
Prints name = number lines and a verdict a block and corner; exits non-zero if any fails.
"""
import argparse
import concurrent.futures
import io
import os
import pathlib
import re
import subprocess
import sys
import threading
from contextlib import redirect_stdout

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import post  # noqa: E402  (the clkbuf bench's start-up measure)
from meas.wave import MeasError  # noqa: E402

CROSSINGS = ["ff_hot_lv", "tt_rc_high", "tt_rc_low", "tt_vddc_lo", "tt_vddc_hi"]
TCK = 1 / 1735.68e6
TCKR = 32 * TCK              # CKR = fc / 8 = CK / 32
LOCK = threading.Lock()    # meas.post reads its folder from the environment
ORDER = [(1, 0), (1, 1), (0, 1), (0, 0)]   # (P0, P90) after successive CK edges from 00


def blockbench(deck, corner, out):
    r = subprocess.run([sys.executable, str(ROOT / "scripts" / "blockbench.py"), str(deck), corner,
                        "--out", str(out)], capture_output=True, text=True)
    figs = dict(re.findall(r"^([a-z0-9_]+) = (\S+)$", r.stdout, re.M))
    return r.returncode == 0, figs


def clkbuf(corner, out, reuse):
    d = out / corner / "clkbuf"
    d.mkdir(parents=True, exist_ok=True)
    if reuse and (d / "run.log").exists():
        figs = dict(re.findall(r"^([a-z0-9_]+) = (\S+)$", (d / "run.log").read_text(), re.M))
        ok = True
    else:
        title, body = (ROOT / "bench" / "clkbuf.sp").read_text().split("\n", 1)
        deck = (title + "\n.include $ROOT/ip/vetiq_clkbuf.spice\n.include $ROOT/ip/vetiq_div4.spice\n"
                + body.replace("{vdd}", "{vddc}"))
        (d / "clkbuf.sp").write_text(deck)
        ok, figs = blockbench(d / "clkbuf.sp", corner, d)
        dm = d / "margin"
        dm.mkdir(exist_ok=True)
        ok_m, figs_m = blockbench(ROOT / "bench" / "blocks" / "clkbuf_margin.sp", corner, dm)
        ok = ok and ok_m
        figs.update(figs_m)
    lines, fails = [], []
    if not ok:
        fails.append("ngspice failed")
    buf = io.StringIO()
    try:
        with LOCK, redirect_stdout(buf):
            os.environ["SIGNOFF_DIR"] = str(d)
            post.clkbuf()
        figs.update(re.findall(r"^([a-z0-9_]+) = (\S+)$", buf.getvalue(), re.M))
    except MeasError as e:
        fails.append(f"start-up: {e}")
    for k in ("phase_margin_deg", "loop_crossover_mhz", "ck_delay_ps", "ck_ripple_ps_per_v",
              "ck_ripple_phase_deg", "amp0p2_ck_swing_v", "startup_ns"):
        if k in figs:
            lines.append(f"{corner}_clkbuf_{k} = {figs[k]}")
    pm = float(figs.get("phase_margin_deg", "nan"))
    if not pm >= 60:
        fails.append(f"phase margin {pm} deg < 60")
    su = float(figs.get("startup_ns", "nan"))
    if not su <= 1000:
        fails.append(f"start-up {su} ns > 1000")
    fx = float(figs.get("loop_crossover_mhz", "nan"))
    if not fx > 27.12:
        fails.append(f"bias loop crossover {fx} MHz under the 27.12 MHz ripple")
    return lines, fails


def rising(t, x, lev):
    s = x - lev
    i = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def div4(corner, out, reuse):
    d = out / corner / "div4"
    d.mkdir(parents=True, exist_ok=True)
    ok = True
    if not (reuse and all((d / f"div4_en{k}.txt").exists() for k in range(4))):
        ok, _ = blockbench(ROOT / "bench" / "blocks" / "div4_start.sp", corner, d)
    lines, fails = [], []
    if not ok:
        return lines, ["ngspice failed"]
    worst = 0
    for k in range(4):
        a = np.loadtxt(d / f"div4_en{k}.txt")
        t = a[:, 0]
        ck, en, p0, p90, ckr, vddc = (a[:, 2 * i + 1] for i in (0, 1, 2, 3, 6, 7))
        half = vddc / 2
        t_en = rising(t, en - en.max() / 2, 0.0)[0]
        cks = rising(t, ck - half, 0.0)
        cks = cks[cks > t_en]
        # state after each CK edge, sampled just before the next one
        st = [(int(np.interp(c + 0.9 * TCK, t, p0) > np.interp(c + 0.9 * TCK, t, half)),
               int(np.interp(c + 0.9 * TCK, t, p90) > np.interp(c + 0.9 * TCK, t, half)))
              for c in cks if c + 0.9 * TCK < t[-1]]
        cyc = None
        for i in range(len(st) - 3):
            if st[i] == ORDER[0] and all(st[j] == ORDER[(j - i) % 4] for j in range(i, len(st))):
                cyc = i + 4          # CK edges after EN, the first counts, up to the 4th state
                break
        if cyc is None:
            fails.append(f"EN timing {k}: phases never in order")
            continue
        worst = max(worst, cyc)
        lines.append(f"{corner}_div4_cycles_en{k} = {cyc}")
        r = rising(t, ckr - half, 0.0)
        if k == 0:
            if len(r) < 2:
                fails.append("CKR rises fewer than twice")
            else:
                per = r[1] - r[0]
                f = np.where(np.diff(np.sign(ckr - half)) < 0)[0]
                tf = t[f][(t[f] > r[0]) & (t[f] < r[1])]
                duty = (tf[0] - r[0]) / per if len(tf) else float("nan")
                lines.append(f"{corner}_div4_ckr_period_ns = {per * 1e9:.4f}")
                lines.append(f"{corner}_div4_ckr_duty_pct = {duty * 100:.1f}")
                if abs(per - TCKR) > 0.01 * TCK:
                    fails.append(f"CKR period {per * 1e9:.4f} ns, not 8 carrier periods")
    lines.append(f"{corner}_div4_cycles_worst = {worst}")
    if worst > 10:
        fails.append(f"order after {worst} CK edges (limit 10)")
    elif worst > 5:
        lines.append(f"# {corner} div4: {worst} CK edges to order, over the budget of 5 (limit 10)")
    return lines, fails


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", nargs="+", default=CROSSINGS)
    ap.add_argument("--blocks", nargs="+", default=["clkbuf", "div4"])
    ap.add_argument("--out", default=str(ROOT / "build" / "cross"))
    ap.add_argument("--reuse", action="store_true")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (at most 2)")
    a = ap.parse_args()
    out = pathlib.Path(a.out).resolve()
    jobs = [(b, c) for c in a.corners for b in a.blocks]
    fn = {"clkbuf": clkbuf, "div4": div4}
    bad = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(a.jobs, 2))) as ex:
        for (b, c), (lines, fails) in zip(jobs, ex.map(lambda j: fn[j[0]](j[1], out, a.reuse), jobs)):
            print("\n".join(lines))
            print(f"# {c} {b}: {'PASS' if not fails else 'FAIL: ' + '; '.join(fails)}", flush=True)
            bad += bool(fails)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
