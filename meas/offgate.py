"""The force-off input `off`: its timing and its counts, from a channel run.

Usage (the post script of the offgate and offtrain benches, in the project
root):
    python3 -m meas.offgate RAWFILE [--train]

Reads RAWFILE from $SIGNOFF_DIR; the corner comes from SIGNOFF_VDD,
SIGNOFF_VEX, SIGNOFF_ILATCH and SIGNOFF_TCLK (meas/channel.py). The run must
hold v(anode), i(vspad), v(xch.xfe.ng), v(row), v(off), v(ph), v(rst_n),
v(xch.hold), v(xch.mr), v(clk) and the code pins; a missing vector, a
truncated file, no reset release, or an `off` edge or onset before the
channel's first re-arm is an error (exit non-zero: the bench fails).

Definitions (the channel's architecture, section "Force-off input `off`
(stage 5)"; levels as in meas/channel.py):

- t0: the first re-armed moment (anode below 0.1 vex, ng and the row below
  VDD/2) after the last release of reset. Everything below is after t0.
- window i: `off` rising through VDD/2 at r_i, falling through VDD/2 at f_i
  (a window still open at the run's end falls at the end).
- quenched q_i: the last time in [r_i, f_i] at which the anode rises through
  VDD - 0.1 V, or r_i if it is already above it there and stays; the anode
  must be above VDD - 0.1 V at f_i, else the window never quenched (q_i
  infinite). So a dip of the anode inside the window moves q_i to its end.
- held stretch: [q_i, f_i]. The SPAD is below breakdown there.
- re-armed a_i: the first time at or after f_i at which the anode is below
  0.1 vex, ng below VDD/2 and the row below VDD/2 together (each crossing
  interpolated), before the next rise r_(i+1) (or the run's end); a signal
  already low at f_i counts from f_i, so this is meas/channel.py's re-armed
  with the off fall as the event's start. None in that span: infinite.
- an avalanche: i(vspad) rising through ilatch (its onset o); its start s is
  the last rise of i(vspad) through ilatch / 10 at or before o. It is
  "armed" if at s the anode is below 0.1 vex, ng, the row and `off` below
  VDD/2 (the channel re-armed and not held off); "held" if s lies in a held
  stretch; else (in an event's dead time, under an off-recharge, or between
  r_i and q_i) it may be counted or not.
- counts: the row's pulses of meas/channel.py (Waves.rows: at least 1 ns
  wide, parted by low gaps of at least 1 ns) that rise after the release if
  `off` was high at it (reset wins: no power-up hold-off runs), else after
  t0 (as meas/train.py: before it the row shows reset, and a power-up
  hold-off if the quench loop came up set; none of them counts). Each count
  claims the latest unclaimed avalanche whose onset lies after the previous
  count's rise and before its own rise (none: it claims nothing).

Figures (the timing figures are printed without --train only):

  off_to_quenched_ns  the largest q_i - r_i over the windows; 1000 if a
                      window never quenched or there is no window
  on_to_armed_ns      the largest a_i - f_i over the windows' falls; 1000 if
                      one never re-armed or there is no fall
  off_phases          distinct phases, against the clock's last rise
                      through VDD/2 before f_i, of the falls with a finite
                      a_i (two phases are distinct when they differ by at
                      least tclk / 16, around the period)
  rise_phases         the same for the rises with a finite q_i
  counted_missed      armed avalanches not claimed by a count that rises
                      within 3 tclk + 2 ns of their onset (the synchroniser's
                      path to busy)
  counted_outside     counts that claim nothing, or claim a held avalanche,
                      or rise inside a held stretch
  lockups             falls with no re-arm before the next rise or the
                      run's end, plus 1 if the run's last photon does not
                      start an avalanche within 1 ns, or its avalanche is not
                      counted, or its event does not re-arm (meas/channel.py)
                      before the run's end
  held_recharges      rises of mr through VDD/2 with `off` above VDD/2 at
                      the rise and hold above VDD/2 half a clock before it
                      (hold set at an earlier gated edge than mr's: that
                      event's recharge must wait for `off` to fall)
  events_under_off    counts whose pulse spans an `off` rise
  cut_rows            of those, the ones that fall before their claimed
                      onset + the hold-off (meas/channel.py's, from the codes
                      at the onset): a row pulse cut by `off`
  long_rows           counts whose row pulse lasts longer than the hold-off
                      (of the codes at its claimed onset, or at its rise if it
                      claims nothing) + 8 ns (meas/channel.py's MARGIN, the
                      dead-time rows' allowance): a row held high through a
                      window ("the row stays low while `off` is high and no
                      event is under way")
  unheld_windows      windows longer than 3 tclk + 3 ns (the quench budget)
                      at whose r + 3 tclk + 3 ns the logic's hold is below
                      VDD/2 (hold rises at the second gated edge after `off`;
                      held off by the quench loop alone, the keeper stays on)
  held_avalanches     avalanches that start in a held stretch (0 expected;
                      they are below breakdown)
  windows, longest_window_ns, shortest_window_ns, photons, avalanches,
  counted             what the run held
"""

