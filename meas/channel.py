"""Event measurements of the whole channel, as the channel's architecture
defines them (section "Blocks, ports, budgets", its definitions):

- onset: the SPAD's conduction current (through the bench's vspad) rising
  through ilatch.
- re-armed: the latest of the anode back below 0.1 vex (90 % of the excess
  bias restored), MR's gate ng below VDD/2 and the row below VDD/2, each the
  first such falling crossing after the event's start.
- hold-off: (dly + max(wid, 1)) x step, step = tclk (fine) or 8 tclk
  (coarse), with the codes read from the code pins at the event's start:
  dly = 0 starts the recharge pulse at the synchronising edge E0 itself
  (the channel's architecture, section "Operation", its code rules), and
  wid = 0 acts as 1.

- after a release of reset (rst_n rising through VDD/2; where the clock is
  stopped across it, the clock's restart): the channel must be armed within
  one dead time plus the reset synchroniser's two clocks, which a release
  must pass before the logic moves at all (the channel's architecture,
  section "Operation", step 7).
- a false count after a release at `start`, up to `until` (the next
  assertion of rst_n, or the run's end): a counted row pulse (Waves.rows
  with MIN_WIDTH) that rises after `start` with no avalanche onset in the
  3 ns before its rise (CLAIM; on or before the rise); and, once, the row
  pulse that holds `start` (the row is high in reset) if it ends later than
  `start` + (2 reset-synchroniser clocks + 1 clock) + 2 ns (RUN_ON): a
  hold-off run on from the reset, merged with the reset's own high.
- a photon counted: it gives an avalanche onset within 1 ns and a counted
  row pulse that rises within 4 ns of the photon and within 3 ns of that
  onset.

The corner's figures come from the environment that signoff sets for a post
script (SIGNOFF_VDD, SIGNOFF_VEX, SIGNOFF_ILATCH, SIGNOFF_TCLK); a missing one
is an error.
"""

from __future__ import annotations

import os
from dataclasses import dataclass

import numpy as np

from meas import rawfile, waves

EPS = 1e-12        # an event's own edge at its start is not its settling
MARGIN = 8e-9      # the dead-time rows' allowance over the hold-off: one dead time is hold-off + MARGIN
MIN_WIDTH = 1e-9   # half a clock: a row pulse or low gap shorter than this is not counted
RESET_SYNC_CLOCKS = 2   # the reset synchroniser's clocks between a release and the logic's first move
CLAIM = 3e-9       # a count's rise at most this long after its avalanche's onset (as the train's and reset's counted)
RUN_ON = 2e-9      # allowance on the reset's row pulse past the release + RESET_SYNC_CLOCKS + 1 clocks


class ChannelError(Exception):
    """The waveforms do not hold what the measurement needs."""


@dataclass(frozen=True)
class Corner:
    vdd: float
    vex: float
    ilatch: float
    tclk: float

    @classmethod
    def from_environment(cls) -> "Corner":
        values = {}
        for name in ("vdd", "vex", "ilatch", "tclk"):
            text = os.environ.get(f"SIGNOFF_{name.upper()}")
            if text is None:
                raise ChannelError(f"SIGNOFF_{name.upper()} is not set: the corner's {name} is unknown")
            values[name] = float(text)
        return cls(**values)


