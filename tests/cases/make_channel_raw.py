"""Generator of the synthetic channel raw files that test the event scripts.

meas/dead.py, meas/train.py, meas/reset.py, meas/powerup.py and
meas/energy.py read a channel bench's raw file. The files written here hold
the same vectors as the decks save (benches/deadfine.sp, train.sp, reset.sp,
powerup.sp, energy.sp), built from
piecewise-linear edges whose level crossings are known in closed form:

    photon   v(ph)      0 -> 1 V in 10 ps at t: crosses 0.5 V at t + 5 ps
    onset    i(vspad)   0 -> ipk in 100 ps at t: crosses ilatch at
                        t + 100 ps * ilatch / ipk (t + 10 ps for 1 mA)
    anode    v(anode)   vex -> 0 in 1 ns: crosses 0.1 vex 0.9 ns after the
                        edge starts
    ng, row  1.8 -> 0 V (or 0 -> 1.8 V) in 100 ps: cross vdd/2 50 ps after
                        the edge starts

The helpers below take the crossing time and place the edge around it. Times
are integer picoseconds, so every corner is a sample. The samples are every
corner of every vector plus a coarse uniform grid, without grid points inside
any edge: where no other vector has a corner inside an edge, a sample-resolved
measure (Waves.armed_from) lands on the end of the edge. Linear interpolation
between samples reproduces the waveforms exactly.

The corner is VDD 1.8 V, VEX 1.2 V, ILATCH 100 uA, TCLK 2 ns (the tests set
the SIGNOFF_* variables to it). tests/test_channel_meas.py runs this
generator into a temporary folder and holds the expected figures; run
`python3 tests/cases/make_channel_raw.py FOLDER` to look at the files.

The raw format is the one tests/cases/make_raw.py writes (ngspice's binary
raw file), through its plot_bytes().
"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

from make_raw import plot_bytes  # noqa: E402  (the shared writer of ngspice raw files)

VDD = 1.8
VEX = 1.2
ILATCH = 1e-4
TCLK = 2e-9

NG = "v(xch.xfe.ng)"
CODE_PINS = [f"v(dly{b})" for b in range(5)] + [f"v(wid{b})" for b in range(5)] + ["v(coarse)"]
SENSE, MR, RCH = "v(xch.sense)", "v(xch.mr)", "v(xch.rch)"
# The vectors benches/deadfine.sp saves, in its order (sense, mr and rch for
# meas/compare_crossings.py only: meas/dead.py does not read them).
DEAD = ["v(anode)", "i(vspad)", NG, "v(row)", "v(ph)", SENSE, MR, RCH] + CODE_PINS
TRAIN = ["v(anode)", "i(vspad)", NG, "v(xch.mr)", "v(xch.rch)", "v(row)", "v(ph)", "v(rst_n)"] + CODE_PINS
RESET = ["v(anode)", "i(vspad)", NG, "v(row)", "v(rst_n)", "v(clken)", "v(ph)"] + CODE_PINS
POWERUP = ["v(anode)", "i(vspad)", NG, "v(row)", "v(rst_n)", "v(ph)"] + CODE_PINS
BLOCKS = ["i(vicore)", "i(virowdrv)", "i(vilogic)"]
ENERGY = ["v(row)", "v(anode)", "i(vspad)", "i(vdd)"] + BLOCKS


def ps(t_ns: float) -> int:
    """A time in ns as integer picoseconds."""
    return int(round(t_ns * 1000))


class PWL:
    """A piecewise-linear waveform: corners in integer ps, values in SI."""

    def __init__(self, y0: float):
        self.t = [0]
        self.y = [float(y0)]

    def ramp(self, start_ns: float, dur_ns: float, y1: float) -> "PWL":
        """Hold the present value until start_ns, then go to y1 in dur_ns."""
        a, b = ps(start_ns), ps(start_ns) + ps(dur_ns)
        if a < self.t[-1] or b <= a:
            raise ValueError(f"edge at {start_ns} ns out of order or of no length")
        if a > self.t[-1]:
            self.t.append(a)
            self.y.append(self.y[-1])
        self.t.append(b)
        self.y.append(float(y1))
        return self

    def edges(self):
        """(start, end) in ps of every sloped segment."""
        return [(a, b) for a, b, ya, yb in zip(self.t, self.t[1:], self.y, self.y[1:]) if ya != yb]

    def at(self, grid_ps: np.ndarray) -> np.ndarray:
        return np.interp(grid_ps, self.t, self.y)


class Case:
    """The vectors of one raw file, as PWL waveforms, and the time it ends."""

    def __init__(self, names, end_ns, grid_ns, initial=None):
        initial = initial or {}
        self.w = {name: PWL(initial.get(name, 0.0)) for name in names}
        self.end_ns, self.grid_ns = end_ns, grid_ns

    def __getitem__(self, name) -> PWL:
        return self.w[name]

    def sample(self) -> dict:
        """{name: (type, values)} with `time` first, as plot_bytes takes them."""
        end = ps(self.end_ns)
        corners = {end}
        edges = []
        for wave in self.w.values():
            if wave.t[-1] > end:
                raise ValueError("a waveform runs past the end of the case")
            corners.update(wave.t)
            edges += wave.edges()
        grid = set(range(0, end + 1, ps(self.grid_ns)))
        grid = {g for g in grid if not any(a < g < b for a, b in edges)}
        t_ps = np.array(sorted(corners | grid), dtype=float)
        out = {"time": ("time", t_ps * 1e-12)}
        for name, wave in self.w.items():
            kind = "current" if name.startswith("i(") else "voltage"
            out[name] = (kind, wave.at(t_ps))
        return out


# ---------------------------------------------------------------- the events

def photon(c: Case, t):
    """A photon pulse starting at t (ns): crosses 0.5 V at t + 0.005 ns."""
    c["v(ph)"].ramp(t, 0.01, 1.0).ramp(t + 0.11, 0.01, 0.0)


def avalanche(c: Case, t, ipk=1e-3, flat=0.8, rise=0.1, fall=0.4):
    """SPAD current: 0 -> ipk in `rise` from t, flat, back to 0 in `fall`.
    Onset at t + rise * ilatch / ipk; above ilatch until
    t + rise + flat + fall * (1 - ilatch / ipk)."""
    c["i(vspad)"].ramp(t, rise, ipk).ramp(t + rise + flat, fall, 0.0)


def quench(c: Case, t):
    """The anode up to vex in 1 ns from t."""
    c["v(anode)"].ramp(t, 1.0, VEX)


def recharge(c: Case, cross):
    """The anode down to 0 in 1 ns, through 0.1 vex at `cross`."""
    c["v(anode)"].ramp(cross - 0.9, 1.0, 0.0)


def ng_pulse(c: Case, up, cross, name=NG):
    """ng up from `up`, back down through vdd/2 at `cross`."""
    c[name].ramp(up, 0.1, VDD).ramp(cross - 0.05, 0.1, 0.0)


def row_rise(c: Case, cross):
    c["v(row)"].ramp(cross - 0.05, 0.1, VDD)


def row_fall(c: Case, cross):
    c["v(row)"].ramp(cross - 0.05, 0.1, 0.0)


def row_pulse(c: Case, rise, fall):
    """Row through vdd/2 rising at `rise` and falling at `fall`."""
    row_rise(c, rise)
    row_fall(c, fall)


def code_levels(coarse, dly, wid) -> dict:
    levels = {"v(coarse)": VDD * coarse}
    for b in range(5):
        levels[f"v(dly{b})"] = VDD * ((dly >> b) & 1)
        levels[f"v(wid{b})"] = VDD * ((wid >> b) & 1)
    return levels


def set_codes(c: Case, t, coarse, dly, wid):
    """Code pins changed at t (ns), in 50 ps, where they change."""
    for name, level in code_levels(coarse, dly, wid).items():
        if c[name].y[-1] != level:
            c[name].ramp(t, 0.05, level)


def event(c: Case, p, anode, ng, row, ng_up=None, row_up=None, **aval):
    """A whole event: photon at p, avalanche from p + 0.1 (onset p + 0.11 at
    1 mA), anode up from p + 0.1, row rising through vdd/2 at row_up
    (p + 2.35), ng up at ng_up (2 ns before it falls), and the re-arm
    crossings of anode, ng and row at the times given (ns)."""
    photon(c, p)
    avalanche(c, p + 0.1, **aval)
    quench(c, p + 0.1)
    row_rise(c, p + 2.35 if row_up is None else row_up)
    ng_pulse(c, ng - 2.0 if ng_up is None else ng_up, ng)
    recharge(c, anode)
    row_fall(c, row)


# ---------------------------------------------------------------- dead time

# Fine d4w1 (hold-off 10 ns): six events, 30 ns apart, one for each order in
# which anode, ng and row fall. Event k (photon at P = 20 + 30 k ns, onset at
# P + 0.11) has its three re-arm crossings at P + 10.2 + 0.1 k, P + 11.3 + 0.1 k
# and P + 12.45 + 0.13 k, handed out in the order of DEAD_ORDERS: its dead time
# is 12.45 + 0.13 k - 0.11 = 12.34 + 0.13 k ns, set by the last-named signal.
DEAD_ORDERS = [("anode", "ng", "row"), ("anode", "row", "ng"), ("ng", "anode", "row"),
               ("ng", "row", "anode"), ("row", "anode", "ng"), ("row", "ng", "anode")]


def dead_fine(photons_without_avalanche=(), stuck_ng_event=None):
    c = Case(DEAD, end_ns=200.0, grid_ns=1.0, initial=code_levels(0, 4, 1) | {"v(rst_n)": VDD})
    for k, order in enumerate(DEAD_ORDERS):
        p = 20.0 + 30.0 * k
        slots = [p + 10.2 + 0.1 * k, p + 11.3 + 0.1 * k, p + 12.45 + 0.13 * k]
        at = dict(zip(order, slots))
        if k == stuck_ng_event:
            at["ng"] = p + 35.0        # after the next photon (p + 30)
        event(c, p, at["anode"], at["ng"], at["row"], ng_up=p + 8.0)
    for p in photons_without_avalanche:
        photon(c, p)
    return c


# Coarse: d4w1 (hold-off 80 ns), photon at 20 ns, re-arm crossings anode
# 102.0, row 103.0, ng 104.05: dead time 104.05 - 20.11 = 83.94 ns. The codes
# go to coarse d31w1 at 200 ns; photon at 220 ns, crossings row 732.3, ng
# 733.0, anode 734.6: dead time 734.6 - 220.11 = 514.49 ns.
def dead_coarse():
    c = Case(DEAD, end_ns=760.0, grid_ns=5.0, initial=code_levels(1, 4, 1))
    event(c, 20.0, anode=102.0, ng=104.05, row=103.0)
    set_codes(c, 200.0, 1, 31, 1)
    event(c, 220.0, anode=734.6, ng=733.0, row=732.3)
    return c


def dead_no_avalanche():
    """Six events and one more photon (at 195 ns) that gives no avalanche."""
    return dead_fine(photons_without_avalanche=[195.0])


def dead_not_rearmed():
    """The third event's ng falls 5 ns after the fourth photon."""
    return dead_fine(stuck_ng_event=2)


