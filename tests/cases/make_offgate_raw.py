"""Generator of the synthetic raw files that test meas/offgate.py.

The vectors are those that benches/offgate.sp and benches/offtrain.sp save,
built from piecewise-linear edges (tests/cases/make_channel_raw.py's Case and
PWL) whose crossings are known. The corner is VDD 1.8 V, VEX 1.2 V, ILATCH
100 uA, TCLK 2 ns. Times in ns; "crosses" is the VDD/2 crossing (0.9 V), or
0.12 V (0.1 vex) and 1.7 V (VDD - 0.1 V) for the anode.

Edges: `off`, hold, mr, ng, row and rst_n move in 50 ps (crossing 25 ps in) or
100 ps (row, ng: crossing 50 ps in, as make_channel_raw.py); the clock rises
through 0.9 V at 1 + 2k and falls at 2 + 2k; the anode moves at 1 V/ns (from
0 V it crosses 1.7 V 1.7 ns after it starts; from 1.8 V it crosses 0.12 V
1.68 ns after it starts).

The good case (codes fine dly 4, wid 1: a 10 ns hold-off):
  R   `off` high from the start, the anode at 1.8 V, the row high (reset);
      rst_n rises at 6.0, the row falls at 10.0; `off` falls at 16.0 (clock
      phase 1.0); hold falls and mr rises at 20.0, mr falls at 22.0; ng up at
      20.05, falling through 0.9 V at 22.3; the anode down from 20.2 (0.12 V
      at 21.88): re-armed 22.3, 6.3 ns after the fall; the first re-arm t0.
  W1  `off` rises at 25.5 (phase 0.5); hold up at 29.0; the anode up from
      29.2 (1.7 V at 30.9): quenched 5.4 ns after. `off` falls at 34.5
      (phase 1.5); mr 38.0-40.0, hold down at 38.0, ng 38.05 up and through
      0.9 V down at 40.3, the anode down from 38.2: re-armed 40.3 (5.8 ns).
  W2  `off` rises at 45.75 (phase 0.75); hold up at 49.5; the anode up from
      50.3 (1.7 V at 52.0): 6.25 ns, the worst quench. A photon at 55.0, held
      (no avalanche). `off` falls at 57.25 (phase 0.25); mr 60.0-62.0, ng
      60.05 up, 62.3 down, the anode down from 60.2: re-armed 62.3 (5.05 ns).
  W3  a photon at 66.0 (armed): avalanche 1 mA from 66.1 (onset 66.11), the
      anode up from 66.1, the row up at 67.0 and down at 80.0 (after 66.11 +
      10). `off` rises at 75.25 (phase 0.25), inside that row pulse (the
      anode already at VDD: quenched 0 ns after); hold up at 79.0; a photon
      at 84.0, held. `off` falls at 90.75 (phase 1.75); mr 94.0-96.0, hold
      down at 94.0, ng 94.05 up and 97.85 down, the anode down from 94.2:
      re-armed 97.85, 7.1 ns after, the worst.
  D   the final photon at 100.0 (armed): onset 100.11, row 101.0-112.0, mr
      110.0-112.0, ng 110.05 up, 112.3 down, the anode down from 110.2:
      re-armed 112.3. The run ends at 120.0.
So: off_to_quenched 6.25, on_to_armed 7.1, off_phases 4 (1.0 1.5 0.25 1.75),
rise_phases 3 (0.5 0.75 0.25), 3 windows from 9.0 to 15.5 ns, 4 photons,
2 avalanches, 2 counts, one event under `off`, and every failure count 0.

Variants (each one change):
  held_count  a row pulse 53.0-55.0 inside W2's held stretch: counted_outside 1
  missed      the final photon's row pulse left out: counted_missed 1 and
              lockups 1 (the final photon not counted)
  held_mr     an mr pulse 82.0-84.0 in W3, hold high since 79.0: held_recharges 1
  cut_row     W3's row falls at 76.0, before 66.11 + 10: cut_rows 1
  long_row    the final photon's row pulse 101.0-119.5, longer than the
              hold-off + 8 ns (18 ns): long_rows 1
  powerup_row a row pulse 12.0-14.0, after the release (with `off` high)
              and before t0: counted_outside 1 (released with `off` low,
              counts before t0 would not be judged: meas/offgate.py)
  unheld      hold stays low through W2 (its rise at 49.5 and its fall at
              60.0 left out): unheld_windows 1 (W1, 9.0 ns long, is not
              longer than 3 tclk + 3 ns and is not judged)
  stuck       nothing after W2's fall: no mr, the anode at 1.8 V to the end, no
              avalanche of the later photons and no row pulse: W2 and W3 never
              re-arm (on_to_armed fails at 1000), lockups 3 (two falls and the
              final photon)
"""

from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

from make_channel_raw import (CODE_PINS, NG, VDD, Case, avalanche, code_levels,  # noqa: E402
                              photon, raw_bytes, save, without)

HOLD, MR = "v(xch.hold)", "v(xch.mr)"
OFFGATE = ["v(anode)", "i(vspad)", NG, HOLD, MR, "v(row)", "v(off)", "v(clk)", "v(ph)", "v(rst_n)"] + CODE_PINS
END = 120.0


