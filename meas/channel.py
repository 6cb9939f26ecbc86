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
