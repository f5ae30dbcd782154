#!/usr/bin/env python3
"""Generator of the datasheet's model plots (doc/model_*.png) from a model bench run folder.

Usage: plot_model.py RUN_DIR OUT_DIR [LABEL]
  RUN_DIR  a folder holding model_table.txt and burst_constellation.txt, as
           `signoff sim signoff/vetiq.toml model` leaves it
  LABEL    the run's corner and netlist for the titles (default: "tt, extracted array")
  writes   OUT_DIR/model_table.png  each axis's settled output against its code, from the
           table: amplitude, its difference from the straight line through codes -63 and
           +63 (in that line's units), and its phase against that of code +63 (negative codes
           turned by 180 degrees)
           OUT_DIR/model_constellation.png  the burst after the matched filter, one mark a
           symbol, over the ideal 64-QAM points
"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import tables  # noqa: E402


def main(run_dir, out_dir, label="tt, extracted array"):
    run_dir, out_dir = pathlib.Path(run_dir), pathlib.Path(out_dir)
    ti, tq, _, _ = tables.read_table(run_dir / "model_table.txt")
    codes = np.array(tables.CODES)
    fig, ax = plt.subplots(3, 1, figsize=(6, 6.5), dpi=100, sharex=True)
    for name, tab, col in (("I", ti, "C0"), ("Q", tq, "C3")):
        x = np.array([tab[c] for c in codes])
        unit = (tab[63] - tab[-63]) / 126               # the straight line's unit
        line = tab[0] * 0 + unit * codes
        ax[0].plot(codes, np.abs(x) * 1e3, ".", ms=3, color=col, label=name)
        dev = np.abs(x) - np.abs(line)
        ax[1].plot(codes, dev / abs(unit), ".-", ms=3, lw=0.5, color=col, label=name)
        ref = np.angle(tab[63])
        ph = np.degrees(np.angle(x * np.where(codes < 0, -1, 1) * np.exp(-1j * ref)))
        sel = codes != 0
        ax[2].plot(codes[sel], ph[sel], ".-", ms=3, lw=0.5, color=col, label=name)
    ax[0].set_ylabel("|T| (mV peak)")
    ax[1].set_ylabel("|T| - line\n(units)")
    ax[2].set_ylabel("phase - phase(+63)\n(deg)")
    ax[2].set_ylim(-8, 8)
    ax[2].set_xlabel("code (signed units)")
    for a in ax:
        a.grid(True, lw=0.3)
        a.legend(fontsize=7, loc="upper left")
    ax[0].set_title(f"model table, {label}: each axis alone, at the 50-ohm load", fontsize=9)
    fig.tight_layout()
    fig.savefig(out_dir / "model_table.png")

    d = np.loadtxt(run_dir / "burst_constellation.txt")
    fig, ax = plt.subplots(figsize=(4, 4), dpi=100)
    lv = np.arange(-7, 8, 2)
    gx, gy = np.meshgrid(lv, lv)
    ax.plot(d[:, 0], d[:, 1], ".", ms=1.5, color="C3", label="after the matched filter")
    ax.plot(gx.ravel(), gy.ravel(), "+", ms=6, color="k", label="64-QAM point")
    ax.set_xlabel("I (symbol units)")
    ax.set_ylabel("Q (symbol units)")
    ax.set_title(f"model burst, {label}: {len(d)} symbols", fontsize=9)
    ax.set_xlim(-9, 9)
    ax.set_ylim(-9, 9)
    ax.set_aspect("equal")
    ax.legend(fontsize=6, loc="lower left")
    fig.tight_layout()
    fig.savefig(out_dir / "model_constellation.png")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
