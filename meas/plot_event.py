"""Plots one counted event of the photon train at tt, for make sim.

Usage: python3 meas/plot_event.py TRAIN_RAW OUT_PNG

Picks the first avalanche of the train that is alone (no other onset within
40 ns) and plots the anode, MR's gate, the recharge pulse, the row and the
SPAD current around it. Also prints the counts that the train bench gives.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from meas import rawfile, waves  # noqa: E402

ILATCH = 100e-6   # the bench SPAD's latch current (corner params)


def main(raw, out):
    plot = rawfile.read_raw(raw)
    t, v = plot.time, plot.vectors
    onsets = waves.crossings(t, v["i(vspad)"], ILATCH, "rise")
    alone = [o for k, o in enumerate(onsets)
             if (k == 0 or o - onsets[k - 1] > 40e-9) and (k + 1 == len(onsets) or onsets[k + 1] - o > 40e-9)]
    if not alone:
        raise SystemExit("no lone event in the train to plot")
    t0 = alone[0]
    keep = (t >= t0 - 3e-9) & (t <= t0 + 30e-9)
    ns = (t[keep] - t0) * 1e9
    fig, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(ns, v["i(vspad)"][keep] * 1e3, label="SPAD current")
    axes[0].set_ylabel("mA")
    axes[1].plot(ns, v["v(anode)"][keep], label="anode")
    axes[1].plot(ns, v["v(xch.xfe.ng)"][keep], label="ng (MR gate)")
    axes[1].set_ylabel("V")
    axes[2].plot(ns, v["v(xch.rch)"][keep], label="rch")
    axes[2].plot(ns, v["v(xch.mr)"][keep], label="mr")
    axes[2].plot(ns, v["v(row)"][keep], label="row")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time from onset (ns)")
    for ax in axes:
        ax.legend(loc="upper right", fontsize=8)
        ax.grid(alpha=0.3)
    fig.suptitle(f"One event of the photon train at tt (onset at {t0 * 1e9:.2f} ns)")
    fig.tight_layout()
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=80)
    print(f"plot of one event: {out}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
