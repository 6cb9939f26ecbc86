"""Writes the seeded `off` windows and photons of the offtrain bench.

Two segments, each a list of scenes; a scene is one window of `off` (high
from its rise to its fall) with photons placed against it:

    phase   fine dly 2, wid 1 (a 6 ns hold-off): a photon at p, then `off`
            rises at p + d, d stepped from -1.0 to 13.0 ns by 0.5 ns, so the
            rise meets every phase of that photon's event: before its onset,
            at its onset, in the synchroniser, at E0, in the hold-off, at
            rch and under mr, at re-arm and after. The first window lasts
            300 ns, the second 10 ns, the others 10 to 100 ns (log-uniform).
    fall    fine dly 6, wid 1 (a 14 ns hold-off): a photon at p, `off`
            rises at p + d1 (0.5 to 7.5 ns by 1 ns: in the synchroniser,
            about or after its E0, so that hold, at most ~4.5 ns after
            `off`, is set before rch rises 12 ns after E0) and falls 10,
            12.5, 15 or 17.5 ns later, so the fall meets the event's
            hold-off, the held-back rch, and the event's end. (The rises at
            0.5 to 3.5 ns were left out on the logic before the held-off
            mask chose the gate's term, which stopped the gate there:
            docs/failures.md, "Force-off benches".)

Every scene, after its rise: photons inside the window (a Poisson train, one
per 25 ns on average, none within 0.5 ns of an `off` edge); one photon 0 to
10 ns after the fall (under the off-recharge, its mr, or at re-arm); one 22
to 30 ns after it (armed again: counted). The next scene's photon comes 30 ns
after the latest photon of a scene. Each scene's base time has a random
offset of 0 to 2 ns, so edges meet the 2 ns clock at many phases. The codes
change once, 60 ns into a quiet gap between the segments. After the last
scene, a final photon 60 ns later, and 60 ns of tail: counted and re-armed.

Outputs (a build product; this script is the generator):
    build/offtrain/off.spice   PWL sources for ph, off and the code pins
    build/offtrain/plan.csv    the scenes (seg, rise, fall) and photon times

Usage: python3 benches/off_train.py [--seed N] [--out build/offtrain]
"""

import argparse
import pathlib

import numpy as np

# The photon pulses (shape and edges) and the PWL source lines are the train
# bench's own, so that both decks feed the SPAD the same light.
from photon_train import PULSE, pwl_photons, spice_pwl

SEED = 20270112
START = 60e-9        # the first scene's photon (reset is released at 20 ns in the deck)
EDGE = 50e-12        # `off` and code edges
INSIDE_RATE = 1 / 25e-9
GAP = 30e-9          # from a scene's last photon to the next scene's photon
QUIET = 120e-9       # the gap between the segments (codes change in its middle)
TAIL = 60e-9
CODES = {"phase": (2, 1), "fall": (6, 1)}


def scenes(rng):
    """[(segment, photon p, rise, fall, [photons])] in time order."""
    out, t = [], START
    offsets = np.arange(-1.0e-9, 13.0e-9 + 1e-12, 0.5e-9)
    lengths = np.exp(rng.uniform(np.log(10e-9), np.log(100e-9), offsets.size))
    lengths[0], lengths[1] = 300e-9, 10e-9
    plan = [("phase", d, 0.0, L) for d, L in zip(offsets, lengths)]
    plan.append(("quiet",))
    for d1 in (0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9, 5.5e-9, 6.5e-9, 7.5e-9):
        for extra in (10e-9, 12.5e-9, 15e-9, 17.5e-9):
            plan.append(("fall", d1, extra, None))
    for step in plan:
        if step[0] == "quiet":
            t += QUIET
            continue
        seg, d, extra, length = step
        p = t + rng.uniform(0, 2e-9)
        rise = p + d
        fall = rise + (length if length is not None else extra)
        photons = [p]
        u = rise + rng.exponential(1 / INSIDE_RATE)
        while u < fall - 0.5e-9:
            if u > rise + 0.5e-9 and u - photons[-1] > 2 * PULSE:
                photons.append(u)
            u += rng.exponential(1 / INSIDE_RATE)
        photons.append(fall + rng.uniform(0.5e-9, 10e-9))
        photons.append(fall + rng.uniform(22e-9, 30e-9))
        photons.sort()
        out.append((seg, p, rise, fall, photons))
        t = photons[-1] + GAP
    return out, t


def pwl_off(made):
    points = ["0 0"]
    for _seg, _p, rise, fall, _ph in made:
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0"]
    return points


def pwl_code(made, value_of):
    """A code bit: its value for the first segment, switched in the quiet gap."""
    first, second = value_of("phase"), value_of("fall")
    lo = lambda v: "{vdd}" if v else "0"
    points = [f"0 {lo(first)}"]
    if first != second:
        last_phase = max(ph[-1] for seg, *_, ph in made if seg == "phase")
        at = last_phase + QUIET / 2
        points += [f"{at:.6e} {lo(first)}", f"{at + EDGE:.6e} {lo(second)}"]
    return points


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--out", default="build/offtrain")
    args = parser.parse_args()
    rng = np.random.default_rng(args.seed)
    made, t = scenes(rng)
    final = t + TAIL
    photons = [x for *_, ph in made for x in ph] + [final]
    end = final + TAIL
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    lengths = [f - r for _s, _p, r, f, _ph in made]
    lines = [f"* Generated by benches/off_train.py --seed {args.seed}; do not edit.",
             f"* {len(made)} windows of `off` ({min(lengths) * 1e9:.1f} to {max(lengths) * 1e9:.1f} ns), "
             f"{len(photons)} photons, {end * 1e6:.3f} us",
             spice_pwl("vph", "ph", pwl_photons(photons)),
             spice_pwl("voff", "off", pwl_off(made)),
             spice_pwl("vcoarse", "coarse", ["0 0"])]
    for bit in range(5):
        lines.append(spice_pwl(f"vdly{bit}", f"dly{bit}", pwl_code(made, lambda s, b=bit: CODES[s][0] >> b & 1)))
        lines.append(spice_pwl(f"vwid{bit}", f"wid{bit}", pwl_code(made, lambda s, b=bit: CODES[s][1] >> b & 1)))
    lines.append(f".param offtrain_end={end:.6e}")
    (out / "off.spice").write_text("\n".join(lines) + "\n")
    rows = ["# Generated by benches/off_train.py; window rows: win,segment,photon,rise,fall; photon rows: ph,time"]
    rows += [f"win,{s},{p:.6e},{r:.6e},{f:.6e}" for s, p, r, f, _ph in made]
    rows += [f"ph,{x:.6e}" for x in photons]
    (out / "plan.csv").write_text("\n".join(rows) + "\n")
    print(f"windows = {len(made)}")
    print(f"photons = {len(photons)}")
    print(f"end_us = {end * 1e6:.3f}")


if __name__ == "__main__":
    main()