# ---------------------------------------------------------------- two runs compared

# meas/compare_crossings.py: four fine d4w1 events (photon at P = 20 + 30 k ns,
# k = 0..3), each with every compared signal's two edges, in ns from P:
#   onset (spad rise) 0.11, spad fall 1.36 (1 mA, 0.8 ns flat, 0.4 ns fall)
#   anode rise 0.1 + 0.1 vex x 1 ns = 0.2, anode fall 10.4
#   sense rise 0.8, fall 9.2; rch rise 7.6, fall 9.6
#   ng and mr rise 8.05, fall 11.3; row rise 2.35, fall 10.8
# so ng falls last: dead time 11.3 - 0.11 = 11.19 ns. COMPARE_MOVES moves some
# edges of the second run (signal, direction, event 1..4: shift in ps); the
# expected figures are written beside it in tests/test_compare_crossings.py.
COMPARE_EDGES = {"anode": (10.4,), "sense": (0.8, 9.2), "rch": (7.6, 9.6),
                 "ng": (8.05, 11.3), "mr": (8.05, 11.3), "row": (2.35, 10.8)}
COMPARE_MOVES = {("sense", "fall", 2): 7, ("ng", "fall", 3): -13,
                 ("rch", "rise", 4): 4, ("anode", "fall", 1): 2}


