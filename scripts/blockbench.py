"""Run a block-bench deck at a named corner or crossing, outside signoff.

Block benches (make targets: sgen margins, delay slopes, crossed corners) are plain
ngspice decks like signoff's, but run here with the same model header that signoff
writes (the kit's continuous models, corner and res/cap files, seed 1, one thread).
A deck names the project's files as $ROOT/... and uses {vdd} (VDD, VDDD) and {vddc}
(the clock-path supply; equal to vdd unless a crossing sets it apart).

Usage: python3 scripts/blockbench.py DECK CORNER [--out DIR] [--set NAME=VALUE ...]
       python3 scripts/blockbench.py --list
Prints the deck's output (ngspice's stdout) and its CPU seconds; exits non-zero when
ngspice fails or prints an error.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# name: process, vdd, vddc, temp, res/cap. The first four are the locked corners
# (VETIQ specification limits); the rest are the crossings run outside CI.
CORNERS = {
    "tt":         ("tt", 1.80, 1.80, 27, "typical"),
    "ss_hot":     ("ss", 1.62, 1.62, 85, "high"),
    "ss_cold":    ("ss", 1.62, 1.62, -40, "high"),
    "ff_cold":    ("ff", 1.98, 1.98, -40, "low"),
    # crossings (architecture, Corners, mismatch and run time)
    "ff_hot_lv":  ("ff", 1.62, 1.62, 85, "low"),
    "tt_rc_high": ("tt", 1.80, 1.80, 27, "high"),
    "tt_rc_low":  ("tt", 1.80, 1.80, 27, "low"),
    "tt_vddc_lo": ("tt", 1.98, 1.62, 27, "typical"),
    "tt_vddc_hi": ("tt", 1.62, 1.98, 27, "typical"),
    # design margin: the ripple's trough at the slow corners
    "ss_cold_159": ("ss", 1.59, 1.59, -40, "high"),
    "ss_hot_159":  ("ss", 1.59, 1.59, 85, "high"),
}


def header(corner):
    proc, vdd, vddc, temp, rc = CORNERS[corner]
    rcname = {"typical": "nom", "high": "high", "low": "low"}[rc]
    rcfile = {"typical": "res_typical__cap_typical", "high": "res_high__cap_high",
              "low": "res_low__cap_low"}[rc]
    c = PDK / "continuous"
    lines = [f"* block bench at {corner}: {proc}, VDD {vdd} V, VDDC {vddc} V, {temp} C, R and C {rc}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {c}/parameters_fet_{proc}.spice",
             f".include {c}/parameters_res_{rcname}.spice",
             f".include {c}/parameters_cap_{rcname}.spice"]
    lines += [f".include {c}/models_{m}.spice" for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {PDK}/corners/{proc}.spice",
              f".include {PDK}/corners/{proc}/specialized_cells.spice",
              f".include {PDK}/rescap/{rcfile}.spice",
              f".include {PDK}/rescap/{rcfile}__lin.spice",
              ".option seed=1 klu", f".temp {temp}", f".param vdd={vdd}", f".param vddc={vddc}"]
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck", nargs="?")
    ap.add_argument("corner", nargs="?")
    ap.add_argument("--out")
    ap.add_argument("--set", action="append", default=[])
    ap.add_argument("--list", action="store_true")
    a = ap.parse_args()
    if a.list:
        for k, v in CORNERS.items():
            print(k, *v)
        return 0
    if not a.deck or a.corner not in CORNERS:
        ap.error(f"give a deck and one of: {' '.join(CORNERS)}")
    deck = pathlib.Path(a.deck).read_text()
    title, body = deck.split("\n", 1)
    sets = "".join(f".param {s}\n" for s in a.set)
    body = body.replace("$ROOT", str(ROOT))
    out = pathlib.Path(a.out or ROOT / "build" / "blocks" / f"{pathlib.Path(a.deck).stem}_{a.corner}")
    out.mkdir(parents=True, exist_ok=True)
    (out / "run.sp").write_text(title + "\n" + header(a.corner) + sets + body)
    t0 = time.process_time()
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True)
    cpu = sum(os.times()[2:4]) - t0
    (out / "run.log").write_text(r.stdout + r.stderr)
    sys.stdout.write(r.stdout)
    print(f"cpu_s = {cpu:.1f}")
    bad = r.returncode != 0 or re.search(r"^\s*Error|[Ee]rror:|simulation\(s\) aborted|Timestep too small",
                                         r.stdout + r.stderr, re.M)
    if bad:
        print(f"blockbench: ngspice failed at {a.corner} (see {out}/run.log)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