from __future__ import annotations

import argparse
import sys

import numpy as np

from meas import channel, report, waves

FAIL_NS = 1000.0      # printed for a time that could not be measured: fails its max
QUENCH_MARGIN = 0.1   # V below VDD: the anode "at VDD"
START_FRACTION = 0.1  # an avalanche starts when i(vspad) rises through this x ilatch


class OffError(channel.ChannelError):
    """The run does not hold what the force-off measurements need."""


def _hi(w, name, when, level):
    return waves.value_at(w.t, w[name], when) >= level


def low_from(t, y, level, after):
    """First time >= after at which y is below level (after itself if so)."""
    if waves.value_at(t, y, after) < level:
        return after
    return waves.first_crossing(t, y, level, "fall", after=after, default=np.inf)


def armed_after(w: channel.Waves, after: float, until: float) -> float:
    """First time in [after, until] with anode, ng and row low together."""
    c = w.corner
    signals = [(w["v(anode)"], 0.1 * c.vex), (w[w.ng_name], c.vdd / 2), (w["v(row)"], c.vdd / 2)]
    t = after
    while t <= until:
        times = [low_from(w.t, y, level, t) for y, level in signals]
        latest = max(times)
        if not np.isfinite(latest) or latest > until:
            return np.inf
        # all low at `latest`? (a signal may have risen again meanwhile)
        probe = min(latest + 1e-13, w.t[-1])
        if all(waves.value_at(w.t, y, probe) < level or waves.value_at(w.t, y, latest) < level
               for y, level in signals):
            return latest
        t = latest + 1e-13
    return np.inf


def windows(w: channel.Waves, release: float):
    """[(r, f)] of `off` above VDD/2 after the reset's release; r is None for
    a window open at the release, f the run's end for one still open."""
    half = w.corner.vdd / 2
    off = w["v(off)"]
    rises = waves.crossings(w.t, off, half, "rise")
    falls = waves.crossings(w.t, off, half, "fall")
    rises, falls = rises[rises > release], falls[falls > release]
    out = []
    if waves.value_at(w.t, off, release) >= half:
        first = falls[0] if falls.size else w.t[-1]
        out.append((None, float(first)))
    for r in rises:
        later = falls[falls > r]
        out.append((float(r), float(later[0]) if later.size else float(w.t[-1])))
    return out


def quenched(w: channel.Waves, r: float, f: float) -> float:
    top = w.corner.vdd - QUENCH_MARGIN
    anode = w["v(anode)"]
    if waves.value_at(w.t, anode, f) < top:
        return np.inf
    ups = waves.crossings(w.t, anode, top, "rise")
    ups = ups[(ups >= r) & (ups <= f)]
    if ups.size:
        return float(ups[-1])
    return r     # above the level at r and never crossed up since: stayed above


def phases(times, clk_rises, tclk) -> list[float]:
    out = []
    for t in times:
        before = clk_rises[clk_rises <= t]
        if before.size == 0:
            raise OffError(f"no clock edge before {t * 1e9:.3f} ns")
        out.append(float((t - before[-1]) % tclk))
    return out


def distinct(values, period, step) -> int:
    kept = []
    for v in values:
        if all(min(abs(v - k), period - abs(v - k)) >= step for k in kept):
            kept.append(v)
    return len(kept)


def avalanches(w: channel.Waves):
    """[(onset, start)] of every avalanche."""
    onsets = w.onsets()
    lows = waves.crossings(w.t, w["i(vspad)"], START_FRACTION * w.corner.ilatch, "rise")
    out = []
    for o in onsets:
        before = lows[lows <= o]
        out.append((float(o), float(before[-1]) if before.size else float(o)))
    return out