def compare_run(moves=None, glitch=False):
    """The comparison case; moves: {(signal, direction, event): ps}; glitch:
    a 300 ps sense pulse at 135 ns (a crossing pair that the other run lacks)."""
    moves = moves or {}
    c = Case(DEAD, end_ns=140.0, grid_ns=1.0, initial=code_levels(0, 4, 1))

    def at(signal, direction, k, t_ns):
        return t_ns + moves.get((signal, direction, k), 0) * 1e-3

    for k in range(1, 5):
        p = 20.0 + 30.0 * (k - 1)
        photon(c, p)
        avalanche(c, p + 0.1)
        quench(c, p + 0.1)
        for name, vector in (("sense", SENSE), ("rch", RCH)):
            up, down = COMPARE_EDGES[name]
            c[vector].ramp(at(name, "rise", k, p + up) - 0.05, 0.1, VDD)
            c[vector].ramp(at(name, "fall", k, p + down) - 0.05, 0.1, 0.0)
        for name, vector in (("ng", NG), ("mr", MR)):
            up, down = COMPARE_EDGES[name]
            ng_pulse(c, at(name, "rise", k, p + up) - 0.05, at(name, "fall", k, p + down), name=vector)
        row_rise(c, at("row", "rise", k, p + COMPARE_EDGES["row"][0]))
        recharge(c, at("anode", "fall", k, p + COMPARE_EDGES["anode"][0]))
        row_fall(c, at("row", "fall", k, p + COMPARE_EDGES["row"][1]))
    if glitch:
        c[SENSE].ramp(135.0, 0.1, VDD).ramp(135.3, 0.1, 0.0)
    return c