def edge(c: Case, name, cross, level, dur=0.05):
    """name to `level` in `dur`, through the midpoint at `cross`."""
    c[name].ramp(cross - dur / 2, dur, level)


def pulse(c: Case, name, up, down, dur=0.05):
    edge(c, name, up, VDD, dur)
    edge(c, name, down, 0.0, dur)


def anode_up(c: Case, start):
    """0 -> 1.8 V at 1 V/ns: 1.7 V at start + 1.7."""
    c["v(anode)"].ramp(start, 1.8, VDD)


def anode_down(c: Case, start):
    """1.8 -> 0 V at 1 V/ns: 0.12 V at start + 1.68."""
    c["v(anode)"].ramp(start, 1.8, 0.0)


def recharge(c: Case, t, ng_down, hold=True):
    """The (off-)recharge from the gated edge t: hold down (if high), mr
    t..t+2, ng up at t + 0.05 and through 0.9 V down at ng_down, the anode down
    from t + 0.2."""
    if hold:
        edge(c, HOLD, t, 0.0)
    pulse(c, MR, t, t + 2.0)
    c[NG].ramp(t + 0.05, 0.1, VDD).ramp(ng_down - 0.05, 0.1, 0.0)
    anode_down(c, t + 0.2)


def clock(c: Case):
    k = 0
    while 2 + 2 * k + 0.05 <= END:
        pulse(c, "v(clk)", 1 + 2 * k, 2 + 2 * k, 0.1)
        k += 1


def good(held_count=False, missed=False, held_mr=False, cut_row=False, stuck=False,
         long_row=False, unheld=False, powerup_row=False) -> Case:
    init = code_levels(0, 4, 1) | {"v(off)": VDD, "v(anode)": VDD, "v(row)": VDD, HOLD: VDD}
    c = Case(OFFGATE, end_ns=END, grid_ns=1.0, initial=init)
    clock(c)
    # R
    edge(c, "v(rst_n)", 6.0, VDD)
    edge(c, "v(row)", 10.0, 0.0, 0.1)
    if powerup_row:
        pulse(c, "v(row)", 12.0, 14.0, 0.1)
    edge(c, "v(off)", 16.0, 0.0)
    recharge(c, 20.0, 22.3)
    # W1
    edge(c, "v(off)", 25.5, VDD)
    edge(c, HOLD, 29.0, VDD)
    anode_up(c, 29.2)
    edge(c, "v(off)", 34.5, 0.0)
    recharge(c, 38.0, 40.3)
    # W2
    edge(c, "v(off)", 45.75, VDD)
    if not unheld:
        edge(c, HOLD, 49.5, VDD)
    anode_up(c, 50.3)
    if held_count:
        pulse(c, "v(row)", 53.0, 55.0, 0.1)
    photon(c, 55.0)
    edge(c, "v(off)", 57.25, 0.0)
    if stuck:
        for p in (66.0, 84.0, 100.0):
            photon(c, p)
        edge(c, "v(off)", 75.25, VDD)
        edge(c, "v(off)", 90.75, 0.0)
        return c
    recharge(c, 60.0, 62.3, hold=not unheld)
    # W3
    photon(c, 66.0)
    avalanche(c, 66.1)
    anode_up(c, 66.1)
    edge(c, "v(row)", 67.0, VDD, 0.1)
    edge(c, "v(off)", 75.25, VDD)
    edge(c, "v(row)", 76.0 if cut_row else 80.0, 0.0, 0.1)
    edge(c, HOLD, 79.0, VDD)
    if held_mr:
        pulse(c, MR, 82.0, 84.0)
    photon(c, 84.0)
    edge(c, "v(off)", 90.75, 0.0)
    recharge(c, 94.0, 97.85)
    # D
    photon(c, 100.0)
    avalanche(c, 100.1)
    anode_up(c, 100.1)
    if not missed:
        pulse(c, "v(row)", 101.0, 119.5 if long_row else 112.0, 0.1)
    recharge(c, 110.0, 112.3, hold=False)
    return c


def cases() -> dict:
    made = {
        "offgate_good.raw": good().sample(),
        "offgate_held_count.raw": good(held_count=True).sample(),
        "offgate_missed.raw": good(missed=True).sample(),
        "offgate_held_mr.raw": good(held_mr=True).sample(),
        "offgate_cut_row.raw": good(cut_row=True).sample(),
        "offgate_stuck.raw": good(stuck=True).sample(),
        "offgate_long_row.raw": good(long_row=True).sample(),
        "offgate_unheld.raw": good(unheld=True).sample(),
        "offgate_powerup_row.raw": good(powerup_row=True).sample(),
    }
    made["offgate_no_hold.raw"] = without(made["offgate_good.raw"], HOLD)
    return made


def write(folder: Path) -> list[Path]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    made = cases()
    files = {name: raw_bytes(v) for name, v in made.items()}
    files["offgate_truncated.raw"] = raw_bytes(made["offgate_good.raw"], truncate=True)
    return save(folder, files)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tests/cases/make_offgate_raw.py FOLDER")
    for p in write(Path(sys.argv[1])):
        print(p)
