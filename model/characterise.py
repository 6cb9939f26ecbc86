"""Characterises the channel on transistors for the model's corner table.

Two steps (`make model-params` runs both):

    python3 -m model.characterise run
        signoff's command bench `modelchar`, once per corner: transistor runs
        of single events (fine, dly 4, wid 1) with the photon swept over one
        clock period by bisection; prints the corner's figures and writes
        them to $SIGNOFF_DIR/params_row.csv.

    python3 -m model.characterise run --view cosim
        the same with the logic as RTL through d_cosim (the train bench's
        view: no kit-cell delays), signoff's command bench `modelcharcosim`,
        at tt only; its row is named tt_cosim. Only the replay of the train
        bench's photons (tests/test_model.py) uses it: the train's
        transistors ran that view.

    python3 -m model.characterise collect FOLDER COSIM_FOLDER [--out model/params.csv]
        gathers the five corners' rows from FOLDER/spec/modelchar/CORNER/
        and tt_cosim from COSIM_FOLDER/spec/modelcharcosim/tt/ (signoff
        sim's --out folders of the two benches) into the committed table
        model/params.csv.

The figures (times in ns; "edge" is the clk pin's rising crossing of VDD/2):

    tclk_ns           the bench clock's period (the corner's tclk)
    clk_phase_ns      clock edges lie at clk_phase + k tclk
    onset_ns          photon (ph through 0.5 V) to onset (SPAD current
                      through ilatch)
    detect_ns         onset to `sense` rising through VDD/2
    capture_ns        capture offset (design review R8): onset to the clock
                      edge that captures it when the onset lies on the
                      synchroniser's capture boundary. An onset at most this
                      long before an edge is captured by that edge; a later
                      one by the next. Found by bisection: the photon is
                      swept over one clock period, each run halving the span
                      in which the edge that raises `mr` moves by one clock
    capture_span_ps   width of the final bisection span (onset times)
    capture_clocks    clocks from that capturing edge to the edge that
                      raises `mr` (fine, dly 4): the logic's latency, which
                      the model's RTL must reproduce
    live_ns           edge raising mr to the anode falling below the
                      live-again level (SPAD excess 0.185 V: the avalanche
                      sustains itself again, R9)
    sense_fall_ns     edge raising mr to `sense` falling through VDD/2
    recharge_ns       edge raising mr to the anode below 0.1 vex
    rearm_ns          edge ending rch to re-armed (meas/channel.py: the
                      latest of anode below 0.1 vex, ng and row below VDD/2;
                      clock tree, clock-to-Q, the dead gate, the row driver
                      and MR's gate: design review S2)

Every figure but the capture offset is the median over the bisection's runs
(each run is one event); the spread over them is printed as NAME_spread_ps.
The number of halvings is fixed (HALVINGS), never a time limit.
"""

from __future__ import annotations

import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

from meas import report
from model import transistor
from model.transistor import Segment

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold"]
FIELDS = ["corner", "tclk_ns", "clk_phase_ns", "onset_ns", "detect_ns", "capture_ns", "capture_span_ps",
          "capture_clocks", "live_ns", "sense_fall_ns", "recharge_ns", "rearm_ns"]
HALVINGS = 8            # 2 ns / 2^8 = 7.8 ps
T_COND = 40e-9          # a photon-made event before the sweep's photon, so that the swept
                        # photon's history is one of the channel's own events, not a power-up
                        # hold-off (a quench loop that came up set at power-up: its `mr` at
                        # 25.6 to 28.0 ns after t = 0, and whether it comes depends on the
                        # whole netlist's operating point). The capture boundary moves with
                        # the time since the last recharge (see T_PHOTON), and lay 0.1 ns
                        # earlier after a power-up hold-off (1.5 ns after one at ss_hot,
                        # 14.6 ns after one at ff_hot; docs/failures.md)
T_PHOTON = 111e-9       # first photon time of the sweep: 60 ns after the conditioning event's
                        # `mr` (~51 ns). The boundary's onset phase against the time since
                        # the last `mr` (11, 25, 60, 120 ns), measured: 0.19 to 0.24 ns at
                        # ss_hot, 0.30 to 0.34 ns at ff_hot, 0.18 (17 ns) to 0.25 ns (25 and
                        # 60 ns) at tt, and later after a coarse event at tt (modelagree); 60 ns
                        # lies inside each range, and at the rate row's 3 Mc/s most photons
                        # come longer than that after the last recharge (docs/failures.md)
RUN_AFTER = 20e-9       # a run ends this long after its photon (fine d4w1 re-arms in 18 ns at most)
CODES = [Segment(0.0, 0, 4, 1)]   # fine, dly 4, wid 1: the shortest code of modelagree. With
                                  # dly 1 (mr 5 to 7 ns after onset) the anode recharged more
                                  # slowly and the row fell later: re-arm 0.55 ns later than at
                                  # dly 4 (ss_cold), so the table is taken at dly 4


def one_event(folder: Path, photon: float, v_live: float, view: str):
    """(the event of the swept photon, after the conditioning one; the run's clock edges)."""
    w = transistor.run(folder, [T_COND, photon], CODES, photon + RUN_AFTER, view=view)
    found = transistor.events(w, v_live)
    if len(found) != 2:
        raise transistor.TransistorError(f"{folder}: {len(found)} events for the conditioning photon and one swept")
    return found[1], transistor.clock_edges(w)