# ---------------------------------------------------------------- train

# Fine d4w1 (hold-off 10 ns, unarmed deadline start + 18 ns). Times in ns.
#  E1  photon 20.0, onset 20.11; row 22.35-30.35, anode 29.4, ng 28.3-30.55:
#      re-armed 30.55 (ng).
#  E2  photon 29.6 under E1's recharge pulse (ng high), onset 29.71 before
#      E1's re-arm: its event starts at 30.55. Row 32.05-40.35, anode 39.4,
#      ng 38.3-40.85: re-armed 40.85. 0.2 ns flat at 1 mA.
#  --  photon 39.0 under E2's ng, no avalanche (the SPAD below breakdown).
#  E4  photon 41.5, 0.65 ns after E2's re-arm; onset 41.605 (2 mA, 1.0 ns flat:
#      the largest charge). Row 43.35-51.35 with a 0.5 ns dip 46.05-46.55
#      (shorter than 1 ns: parts nothing); anode 49.9, ng 49.3-51.65:
#      re-armed 51.65 (ng; the row's first fall is the dip, earlier).
#  E5  photon 60.0, onset 60.11; row 62.35-70.35, anode 85.9, ng 84.3-86.05:
#      re-armed 86.05, after its deadline 78.11 with no avalanche before it:
#      unarmed.
#  --  a 0.4 ns row glitch 95.05-95.45: not a count.
#  E7  photon 100.0, onset 100.11; row 102.35-120.35, anode 112.9, ng
#      108.3-119.0: re-armed 120.35 (row), after its deadline 118.11, but E8
#      began before it: not unarmed. A photon at 105.0 in its dead time (no
#      avalanche, ng low).
#  E8  photon 114.0 under E7's ng, onset 114.11: its event starts at 120.35.
#      Row 122.35-130.35, anode 129.4, ng 128.3-130.55: re-armed 130.55.
#  The photon list also holds a photon at 150.0, after the run's end (145).
TRAIN_PHOTONS = [20.0, 29.6, 39.0, 41.5, 60.0, 100.0, 105.0, 114.0, 150.0]


def _mr(c: Case, up, cross):
    """MR (logic) and RCH saved as the deck does; the scripts don't read them."""
    ng_pulse(c, up, cross, name="v(xch.mr)")
    c["v(xch.rch)"].ramp(up - 0.5, 0.1, VDD).ramp(up + 0.5, 0.1, 0.0)


