"""make countrate: counted rate against incident rate, from the model.

Usage: python3 -m model.countrate [--out build/countrate/countrate.csv]
                                  [--gated-out build/countrate/countrate_gated.csv]
                                  [--png docs/countrate.png] [--corner tt]

Seeded Poisson trains (PHOTONS photons each; seed SEED + the point's index)
from 0.1 to 50 Mc/s, in the fine range (dly 9, wid 1: 20 ns hold-off) and the
coarse range (dly 4, wid 1: 80 ns), through the model at the corner's row of
model/params.csv. Writes one CSV row per train (incident and counted rate,
the model's mean dead time tau and n / (1 + n tau)) and a log-log plot of
counted against incident rate with the n / (1 + n tau) curves.

The gated case (gated_run): the same rates, fine d9w1, counting windows of
300 ns with `off` low between held stretches of 300 ns with `off` high
(seed GATED_SEED + the point's index; windows enough for ~2000 counts, 2000
to 50,000). Its CSV holds one row per rate: counts per window against
n T / (1 + n tau) in the window's live time T, and the same plus the
armed start's term; the plot's second panel shows them.
"""

from __future__ import annotations

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from model import rate, run

SEED = 20261224
PHOTONS = 20_000
RATES_MCPS = [0.1, 0.2, 0.5, 1, 2, 3, 5, 10, 20, 30, 50]
RANGES = [("fine", (0, 9, 1)), ("coarse", (1, 4, 1))]
FIELDS = ["range", "dly", "wid", "holdoff_ns", "seed", "photons", "incident_mcps", "counted_mcps",
          "tau_ns", "expected_mcps", "error_pct"]


# The gated case (the channel's architecture, section "Force-off input `off`
# (stage 5)"): counting windows of WINDOW_NS with `off` low, between held
# stretches of HELD_NS with `off` high, photons arriving throughout. HELD_NS
# is 300 ns, as the windows: a pulsed NV readout holds the SPAD for its
# microsecond spin sequence, but held photons are lost and the off-recharge
# re-arms each window from the same state, so the counts per window do not
# depend on it; the model's clock stops while held, so a longer stretch
# would cost nothing either.
GATED_SEED = 20261225
GATED_CODES = (0, 9, 1)     # fine, dly 9, wid 1: 20 ns hold-off, as the fine range
WINDOW_NS = 300.0
HELD_NS = 300.0
GATED_START = 100.0         # ns: the first window opens (`off` high from 0: held through reset's release)
GATED_RESET = 20.0
GATED_MIN_COUNTS = 2000     # windows enough for about this many counts a point ...
GATED_WINDOWS = (2000, 50_000)  # ... within these bounds
GATED_FIELDS = ["case", "dly", "wid", "window_ns", "held_ns", "seed", "windows", "photons", "incident_mcps",
                "counted", "counts_per_window", "tau_ns", "live_window_ns", "expected_per_window",
                "expected_armed_per_window", "error_pct", "error_armed_pct", "held_lost", "outside", "unheld"]


def gated_windows(mcps: float) -> int:
    want = GATED_MIN_COUNTS / (mcps * 1e6 * WINDOW_NS * 1e-9)
    return int(min(max(want, GATED_WINDOWS[0]), GATED_WINDOWS[1]))


