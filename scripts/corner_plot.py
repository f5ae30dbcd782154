#!/usr/bin/env python3
"""Generator of the datasheet's plot of output power and EVM at each corner
(doc/corners.png) from a sign-off run's values.csv.

Usage: corner_plot.py build/signoff/vetiq/spec/values.csv doc/corners.png RUN_NAME
  left   output power into 50 ohms at I = Q = +63 (row pout; bench pout, extracted array)
         against the limit of +3 dBm
  right  EVM of the whole circuit's code sequence (rows function_tt, function; bench
         top, extracted array) and of the model's 64-QAM burst (rows evm, evm_stretch;
         bench model), against -26 dB (and the stretch -30 dB)
A row with no value at a corner is left out of the plot; the script fails if pout or
function has none at all.
"""
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def read(path):
    vals = {}
    for r in csv.DictReader(open(path)):
        if "_sample" in r["where"]:
            continue
        vals[(r["row"], r["where"])] = float(r["value"])
    return vals


def series(vals, row):
    return [vals.get((row, c), np.nan) for c in CORNERS]


def main(path, out, run):
    vals = read(path)
    pout = series(vals, "pout")
    top = series(vals, "function")
    model = series(vals, "evm")
    model = [m if not np.isnan(m) else vals.get(("evm_stretch", c), np.nan) for m, c in zip(model, CORNERS)]
    if all(np.isnan(pout)) or all(np.isnan(top)):
        raise SystemExit(f"{path}: no pout or function figures")
    x = np.arange(len(CORNERS))
    fig, ax = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    ax[0].bar(x, pout, color="C0")
    ax[0].axhline(3, color="C3", ls="--", lw=1, label="limit +3 dBm")
    ax[0].set_xticks(x, CORNERS)
    ax[0].set_ylabel("output power (dBm)")
    ax[0].set_title("pout, I = Q = +63, extracted array", fontsize=9)
    ax[0].legend(fontsize=7, loc="lower right")
    w = 0.38
    ax[1].bar(x - w / 2, top, w, color="C1", label="whole circuit (bench top)")
    ax[1].bar(x + w / 2, model, w, color="C2", label="model burst (bench model)")
    ax[1].axhline(-26, color="C3", ls="--", lw=1, label="limit -26 dB")
    ax[1].axhline(-30, color="C3", ls=":", lw=1, label="stretch -30 dB")
    ax[1].set_xticks(x, CORNERS)
    ax[1].set_ylabel("EVM (dB)")
    ax[1].set_ylim(-45, 0)
    ax[1].set_title("EVM: whole circuit and model", fontsize=9)
    ax[1].legend(fontsize=6, loc="lower right")
    fig.suptitle(f"VETIQ at the four corners ({run})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:4])
