"""modelrate: the model's counted rate against n / (1 + n tau) (rows
model_count_rate and model_count_rate_photons, at tt).

Usage (signoff's command bench, in the project's root; or by hand):
    python3 -m model.rate [--photons N] [--corner tt] [--folder DIR]

A Poisson train of N photons (default 1,000,000) at 3 Mc/s from a fixed seed
(SEED, chosen before the first run), fine range, dly 9, wid 1 (20 ns
hold-off), through the model at the corner's row of model/params.csv. Over
the train's span D (from its origin to its last photon):

    n      = photons / D                   incident rate
    m      = counted / D                   row pulses counted by the model
    tau    = the model's mean dead time    (re-armed less start, per event)
    error_pct = |m - n/(1 + n tau)| / (n/(1 + n tau)) x 100

Photons that arrive after the SPAD is live again but before re-arm (about
2 ns an event) are counted, late, where n/(1 + n tau) counts them lost: the
rate sits about 0.6 % above it at 3 Mc/s (design review R9). One million
photons hold the seed's scatter near 0.1 %; 100,000 would leave it near 0.3 %.
"""

from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from meas import report
from model import run

SEED = 20261223
RATE = 3e6          # incident photons per second
PHOTONS = 1_000_000
START = 100.0       # ns: the train's origin, after reset's release at 20 ns
RESET = 20.0
CODES = (0, 9, 1)   # fine, dly 9, wid 1: 20 ns hold-off


def rate_run(params, folder: Path, photons: int = PHOTONS, seed: int = SEED, rate: float = RATE,
             codes=CODES):
    """(figures dict) of one Poisson train through the model."""
    times = run.poisson_ns(rate, photons, seed, START)
    stim = (run.Stimulus().reset(0.0, 0).reset(RESET, 1).codes(0.0, *codes)
            .photons(times).end(times[-1] + 1000.0))
    result = run.run_model(stim, params, folder)
    span_s = (times[-1] - START) * 1e-9
    n = photons / span_s
    m = result["counted"] / span_s
    tau = result.mean_dead_ns * 1e-9
    return {
        "photons": photons,
        "avalanches": int(result["avalanches"]),
        "counted": int(result["counted"]),
        "pending": int(result["pending"]),
        "incident_mcps": n / 1e6,
        "counted_mcps": m / 1e6,
        "tau_ns": tau * 1e9,
        "expected_mcps": run.nonparalysable(n, tau) / 1e6,
        "error_pct": run.rate_error_pct(m, n, tau),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--photons", type=int, default=PHOTONS)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--params", default=str(run.PARAMS))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/model/rate"))
    args = parser.parse_args(argv)
    try:
        table = run.load_params(args.params)
        if args.corner not in table:
            raise run.ModelError(f"{args.params} has no row for corner {args.corner}")
        began = time.time()
        figures = rate_run(table[args.corner], Path(args.folder), args.photons)
        if figures["pending"] != 0 or figures["counted"] != figures["avalanches"]:
            raise run.ModelError(f"{figures['avalanches']} avalanches, {figures['counted']} counted, "
                                 f"{figures['pending']} never taken by the logic")
        print(f"* seed {SEED}, {RATE / 1e6:g} Mc/s, fine d9w1, corner {args.corner}, "
              f"{time.time() - began:.1f} s")
        for name, value in figures.items():
            report.figure(name, value)
    except run.ModelError as e:
        print(f"model/rate.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
