"""Energy per counted avalanche from the 1.8 V supply, split by block.

Usage (the energy bench's post script, in the project root):
    python3 -m meas.energy RAWFILE

Reads RAWFILE from $SIGNOFF_DIR (benches/energy.sp): the idle window is
60-100 ns, the events' window 105-345 ns. pj_per_count is the supply energy
over the events' window less the idle power over the same time, per counted
row pulse; each cell's share (the drawn core, the row driver, the logic) is
taken the same way from its own ammeter.
"""

import argparse
import sys

import numpy as np

from meas import channel, report

IDLE = (60e-9, 100e-9)   # twenty clocks, after a power-up hold-off if the quench loop came up set
EVENTS = (105e-9, 345e-9)
BLOCKS = ("core", "rowdrv", "logic")


STEP = 30e-12   # integration grid (the waveform is interpolated onto it)


def window_energy(t, power, span):
    grid = np.linspace(span[0], span[1], int(round((span[1] - span[0]) / STEP)) + 1)
    return np.trapezoid(np.interp(grid, t, power), grid)


def above_idle(t, current, vdd):
    """current: drawn from the supply, positive."""
    power = current * vdd
    idle = window_energy(t, power, IDLE) / (IDLE[1] - IDLE[0])
    return window_energy(t, power, EVENTS) - idle * (EVENTS[1] - EVENTS[0]), idle / vdd


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("raw")
    args = parser.parse_args(argv)
    w = channel.Waves.from_run(args.raw)
    vdd = w.corner.vdd
    if w.t[0] > IDLE[0] or w.t[-1] < EVENTS[1]:
        raise channel.ChannelError(f"the run ({w.t[0] * 1e9:.1f} to {w.t[-1] * 1e9:.1f} ns) does not cover the windows")
    starts, _ = w.rows(channel.MIN_WIDTH)
    counted = int(np.sum((starts >= EVENTS[0]) & (starts <= EVENTS[1])))
    if counted == 0:
        raise channel.ChannelError("no counted event in the energy window")
    total, idle_current = above_idle(w.t, -w["i(vdd)"], vdd)   # a source's current is negative while it delivers
    report.figure("counted", counted)
    report.figure("idle_ua", idle_current, "uA")
    report.figure("pj_per_count", total / counted, "pJ")
    for block in BLOCKS:
        energy, _ = above_idle(w.t, w[f"i(vi{block})"], vdd)   # an ammeter from VDD: positive into the block
        report.figure(f"{block}_pj", energy / counted, "pJ")


if __name__ == "__main__":
    sys.exit(main())
