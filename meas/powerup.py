"""The power-up bench's figures: false_counts, rearm_ns, counted.

Usage (the powerup bench's post script, in the project root):
    python3 -m meas.powerup RAWFILE

Reads RAWFILE from $SIGNOFF_DIR (benches/powerup.sp: VDD ramped from 0 V,
rst_n low through the ramp and released after it, no photon until the test
photon). The run must hold v(anode), i(vspad), v(xch.xfe.ng), v(row),
v(rst_n), v(ph) and the code pins; a missing vector or SIGNOFF_* variable, a
truncated file or a run with no release of rst_n is an error (exit non-zero,
no figure printed). Levels and terms as in meas/channel.py.

The release: rst_n's first rise through VDD/2. Figures:

  false_counts  counts that no avalanche started, from the release to the
                next assertion of rst_n (or the run's end): the counted row
                pulses (Waves.rows: at least 1 ns wide, parted by low gaps
                of at least 1 ns) that rise after the release with no
                avalanche onset (the SPAD current rising through ilatch)
                in the 3 ns before their rise (the counted rule of the
                train and reset benches), plus one if the row pulse that
                holds the release (the row is high in reset) falls later
                than the release + (2 reset-synchroniser clocks + 1 clock)
                + 2 ns: a hold-off run on from the reset, merged with the
                reset's own high (Waves.false_counts).
  rearm_ns      the release to armed: the first sample at or after the
                release with the anode below 0.1 vex and MR's gate ng and
                the row below VDD/2 (Waves.armed_from); 1000 if it never
                is. A comment line gives the allowance of meas/reset.py's
                rearm_after_reset (hold-off of the codes at the release +
                8 ns + the reset synchroniser's two clocks).
  counted       1 if the first photon after the re-arm gives an avalanche
                within 1 ns and a counted row pulse within 3 ns of its
                onset (Waves.counted, as meas/reset.py's counted); 0 if it
                does not, if no photon follows the re-arm, or if the
                channel never re-arms.
"""

import argparse
import sys

import numpy as np

from meas import channel, report, waves

FAIL_NS = 1000.0   # printed for a re-arm that never came: fails its max


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("raw")
    args = parser.parse_args(argv)
    w = channel.Waves.from_run(args.raw)
    for name in ("v(anode)", "i(vspad)", w.ng_name, "v(row)", "v(rst_n)", "v(ph)"):
        w[name]   # every vector the figures read, before any figure is printed
    releases = w.releases()
    if not releases.size:
        raise channel.ChannelError("the run holds no release of rst_n")
    release = float(releases[0])
    coarse, dly, wid = w.codes(release)
    allowed = w.rearm_allowance(release)
    photons = waves.crossings(w.t, w["v(ph)"], 0.5, "rise")

    found = w.false_counts(release, w.next_assertion(release))
    for _, what in found:
        print(f"* false count: {what}")
    armed = w.armed_from(release)
    print(f"* release at {release * 1e9:.3f} ns, codes coarse {coarse} dly {dly} wid {wid}: "
          f"re-arm allowed {allowed * 1e9:.3f} ns")
    counted = False
    if not np.isfinite(armed):
        print("* never armed after the release")
    else:
        later = photons[photons > armed]
        if later.size:
            counted = w.counted(float(later[0]))
            if not counted:
                print(f"* the photon at {later[0] * 1e9:.3f} ns was not counted")
        else:
            print("* no photon after the re-arm to count")
    report.figure("false_counts", len(found))
    report.figure("rearm_ns", armed - release if np.isfinite(armed) else FAIL_NS * 1e-9, "ns")
    report.figure("counted", int(counted))


if __name__ == "__main__":
    sys.exit(main())
