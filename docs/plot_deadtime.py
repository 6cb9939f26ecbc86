"""The datasheet's dead time against code, in both ranges, from a sign-off run.

    python3 docs/plot_deadtime.py VALUES_CSV [OUT_PNG]

Reads signoff's spec/values.csv of `signoff run signoff/channel.toml` (the
dead-time rows: fine d4w1 and d31w1, coarse d4w1 and d31w1, every event
phase at every corner) and the minimum fine dead time (deadmin, d0w0 at tt),
and plots each event's dead time less its hold-off (dly + wid) x step, the
latency, against the delay code, at each corner, inside the rows' band (0 to
8 ns over the hold-off). Writes docs/deadtime.png unless OUT_PNG is given. A file without the
dead-time rows is an error.
"""

from __future__ import annotations

import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
T = 2.0  # ns, the clock period

# row -> (range, dly, hold-off in ns); wid = 1 in every row
ROWS = {
    "dead_time_fine_d4": ("fine", 4, (4 + 1) * T),
    "dead_time_fine_d31": ("fine", 31, (31 + 1) * T),
    "dead_time_coarse_d4": ("coarse", 4, (4 + 1) * 8 * T),
    "dead_time_coarse_d31": ("coarse", 31, (31 + 1) * 8 * T),
}
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold")


def main(argv) -> int:
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    out = Path(argv[1]) if len(argv) == 2 else ROOT / "docs" / "deadtime.png"
    pts: dict[str, list[tuple[float, float, str]]] = {"fine": [], "coarse": []}
    with open(argv[0], newline="") as f:
        for rec in csv.DictReader(f):
            if rec["row"] in ROWS:
                rng, dly, hold = ROWS[rec["row"]]
                pts[rng].append((dly, float(rec["value"]) - hold, rec["where"].split()[0]))
    if not pts["fine"] or not pts["coarse"]:
        print(f"plot_deadtime: {argv[0]} has no dead-time rows", file=sys.stderr)
        return 1
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for ax, rng in zip(axes, ("fine", "coarse")):
        step = T if rng == "fine" else 8 * T
        ax.axhspan(0, 8, color="0.9", label="rows' band: 0 to 8 ns")
        for k, corner in enumerate(CORNERS):
            xs = [d + 0.5 * (k - 2) for d, v, c in pts[rng] if c == corner]
            ys = [v for d, v, c in pts[rng] if c == corner]
            if xs:
                ax.plot(xs, ys, "o", ms=3, label=corner)
        ax.set_title(f"{rng} range (step {step:g} ns), wid = 1", fontsize=9)
        ax.set_xlabel("delay code dly (corners side by side)")
        ax.set_ylabel("dead time - (dly+wid) x step (ns)")
        ax.set_xticks([4, 31])
        ax.set_xlim(0, 35)
        ax.set_ylim(-1, 9)
        ax.grid(alpha=0.3)
    axes[0].legend(fontsize=6, loc="lower right", ncol=2)
    fig.tight_layout()
    fig.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
