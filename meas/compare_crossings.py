"""Crossings of two runs of one dead-time deck, compared one by one.

Usage (in the project root):
    python3 -m meas.compare_crossings A.raw B.raw

A and B are raw files of the same deck (benches/deadfine.sp or deadcoarse.sp)
run with two solver settings, e.g. with and without device bypass. The corner
comes from the environment, as for every post script (SIGNOFF_VDD, SIGNOFF_VEX,
SIGNOFF_ILATCH, SIGNOFF_TCLK; meas/channel.py).

Compared: every crossing, over the whole run, of every level that the
dead-time measurement reads (meas/channel.py, meas/dead.py) and of the channel's
inner logic nets the decks save for this check:

    photon   v(ph) through 0.5 V, rising (the bench's source: a control)
    spad     i(vspad) through ilatch, both ways (rising = the onset)
    anode    v(anode) through 0.1 vex, both ways (falling = re-armed's anode)
    sense, ng, mr, rch, row   through VDD/2, both ways (ng and row falling =
             re-armed's other two)

Crossings are paired event by event: event k of a run lasts from its k-th
onset to its next (event 0 is before the first onset, reset and power-up), and
the n-th crossing of a signal in one direction in event k of A is paired with
the n-th of the same in event k of B. The two runs must have as many onsets
(else exit 1, no figures). A crossing with no partner in the other run (an
edge or a whole pulse that only one run has) is counted as unpaired and listed
in a comment; it is a larger difference than any shift (and an extra
crossing early in an event pairs that event's later ones of the same signal
one off, so that its shifts there read large too). The dead times of
meas/dead.py are compared event by event, and so are the codes it reads.

Prints, in ps, `shift_max_ps` (the largest |B - A| of a paired crossing),
`shift_<signal>_ps` for each signal, `dead_shift_max_ps` (the largest |B - A|
of a dead time), and the counts `events`, `crossings` (pairs),
`unpaired_crossings` and `code_mismatches`; comment lines (starting with '*')
name the largest crossing shift, each unpaired crossing and each event's dead
times. The figures do not depend on the order of A and B.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from meas import channel, dead, rawfile, report, waves

PS = 1e-12


@dataclass(frozen=True)
class Signal:
    name: str
    vector: str
    level: str          # 'half' (VDD/2), 'anode' (0.1 vex), 'ilatch', or 'photon' (0.5 V)
    directions: tuple[str, ...]


SIGNALS = [
    Signal("photon", "v(ph)", "photon", ("rise",)),
    Signal("spad", "i(vspad)", "ilatch", ("rise", "fall")),
    Signal("anode", "v(anode)", "anode", ("rise", "fall")),
    Signal("sense", "v(xch.sense)", "half", ("rise", "fall")),
    Signal("ng", "v(xch.xfe.ng)", "half", ("rise", "fall")),
    Signal("mr", "v(xch.mr)", "half", ("rise", "fall")),
    Signal("rch", "v(xch.rch)", "half", ("rise", "fall")),
    Signal("row", "v(row)", "half", ("rise", "fall")),
]


class CompareError(Exception):
    """The two runs cannot be compared crossing by crossing."""


@dataclass(frozen=True)
class Shift:
    signal: str
    direction: str
    index: int          # n-th crossing of this signal in this direction
    t_a: float
    t_b: float
    event: int          # 1-based event of A it falls in; 0 before the first onset

    @property
    def delta(self) -> float:
        return self.t_b - self.t_a


def level_of(signal: Signal, corner: channel.Corner) -> float:
    return {"half": corner.vdd / 2, "anode": 0.1 * corner.vex,
            "ilatch": corner.ilatch, "photon": 0.5}[signal.level]


def load(path: str, corner: channel.Corner) -> channel.Waves:
    plot = rawfile.read_raw(path)
    return channel.Waves(plot.time, plot.vectors, corner)


@dataclass(frozen=True)
class Unpaired:
    signal: str
    direction: str
    run: int            # 1 or 2: the run that has it
    t: float
    event: int


def event_of(t: float, onsets: np.ndarray) -> int:
    """1-based index of the last onset at or before t (0 if none)."""
    return int(np.searchsorted(onsets, t, side="right"))


def shifts(a: channel.Waves, b: channel.Waves) -> tuple[list[Shift], list[Unpaired]]:
    """Every crossing of A paired with B's, event by event, and those left
    without a partner; CompareError if the runs' onsets differ in number."""
    onsets_a, onsets_b = a.onsets(), b.onsets()
    if onsets_a.size != onsets_b.size:
        raise CompareError(f"{onsets_a.size} onsets in the first run, {onsets_b.size} in the second")
    paired, unpaired = [], []
    for s in SIGNALS:
        level = level_of(s, a.corner)
        for direction in s.directions:
            ta = waves.crossings(a.t, a[s.vector], level, direction)
            tb = waves.crossings(b.t, b[s.vector], level, direction)
            ea = np.array([event_of(x, onsets_a) for x in ta], dtype=int)
            eb = np.array([event_of(x, onsets_b) for x in tb], dtype=int)
            count = 0
            for event in range(onsets_a.size + 1):
                xa, xb = ta[ea == event], tb[eb == event]
                n = min(xa.size, xb.size)
                paired += [Shift(s.name, direction, count + k, xa[k], xb[k], event) for k in range(n)]
                unpaired += [Unpaired(s.name, direction, 1, x, event) for x in xa[n:]]
                unpaired += [Unpaired(s.name, direction, 2, x, event) for x in xb[n:]]
                count += xa.size
    return paired, unpaired