def gated_run(params, folder: Path, mcps: float, windows: int, seed: int, codes=GATED_CODES):
    """Counts per counting window of a Poisson train (mcps Mc/s, from seed)
    through `windows` windows of WINDOW_NS between held stretches of HELD_NS.

    The window's live time T runs from the off-recharge's re-arm (the model's
    mean_off_rearm_ns after `off` falls) to `off`'s rise; tau is the model's
    mean dead time of the events that start and re-arm inside a window. With
    x = n tau, a non-paralysable counter counts n T / (1 + x) in T, and,
    starting armed (a first wait of 1/n rather than a whole interval), about
    x^2 / (2 (1 + x)^2) more (renewal theory's second-order term)."""
    period = WINDOW_NS + HELD_NS
    end = GATED_START + windows * period
    rng = np.random.default_rng(seed)
    count = int(mcps * 1e6 * (end - GATED_START) * 1e-9 * 1.2 + 100)
    times = GATED_START + np.cumsum(rng.exponential(1e3 / mcps, count))
    while times[-1] < end:     # (never at these counts; kept so that the train covers the run)
        times = np.concatenate([times, times[-1] + np.cumsum(rng.exponential(1e3 / mcps, count))])
    times = times[times < end]
    falls = GATED_START + period * np.arange(windows)
    stim = (run.Stimulus().off(0.0, 1).reset(0.0, 0).reset(GATED_RESET, 1).codes(0.0, *codes))
    for t in falls:
        stim.off(t, 0).off(t + WINDOW_NS, 1)
    stim.photons(times).end(end + 200.0)
    r = run.run_model(stim, params, folder, events=True, offs=True)
    if not 0 < r["off_recharges"] <= windows:
        raise run.ModelError(f"{folder}: {r['off_recharges']:g} off-recharges for {windows} windows")
    onset, rearmed = r.events[:, 0], r.events[:, 4]
    k = np.floor((onset - GATED_START) / period)
    into = onset - (GATED_START + k * period)
    inside = (k >= 0) & (into <= WINDOW_NS)
    whole = inside & (rearmed <= GATED_START + k * period + WINDOW_NS)
    if not np.any(whole):
        raise run.ModelError(f"{folder}: no event inside a window")
    n = len(times) / ((end - GATED_START) * 1e-9)      # incident rate, photons per second
    tau = float(np.mean(rearmed[whole] - r.events[whole, 1])) * 1e-9
    live = (WINDOW_NS - r["mean_off_rearm_ns"]) * 1e-9
    x = n * tau
    expected = n * live / (1 + x)
    armed = expected + x * x / (2 * (1 + x) ** 2)
    per_window = r["counted"] / windows
    return {"photons": len(times), "incident_mcps": n / 1e6, "counted": int(r["counted"]),
            "counts_per_window": per_window, "tau_ns": tau * 1e9, "live_window_ns": live * 1e9,
            "expected_per_window": expected, "expected_armed_per_window": armed,
            "error_pct": (per_window - expected) / expected * 100,
            "error_armed_pct": (per_window - armed) / armed * 100,
            "held_lost": int(r["held_lost"]), "outside": int(np.count_nonzero(~inside)),
            "unheld": windows - int(r["off_recharges"])}


def sweep(params, folder: Path):
    rows, index = [], 0
    for name, codes in RANGES:
        coarse, dly, wid = codes
        step = params["tclk_ns"] * (8 if coarse else 1)
        for mcps in RATES_MCPS:
            seed = SEED + index
            index += 1
            f = rate.rate_run(params, folder / f"{name}_{mcps:g}", PHOTONS, seed, mcps * 1e6, codes)
            rows.append({"range": name, "dly": dly, "wid": wid, "holdoff_ns": (dly + wid) * step,
                         "seed": seed, "photons": PHOTONS,
                         **{k: f[k] for k in FIELDS[6:]}})
            print(f"{name} {mcps:g} Mc/s: counted {f['counted_mcps']:.4f} Mc/s, tau {f['tau_ns']:.2f} ns",
                  flush=True)
    return rows


def gated_sweep(params, folder: Path):
    rows = []
    for index, mcps in enumerate(RATES_MCPS):
        seed, windows = GATED_SEED + index, gated_windows(mcps)
        coarse, dly, wid = GATED_CODES
        f = gated_run(params, folder / f"gated_{mcps:g}", mcps, windows, seed)
        rows.append({"case": "gated", "dly": dly, "wid": wid, "window_ns": WINDOW_NS, "held_ns": HELD_NS,
                     "seed": seed, "windows": windows, **f})
        print(f"gated {mcps:g} Mc/s: {f['counts_per_window']:.4f} counts a window "
              f"(n T/(1+n tau) {f['expected_per_window']:.4f}, armed start "
              f"{f['expected_armed_per_window']:.4f}), {f['unheld']} of {windows} held stretches never held",
              flush=True)
    return rows