def train():
    c = Case(TRAIN, end_ns=145.0, grid_ns=1.0, initial=code_levels(0, 4, 1) | {"v(rst_n)": VDD})
    # E1
    photon(c, 20.0); avalanche(c, 20.1); quench(c, 20.1)
    row_rise(c, 22.35); ng_pulse(c, 28.3, 30.55); _mr(c, 28.3, 30.55); recharge(c, 29.4)
    row_fall(c, 30.35)
    # E2, the late avalanche under E1's recharge pulse
    photon(c, 29.6); avalanche(c, 29.7, flat=0.2); quench(c, 29.7)
    row_rise(c, 32.05)
    photon(c, 39.0)
    ng_pulse(c, 38.3, 40.85); _mr(c, 38.3, 40.85); recharge(c, 39.4)
    row_fall(c, 40.35)
    # E4, a photon just after E2's re-arm
    photon(c, 41.5); avalanche(c, 41.6, ipk=2e-3, flat=1.0); quench(c, 41.6)
    row_rise(c, 43.35); row_fall(c, 46.05); row_rise(c, 46.55)
    ng_pulse(c, 49.3, 51.65); _mr(c, 49.3, 51.65); recharge(c, 49.9)
    row_fall(c, 51.35)
    # E5, unarmed
    photon(c, 60.0); avalanche(c, 60.1); quench(c, 60.1)
    row_pulse(c, 62.35, 70.35)
    ng_pulse(c, 84.3, 86.05); _mr(c, 84.3, 86.05); recharge(c, 85.9)
    # the row glitch
    row_pulse(c, 95.05, 95.45)
    # E7, late, but E8 begins before its deadline
    photon(c, 100.0); avalanche(c, 100.1); quench(c, 100.1)
    row_rise(c, 102.35)
    photon(c, 105.0)
    ng_pulse(c, 108.3, 119.0); _mr(c, 108.3, 119.0); recharge(c, 112.9)
    # E8 under E7's ng
    photon(c, 114.0); avalanche(c, 114.1); quench(c, 114.1)
    row_fall(c, 120.35); row_rise(c, 122.35)
    ng_pulse(c, 128.3, 130.55); _mr(c, 128.3, 130.55); recharge(c, 129.4)
    row_fall(c, 130.35)
    return c


# E1 normal (re-armed 30.55); E2 (photon 50.0) leaves the row stuck high to
# the end of the run, so it never re-arms; E3 (photon 80.0) avalanches later.
TRAIN_STUCK_PHOTONS = [20.0, 50.0, 80.0]


def train_stuck():
    c = Case(TRAIN, end_ns=100.0, grid_ns=1.0, initial=code_levels(0, 4, 1) | {"v(rst_n)": VDD})
    event(c, 20.0, anode=29.4, ng=30.55, row=30.35)
    photon(c, 50.0); avalanche(c, 50.1); quench(c, 50.1)
    row_rise(c, 52.35)
    ng_pulse(c, 59.3, 61.55); recharge(c, 60.4)
    photon(c, 80.0); avalanche(c, 80.1); quench(c, 80.1)
    ng_pulse(c, 89.3, 91.55); recharge(c, 90.4)
    return c


def photons_csv(times) -> bytes:
    rows = ["# Generated by tests/cases/make_channel_raw.py; segment rows: seg,start,end,coarse,dly,wid; photon rows: ph,time",
            f"seg,0.000000e+00,{max(times) * 1e-9:.6e},0,4,1"]
    rows += [f"ph,{t * 1e-9:.6e}" for t in times]
    return ("\n".join(rows) + "\n").encode("ascii")


# ---------------------------------------------------------------- reset

