"""The datasheet's force-off waveforms, from an offgate run.

    python3 docs/plot_offgate.py RAWFILE [OUT_PNG]

Reads the raw file that benches/offgate.sp writes (a path, not a run folder)
and plots, against time, `off` and the logic's hold, the anode (with VDD -
0.1 V, the held level, and 0.1 vex, the re-armed level), MR's gate ng, and
the row. Writes docs/offgate.png unless OUT_PNG is given. The corner's VDD
and vex come from SIGNOFF_VDD and SIGNOFF_VEX (tt: 1.8 and 1.2). A file
without those vectors is an error.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import rawfile  # noqa: E402


def main(argv) -> int:
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    out = Path(argv[1]) if len(argv) == 2 else ROOT / "docs" / "offgate.png"
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    vex = float(os.environ.get("SIGNOFF_VEX", "1.2"))
    time, v = rawfile.read_tran(argv[0])
    t = time * 1e9
    fig, ax = plt.subplots(4, 1, sharex=True, figsize=(8, 5.2))
    ax[0].plot(t, v["v(off)"], label="off")
    ax[0].plot(t, v["v(xch.hold)"], label="hold (logic)", lw=0.9)
    ax[0].plot(t, v["v(ph)"] * vdd, label="photon", lw=0.9)
    ax[1].plot(t, v["v(anode)"], color="k", lw=0.9)
    ax[1].axhline(vdd - 0.1, ls=":", color="r", lw=0.8)
    ax[1].axhline(0.1 * vex, ls=":", color="g", lw=0.8)
    ax[2].plot(t, v["v(xch.xfe.ng)"], color="tab:purple", lw=0.9)
    ax[3].plot(t, v["v(row)"], color="tab:brown", lw=0.9)
    for a, name in zip(ax, ("off, hold, photon (V)", "anode (V)", "ng (V)", "row (V)")):
        a.set_ylabel(name, fontsize=8)
        a.tick_params(labelsize=8)
        a.grid(alpha=0.3)
    ax[0].legend(fontsize=7, loc="upper right", ncol=3)
    ax[3].set_xlabel("time (ns)", fontsize=8)
    fig.suptitle("offgate at tt: `off` windows at eight clock phases, an `off` rise in an event, the final photon",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
