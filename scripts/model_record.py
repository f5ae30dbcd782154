#!/usr/bin/env python3
"""The model bench's longer record, outside CI (make model-record): the same bench
(python3 -m model.bench) with the 24 codes of model.bench.RECORD_CODES through the whole
circuit, at one corner, run here with the model header and netlist that signoff gives
its runs.

Usage: model_record.py CORNER [--out DIR]      (CORNER: tt ss_hot ss_cold ff_cold)
Writes the run folder (default build/model_record/CORNER) and prints the bench's figures;
exits non-zero when the bench fails.

What signoff gives a run, rebuilt here: the model header of the corner (the kit's
continuous models, res and cap files, seed 1, the options of signoff/vetiq.toml's
[spice], .temp, .param vdd: scripts/blockbench.py's header), the netlist of the five
blocks (the schematics, the array as its merged extraction, build/extracted), and
ngspice's start-up settings (SPICE_USERINIT_DIR), which move the whole circuit's pulse
edges by about 8 ps at tt when left out (VETIQ design notes, the model bench).
"""
import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import blockbench  # noqa: E402

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""
CELLS = ["ip/vetiq_clkbuf.spice", "ip/vetiq_div4.spice", "ip/vetiq_sgen.spice", "ip/vetiq_comb.spice",
         "build/extracted/vetiq_array_merged.spice"]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner", choices=["tt", "ss_hot", "ss_cold", "ff_cold"])
    ap.add_argument("--out")
    a = ap.parse_args()
    out = pathlib.Path(a.out or ROOT / "build" / "model_record" / a.corner).resolve()
    out.mkdir(parents=True, exist_ok=True)
    options = tomllib.loads((ROOT / "signoff" / "vetiq.toml").read_text())["spice"]["options"]
    header = [ln for ln in blockbench.header(a.corner).splitlines() if not ln.startswith(".param vddc")]
    header = [f".option seed=1 {options}" if ln.startswith(".option") else ln for ln in header]
    (out / "header.spice").write_text("\n".join(header) + "\n")
    missing = [c for c in CELLS if not (ROOT / c).exists()]
    if missing:
        print(f"model_record: missing {', '.join(missing)} (make rtl gds)", file=sys.stderr)
        return 1
    (out / "cells.spice").write_text("".join((ROOT / c).read_text() + "\n" for c in CELLS))
    init = out / "spice"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    env = dict(os.environ, SIGNOFF_DIR=str(out), SIGNOFF_HEADER=str(out / "header.spice"),
               SIGNOFF_NETLIST=str(out / "cells.spice"), SIGNOFF_VDD=str(blockbench.CORNERS[a.corner][1]),
               SIGNOFF_CORNER=a.corner, SPICE_USERINIT_DIR=str(init), MODEL_CODES="record")
    r = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env, capture_output=True, text=True)
    (out / "record.log").write_text(r.stdout + r.stderr)
    sys.stdout.write(r.stdout)
    sys.stderr.write(r.stderr)
    return r.returncode


if __name__ == "__main__":
    sys.exit(main())