def plot(rows, gated, png: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax, gx) = plt.subplots(1, 2, figsize=(10.0, 4.0), dpi=110)
    n = np.logspace(np.log10(0.1), np.log10(50), 200)
    ax.loglog(n, n, color="0.7", lw=1, label="no dead time")
    for name, marker in (("fine", "o"), ("coarse", "s")):
        sel = [r for r in rows if r["range"] == name]
        tau_us = np.mean([r["tau_ns"] for r in sel]) * 1e-3
        label = f"{name} d{sel[0]['dly']}w{sel[0]['wid']}"
        line, = ax.loglog(n, n / (1 + n * tau_us), lw=1,
                          label=f"n/(1+n tau), tau = {tau_us * 1e3:.1f} ns")
        ax.loglog([r["incident_mcps"] for r in sel], [r["counted_mcps"] for r in sel], marker,
                  color=line.get_color(), ms=4, label=f"model, {label}")
    ax.set_xlabel("incident rate (Mc/s)")
    ax.set_ylabel("counted rate (Mc/s)")
    ax.set_title("klaxon-quench: counted rate, model at tt", fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    tau_us = np.mean([r["tau_ns"] for r in gated]) * 1e-3
    live_us = np.mean([r["live_window_ns"] for r in gated]) * 1e-3
    x = n * tau_us
    gx.loglog(n, n * live_us, color="0.7", lw=1, label="no dead time")
    line, = gx.loglog(n, n * live_us / (1 + x), lw=1,
                      label=f"n T/(1+n tau), T = {live_us * 1e3:.1f} ns, tau = {tau_us * 1e3:.1f} ns")
    gx.loglog(n, n * live_us / (1 + x) + x * x / (2 * (1 + x) ** 2), "--", lw=1, color=line.get_color(),
              label="the same, armed at the window's start")
    gx.loglog([r["incident_mcps"] for r in gated], [r["counts_per_window"] for r in gated], "o",
              color=line.get_color(), ms=4, label=f"model, fine d{gated[0]['dly']}w{gated[0]['wid']}")
    gx.set_xlabel("incident rate (Mc/s)")
    gx.set_ylabel(f"counts per {WINDOW_NS:.0f} ns window")
    gx.set_title(f"gated: {WINDOW_NS:.0f} ns windows, held {HELD_NS:.0f} ns between", fontsize=10)
    gx.grid(True, which="both", lw=0.3)
    gx.legend(fontsize=7)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/countrate/countrate.csv")
    parser.add_argument("--gated-out", default="build/countrate/countrate_gated.csv")
    parser.add_argument("--png", default="docs/countrate.png")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--params", default=str(run.PARAMS))
    args = parser.parse_args(argv)
    try:
        table = run.load_params(args.params)
        if args.corner not in table:
            raise run.ModelError(f"{args.params} has no row for corner {args.corner}")
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        rows = sweep(table[args.corner], out.parent / "runs")
        gated = gated_sweep(table[args.corner], out.parent / "runs")
    except run.ModelError as e:
        print(f"model/countrate.py: {e}", file=sys.stderr)
        return 1
    with open(out, "w", newline="") as f:
        f.write(f"# Generated by model/countrate.py (make countrate): the model at {args.corner}, "
                f"{PHOTONS} photons a point, seeds from {SEED}\n")
        writer = csv.DictWriter(f, FIELDS, lineterminator="\n")
        writer.writeheader()
        for r in rows:
            writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in r.items()})
    gated_out = Path(args.gated_out)
    gated_out.parent.mkdir(parents=True, exist_ok=True)
    with open(gated_out, "w", newline="") as f:
        f.write(f"# Generated by model/countrate.py (make countrate): the model at {args.corner}, gated: "
                f"{WINDOW_NS:g} ns windows with off low between {HELD_NS:g} ns held with off high, "
                f"seeds from {GATED_SEED}; T = live_window_ns (the window less the off-recharge's re-arm), "
                "tau from the events inside a window; unheld: held stretches in which hold never rose; "
                "outside: counted events whose onset lies in a held stretch\n")
        writer = csv.DictWriter(f, GATED_FIELDS, lineterminator="\n")
        writer.writeheader()
        for r in gated:
            writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in r.items()})
    plot(rows, gated, Path(args.png))
    print(f"wrote {out}, {gated_out} and {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