def compare_dead(a: channel.Waves, b: channel.Waves):
    """[(event, code name, dead A, dead B)] and the number of events whose
    codes differ between the runs."""
    ea, eb = dead.dead_times(a), dead.dead_times(b)
    if len(ea) != len(eb):
        raise CompareError(f"{len(ea)} events in the first run, {len(eb)} in the second")
    rows, mismatches = [], 0
    for k, (x, y) in enumerate(zip(ea, eb), start=1):
        _, coarse, dly, wid, dead_a = x
        _, coarse_b, dly_b, wid_b, dead_b = y
        if (coarse, dly, wid) != (coarse_b, dly_b, wid_b):
            mismatches += 1
        rows.append((k, f"{'coarse ' if coarse else ''}d{dly}w{wid}", dead_a, dead_b))
    return rows, mismatches


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("first", help="raw file of the first run")
    parser.add_argument("second", help="raw file of the second run")
    args = parser.parse_args(argv)
    try:
        corner = channel.Corner.from_environment()
        a, b = load(args.first, corner), load(args.second, corner)
        found, lone = shifts(a, b)
        rows, mismatches = compare_dead(a, b)
    except (CompareError, channel.ChannelError, rawfile.RawFileError, waves.MeasureError) as error:
        print(f"compare_crossings: {error}", file=sys.stderr)
        return 1
    if not found or not rows:
        print("compare_crossings: no event to compare", file=sys.stderr)
        return 1
    worst = max(found, key=lambda s: abs(s.delta))
    print(f"* largest shift: {worst.signal} {worst.direction} no. {worst.index + 1}, event {worst.event}, "
          f"at {worst.t_a * 1e9:.4f} ns (first run): {worst.delta / PS:+.2f} ps")
    for x in lone:
        print(f"* unpaired: {x.signal} {x.direction}, event {x.event}, at {x.t * 1e9:.4f} ns, "
              f"only in the {'first' if x.run == 1 else 'second'} run")
    for k, code, dead_a, dead_b in rows:
        here = [abs(s.delta) for s in found if s.event == k]
        print(f"* event {k} {code}: dead {dead_a * 1e9:.4f} / {dead_b * 1e9:.4f} ns "
              f"({(dead_b - dead_a) / PS:+.2f} ps); largest crossing shift in it {max(here, default=0.0) / PS:.2f} ps")
    report.figure("events", len(rows))
    report.figure("crossings", len(found))
    report.figure("unpaired_crossings", len(lone))
    report.figure("code_mismatches", mismatches)
    report.figure("shift_max_ps", abs(worst.delta), "ps")
    for s in SIGNALS:
        report.figure(f"shift_{s.name}_ps", max(abs(x.delta) for x in found if x.signal == s.name)
                      if any(x.signal == s.name for x in found) else 0.0, "ps")
    report.figure("dead_shift_max_ps", max(abs(d_b - d_a) for _, _, d_a, d_b in rows), "ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
