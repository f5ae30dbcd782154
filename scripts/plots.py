#!/usr/bin/env python3
"""Generator of the datasheet's plots (doc/*.png) from a top bench run folder.

Usage: plots.py RUN_DIR OUT_DIR
  RUN_DIR  a folder holding top.txt, as `signoff sim signoff/vetiq.toml top` leaves it
  writes   OUT_DIR/top_constellation.png  the burst's carrier phasor a frame (two a
           symbol: the mean of each frame's cycles after the first, normalised by
           the best-fit gain) against the ideal 64-QAM codes
           OUT_DIR/top_pulses.png  the four clock lines at the array over two carrier
           cycles of the burst
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from meas import evm, post, spectrum
from meas.wave import read_wrdata


def main(run_dir, out_dir):
    t, v = read_wrdata(f"{run_dir}/top.txt", ["out", "refout", "ckr", "ip", "in", "qp", "qn", "refip"])
    level = 0.9
    _, start = post.score(t, v, "top", level, level)
    codes = post.symbols()
    first = post.LEAD
    n = post.BURST
    y = spectrum.cycle_phasors(t, v["out"], post.FC, start + first * post.FRAME, n * 8).reshape(n, 8)[:, 1:].mean(axis=1)
    ideal = np.array(codes[first:first + n])
    _, g = evm.evm(y, ideal)
    m = y / g
    fig, ax = plt.subplots(figsize=(4, 4), dpi=100)
    lv = np.arange(-63, 64, 18)
    gx, gy = np.meshgrid(lv, lv)
    ax.plot(gx.ravel(), gy.ravel(), ".", color="0.8", label="64-QAM grid")
    ax.plot(ideal.real, ideal.imag, "o", mfc="none", color="k", label="ideal code")
    ax.plot(m.real, m.imag, "x", color="C3", label="measured")
    ax.set_xlabel("I (code units)")
    ax.set_ylabel("Q (code units)")
    ax.set_title("top bench, tt, extracted array: one mark a frame", fontsize=9)
    ax.set_xlim(-75, 75)
    ax.set_ylim(-75, 75)
    ax.set_aspect("equal")
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(f"{out_dir}/top_constellation.png")
    t0 = start + (first + 1) * post.FRAME
    sel = (t >= t0) & (t <= t0 + 2 * post.TC)
    fig, ax = plt.subplots(figsize=(6, 3), dpi=100)
    for k, name in enumerate(("ip", "qn", "in", "qp")):
        ax.plot((t[sel] - t0) * 1e9, v[name][sel] + 2.2 * k, label=name.upper())
    ax.set_xlabel("time in the burst (ns)")
    ax.set_yticks([])
    ax.set_title("clock lines at the array (offset), top bench, tt, extracted array")
    ax.legend(fontsize=7, loc="upper right", ncol=4)
    fig.tight_layout()
    fig.savefig(f"{out_dir}/top_pulses.png")


if __name__ == "__main__":
    main(*sys.argv[1:3])