def characterise(run_dir: Path, corner, view: str = "netlist") -> dict:
    tclk = corner.tclk
    v_live = transistor.live_level(corner, float(os.environ["SIGNOFF_RBRK"]),
                                   float(os.environ["SIGNOFF_VN"]))
    runs, edges = [], None

    def at(photon):
        nonlocal edges
        ev, edges = one_event(run_dir / f"run{len(runs):02d}", photon, v_live, view)
        runs.append(ev)
        print(f"* photon {photon * 1e9:.4f} ns: onset {ev.onset * 1e9:.4f}, mr edge "
              f"{ev.mr_edge * 1e9:.4f}, dead {ev.dead * 1e9:.4f} ns", flush=True)
        return ev

    lo, hi = T_PHOTON, T_PHOTON + tclk
    ev_lo, ev_hi = at(lo), at(hi)
    if abs(ev_hi.mr_edge - ev_lo.mr_edge - tclk) > tclk / 4:
        raise transistor.TransistorError(
            f"a photon one clock later moved mr by {(ev_hi.mr_edge - ev_lo.mr_edge) * 1e9:.3f} ns, not one clock")
    for _ in range(HALVINGS):
        mid = (lo + hi) / 2
        ev = at(mid)
        if abs(ev.mr_edge - ev_lo.mr_edge) < tclk / 2:
            lo, ev_lo = mid, ev
        elif abs(ev.mr_edge - ev_hi.mr_edge) < tclk / 2:
            hi, ev_hi = mid, ev
        else:
            raise transistor.TransistorError(f"photon {mid * 1e9:.4f} ns: mr edge at neither bracket's edge")
    boundary = (ev_lo.onset + ev_hi.onset) / 2
    # the clock is the same in every run: the last run's edges serve
    capture_edge = float(edges[edges >= boundary][0])
    clocks = (ev_lo.mr_edge - capture_edge) / tclk
    if abs(clocks - round(clocks)) > 0.1:
        raise transistor.TransistorError(f"mr edge {clocks:.3f} clocks after the capturing edge")

    def median(values):
        return float(np.median(values))

    def spread(values):
        return float(np.max(values) - np.min(values))

    per_run = {
        "onset_ns": [e.onset - e.photon for e in runs],
        "detect_ns": [e.sense - e.onset for e in runs],
        "live_ns": [e.live - e.mr_edge for e in runs],
        "sense_fall_ns": [e.sense_fall - e.mr_edge for e in runs],
        "recharge_ns": [e.recharged - e.mr_edge for e in runs],
        "rearm_ns": [e.rearmed - e.rch_edge for e in runs],
    }
    row = {
        "tclk_ns": tclk * 1e9,
        "clk_phase_ns": float(np.median(np.mod(edges, tclk))) * 1e9,
        "capture_ns": (capture_edge - boundary) * 1e9,
        "capture_span_ps": (ev_hi.onset - ev_lo.onset) * 1e12,
        "capture_clocks": int(round(clocks)),
    }
    for name, values in per_run.items():
        row[name] = median(values) * 1e9
        row[name.replace("_ns", "_spread_ps")] = spread(values) * 1e12
    return row


def cmd_run(args):
    from meas import channel
    run_dir = transistor.environment_path("SIGNOFF_DIR")
    corner_name = os.environ.get("SIGNOFF_CORNER")
    if not corner_name:
        raise transistor.TransistorError("SIGNOFF_CORNER is not set")
    if args.view != "netlist":
        corner_name += f"_{args.view}"
    row = characterise(run_dir, channel.Corner.from_environment(), args.view)
    for name, value in row.items():
        report.figure(name, value)
    with open(run_dir / "params_row.csv", "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(FIELDS)
        out.writerow([corner_name] + [fmt(row[name]) for name in FIELDS[1:]])


def fmt(value) -> str:
    return str(value) if isinstance(value, int) else f"{value:.4f}"


def cmd_collect(args):
    rows = []
    for corner in CORNERS + ["tt_cosim"]:
        bench, at = ("modelcharcosim", "tt") if corner == "tt_cosim" else ("modelchar", corner)
        folder = Path(args.cosim_folder if corner == "tt_cosim" else args.folder)
        path = folder / "spec" / bench / at / "params_row.csv"
        if not path.is_file():
            raise SystemExit(f"model/characterise.py: {path} is missing: the corner {corner} was not characterised")
        with open(path, newline="") as f:
            found = list(csv.DictReader(f))
        if len(found) != 1 or list(found[0]) != FIELDS or found[0]["corner"] != corner:
            raise SystemExit(f"model/characterise.py: {path} is not one row of {corner}")
        rows.append(found[0])
    out = Path(args.out)
    with open(out, "w", newline="") as f:
        f.write("# Generated by model/characterise.py (make model-params) from transistor runs of the "
                "whole channel (signoff sim ... modelchar modelcharcosim); do not edit. Times in ns; "
                "tt_cosim: tt with the logic as RTL through d_cosim (the train bench's view). "
                f"Logic and core of commit {args.commit}.\n")
        writer = csv.DictWriter(f, FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {out} ({len(rows)} corners)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("run", help="one corner, as signoff's command bench modelchar")
    one.add_argument("--view", choices=sorted(transistor.WIRING), default="netlist",
                     help="the logic's view: kit-cell netlist, or RTL through d_cosim")
    collect = sub.add_parser("collect", help="write model/params.csv from the five corners' rows")
    collect.add_argument("folder", help="signoff sim's --out folder of the modelchar runs")
    collect.add_argument("cosim_folder", help="signoff sim's --out folder of the modelcharcosim run")
    collect.add_argument("--out", default="model/params.csv")
    collect.add_argument("--commit", required=True,
                         help="the commit whose logic and core were characterised (named in the table's header)")
    args = parser.parse_args(argv)
    try:
        {"run": cmd_run, "collect": cmd_collect}[args.command](args)
    except transistor.TransistorError as e:
        print(f"model/characterise.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
