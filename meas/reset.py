"""The reset bench's verdict: armed_and_counted; and its false counts.

Usage (the reset bench's post script, in the project root):
    python3 -m meas.reset RAWFILE

Reads RAWFILE from $SIGNOFF_DIR. For each release of rst_n (or, where the
clock is stopped at the release, the clock's restart) it finds the time at
which the channel is armed (anode, ng and row all low) and the next photon
after that. armed_and_counted = 1 only if
  - no avalanche current (above ilatch) lasts longer than one dead time,
  - the channel is armed within one dead time of each release, and
  - the next photon after each re-arm gives an avalanche within 1 ns and a
    counted row pulse within 3 ns of that avalanche's onset.
One dead time is the dead-time rows' bound for the codes in force, the
hold-off plus 8 ns; after a release it is counted from the release plus the
reset synchroniser's two clocks, which a release must pass before the
logic moves at all (the channel's architecture, section "Operation", step
7). Each case's figures are printed before the verdict.

false_counts (a figure apart: armed_and_counted does not read it) is the sum
over the releases of meas/channel.py's false counts (Waves.false_counts),
each release judged from its start (the release, or the clock's restart)
to the next assertion of rst_n or the run's end:
  - counted row pulses (at least 1 ns wide, parted by low gaps of at least
    1 ns) that rise after the start with no avalanche onset in the 3 ns
    before their rise (a count that no avalanche started), plus
  - one if the row pulse that holds the start (the row is high in reset)
    falls later than the start + (2 reset-synchroniser clocks + 1 clock) +
    2 ns (a hold-off run on from the reset, merged with the reset's own
    high).
An avalanche held through reset that the logic takes as an event after the
release is such a count too: its onset lies before the release.
With no release in the run, false_counts is not printed (its row fails).
"""

import argparse
import sys

import numpy as np

from meas import channel, report, waves


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("raw")
    args = parser.parse_args(argv)
    w = channel.Waves.from_run(args.raw)
    c = w.corner
    ok = True
    spans = w.avalanches()
    longest = float(np.max(spans.widths)) if spans.count else 0.0
    limit_av = max(w.holdoff(s) for s in spans.starts) + channel.MARGIN if spans.count else channel.MARGIN
    report.figure("longest_avalanche_ns", longest, "ns")
    if longest > limit_av:
        ok = False
        print(f"* an avalanche lasted {longest * 1e9:.3f} ns, over one dead time ({limit_av * 1e9:.3f} ns)")
    releases = w.releases()
    photons = waves.crossings(w.t, w["v(ph)"], 0.5, "rise")
    false_counts = 0
    for n, release in enumerate(releases):
        start = release
        if waves.value_at(w.t, w["v(clken)"], release) < c.vdd / 2:
            start = waves.first_crossing(w.t, w["v(clken)"], c.vdd / 2, "rise", after=release)
        for _, what in w.false_counts(start, w.next_assertion(release)):
            false_counts += 1
            print(f"* release {n} (start {start * 1e9:.3f} ns): false count: {what}")
        armed = w.armed_from(start)
        allowed = w.rearm_allowance(start)
        report.figure(f"rearm{n}_ns", armed - start if np.isfinite(armed) else 1e-6, "ns")
        if not armed - start <= allowed:
            ok = False
            print(f"* release {n} at {start * 1e9:.3f} ns: armed at {armed * 1e9:.3f} ns, over {allowed * 1e9:.3f} ns")
            continue
        later = photons[photons > armed]
        if not later.size:
            ok = False
            print(f"* release {n}: no photon after the re-arm to count")
            continue
        photon = later[0]
        counted = w.counted(photon)
        report.figure(f"counted{n}", int(counted))
        if not counted:
            ok = False
            print(f"* release {n}: the photon at {photon * 1e9:.3f} ns was not counted")
    if not releases.size:
        ok = False
        print("* the run holds no release of rst_n: false_counts not measured")
    else:
        report.figure("false_counts", false_counts)
    report.figure("armed_and_counted", int(ok))


if __name__ == "__main__":
    sys.exit(main())
