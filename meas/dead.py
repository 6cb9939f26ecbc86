"""Dead time of each event of a dead-time bench: onset to re-armed.

Usage (a bench's post script, in the project root):
    python3 -m meas.dead RAWFILE [--worst NAME]

Reads RAWFILE from $SIGNOFF_DIR and prints, for each avalanche in the run,
`d<dly>w<wid>_ns = <dead time>` with the codes read from the code pins at
its onset. Every photon of the deck must give an avalanche, and every
avalanche must re-arm before the next photon; otherwise it stops with an
error (the bench then fails: a dead time that can't be measured is no figure).
With --worst NAME it also prints NAME = the longest dead time of the run.
"""

import argparse
import sys

import numpy as np

from meas import channel, report, waves


def dead_times(w: channel.Waves):
    photons = waves.crossings(w.t, w["v(ph)"], 0.5, "rise")
    onsets = w.onsets()
    if len(onsets) != len(photons):
        raise channel.ChannelError(f"{len(photons)} photons gave {len(onsets)} avalanches")
    found = []
    for k, onset in enumerate(onsets):
        until = photons[k + 1] if k + 1 < len(photons) else None
        rearmed = w.rearmed(onset, until)
        if not np.isfinite(rearmed):
            raise channel.ChannelError(f"the event at {onset * 1e9:.3f} ns did not re-arm before the next photon")
        coarse, dly, wid = w.codes(onset)
        found.append((onset, coarse, dly, wid, rearmed - onset))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("raw")
    parser.add_argument("--worst", help="also print the longest dead time under this name")
    args = parser.parse_args(argv)
    w = channel.Waves.from_run(args.raw)
    events = dead_times(w)
    for onset, coarse, dly, wid, dead in events:
        print(f"* event at {onset * 1e9:.3f} ns, phase {onset % w.corner.tclk * 1e12:.0f} ps, "
              f"{'coarse' if coarse else 'fine'} d{dly}w{wid}: {dead * 1e9:.3f} ns")
        report.figure(f"d{dly}w{wid}_ns", dead, "ns")
    if args.worst:
        report.figure(args.worst, max(dead for *_, dead in events), "ns")


if __name__ == "__main__":
    sys.exit(main())
