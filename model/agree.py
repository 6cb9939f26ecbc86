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
(design review R8). Between the fine and the coarse events, one gated case
(the force-off input, the channel's architecture, section "Force-off input
`off` (stage 5)"): `off` high for OFF_HELD (SPAD held off, anode at VDD),
then low, and a fine d4w1 photon at mid-cycle GATED_AT - OFF_AT - OFF_HELD
(~10 ns) after `off`'s fall, so that its event follows the off-recharge (mr
from the gated clock's second edge after the fall) rather than an event;
the same `o` lines drive the model. `off` changes OFF_PHASE after a clock
edge, 1.5 ns before the next. The first event of each range (boundary
less 100 ps) comes 60 ns after the last mr, the history at which the
table's capture offset is measured; the two after it 20 ns after the last
mr (FINE_EVERY 34, COARSE_EVERY 92 ns). Transistor dead times are
meas/dead.py's (onset to re-armed); the model's are its own
(model/channel.sv). Prints one comment line per event, one for the
off-recharge (its mr edge on transistors and in the model: printed, not
compared), and the figures

    events         events compared (7)
    max_error_ns   the largest |model - transistors| dead time

No compared figure depends on the model's uncharacterised hold -> sense
delay (model/channel.sv, hold_sense_ns): the compared event follows the
off-recharge, which resets sense, and while held the logic masks sense
(tests/test_model.py runs this plan at two values of the delay).
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

from meas import channel, dead, report, waves
from model import run, transistor
from model.transistor import Segment

COND_AT = 40.0      # ns: a conditioning photon (fine d4w1, not compared), so that every compared
                    # event follows one of the channel's own events, as in the characterisation
                    # (model/characterise.py, T_COND), not a power-up hold-off
FINE_AT = 112.0     # ns: first fine photon's clock-period base, 60 ns after the conditioning event's mr
                    # (~52 ns), the history at which the table's capture offset is measured
                    # (model/characterise.py, T_PHOTON: its photons 111 to 113 ns), so that the
                    # boundary-100ps event, the first of each range, meets the boundary the table
                    # holds. At 74 ns (22 ns after that mr) the boundary lay over 100 ps earlier at
                    # ss_hot on the logic of issue 24 (the event's detection 0.79 ns against 0.74
                    # at 60 ns), and at 62 ns (11 ns after) on the stage 6 core at tt and ss_hot:
                    # a whole clock (docs/failures.md, "Model table on the stage 6 core" and "A
                    # count of the reset's own")
FINE_EVERY = 34.0   # ns between fine bases: a d4w1 dead time is at most 18 ns (row dead_time_fine_d4),
                    # its mr ~14 ns after the base, so the two fine events after the first come ~20 ns
                    # after the last mr; every base a whole number of clocks (33 ns put the phases half a clock off)
OFF_AT = 200.0      # ns: `off` rises OFF_PHASE after the clock edge after OFF_AT, once the last fine
                    # event (base 180 ns, at most 18 ns) has re-armed
OFF_PHASE = 0.5     # ns after a clock edge: `off` meets the gate's setup at the next edge at every corner
OFF_HELD = 12.0     # ns: `off` high; the anode reaches VDD - 0.1 V within 3 clocks + 3 ns of `off`
                    # (the architecture's figure), so sense is high before `off` falls
GATED_AT = 224.0    # ns: the gated photon's clock-period base, ~10 ns after `off` falls: the
                    # off-recharge's mr at the second gated edge (~3.5 ns), re-armed ~2 ns later
COARSE_AT = 298.0   # ns: codes switch to coarse at COARSE_AT - 2 ns, in a quiet channel: the gated
                    # event (base 224 ns, at most 18 ns) has re-armed by 242 ns, and the first
                    # coarse photon comes 60 ns after its mr (~238 ns), as FINE_AT after the
                    # conditioning event's. At 42 ns after its re-arm (246 ns before) the
                    # boundary-100ps event came a clock later on transistors at ss_hot on the logic
                    # of issue 24; at 18 ns on the stage 6 core; at 7.5 ns on the force-off logic's
                    # core (docs/failures.md)
COARSE_EVERY = 92.0  # ns between coarse bases: at most 88 ns (row dead_time_coarse_d4)
TAIL = 92.0         # ns after the last coarse base
SHIFT = 0.1         # ns either side of the boundary


def off_changes(params: dict[str, float]):
    """The gated case's `off` changes: [(time in ns, level)]."""
    tclk, phase = params["tclk_ns"], params["clk_phase_ns"]
    rise = edge_at_or_after(OFF_AT, phase, tclk) + OFF_PHASE
    return [(rise, 1), (rise + OFF_HELD, 0)]


def edge_at_or_after(t: float, phase: float, tclk: float) -> float:
    """The first clock edge (phase + k tclk) at or after t."""
    return phase + math.ceil((t - phase) / tclk) * tclk


def plan(params: dict[str, float]):
    """(photon times in ns, code segments, end in ns, labels, `off` changes);
    the gated case's photon is last in the fine list (label "fine d4w1 gated")."""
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
        if rng == "fine":
            photons.append(GATED_AT + (boundary + tclk / 2) % tclk - params["onset_ns"])
            labels.append("fine d4w1 gated: mid-cycle after the off-recharge")
    segments = [Segment(0.0, 0, 4, 1), Segment((COARSE_AT - 2.0) * 1e-9, 1, 4, 1)]
    return photons, segments, COARSE_AT + 2 * COARSE_EVERY + TAIL, labels, off_changes(params)


def model_stimulus(photons, segments, end, off=()) -> run.Stimulus:
    stim = run.Stimulus().reset(0.0, 0).reset(transistor.T_RESET * 1e9, 1)
    for s in segments:
        stim.codes(s.start * 1e9, s.coarse, s.dly, s.wid)
    for t, level in off:
        stim.off(t, level)
    return stim.photons(photons).end(end)


def transistor_gated(w, off_rise_s: float, off_fall_s: float):
    """The gated case on transistors: (hold -> sense delay, the clock edge that
    raised the off-recharge's mr), in s. Fails unless hold rose and sense was
    high before `off` fell, and the row stayed low from `off`'s rise to the
    off-recharge's mr."""
    half = w.corner.vdd / 2
    try:
        hold = waves.first_crossing(w.t, w["v(xch.hold)"], half, "rise", after=off_rise_s)
        sense = waves.first_crossing(w.t, w["v(xch.sense)"], half, "rise", after=hold)
        mr = waves.first_crossing(w.t, w["v(xch.mr)"], half, "rise", after=off_fall_s)
    except waves.MeasureError as e:
        raise transistor.TransistorError(f"the gated case: {e}") from None
    if not hold < sense < off_fall_s:
        raise transistor.TransistorError(f"the gated case: hold at {hold * 1e9:.3f} ns, sense at "
                                         f"{sense * 1e9:.3f} ns, not both before off's fall")
    sel = (w.t >= off_rise_s) & (w.t <= mr)
    if w["v(row)"][sel].max() > half:
        raise transistor.TransistorError("the gated case: the row rose while off was high")
    return sense - hold, transistor.edge_before(transistor.clock_edges(w), mr)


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
        photons, segments, end, labels, off = plan(params)
        folder = transistor.environment_path("SIGNOFF_DIR")
        w = transistor.run(folder / "transistors", [t * 1e-9 for t in photons], segments, end * 1e-9,
                           off=[(t * 1e-9, level) for t, level in off])
        measured = dead.dead_times(w)
        result = run.run_model(model_stimulus(photons, segments, end, off), params, folder / "model",
                               events=True, offs=True)
        if result["off_recharges"] != 1 or result["held_lost"] != 0 or result["masked"] != 0:
            raise run.ModelError(f"the model's gated case: {result['off_recharges']:g} off-recharges, "
                                 f"{result['held_lost']:g} held photons, {result['masked']:g} masked onsets "
                                 "(1, 0, 0 planned)")
        off_fall = off[1][0]
        hold_sense, mr_tr = transistor_gated(w, off[0][0] * 1e-9, off_fall * 1e-9)
        print(f"* off-recharge: off {off[0][0]:.3f} to {off_fall:.3f} ns, mr edge on transistors "
              f"{mr_tr * 1e9:.3f} ns, model {result.offs[0, 1]:.3f} ns; hold -> sense on transistors "
              f"{hold_sense * 1e9:.3f} ns, the model's uncharacterised delay "
              f"{result['hold_sense_ns']:.3f} ns (printed, not compared)")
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
