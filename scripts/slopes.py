"""Clock-path delays and their VDDC sensitivity, block by block (make slopes; DR-5, R-2, RP-4).

Runs bench/blocks/slopes.sp through scripts/blockbench.py at each corner (tt and ss_cold unless
told; two ngspice runs at a time at most) and measures, from its three transients:

  clkbuf  CLKIN's rising zero crossing -> CK's rising crossing of VDDC / 2
  div4    CK's rising edge -> each phase's rising and falling VDDC / 2 crossing
  sgen    CK's rising edge -> each pulse line's rising and falling crossing at the array
  path    CLKIN's rising zero crossing -> each line's edge (clkbuf + sgen)

Every edge is timed from the latest edge before it of the signal it is timed from (CK,
or the CLKIN crossing before that CK edge), and every threshold is half the
instantaneous VDDC. For each: the delay (mean at the two supplies), its DC slope from
VDDC - 20 mV to VDDC + 20 mV, and its sensitivity at the ripple row's 27.12 MHz (30 mV
sine; the 27.12 MHz component of the delay over the last ripple period, peak / 30 mV)
with its phase against the ripple (180 deg: the delay falls as VDDC rises). A block with
a filtered local supply shows a DC slope larger than its 27.12 MHz figure; the ripple
row (sideband = pi fc S x 30 mV) sees the 27.12 MHz figure.

Usage: python3 scripts/slopes.py [--corners tt ss_cold] [--sgen ip/vetiq_sgen.spice]
                                 [--out build/slopes] [--reuse]
"""
import argparse
import concurrent.futures
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
TCK = 1 / 1735.68e6          # CK period
FR = 27.12e6                 # ripple tone
TR = 1 / FR                  # one ripple period = 64 CK periods
RIP = 0.03                   # ripple amplitude (V)
DV = 0.02                    # DC step either side of the corner's VDDC
NAMES = ["clkin", "vddc", "ck", "p0", "p90", "p180", "p270", "ip", "in", "qp", "qn"]
PHASES = ["p0", "p90", "p180", "p270"]
LINES = ["ip", "in", "qp", "qn"]
WIN_DC = (12e-9, 23.5e-9)    # after EN (2 ns) and sgen's enable; the DC runs end at 24 ns
T_RIP_END = 97e-9            # the ripple run ends at 98 ns


def read(path):
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[1] != 2 * len(NAMES):
        raise SystemExit(f"slopes: {path} has {a.shape} columns, expected {2 * len(NAMES)}")
    return a[:, 0], {n: a[:, 2 * k + 1] for k, n in enumerate(NAMES)}


def crossings(t, x, level, rising):
    s = x - level
    if rising:
        i = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        i = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def before(ref, times):
    """For each time, the latest reference edge before it (nan if none)."""
    k = np.searchsorted(ref, times) - 1
    out = np.full(len(times), np.nan)
    ok = k >= 0
    out[ok] = ref[k[ok]]
    return out


def edges(t, v):
    """Edge times of every measured signal: name -> array (CK and CLKIN rising only)."""
    half = v["vddc"] / 2
    e = {"clkin": crossings(t, v["clkin"], 0.0, True),
         "ck": crossings(t, v["ck"] - half, 0.0, True)}
    for n in PHASES + LINES:
        e[n + "_r"] = crossings(t, v[n] - half, 0.0, True)
        e[n + "_f"] = crossings(t, v[n] - half, 0.0, False)
    return e


def delays(e):
    """name -> (edge times, delays) for every block figure."""
    d = {}
    ck_in = before(e["clkin"], e["ck"])
    d["clkbuf CK rise"] = (e["ck"], e["ck"] - ck_in)
    for n in PHASES:
        for s, w in (("_r", "rise"), ("_f", "fall")):
            te = e[n + s]
            d[f"div4 {n.upper()} {w}"] = (te, te - before(e["ck"], te))
    for n in LINES:
        for s, w in (("_r", "rise"), ("_f", "fall")):
            te = e[n + s]
            tck = before(e["ck"], te)
            d[f"sgen {n.upper()} {w}"] = (te, te - tck)
            d[f"path {n.upper()} {w}"] = (te, te - before(e["clkin"], tck))
    return d


def window(times, dl, t0, t1):
    sel = (times >= t0) & (times < t1) & np.isfinite(dl)
    return times[sel], dl[sel]


