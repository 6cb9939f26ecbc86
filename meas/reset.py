"""The reset bench's verdict: armed_and_counted.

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
channel's own synchroniser can take a held avalanche (the channel's
architecture, section "Operation", step 7). Each case's figures are printed
before the verdict.
"""

import argparse
import sys

import numpy as np

from meas import channel, report, waves

RESET_SYNC_CLOCKS = 2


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
    releases = waves.crossings(w.t, w["v(rst_n)"], c.vdd / 2, "rise")
    photons = waves.crossings(w.t, w["v(ph)"], 0.5, "rise")
    onsets = w.onsets()
    row_rises, _ = w.rows(channel.MIN_WIDTH)   # counted row pulses only, as in the train bench
    for n, release in enumerate(releases):
        start = release
        if waves.value_at(w.t, w["v(clken)"], release) < c.vdd / 2:
            start = waves.first_crossing(w.t, w["v(clken)"], c.vdd / 2, "rise", after=release)
        armed = w.armed_from(start)
        allowed = w.holdoff(start) + channel.MARGIN + RESET_SYNC_CLOCKS * c.tclk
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
        onset = onsets[(onsets >= photon) & (onsets <= photon + 1e-9)]
        rise = row_rises[(row_rises >= photon) & (row_rises <= photon + 4e-9)]
        counted = bool(onset.size and rise.size and rise[0] - onset[0] <= 3e-9)
        report.figure(f"counted{n}", int(counted))
        if not counted:
            ok = False
            print(f"* release {n}: the photon at {photon * 1e9:.3f} ns was not counted")
    if not releases.size:
        ok = False
        print("* the run holds no release of rst_n")
    report.figure("armed_and_counted", int(ok))


if __name__ == "__main__":
    sys.exit(main())