# Fine d4w1: hold-off 10 ns; an avalanche may last 10 + 8 = 18 ns; the channel
# must be armed within 10 + 8 + 2 x 2 = 22 ns of a release. Times in ns.
#  A  a photon held from t = 0 latches the SPAD: current 1 mA from t = 0 to
#     0.5, falling to 0 by 0.9 (above ilatch until 0.86); the anode is high
#     from t = 0. rst_n rises through vdd/2 at 30.025; ng pulses 36.0-37.1; the
#     anode falls 38.1-39.1: armed at the sample 39.1, 9.075 ns after the
#     release. Test photon 80.0: onset 80.11, row up at 82.35 (2.24 ns).
#  B  rst_n low 120-160.025; a photon at 135.0 avalanches (onset 135.11) and
#     the anode stays high; ng 164.0-165.1; anode down 166.0-167.0: armed at
#     167.0, 6.975 ns after the release. Test photon 210.0: onset 210.11, row
#     up at 212.35.
#  D  rst_n low 360-400.025, the clock stopped (clken low) 390.5-410.525; a
#     photon at 395.0 avalanches and the anode stays high; ng 425.0-426.1;
#     anode down 430.0-431.0: armed at 431.0, 20.475 ns after the clock's
#     restart (30.975 after the release, over 22: only the restart passes).
#     Test photon 470.0: onset 470.11, row up at 472.35.
#  Every avalanche but A's: 1 mA, 0.8 ns flat, above ilatch 1.25 ns.
# The row is high in reset: from t = 0, and rising 0.35 ns after each
# assertion (120.35, 360.35); it falls 3.475 ns after the release (33.5,
# 163.5) or, in D, after the clock's restart (414.0: 13.975 ns after the
# release, over its 3 clocks + 2 ns = 8 ns, but 3.475 ns after the restart,
# from which D is judged). No false count.
#  false_after: after A's release the row falls at 33.5, rises again at
#     35.5 with no onset since A's at t = 0, falls at 45.5: one false count;
#     A armed at 45.55 (the row's edge ends there), 15.525 ns after release.
#  merged: D's row stays high from reset to 422.5, 11.975 ns after the
#     restart (over 8 ns): one false count.
def reset(long_avalanche=False, late_arm=False, row_late=False, row_glitch=False,
          no_release=False, false_after=False, merged=False):
    init = code_levels(0, 4, 1)
    init.update({"v(clken)": VDD, "v(ph)": 1.0, "i(vspad)": 1e-3, "v(anode)": VEX,
                 "v(rst_n)": VDD if no_release else 0.0, "v(row)": VDD})
    c = Case(RESET, end_ns=500.0, grid_ns=2.0, initial=init)
    rst, ph = c["v(rst_n)"], c["v(ph)"]
    ph.ramp(0.1, 0.01, 0.0)
    c["i(vspad)"].ramp(0.5, 0.4, 0.0)

    def test_photon(p, row_up=None, glitch=False):
        photon(c, p); avalanche(c, p + 0.1); quench(c, p + 0.1)
        if glitch:
            row_pulse(c, p + 2.35, p + 2.65)
        else:
            row_pulse(c, p + 2.35 if row_up is None else row_up, p + 10.35)
        ng_pulse(c, p + 8.3, p + 10.55); recharge(c, p + 9.4)

    # A
    if not no_release:
        rst.ramp(30.0, 0.05, VDD)
    row_fall(c, 33.5)
    if false_after:
        row_pulse(c, 35.5, 45.5)
    ng_pulse(c, 36.0, 37.05)
    c["v(anode)"].ramp(38.1, 1.0, 0.0)
    test_photon(80.0)
    # B
    if not no_release:
        rst.ramp(120.0, 0.05, 0.0)
    row_rise(c, 120.35)
    photon(c, 135.0)
    avalanche(c, 135.1, flat=20.0 if long_avalanche else 0.8)
    quench(c, 135.1)
    if not no_release:
        rst.ramp(160.0, 0.05, VDD)
    row_fall(c, 163.5)
    arm_b = 182.0 if late_arm else 166.0
    ng_pulse(c, arm_b - 2.0, arm_b - 0.95)
    c["v(anode)"].ramp(arm_b, 1.0, 0.0)
    test_photon(210.0, row_up=213.61 if row_late else None, glitch=row_glitch)
    # D
    if not no_release:
        rst.ramp(360.0, 0.05, 0.0)
    row_rise(c, 360.35)
    c["v(clken)"].ramp(390.5, 0.05, 0.0)
    photon(c, 395.0); avalanche(c, 395.1); quench(c, 395.1)
    if not no_release:
        rst.ramp(400.0, 0.05, VDD)
    c["v(clken)"].ramp(410.5, 0.05, VDD)
    row_fall(c, 422.5 if merged else 414.0)
    ng_pulse(c, 425.0, 426.05)
    c["v(anode)"].ramp(430.0, 1.0, 0.0)
    test_photon(470.0)
    return c


# ---------------------------------------------------------------- power-up

# benches/powerup.sp's timeline, fine d4w1 (hold-off 10 ns). rst_n low from
# t = 0, released through vdd/2 at R = 62.425 (62.4-62.45); the row rises
# with VDD (through vdd/2 at 1.0) and is high in reset. The reset's row pulse
# may end up to R + 3 clocks + 2 ns = 70.425 without a false count. Test
# photon at 101.0: onset 101.11, row 103.35-111.35, ng 109.55-111.55, anode
# down through 0.1 vex at 110.4: counted. Times in ns.
#  pass       ng high from 1.0 to 65.425, the row falls at 65.9 (R + 3.475),
#             the anode low all run: armed at 65.95 (the row's edge ends
#             there), rearm 3.525; no false count.
#  late_fall  as pass, the row falling at 69.925 (R + 7.5, inside 8 ns):
#             armed at 69.975, rearm 7.55; no false count.
#  false      the fault as seen on transistors: the quench loop up at
#             power-up (anode to vex 1.0-2.0); the row falls at 65.9, rises
#             at 67.9 with no onset, falls at 77.9; ng 73.9-76.15, the anode
#             down through 0.1 vex at 75.1: armed at 77.95, rearm 15.525;
#             one false count.
#  merged     as false, the row staying high from reset to 77.9: the reset's
#             pulse ends 15.475 ns after R (over 8 ns); one false count.
#  merged_dip as merged with a 0.6 ns dip 65.9-66.5 (under 1 ns: parts
#             nothing); one false count.
#  stuck      as merged, the row never falling: never armed (rearm printed
#             as 1000 ns, counted 0); one false count.
# A dark avalanche (no photon) after the test photon's event: current from
# 116.1, onset 116.11, the anode up from 116.1 and down through 0.1 vex at
# 124.9; and a row pulse to 126.0 rising at (onset to rise):
#  onset_before 116.40 (0.29 ns): counted, no false count
#  onset_2_9    119.01 (2.9 ns): counted, no false count
#  onset_3_5    119.61 (3.5 ns): one false count
#  onset_after  115.90 (the onset 0.21 ns after the rise): one false count
#  no_release   as pass with rst_n low all run: no release (fails).
POWERUP_RELEASE = 62.425
POWERUP_DARK = {"onset_before": 116.40, "onset_2_9": 119.01, "onset_3_5": 119.61,
                "onset_after": 115.90}


