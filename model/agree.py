"""modelagree: the model's dead time against the transistors' at the same
event phases (row model_dead_time_agreement, every corner).

Usage (signoff's command bench, once per corner, in the project's root):
    python3 -m model.agree [--params model/params.csv]

One transistor run of the whole channel (benches/model/event.sp through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST) and one model run take the same
photons and codes: a conditioning photon (fine dly 4 wid 1, printed, not
compared: every compared event then follows one of the channel's own events,
as in the characterisation), then fine dly 4 wid 1 and coarse dly 4 wid 1,
each at three onset phases against the clock: the capture boundary less 100 ps, the
boundary plus 100 ps, and mid-cycle (half a clock from the boundary). The
boundary is the corner table's: onsets at clk_phase - capture_ns (mod tclk)
(design review R8). Transistor dead times are meas/dead.py's (onset to
re-armed); the model's are its own (model/channel.sv). Prints one comment
line per event and the figures

    events         events compared (6)
    max_error_ns   the largest |model - transistors| dead time
"""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from meas import channel, dead, report, waves
from model import run, transistor
from model.transistor import Segment

COND_AT = 40.0      # ns: a conditioning photon (fine d4w1, not compared), so that every compared
                    # event follows one of the channel's own events, as in the characterisation
                    # (model/characterise.py, T_COND), not a power-up hold-off
FINE_AT = 62.0      # ns: first fine photon's clock-period base, 11 ns after the conditioning event's mr
FINE_EVERY = 22.0   # ns between fine bases: a d4w1 dead time is at most 18 ns (row dead_time_fine_d4)
COARSE_AT = 140.0   # ns: codes switch to coarse at COARSE_AT - 2 ns, in a quiet channel
COARSE_EVERY = 92.0  # ns between coarse bases: at most 88 ns (row dead_time_coarse_d4)
TAIL = 92.0         # ns after the last coarse base
SHIFT = 0.1         # ns either side of the boundary


def plan(params: dict[str, float]):
    """(photon times in ns, code segments, end in ns, labels)."""
    tclk = params["tclk_ns"]
    boundary = (params["clk_phase_ns"] - params["capture_ns"]) % tclk   # onset phase
    phases = [("boundary-100ps", boundary - SHIFT), ("boundary+100ps", boundary + SHIFT),
              ("mid-cycle", boundary + tclk / 2)]
    photons, labels = [COND_AT - params["onset_ns"]], ["fine d4w1 conditioning"]
    for rng, at, every in (("fine", FINE_AT, FINE_EVERY), ("coarse", COARSE_AT, COARSE_EVERY)):
        for k, (name, phase) in enumerate(phases):
            base = at + k * every
            onset = base + phase % tclk
            photons.append(onset - params["onset_ns"])
            labels.append(f"{rng} d4w1 {name}")
    segments = [Segment(0.0, 0, 4, 1), Segment((COARSE_AT - 2.0) * 1e-9, 1, 4, 1)]
    return photons, segments, COARSE_AT + 2 * COARSE_EVERY + TAIL, labels


def model_stimulus(photons, segments, end) -> run.Stimulus:
    stim = run.Stimulus().reset(0.0, 0).reset(transistor.T_RESET * 1e9, 1)
    for s in segments:
        stim.codes(s.start * 1e9, s.coarse, s.dly, s.wid)
    return stim.photons(photons).end(end)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--params", default=str(run.PARAMS))
    args = parser.parse_args(argv)
    try:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise run.ModelError("SIGNOFF_CORNER is not set: run this as a signoff command bench")
        table = run.load_params(args.params)
        if corner not in table:
            raise run.ModelError(f"{args.params} has no row for corner {corner}: run make model-params")
        params = table[corner]
        if abs(params["tclk_ns"] * 1e-9 - float(os.environ["SIGNOFF_TCLK"])) > 1e-15:
            raise run.ModelError(f"{args.params}: tclk {params['tclk_ns']} ns is not the corner's")
        photons, segments, end, labels = plan(params)
        folder = transistor.environment_path("SIGNOFF_DIR")
        w = transistor.run(folder / "transistors", [t * 1e-9 for t in photons], segments, end * 1e-9)
        measured = dead.dead_times(w)
        result = run.run_model(model_stimulus(photons, segments, end), params, folder / "model", events=True)
        if len(measured) != len(photons) or len(result.events) != len(photons):
            raise run.ModelError(f"{len(photons)} photons: {len(measured)} events on transistors, "
                                 f"{len(result.events)} in the model")
        errors = []
        for k, (label, (onset, coarse, dly, wid, d_tr), d_model) in enumerate(zip(labels, measured, result.dead_ns)):
            want = ("coarse" if coarse else "fine") + f" d{dly}w{wid}"
            if not label.startswith(want):
                raise run.ModelError(f"event at {onset * 1e9:.3f} ns ran {want}, planned {label}")
            err = d_model - d_tr * 1e9
            if k > 0:                       # the conditioning event is printed, not compared
                errors.append(abs(err))
            print(f"* {label}: onset {onset * 1e9:.3f} ns (phase {onset * 1e9 % params['tclk_ns']:.3f}), "
                  f"transistors {d_tr * 1e9:.3f} ns, model {d_model:.3f} ns, error {err:+.3f} ns")
        report.figure("events", len(errors))
        report.figure("max_error_ns", max(errors))
    except (run.ModelError, transistor.TransistorError, channel.ChannelError, waves.MeasureError) as e:
        print(f"model/agree.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
