"""The datasheet's SPAD sweep: a table and two plots from `make spadsweep`.

    python3 docs/plot_spadsweep.py build/spadsweep

Reads the logs of `signoff sim signoff/channel.toml spadcurve --corner C
[--at hrv=1] --at rbrk=...` and `... --at cj=...`
(build/spadsweep/{rbrk,cj}[_hr]_C.log: one line a run, `spadcurve C
[hrv=1.0 ]NAME=VALUE[ hrv=1.0]: figure=value, ...`, as meas/spadsweep.py's figures print
there) and writes
  build/spadsweep/sweep.csv    mode, corner, swept parameter, value, figures
  docs/spadsweep.png           quench time against rbrk and cj at each corner,
                               hr low above, hr high below (a cross where the
                               avalanche was never detected)
  docs/quench_recharge.png     one cycle at tt (arm, photon, quench, recharge,
                               second photon): rbrk 2 kohm with hr low, and
                               5.65 kohm with hr low (never sensed) and hr
                               high, from the runs' raw files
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
LINE = re.compile(r"^spadcurve (\S+) (?:(hrv=1\.0) )?(rbrk|cj)=(\S+)(?: (hrv=1\.0))?: (.*)$")   # signoff sorts the --at names
MODES = {"low": "", "high": "_hr"}   # hr mode -> log name suffix


def read_log(path: Path, corner: str, param: str, mode: str) -> list[dict]:
    if not path.is_file():
        raise SystemExit(f"plot_spadsweep: {path}: no such log (run make spadsweep)")
    runs = []
    for line in path.read_text().splitlines():
        if not line.startswith("spadcurve "):
            continue
        m = LINE.match(line)
        if (not m or m.group(1) != corner or m.group(3) != param
                or bool(m.group(2) or m.group(5)) != (mode == "high")):
            raise SystemExit(f"plot_spadsweep: {path}: cannot read {line!r}")
        rec = {"mode": mode, "corner": corner, "param": param, "value": float(m.group(4))}
        for item in m.group(6).split(", "):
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
    runs = [r for mode, suffix in MODES.items() for p in ("rbrk", "cj") for c in CORNERS
            for r in read_log(folder / f"{p}{suffix}_{c}.log", c, p, mode)]
    with (folder / "sweep.csv").open("w", newline="") as f:
        w = csv.DictWriter(f, ["mode", "corner", "param", "value"] + FIGURES)
        w.writeheader()
        w.writerows(runs)

    fig, grid = plt.subplots(2, 2, figsize=(8, 5.6), dpi=100)
    for (row, mode), (col, param, scale, label) in (
            (m, p) for m in enumerate(MODES)
            for p in ((0, "rbrk", 1e-3, "series resistance rbrk (kohm)"),
                      (1, "cj", 1e15, "junction capacitance cj (fF)"))):
        ax = grid[row][col]
        for c in CORNERS:
            pts = [r for r in runs if r["param"] == param and r["corner"] == c and r["mode"] == mode]
            x = [r["value"] * scale for r in pts if r["detected"]]
            y = [r["quench_ns"] for r in pts if r["detected"]]
            line, = ax.plot(x, y, "o-", ms=3, label=c)
            miss = [r["value"] * scale for r in pts if not r["detected"]]
            ax.plot(miss, [3.3] * len(miss), "x", color=line.get_color())
        ax.axhline(3.0, color="k", lw=0.8, ls="--")
        ax.set_xlabel(label)
        ax.set_ylabel(f"quench (ns), hr {mode}")
        ax.set_ylim(0, 3.5)
        ax.grid(alpha=0.3)
    grid[0][0].text(0.02, 0.93, "x: never detected (self-quenched below V_TH+)",
                    transform=grid[0][0].transAxes, fontsize=7)
    grid[0][1].legend(fontsize=7, loc="lower right")
    fig.suptitle("Bench SPAD sweep, drawn core (extracted): quench time; limit 3 ns", fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "docs" / "spadsweep.png")

    fig, axes = plt.subplots(2, 1, figsize=(7, 4), dpi=100, sharex=True)
    for run, rbrk, style, mode in (("rbrk_tt/spec/spadcurve/tt_rbrk_2000.0", 2000.0, "-", "low"),
                                   ("rbrk_tt/spec/spadcurve/tt_rbrk_5650.0", 5650.0, ":", "low"),
                                   ("rbrk_hr_tt/spec/spadcurve/tt_hrv_1.0_rbrk_5650.0", 5650.0, "--", "high")):
        plot = rawfile.read_raw(folder / run / "spadsweep.raw")
        t = plot.time * 1e9
        name = f"rbrk {rbrk / 1e3:g} kohm, hr {mode}"
        axes[0].plot(t, plot["v(anode)"], style, label=f"anode, {name}")
        axes[0].plot(t, plot["v(sense)"], style, lw=0.8, label=f"sense, {name}")
        axes[1].plot(t, plot["i(vspad)"] * 1e6, style, label=f"SPAD current, {name}")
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
