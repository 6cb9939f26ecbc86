"""The datasheet's SPAD sweep: a table and two plots from `make spadsweep`.

    python3 docs/plot_spadsweep.py build/spadsweep

Reads the logs of `signoff sim signoff/channel.toml spadsweep --corner C
--at rbrk=...` and `--at cj=...` (build/spadsweep/{rbrk,cj}_C.log: one line a
run, `spadsweep C NAME=VALUE: figure=value, ...`, as meas/spadsweep.py's
figures print there) and writes
  build/spadsweep/sweep.csv    corner, swept parameter, value, figures
  docs/spadsweep.png           quench time against rbrk and cj at each corner
                               (an open marker where the avalanche was never
                               detected)
  docs/quench_recharge.png     one cycle at tt (arm, photon, quench, recharge,
                               second photon) for rbrk = 2 kohm and 5.65 kohm,
                               from the runs' raw files
A missing log, a run line that does not parse, or a log without runs is an error.
"""

from __future__ import annotations

import csv
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import rawfile  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold"]
FIGURES = ["detected", "quench_ns", "anode_peak_v", "charge_pc", "recharge_ns",
           "rearmed", "second_detected", "serves"]
LINE = re.compile(r"^spadsweep (\S+) (rbrk|cj)=(\S+): (.*)$")


def read_log(path: Path, corner: str, param: str) -> list[dict]:
    if not path.is_file():
        raise SystemExit(f"plot_spadsweep: {path}: no such log (run make spadsweep)")
    runs = []
    for line in path.read_text().splitlines():
        if not line.startswith("spadsweep "):
            continue
        m = LINE.match(line)
        if not m or m.group(1) != corner or m.group(2) != param:
            raise SystemExit(f"plot_spadsweep: {path}: cannot read {line!r}")
        rec = {"corner": corner, "param": param, "value": float(m.group(3))}
        for item in m.group(4).split(", "):
            name, _, value = item.partition("=")
            if name not in FIGURES:
                raise SystemExit(f"plot_spadsweep: {path}: unknown figure {name!r}")
            rec[name] = float(value)
        runs.append(rec)
    if not runs:
        raise SystemExit(f"plot_spadsweep: {path}: no runs")
    return runs


def main(folder: str) -> int:
    folder = Path(folder)
    runs = [r for p in ("rbrk", "cj") for c in CORNERS
            for r in read_log(folder / f"{p}_{c}.log", c, p)]
    with (folder / "sweep.csv").open("w", newline="") as f:
        w = csv.DictWriter(f, ["corner", "param", "value"] + FIGURES)
        w.writeheader()
        w.writerows(runs)

    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for ax, param, scale, label in ((axes[0], "rbrk", 1e-3, "series resistance rbrk (kohm)"),
                                    (axes[1], "cj", 1e15, "junction capacitance cj (fF)")):
        for c in CORNERS:
            pts = [r for r in runs if r["param"] == param and r["corner"] == c]
            x = [r["value"] * scale for r in pts if r["detected"]]
            y = [r["quench_ns"] for r in pts if r["detected"]]
            line, = ax.plot(x, y, "o-", ms=3, label=c)
            miss = [r["value"] * scale for r in pts if not r["detected"]]
            ax.plot(miss, [3.3] * len(miss), "x", color=line.get_color())
        ax.axhline(3.0, color="k", lw=0.8, ls="--")
        ax.set_xlabel(label)
        ax.set_ylabel("quench time (ns)")
        ax.set_ylim(0, 3.5)
        ax.grid(alpha=0.3)
    axes[0].text(0.02, 0.93, "x: never detected (self-quenched below V_TH+)",
                 transform=axes[0].transAxes, fontsize=7)
    axes[1].legend(fontsize=7, loc="upper left")
    fig.suptitle("Bench SPAD sweep, drawn core (extracted): quench time; limit 3 ns", fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "docs" / "spadsweep.png")

    fig, axes = plt.subplots(2, 1, figsize=(7, 4), dpi=100, sharex=True)
    for rbrk, style in ((2000.0, "-"), (5650.0, "--")):
        raw = folder / "rbrk_tt" / "spec" / "spadsweep" / f"tt_rbrk_{rbrk}" / "spadsweep.raw"
        plot = rawfile.read_raw(raw)
        t = plot.time * 1e9
        axes[0].plot(t, plot["v(anode)"], style, label=f"anode, rbrk {rbrk / 1e3:g} kohm")
        axes[0].plot(t, plot["v(sense)"], style, lw=0.8, label=f"sense, rbrk {rbrk / 1e3:g} kohm")
        axes[1].plot(t, plot["i(vspad)"] * 1e6, style, label=f"SPAD current, rbrk {rbrk / 1e3:g} kohm")
    axes[1].plot(t, plot["v(mr)"] * 100, ":", color="gray", label="mr (x100, V)")
    axes[0].set_ylabel("V")
    axes[1].set_ylabel("uA")
    axes[1].set_xlabel("time (ns)")
    for ax in axes:
        ax.legend(fontsize=6, loc="upper right")
        ax.grid(alpha=0.3)
    fig.suptitle("tt: arm, photon at 4 ns, quench, mr at 16 ns, photon at 24 ns", fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "docs" / "quench_recharge.png")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