class Waves:
    """The saved vectors of a channel bench, by the names the decks use."""

    def __init__(self, t, vectors, corner: Corner, ng="v(xch.xfe.ng)"):
        self.t, self.v, self.corner = np.asarray(t), vectors, corner
        self.ng_name = ng

    @classmethod
    def from_run(cls, filename: str) -> "Waves":
        """The raw file `filename` of the bench's run folder ($SIGNOFF_DIR), at
        the corner that signoff sets in the environment."""
        plot = rawfile.read_from_run(filename)
        return cls(plot.time, plot.vectors, Corner.from_environment())

    def __getitem__(self, name):
        try:
            return np.asarray(self.v[name])
        except KeyError:
            raise ChannelError(f"the raw file holds no vector {name}") from None

    def onsets(self) -> np.ndarray:
        return waves.crossings(self.t, self["i(vspad)"], self.corner.ilatch, "rise")

    def avalanches(self) -> waves.Pulses:
        """Intervals in which the SPAD conducts more than ilatch."""
        return waves.pulses(self.t, self["i(vspad)"], self.corner.ilatch)

    def conditions(self):
        c = self.corner
        return [("anode", self.t, self["v(anode)"], 0.1 * c.vex, "fall"),
                ("ng", self.t, self[self.ng_name], c.vdd / 2, "fall"),
                ("row", self.t, self["v(row)"], c.vdd / 2, "fall")]

    def rearmed(self, start: float, until: float | None = None) -> float:
        """Re-armed time of the event that starts at `start` (math.inf if it
        never re-arms before `until` or the end of the run)."""
        try:
            return waves.settled(start + EPS, self.conditions(), until=until)[0]
        except waves.MeasureError:
            return float("inf")

    def armed_from(self, after: float) -> float:
        """First time at or after `after` when anode, ng and row are all low."""
        c = self.corner
        low = ((self["v(anode)"] < 0.1 * c.vex) & (self[self.ng_name] < c.vdd / 2)
               & (self["v(row)"] < c.vdd / 2) & (self.t >= after))
        hits = np.nonzero(low)[0]
        return float(self.t[hits[0]]) if hits.size else float("inf")

    def bit(self, name, when) -> int:
        return int(waves.value_at(self.t, self[f"v({name})"], when) > self.corner.vdd / 2)

    def codes(self, when) -> tuple[int, int, int]:
        """(coarse, dly, wid) on the code pins at `when`."""
        dly = sum(self.bit(f"dly{b}", when) << b for b in range(5))
        wid = sum(self.bit(f"wid{b}", when) << b for b in range(5))
        return self.bit("coarse", when), dly, wid

    def holdoff(self, when) -> float:
        coarse, dly, wid = self.codes(when)
        step = self.corner.tclk * (8 if coarse else 1)
        return (dly + max(wid, 1)) * step

    def rows(self, min_width) -> tuple[np.ndarray, np.ndarray]:
        """Counted row pulses (starts, ends): a low gap shorter than min_width
        does not part two pulses, and a pulse shorter than min_width is not
        counted. Returns the kept pulses' starts and ends."""
        p = waves.pulses(self.t, self["v(row)"], self.corner.vdd / 2, 0.0)
        starts, ends = list(p.starts), list(p.ends)
        merged_s, merged_e = [], []
        for s, e in zip(starts, ends):
            if merged_e and s - merged_e[-1] < min_width:
                merged_e[-1] = e
            else:
                merged_s.append(s)
                merged_e.append(e)
        s, e = np.array(merged_s), np.array(merged_e)
        keep = (e - s) >= min_width
        return s[keep], e[keep]

    def releases(self) -> np.ndarray:
        """Releases of reset: rst_n rising through VDD/2."""
        return waves.crossings(self.t, self["v(rst_n)"], self.corner.vdd / 2, "rise")

    def next_assertion(self, after: float) -> float:
        """rst_n's next fall through VDD/2 after `after`, or the run's end."""
        return waves.first_crossing(self.t, self["v(rst_n)"], self.corner.vdd / 2, "fall",
                                    after=after, default=float(self.t[-1]))

    def rearm_allowance(self, start: float) -> float:
        """The longest re-arm after a release at `start`: one dead time of the
        codes in force (hold-off + MARGIN) plus the reset synchroniser's two
        clocks."""
        return self.holdoff(start) + MARGIN + RESET_SYNC_CLOCKS * self.corner.tclk

    def counted(self, photon: float) -> bool:
        """The photon at `photon` gives an avalanche onset within 1 ns and a
        counted row pulse (rows(MIN_WIDTH)) rising within 4 ns of the photon
        and within CLAIM of that onset."""
        onsets = self.onsets()
        rises, _ = self.rows(MIN_WIDTH)
        onset = onsets[(onsets >= photon) & (onsets <= photon + 1e-9)]
        rise = rises[(rises >= photon) & (rises <= photon + 4e-9)]
        return bool(onset.size and rise.size and rise[0] - onset[0] <= CLAIM)

    def false_counts(self, start: float, until: float | None = None) -> list[tuple[float, str]]:
        """Counts after a release of reset at `start` that no avalanche
        started, up to `until` (the run's end if None): [(time, what)].

        - each counted row pulse rising in (start, until] with no avalanche
          onset in [rise - CLAIM, rise];
        - the counted row pulse that holds `start` (rises at or before it,
          falls after it), once, if it falls later than start +
          (RESET_SYNC_CLOCKS + 1) clocks + RUN_ON: a hold-off run on from the
          reset (a pulse still high at the run's end falls there).
        """
        until = float(self.t[-1]) if until is None else until
        starts, ends = self.rows(MIN_WIDTH)
        onsets = self.onsets()
        found = []
        limit = start + (RESET_SYNC_CLOCKS + 1) * self.corner.tclk + RUN_ON
        for s, e in zip(starts, ends):
            if s <= start < e and e > limit:
                found.append((e, f"the reset's row pulse falls at {e * 1e9:.3f} ns, "
                                 f"after {limit * 1e9:.3f} ns (its start + 3 clocks + 2 ns)"))
            elif start < s <= until and not np.any((onsets >= s - CLAIM) & (onsets <= s)):
                found.append((s, f"a row pulse rises at {s * 1e9:.3f} ns with no avalanche onset "
                                 f"in the {CLAIM * 1e9:.0f} ns before it"))
        return found
