#!/usr/bin/env python3
"""Plot of sgen's block bench (docs/sgen_load.png): the four pulse lines at the array,
the I axis's sign selects and two of its data lines, around the load of -9 after +63
(a sign change), from a run of bench/blocks/sgen_timing.sp that scripts/sgen_margins.py left.

Usage: python3 scripts/sgen_plot.py RUN_DIR OUT_PNG [CORNER]
"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from sgen_margins import MAIN  # noqa: E402
from meas.pulses import edges  # noqa: E402
from meas.wave import read_wrdata  # noqa: E402


def main(run_dir, out, corner="tt"):
    t, v = read_wrdata(pathlib.Path(run_dir) / "sgen_timing.txt", MAIN)
    # the I sign select's change at the -9 load (second change of SIS after EN)
    x, _ = edges(t, v["sis"], 0.5 * v["vdds"].max())
    if not len(x):
        raise SystemExit("no sign change in the run")
    t0 = x[0] - 2.0e-9
    m = (t > t0) & (t < t0 + 4.6e-9)
    tt = (t[m] - t0) * 1e9
    fig, ax = plt.subplots(3, 1, figsize=(7, 5.2), sharex=True)
    for n, c in zip(("ip", "qn", "in", "qp"), ("C0", "C1", "C2", "C3")):
        ax[0].plot(tt, v[n][m], c, lw=1, label=n.upper())
    ax[0].set_ylabel("line (V)")
    ax[0].legend(ncol=4, fontsize=7, loc="upper right")
    for n in ("sis", "sin"):
        ax[1].plot(tt, v[n][m], lw=1, label=n.upper())
    ax[1].plot(tt, v["r1"][m], lw=0.8, ls=":", label="R1")
    ax[1].plot(tt, v["r3"][m], lw=0.8, ls=":", label="R3")
    ax[1].set_ylabel("select (V)")
    ax[1].legend(ncol=4, fontsize=7, loc="upper right")
    for n in ("im0", "im1", "il0", "il1"):
        ax[2].plot(tt, v[n][m], lw=1, label=n.upper())
    ax[2].set_ylabel("data (V)")
    ax[2].set_xlabel(f"ns (from {t0 * 1e9:.2f} ns)")
    ax[2].legend(ncol=4, fontsize=7, loc="upper right")
    fig.suptitle(f"sgen block bench, {corner}, schematic: load of I = -9 after +63", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:])
