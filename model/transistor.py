"""Transistor runs of the whole channel for the model's benches.

A command bench (signoff/channel.toml: modelchar, modelagree) runs in the
project's root with the corner in the environment and $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR set. This module writes the deck's two
generated parts into the run folder beside benches/model/event.sp, runs
ngspice there (one thread, the SPAD's OSDI), and measures one event of the
raw file with meas/channel.py's definitions:

    onset      SPAD current rising through ilatch
    re-armed   the latest of anode below 0.1 vex, ng below VDD/2, row below VDD/2

and, for the model's table, the clock edges that launch `mr` and end `rch`
(the last rising crossing of the clk pin at VDD/2 before each).
"""

from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas import channel, rawfile, waves

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "model" / "event.sp"
OSDI = ROOT / "build" / "models" / "spad.osdi"
# The channel's wiring, by the logic's view: "netlist" (kit cells, as signoff
# gives the cell holdoff) or "cosim" (rtl/holdoff.sv through d_cosim, the
# train bench's view, from build/holdoff/holdoff.vvp).
WIRING = {
    "netlist": [ROOT / "cells" / "frontend.spice", ROOT / "cells" / "channel.spice"],
    "cosim": [ROOT / "cells" / "frontend.spice", ROOT / "cells" / "holdoff_cosim.spice",
              ROOT / "cells" / "channel_cosim.spice"],
}
TOP = {"netlist": "channel", "cosim": "channel_cosim"}

T_RESET = 10e-9        # reset released here (as in benches/deadfine.sp)
PH_EDGE = 10e-12       # photon pulse: 0 -> 1 V in 10 ps, 100 ps wide (as benches/photon_train.py)
PH_WIDTH = 100e-12
CODE_EDGE = 50e-12     # code pins switch in 50 ps

_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE | re.MULTILINE)


class TransistorError(Exception):
    """A transistor run that failed or does not hold the event asked for."""


def environment_path(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise TransistorError(f"{name} is not set: run this as a signoff command bench")
    return Path(value)


def channel_top(header: Path, netlist: Path, view: str = "netlist") -> str:
    """The kit's models and the cells as signoff gives them, then the wiring
    of the channel in the logic's view, without its includes, as the
    subcircuit `channel` ($ROOT in the d_cosim view's sim_args is the
    project's root, as signoff sets it for a deck)."""
    parts = [f".include {header}", f".include {netlist}"]
    for path in WIRING[view]:
        body = [line.replace("$ROOT", str(ROOT)) for line in path.read_text().splitlines()
                if not line.lower().startswith(".include")]
        parts.append(f"* {path.relative_to(ROOT)} without its .include lines\n" + "\n".join(body))
    text = "\n".join(parts) + "\n"
    if TOP[view] != "channel":   # the deck calls `channel`: the same ports, the same inner names
        text = re.sub(rf"^(\.subckt|\.ends)\s+{TOP[view]}\b", r"\1 channel", text, flags=re.MULTILINE | re.IGNORECASE)
    return text


@dataclass(frozen=True)
class Segment:
    """Codes in force from `start` on (s); coarse is 0 or 1."""
    start: float
    coarse: int
    dly: int
    wid: int


def pwl(name: str, node: str, points) -> str:
    return f"{name} {node} 0 pwl(\n" + "\n".join(f"+ {t:.6e} {v}" for t, v in points) + " )"


def stimulus(photons, segments, t_end: float, off=()) -> str:
    """Reset, photon pulses (rising through 0.5 V at each given time), code
    pins per segment, the force-off input `off` ((time in s, level 0 or 1)
    changes, in time order, each over CODE_EDGE from its time; low from 0),
    and the run's end."""
    photons = sorted(photons)
    if not segments or segments[0].start != 0:
        raise TransistorError("the first code segment must start at 0")
    lines = [f"vrst rst_n 0 pwl(0 0 {T_RESET:.6e} 0 {T_RESET + CODE_EDGE:.6e} {{vdd}})"]
    pts = [(0.0, 0)]
    for t in photons:
        start = t - PH_EDGE / 2          # the 0 -> 1 V edge crosses 0.5 V at t
        pts += [(start, 0), (start + PH_EDGE, 1), (start + PH_WIDTH, 1), (start + PH_WIDTH + PH_EDGE, 0)]
    lines.append(pwl("vph", "ph", pts))

    def bit(value_of):
        out, last = [], None
        for s in segments:
            level = "{vdd}" if value_of(s) else "0"
            if last is None:
                out.append((0.0, level))
            elif level != last:
                out += [(s.start, last), (s.start + CODE_EDGE, level)]
            last = level
        return out

    lines.append(pwl("vcoarse", "coarse", bit(lambda s: s.coarse)))
    for b in range(5):
        lines.append(pwl(f"vdly{b}", f"dly{b}", bit(lambda s, b=b: s.dly >> b & 1)))
        lines.append(pwl(f"vwid{b}", f"wid{b}", bit(lambda s, b=b: s.wid >> b & 1)))
    pts, level = [(0.0, "0")], 0
    for t, new in off:
        if new not in (0, 1) or t <= pts[-1][0]:
            raise TransistorError(f"off: ({t}, {new}) is not a later change to 0 or 1")
        if new != level:
            pts += [(t, "{vdd}" if level else "0"), (t + CODE_EDGE, "{vdd}" if new else "0")]
            level = new
    lines.append(pwl("voff", "off", pts))
    lines.append(f".param t_end={t_end:.6e}")
    return "\n".join(lines) + "\n"


def run(folder: Path, photons, segments, t_end: float, name: str = "event",
        view: str = "netlist", off=()) -> channel.Waves:
    """Runs benches/model/event.sp in `folder` (a subfolder of the run
    folder) and returns its waves at the environment's corner; `off` as
    stimulus() takes it."""
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    if not OSDI.is_file():
        raise TransistorError(f"{OSDI} is missing: run make first")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"osdi '{OSDI}'\nset num_threads=1\nset ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (folder / "channel_top.spice").write_text(channel_top(header, netlist, view))
    (folder / "stimulus.spice").write_text(stimulus(photons, segments, t_end, off))
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.read_text())
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise TransistorError(f"ngspice exited with {proc.returncode} in {folder}:\n{log[-2000:]}")
    if _ERROR.search(log):
        raise TransistorError(f"ngspice reported an error in {folder}:\n{log[-2000:]}")
    plot = rawfile.read_raw(folder / "event.raw")
    return channel.Waves(plot.time, plot.vectors, channel.Corner.from_environment())