def armed_at(w: channel.Waves, s: float) -> bool:
    c = w.corner
    return (not _hi(w, "v(anode)", s, 0.1 * c.vex) and not _hi(w, w.ng_name, s, c.vdd / 2)
            and not _hi(w, "v(row)", s, c.vdd / 2) and not _hi(w, "v(off)", s, c.vdd / 2))


def measure(w: channel.Waves) -> dict:
    c = w.corner
    half = c.vdd / 2
    releases = waves.crossings(w.t, w["v(rst_n)"], half, "rise")
    if not releases.size:
        raise OffError("reset is never released")
    release = float(releases[-1])
    end = float(w.t[-1])
    for name in ("v(xch.hold)", "v(xch.mr)", "v(clk)", "v(ph)", "v(off)"):
        w[name]   # every vector the figures read, before any figure is printed
    wins = windows(w, release)
    nxt = [wins[k + 1][0] if k + 1 < len(wins) else end for k in range(len(wins))]
    q = [quenched(w, release if r is None else r, f) for r, f in wins]
    a = [armed_after(w, f, until) if f < end else np.inf for (r, f), until in zip(wins, nxt)]
    held = [(qi, f) for qi, (r, f) in zip(q, wins) if np.isfinite(qi)]
    # t0: the first re-arm after the release, `off` low
    if wins and wins[0][0] is None:
        t0 = a[0]
    else:
        t0 = armed_after(w, release, wins[0][0] if wins else end)
    if not np.isfinite(t0):
        raise OffError("the channel is not armed after reset's release before `off` first rises")
    aval = avalanches(w)
    early = [o for o, _ in aval if o < t0]
    if early:
        raise OffError(f"{len(early)} avalanches before the channel's first re-arm at {t0 * 1e9:.3f} ns")

    def in_held(t):
        return any(lo <= t <= hi for lo, hi in held)

    # counts and the avalanches they claim
    starts, ends = w.rows(channel.MIN_WIDTH)
    judged_from = release if wins and wins[0][0] is None else t0
    keep = starts > judged_from
    starts, ends = starts[keep], ends[keep]
    claimed = {}          # avalanche index -> count index
    claims = []           # count index -> avalanche index or None
    prev = judged_from
    for k, rise in enumerate(starts):
        free = [j for j, (o, _) in enumerate(aval) if prev < o < rise and j not in claimed]
        j = free[-1] if free else None
        if j is not None:
            claimed[j] = k
        claims.append(j)
        prev = rise
    kinds = ["held" if in_held(s) else "armed" if armed_at(w, s) else "either" for o, s in aval]
    latency = 3 * c.tclk + 2e-9
    missed = [o for j, (o, s) in enumerate(aval)
              if kinds[j] == "armed" and not (j in claimed and starts[claimed[j]] - o <= latency)]
    outside = [starts[k] for k, j in enumerate(claims)
               if j is None or kinds[j] == "held" or in_held(starts[k])]
    long_rows = []
    for k, j in enumerate(claims):
        when = aval[j][0] if j is not None else starts[k]
        if ends[k] - starts[k] > w.holdoff(when) + channel.MARGIN:
            long_rows.append(starts[k])
    budget = 3 * c.tclk + 3e-9
    unheld = [r for r, f in wins if r is not None and f - r > budget
              and waves.value_at(w.t, w["v(xch.hold)"], r + budget) < half]
    under, cut = 0, 0
    for k, j in enumerate(claims):
        if j is None or not any(r is not None and starts[k] < r < ends[k] for r, _ in wins):
            continue
        under += 1
        o = aval[j][0]
        if ends[k] < o + w.holdoff(o):
            cut += 1

    # held-back recharges
    hold, off = w["v(xch.hold)"], w["v(off)"]
    held_mr = 0
    for t in waves.crossings(w.t, w["v(xch.mr)"], half, "rise"):
        if t <= release:
            continue
        before = max(t - c.tclk / 2, w.t[0])
        if waves.value_at(w.t, off, t) >= half and waves.value_at(w.t, hold, before) >= half:
            held_mr += 1

    # lock-ups: a fall not re-armed, and the run's last photon
    lockups = sum(1 for ai, (r, f) in zip(a, wins) if f < end and not np.isfinite(ai))
    photons = waves.crossings(w.t, w["v(ph)"], 0.5, "rise")
    final_ok = False
    if photons.size:
        p = photons[-1]
        mine = [j for j, (o, _) in enumerate(aval) if p <= o <= p + 1e-9]
        if mine and mine[0] in claimed:
            final_ok = np.isfinite(w.rearmed(aval[mine[0]][0]))
    lockups += 0 if final_ok else 1

    clk_rises = waves.crossings(w.t, w["v(clk)"], half, "rise")
    timed_rises = [(r, qi) for qi, (r, f) in zip(q, wins) if r is not None]
    timed_falls = [(f, ai) for ai, (r, f) in zip(a, wins) if f < end]
    return dict(
        release=release, t0=t0, wins=wins, q=q, a=a, aval=aval, kinds=kinds, claims=claims,
        counts=(starts, ends),
        off_to_quenched=max((qi - r for r, qi in timed_rises), default=np.inf),
        on_to_armed=max((ai - f for f, ai in timed_falls), default=np.inf),
        off_phases=distinct(phases([f for f, ai in timed_falls if np.isfinite(ai)], clk_rises, c.tclk),
                            c.tclk, c.tclk / 16),
        rise_phases=distinct(phases([r for r, qi in timed_rises if np.isfinite(qi)], clk_rises, c.tclk),
                             c.tclk, c.tclk / 16),
        missed=missed, outside=outside, long=long_rows, unheld=unheld,
        long_rows=len(long_rows), unheld_windows=len(unheld),
        counted_missed=len(missed), counted_outside=len(outside), lockups=lockups,
        held_recharges=held_mr, events_under_off=under, cut_rows=cut,
        held_avalanches=sum(1 for k in kinds if k == "held"),
        photons=int(photons.size), avalanches=len(aval), counted=int(starts.size),
    )