def powerup(kind="pass", dark=None, no_release=False):
    r = POWERUP_RELEASE
    c = Case(POWERUP, end_ns=135.0, grid_ns=1.0, initial=code_levels(0, 4, 1))
    if not no_release:
        c["v(rst_n)"].ramp(r - 0.025, 0.05, VDD)
    row_rise(c, 1.0)
    if kind in ("pass", "late_fall"):
        ng_pulse(c, 1.0, r + 3.0)
        row_fall(c, r + (3.475 if kind == "pass" else 7.5))
    else:
        quench(c, 1.0)
        if kind == "false":
            row_fall(c, r + 3.475)
            row_rise(c, r + 5.475)
        elif kind == "merged_dip":
            row_fall(c, r + 3.475)
            row_rise(c, r + 4.075)
        ng_pulse(c, r + 11.475, r + 13.725)
        recharge(c, r + 12.675)
        if kind != "stuck":
            row_fall(c, r + 15.475)
    if kind == "stuck":
        photon(c, 101.0)
        avalanche(c, 101.1)
        return c
    event(c, 101.0, anode=110.4, ng=111.55, row=111.35)
    if dark is not None:
        avalanche(c, 116.1)
        quench(c, 116.1)
        row_pulse(c, POWERUP_DARK[dark], 126.0)
        recharge(c, 124.9)
    return c


# ---------------------------------------------------------------- energy

# Each block's ammeter: an idle current, and per event a trapezoid of height H,
# edges r and flat f starting `at` after the event's time T_k = 110.01 + 60 k
# (k = 0..3): a charge H (f + r), an energy 1.8 V x H (f + r). The core draws
# twice an event (quench and recharge), and so does the row driver (row up and
# row down). Every corner lies on the 30 ps grid that meas/energy.py integrates
# the events' window (105-345 ns) on, so its trapezoid sums are exact. The
# supply current i(vdd) is minus their sum.
#                      idle A   H A      at ns        r ns  f ns
ENERGY_BLOCKS = {
    "i(vicore)":     (4.0e-6, 300e-6,  (0.09, 7.98),  0.06, 0.90),
    "i(virowdrv)":   (0.3e-6, 1.2e-3,  (2.28, 10.26), 0.06, 0.30),
    "i(vilogic)":    (4.2e-6, 150e-6,  (0.60,),       0.03, 6.00),
}
ENERGY_EVENTS = [110.01 + 60.0 * k for k in range(4)]


def energy():
    init = {name: spec[0] for name, spec in ENERGY_BLOCKS.items()}
    c = Case(ENERGY, end_ns=360.0, grid_ns=5.0, initial=init)
    row_pulse(c, 10.0, 18.0)               # a row pulse before the idle window: not counted
    for tk in ENERGY_EVENTS:
        avalanche(c, tk + 0.09); quench(c, tk + 0.09)   # no photon pin saved
        row_pulse(c, tk + 2.35, tk + 10.35)
        recharge(c, tk + 9.4)
    for name, (idle, h, starts, r, f) in ENERGY_BLOCKS.items():
        for tk in ENERGY_EVENTS:
            for at in starts:
                c[name].ramp(tk + at, r, idle + h).ramp(tk + at + r + f, r, idle)
    for name in ENERGY_BLOCKS:
        for corner in c[name].t:
            if 105000 <= corner <= 345000:
                assert (corner - 105000) % 30 == 0, (name, corner)
    return c