def clock_edges(w: channel.Waves) -> np.ndarray:
    """Rising crossings of the clk pin at VDD/2."""
    return waves.crossings(w.t, w["v(clk)"], w.corner.vdd / 2, "rise")


def edge_before(edges: np.ndarray, when: float) -> float:
    """The last clock edge before `when` (the edge that launched a flop's change)."""
    before = edges[edges < when]
    if before.size == 0:
        raise TransistorError(f"no clock edge before {when * 1e9:.3f} ns")
    return float(before[-1])


@dataclass(frozen=True)
class Event:
    """One event on transistors, times in s."""
    photon: float       # v(ph) rising through 0.5 V
    onset: float        # SPAD current rising through ilatch
    sense: float        # sense rising through VDD/2
    mr_edge: float      # clock edge that raised mr
    live: float         # anode falling through the live-again level after mr
    sense_fall: float   # sense falling through VDD/2 after mr
    recharged: float    # anode falling through 0.1 vex after mr
    rch_edge: float     # clock edge that ended rch
    rearmed: float      # meas/channel.py's re-armed

    @property
    def dead(self) -> float:
        return self.rearmed - self.onset


def live_level(corner: channel.Corner, rbrk: float, vn: float) -> float:
    """Anode voltage below which the SPAD avalanches again: the excess at which
    the Mita I-V's breakdown current equals ilatch, vex_d = vn ln(exp(ilatch
    rbrk / vn) - 1) (0.185 V for the bench SPAD), below the full excess."""
    return corner.vex - vn * np.log(np.expm1(corner.ilatch * rbrk / vn))


def events(w: channel.Waves, v_live: float):
    """Every event that a photon of the run started, in order."""
    c = w.corner
    edges = clock_edges(w)
    photons = waves.crossings(w.t, w["v(ph)"], 0.5, "rise")
    onsets = w.onsets()
    found = []
    for p in photons:
        later = onsets[onsets >= p]
        if later.size == 0 or later[0] > p + 1e-9:
            raise TransistorError(f"the photon at {p * 1e9:.3f} ns gave no avalanche")
        onset = float(later[0])

        def first(name, level, direction, after):
            return waves.first_crossing(w.t, w[name], level, direction, after=after)

        try:
            sense = first("v(xch.sense)", c.vdd / 2, "rise", onset)
            mr = first("v(xch.mr)", c.vdd / 2, "rise", onset)
            mr_edge = edge_before(edges, mr)
            live = first("v(anode)", v_live, "fall", mr_edge)
            sense_fall = first("v(xch.sense)", c.vdd / 2, "fall", mr_edge)
            recharged = first("v(anode)", 0.1 * c.vex, "fall", mr_edge)
            rch_fall = first("v(xch.rch)", c.vdd / 2, "fall", mr)
        except waves.MeasureError as e:
            raise TransistorError(f"event at {onset * 1e9:.3f} ns: {e}") from None
        rearmed = w.rearmed(onset)
        if not np.isfinite(rearmed):
            raise TransistorError(f"the event at {onset * 1e9:.3f} ns never re-armed")
        found.append(Event(float(p), onset, sense, mr_edge, live, sense_fall, recharged,
                           edge_before(edges, rch_fall), rearmed))
    return found
