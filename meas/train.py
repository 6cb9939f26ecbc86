"""Counts of the photon-train bench.

Usage (the train bench's post script, in the project root):
    python3 -m meas.train RAWFILE PHOTONS_CSV

Reads RAWFILE from $SIGNOFF_DIR and the train's photon list (written by
benches/photon_train.py) and prints:

    avalanches           SPAD current rising through ilatch
    counted              row pulses at least 1 ns wide, parted by low gaps
                         at least 1 ns long (a shorter dip parts nothing)
    counted_ratio        counted / avalanches
    unarmed_events       events not re-armed within hold-off + 8 ns of their
                         start, where no new avalanche began first
    photons_under_mr     photons arriving while MR's gate is above VDD/2
    photons_after_rearm  photons arriving within 1 ns after a re-arm
    shortest_gap_ns      the shortest low gap between counted row pulses
    max_charge_pc        the largest SPAD charge of one avalanche (R3)

An event starts at its avalanche's onset; an avalanche that begins while the
previous event is still dead (late in its recharge pulse, or under MR) is
taken by the logic as a new event when the previous event's recharge pulse
ends (the later of its row and MR's gate falling), so its event starts there
(the channel's architecture, section "Operation", step 6).
"""

import argparse
import sys

import numpy as np

from meas import channel, report, waves

AFTER_REARM = 1e-9   # window for photons_after_rearm


def read_photons(path):
    photons = []
    for line in open(path):
        if line.startswith("ph,"):
            photons.append(float(line.split(",")[1]))
    if not photons:
        raise channel.ChannelError(f"{path} holds no photon")
    return np.array(photons)


def events(w: channel.Waves):
    """[(onset, start, re-armed)] for every avalanche, in order.

    An avalanche that begins while the previous event is still dead is taken
    by the logic when the previous event's recharge pulse has ended (the later
    of its row and MR's gate ng falling), so its event starts there; any other
    event starts at its onset.
    """
    onsets = w.onsets()
    row, ng = w["v(row)"], w[w.ng_name]
    found, last_fall = [], -np.inf
    for onset in onsets:
        start = max(onset, last_fall)
        rearmed = w.rearmed(start)
        found.append((onset, start, rearmed))
        last_fall = max(waves.first_crossing(w.t, signal, w.corner.vdd / 2, "fall",
                                             after=start + channel.EPS, default=np.inf)
                        for signal in (row, ng))
    return found


def unarmed(w: channel.Waves, found):
    bad = []
    for k, (onset, start, rearmed) in enumerate(found):
        if not np.isfinite(start):   # the event before it never re-armed
            bad.append((onset, start, rearmed))
            continue
        deadline = start + w.holdoff(start) + channel.MARGIN
        following = found[k + 1][0] if k + 1 < len(found) else np.inf
        if rearmed > deadline and not following < deadline:
            bad.append((onset, start, rearmed))
    return bad


def charges(w: channel.Waves):
    """Charge of each avalanche: the SPAD current integrated while above ilatch."""
    i, t = w["i(vspad)"], w.t
    spans = w.avalanches()
    out = []
    for s, e in zip(spans.starts, spans.ends):
        inside = (t > s) & (t < e)
        span = np.concatenate([[s], t[inside], [e]])   # from crossing to crossing
        out.append(np.trapezoid(np.interp(span, t, i), span))
    return np.array(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("raw")
    parser.add_argument("photons")
    args = parser.parse_args(argv)
    w = channel.Waves.from_run(args.raw)
    # The train counts from the first re-arm after the last release of reset:
    # before it the row shows the reset itself (dead is high in reset) and,
    # if the quench loop came up set at power-up, that hold-off.
    releases = waves.crossings(w.t, w["v(rst_n)"], w.corner.vdd / 2, "rise")
    t0 = w.armed_from(releases[-1]) if releases.size else w.t[0]
    early = int(np.sum(w.onsets() < t0))
    if early:
        raise channel.ChannelError(f"{early} avalanches before the channel was first armed at {t0 * 1e9:.3f} ns")
    photons = read_photons(args.photons)
    photons = photons[photons < w.t[-1]]
    found = events(w)
    if not found:
        raise channel.ChannelError("no avalanche in the whole train")
    starts, ends = w.rows(channel.MIN_WIDTH)
    starts, ends = starts[starts >= t0], ends[starts >= t0]
    ng = w[w.ng_name]
    under_mr = sum(np.interp(p, w.t, ng) > w.corner.vdd / 2 for p in photons)
    rearms = np.array([r for *_, r in found if np.isfinite(r)])
    after = sum(bool(np.any((p - rearms >= 0) & (p - rearms <= AFTER_REARM))) for p in photons)
    bad = unarmed(w, found)
    for onset, start, rearmed in bad:
        print(f"* unarmed: onset {onset * 1e9:.3f} ns, start {start * 1e9:.3f} ns, re-armed {rearmed * 1e9:.3f} ns")
    gaps = starts[1:] - ends[:-1]
    report.figure("photons", len(photons))
    report.figure("avalanches", len(found))
    report.figure("counted", len(starts))
    report.figure("counted_ratio", len(starts) / len(found))
    report.figure("unarmed_events", len(bad))
    report.figure("photons_under_mr", int(under_mr))
    report.figure("photons_after_rearm", int(after))
    if gaps.size:
        report.figure("shortest_gap_ns", gaps.min(), "ns")
    report.figure("max_charge_pc", charges(w).max(), "pC")


if __name__ == "__main__":
    sys.exit(main())