def energy_sampled(end_ns=None):
    """The energy case's vectors, with i(vdd) the sum of the blocks'; cut at
    end_ns (a consistent, shorter run) if given."""
    v = energy().sample()
    v["i(vdd)"] = ("current", -sum(v[name][1] for name in BLOCKS))
    if end_ns is not None:
        keep = v["time"][1] <= end_ns * 1e-9 * (1 + 1e-12)
        v = {name: (kind, data[keep]) for name, (kind, data) in v.items()}
    return v


# ---------------------------------------------------------------- files

def raw_bytes(vectors: dict, truncate=False) -> bytes:
    """A binary raw file; truncate: the header's point count kept, the data
    cut two and a half points short."""
    data = plot_bytes("Transient Analysis", vectors, True)
    if truncate:
        data = data[: -int(2.5 * len(vectors) * 8)]
    return data


def without(vectors: dict, name: str) -> dict:
    """The same vectors less one (a bench that did not save it)."""
    if name not in vectors:
        raise KeyError(name)
    return {k: v for k, v in vectors.items() if k != name}


def cases() -> dict:
    """{file name: vectors} of every raw case, and the photon lists."""
    return {
        "channel_dead_fine.raw": dead_fine().sample(),
        "channel_dead_coarse.raw": dead_coarse().sample(),
        "channel_dead_no_avalanche.raw": dead_no_avalanche().sample(),
        "channel_dead_not_rearmed.raw": dead_not_rearmed().sample(),
        "channel_train.raw": train().sample(),
        "channel_train_stuck.raw": train_stuck().sample(),
        "channel_reset_pass.raw": reset().sample(),
        "channel_reset_long_avalanche.raw": reset(long_avalanche=True).sample(),
        "channel_reset_late_arm.raw": reset(late_arm=True).sample(),
        "channel_reset_not_counted.raw": reset(row_late=True).sample(),
        "channel_reset_row_glitch.raw": reset(row_glitch=True).sample(),
        "channel_reset_no_release.raw": reset(no_release=True).sample(),
        "channel_reset_false.raw": reset(false_after=True).sample(),
        "channel_reset_merged.raw": reset(merged=True).sample(),
        "channel_reset_false_merged.raw": reset(false_after=True, merged=True).sample(),
        **{f"channel_powerup_{kind}.raw": powerup(kind).sample()
           for kind in ("pass", "late_fall", "false", "merged", "merged_dip", "stuck")},
        **{f"channel_powerup_{dark}.raw": powerup(dark=dark).sample() for dark in POWERUP_DARK},
        "channel_powerup_no_release.raw": powerup(no_release=True).sample(),
        "channel_energy.raw": energy_sampled(),
        "channel_energy_short.raw": energy_sampled(end_ns=250.0),
        "channel_compare_a.raw": compare_run().sample(),
        "channel_compare_b.raw": compare_run(COMPARE_MOVES).sample(),
        "channel_compare_glitch.raw": compare_run(glitch=True).sample(),
    }


TRUNCATED = {
    "channel_dead_truncated.raw": "channel_dead_fine.raw",
    "channel_train_truncated.raw": "channel_train.raw",
    "channel_reset_truncated.raw": "channel_reset_pass.raw",
    "channel_powerup_truncated.raw": "channel_powerup_pass.raw",
    "channel_energy_truncated.raw": "channel_energy.raw",
    "channel_compare_truncated.raw": "channel_compare_b.raw",
}

PHOTON_LISTS = {
    "channel_train_photons.csv": TRAIN_PHOTONS,
    "channel_train_stuck_photons.csv": TRAIN_STUCK_PHOTONS,
}


def write(folder: Path) -> list[Path]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    made = cases()
    files = {name: raw_bytes(v) for name, v in made.items()}
    files.update({name: raw_bytes(made[src], truncate=True) for name, src in TRUNCATED.items()})
    files.update({name: photons_csv(times) for name, times in PHOTON_LISTS.items()})
    return save(folder, files)


def save(folder: Path, files: dict) -> list[Path]:
    """Writes {name: bytes} into folder (made already); returns the paths."""
    paths = []
    for name, data in files.items():
        path = folder / name
        path.write_bytes(data)
        paths.append(path)
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tests/cases/make_channel_raw.py FOLDER")
    for p in write(Path(sys.argv[1])):
        print(p)