def ripple_fit(times, dl):
    """27.12 MHz component of the delay: (peak, phase in deg against the ripple, mean)."""
    m = np.c_[np.sin(2 * np.pi * FR * times), np.cos(2 * np.pi * FR * times), np.ones_like(times)]
    c, *_ = np.linalg.lstsq(m, dl, rcond=None)
    return np.hypot(c[0], c[1]), np.degrees(np.arctan2(c[1], c[0])), c[2]


def run_corner(corner, sgen, out, reuse):
    d = out / corner
    d.mkdir(parents=True, exist_ok=True)
    if not (reuse and all((d / f"slopes_{k}.txt").exists() for k in ("lo", "hi", "rip"))):
        deck = (ROOT / "bench" / "blocks" / "slopes.sp").read_text().replace("$SGEN", str(sgen))
        (d / "slopes.sp").write_text(deck)
        r = subprocess.run([sys.executable, str(ROOT / "scripts" / "blockbench.py"), str(d / "slopes.sp"),
                            corner, "--out", str(d)], capture_output=True, text=True)
        if r.returncode:
            raise SystemExit(f"slopes: the deck failed at {corner} (see {d}/run.log)")
        cpu = [x for x in r.stdout.splitlines() if x.startswith("cpu_s")]
        print(f"# {corner}: {cpu[-1] if cpu else ''}", flush=True)
    res = {}
    runs = {}
    for k in ("lo", "hi", "rip"):
        t, v = read(d / f"slopes_{k}.txt")
        runs[k] = delays(edges(t, v))
    for name in runs["lo"]:
        tl, dl = window(*runs["lo"][name], *WIN_DC)
        th, dh = window(*runs["hi"][name], *WIN_DC)
        tr, dr = window(*runs["rip"][name], T_RIP_END - TR, T_RIP_END)
        if len(dl) < 2 or len(dh) < 2 or len(dr) < 8:
            res[name] = None
            continue
        pk, ph, _ = ripple_fit(tr, dr)
        res[name] = ((dl.mean() + dh.mean()) / 2, (dh.mean() - dl.mean()) / (2 * DV), pk / RIP, ph,
                     max(dl.std(), dh.std()), len(dl), len(dr))
    return corner, res


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", nargs="+", default=["tt", "ss_cold"])
    ap.add_argument("--sgen", default=str(ROOT / "ip" / "vetiq_sgen.spice"))
    ap.add_argument("--out", default=str(ROOT / "build" / "slopes"))
    ap.add_argument("--reuse", action="store_true", help="measure the waveforms of an earlier run")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (at most 2)")
    a = ap.parse_args()
    sgen = pathlib.Path(a.sgen).resolve()
    out = pathlib.Path(a.out).resolve()
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(a.jobs, 2))) as ex:
        results = list(ex.map(lambda c: run_corner(c, sgen, out, a.reuse), a.corners))
    print(f"# bench/blocks/slopes.sp, schematic; sgen from {sgen.relative_to(ROOT) if sgen.is_relative_to(ROOT) else sgen}")
    print("# delay: mean of VDDC -/+ 20 mV (ps); dc: slope over those 40 mV (ps/V); "
          "27MHz: |S| from a 30 mV 27.12 MHz ripple (ps/V) and its phase (deg, 180 = delay falls as VDDC rises); "
          "spread: largest standard deviation of the delay over the DC window (ps)")
    for corner, res in results:
        print(f"\n{corner:8s} {'figure':18s} {'delay':>8s} {'dc':>8s} {'27MHz':>8s} {'phase':>7s} {'spread':>7s} {'n':>4s}")
        for name, r in res.items():
            if r is None:
                print(f"{corner:8s} {name:18s} no edges")
                continue
            dly, dc, s27, ph, sd, n, _ = r
            print(f"{corner:8s} {name:18s} {dly * 1e12:8.1f} {dc * 1e12:8.0f} {s27 * 1e12:8.0f} {ph:7.0f} {sd * 1e12:7.1f} {n:4d}")
        for name, r in res.items():
            if r is not None:
                key = name.replace(" ", "_").lower()
                print(f"{corner}_{key}_delay_ps = {r[0] * 1e12:.2f}")
                print(f"{corner}_{key}_dc_ps_per_v = {r[1] * 1e12:.1f}")
                print(f"{corner}_{key}_27mhz_ps_per_v = {r[2] * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