def ns_or_fail(value):
    return value * 1e9 if np.isfinite(value) else FAIL_NS


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("raw")
    parser.add_argument("--train", action="store_true",
                        help="a photon train (offtrain): counts and lock-ups only, no timing figures")
    args = parser.parse_args(argv)
    w = channel.Waves.from_run(args.raw)
    m = measure(w)
    for (r, f), qi, ai in zip(m["wins"], m["q"], m["a"]):
        rise = "reset" if r is None else f"{r * 1e9:.3f}"
        quench = "" if r is None else f"quenched +{ns_or_fail(qi - r):.3f} ns, "
        print(f"* window {rise}-{f * 1e9:.3f} ns: {quench}re-armed +{ns_or_fail(ai - f):.3f} ns")
    for (o, s), kind, in zip(m["aval"], m["kinds"]):
        print(f"* avalanche onset {o * 1e9:.3f} ns: {kind}")
    rises = [r for r, _ in m["wins"] if r is not None]
    for o in m["missed"]:
        later = [r - o for r in rises if r >= o]
        gap = f", {later[0] * 1e9:.3f} ns before `off` rises" if later else ""
        print(f"* missed: the armed avalanche at {o * 1e9:.3f} ns{gap}")
    for t in m["outside"]:
        print(f"* outside: a count rising at {t * 1e9:.3f} ns")
    for t in m["long"]:
        print(f"* long row: the count rising at {t * 1e9:.3f} ns")
    for r in m["unheld"]:
        print(f"* unheld: hold low 3 clocks + 3 ns after `off` rose at {r * 1e9:.3f} ns")
    if not args.train:
        report.figure("off_to_quenched_ns", ns_or_fail(m["off_to_quenched"]))
        report.figure("on_to_armed_ns", ns_or_fail(m["on_to_armed"]))
        report.figure("off_phases", m["off_phases"])
        report.figure("rise_phases", m["rise_phases"])
    for name in ("counted_missed", "counted_outside", "lockups", "held_recharges",
                 "events_under_off", "cut_rows", "long_rows", "unheld_windows", "held_avalanches",
                 "photons", "avalanches", "counted"):
        report.figure(name, m[name])
    lengths = [f - r for r, f in m["wins"] if r is not None]
    report.figure("windows", len(lengths))
    report.figure("longest_window_ns", max(lengths) * 1e9 if lengths else -1.0)
    report.figure("shortest_window_ns", min(lengths) * 1e9 if lengths else FAIL_NS)


if __name__ == "__main__":
    sys.exit(main())
