#!/usr/bin/env python3
"""Draw the cell `core` of klaxon-quench (SKY130) with klayout.db.

    $PYTHON_EXE layout/core.py build/layout/core.gds

The core is cells/core.spice: the anode sense Schmitt trigger (cells/sense.spice),
the quench switch MQ with its predriver (cells/quench.spice) and the recharge
switch MR with its driver and the keeper MK (cells/recharge.spice). Every device
and size is the schematic's; this script only places and wires them.

Floorplan (y up; one row of PMOS in an n-well over one row of NMOS, every gate
vertical, so the Schmitt trigger's stacks share one orientation):

    VDD  n-tap rail, met1 ........................................................
         pg on met1 (MQ's gate, from the NAND in the quench predriver)
    P    MQ | guard | mp1 mp2 | guard | mp3 mpr mph mpo | mpi | mpa mpb | NOR OAI | NAND mpd | inv
         channel: five met1 levels L1..L5 (gate pads on poly, li drops)
    N    MR | guard | mn1     | guard | mnf         mno | mni | mna mnb | NOR OAI | NAND mnd | inv
         mrb on met1 (the sense footer mnf's gate, from the mr inverter mpi/mni)
         ng on met1 (MR's gate, from the recharge driver)
    VSS  p-tap rail, met1 ........................................................
         keeper MK1..MK6: six W=0.42 L=10 strips under one poly sheet at VDD,
         the switch MKH (gate holdn) at the left end of MK6's strip
    VSS  p-tap rail

The re-arm reset (mr high: x pulled high, mn1 cut from VSS) adds mpr on x, the
footer mnf right of the sense input's right tap column (mn1's two sources, now
xs, joined to mnf's drain by a met1 jumper over the strip at -0.75 um) and the
mr inverter after mpo/mno (the x poly bar at L2 ends at mpo's gate, so nothing
with another gate net stands between mp3 and mpo). mrb reaches mpr's gate on
met1 at L5 and mnf's gate pad below the N row on met1 at Y_MRB; mr comes in at
L3 from the NOR and NAND to the inverter's gate. None of them touches the
anode's wiring, which is unchanged.

The force-off port `hold` (issue 12) comes in on met1 at L2 (labelled right of
column 6): it gates one P and one N finger of the OAI21 that drives pg (pg =
not((s2 or hold) and en)), whose strips replace the NAND's in column 5, and
the inverter in column 7 (the cell's right end); holdn runs on met2 down the
right edge and along the bottom to the keeper switch MKH, which shares MK6's
strip (its uncontacted k6 between the two gates) at the stack's VSS end.
Nothing of it is on the anode.

The anode is MQ's and MR's shared drain strip (both two fingers, drain in the
middle), a met1 bar between them, one met1 level across to the sense input's
gates (mp1, mp2, mn1, joined in poly), and a met1 drop at the left edge to the
keeper's first strip. pg runs along the top and ng along the bottom, the clocked
mr in the channel's right half: none of them runs beside the anode. The sense
input has tap columns on both sides (p-taps by mn1, n-taps by mp1 and mp2),
joined to the rails. Layer numbers are the kit's (sky130A.lyp); the spacings
follow the kit's KLayout deck and Magic's full rules.
"""

from __future__ import annotations

import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:  # pragma: no cover - the Makefile names the Python to use
    sys.exit("layout/core.py: this Python has no klayout module (use $PYTHON_EXE, e.g. /opt/eda/bin/python)")

# --- layers (sky130A.lyp) ------------------------------------------------------
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, NPC, NSDM, PSDM = (66, 44), (95, 20), (93, 44), (94, 20)
LI, MCON, MET1, VIA, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
MET1_LABEL = (68, 5)

# --- rules used (um) -------------------------------------------------------------
CUT = 0.17          # licon and mcon
SD = 0.29           # a contacted source/drain strip: licon and 0.06 to gate or diff edge
ENDCAP = 0.13       # poly past diff (poly.8)
PAD_OFF = 0.17      # a gate pad set beside its gate
W1 = 0.23           # met1 track: mcon and 0.03 each side

# Vertical plan: N diffusion tops at y = 0, P diffusion bottoms at Y_PB.
LEVEL = [0.355 + 0.4 * k for k in range(5)]        # channel levels L1..L5
Y_PB = LEVEL[-1] + 0.355                            # 2.31
Y_NWELL = 1.0                                       # n-well's lower edge
SHIFT = 0.35                                        # column 6 moved right for the OAI21's wider strips
X_LEFT, X_RIGHT = 0.65, 20.95                       # rails' ends
Y_VSS = (-2.92, -2.63)                              # main p-tap rail
Y_VDD = (4.95, 5.24)                                # n-tap rail
Y_NG, Y_PG = -2.29, 4.64                            # MR's and MQ's gate routes
Y_MRB = -1.87                                       # mrb to the sense footer's gate, below the N row


def um(value: float) -> int:
    """um to the 1 nm database unit, on the kit's 5 nm grid."""
    units = round(value * 1000)
    if units % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return units


class Core:
    """The cell, and the small drawing helpers: shapes, contacts, devices, taps."""

    def __init__(self) -> None:
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("core")
        self.npc = db.Region()

    # shapes
    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))

    def region(self, layer) -> db.Region:
        return db.Region(self.cell.shapes(self.layout.layer(*layer)))

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*MET1_LABEL)).insert(db.Text(text, um(x), um(y)))

    # wires
    def li(self, x, y0, y1, w=CUT):
        """A vertical li wire centred on x."""
        self.box(LI, x - w / 2, y0, x + w / 2, y1)

    def li_h(self, y, x0, x1, w=CUT):
        self.box(LI, x0, y - w / 2, x1, y + w / 2)

    def m1_h(self, y, x0, x1, w=W1):
        """A horizontal met1 track from x0 to x1 (centres of its end contacts)."""
        x0, x1 = sorted((x0, x1))
        self.box(MET1, x0 - 0.145, y - w / 2, x1 + 0.145, y + w / 2)

    def m1_v(self, x, y0, y1, w=W1):
        y0, y1 = sorted((y0, y1))
        self.box(MET1, x - w / 2, y0 - 0.145, x + w / 2, y1 + 0.145)

    def mcon(self, x, y):
        """li to met1, with its met1 landing."""
        h = CUT / 2
        self.box(MCON, x - h, y - h, x + h, y + h)
        self.box(LI, x - h, y - h, x + h, y + h)
        self.box(MET1, x - 0.115, y - 0.145, x + 0.115, y + 0.145)

    def via(self, x, y):
        """met1 to met2, with both landings (0.085 past the 0.15 cut on two sides)."""
        self.box(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def m2_v(self, x, y0, y1, w=0.32):
        y0, y1 = sorted((y0, y1))
        self.box(MET2, x - w / 2, y0 - 0.16, x + w / 2, y1 + 0.16)

    # contacts
    def licon_column(self, x, y0, y1):
        """Licons centred on x in a diffusion or tap span y0..y1 (0.06 from its ends); li over them
        with 0.08 past the end cuts. Returns the li's (bottom, top)."""
        count = int((y1 - y0 - 0.12 - CUT) / 0.34 + 1e-9) + 1
        start = y0 + (y1 - y0 - (2 * count - 1) * CUT) / 2
        start = round(start * 200) / 200
        for k in range(count):
            yc = start + 0.34 * k
            self.box(LICON, x - CUT / 2, yc, x + CUT / 2, yc + CUT)
        bottom, top = start - 0.085, start + 0.34 * (count - 1) + CUT + 0.085
        self.li(x, bottom, top)
        return bottom, top

    def pad(self, x, y, li_to=None, flat=False):
        """A poly contact centred on (x, y): poly 0.05 past the cut (0.08 up and down), npc 0.1,
        li 0.085 up and down (flat: left and right instead, to keep the li low); li_to extends
        the li to a y."""
        h = CUT / 2
        self.box(POLY, x - h - 0.05, y - h - 0.08, x + h + 0.05, y + h + 0.08)
        self.box(LICON, x - h, y - h, x + h, y + h)
        self.npc.insert(db.Box(um(x - h - 0.1), um(y - h - 0.1), um(x + h + 0.1), um(y + h + 0.1)))
        if flat:
            self.li_h(y, x - h - 0.085, x + h + 0.085)
        else:
            self.li(x, y - h - 0.085, y + h + 0.085)
        if li_to is not None:
            self.li(x, min(y - h, li_to), max(y + h, li_to))

    def poly(self, x0, y0, x1, y1):
        self.box(POLY, x0, y0, x1, y1)

    # devices
    def strip(self, row, x0, width, regions, y_edge=None):
        """A MOS diffusion strip with vertical gates. row 'P' grows up from Y_PB, 'N' down from 0.
        regions: ('c', net[, w]) contacted, ('u', w) uncontacted, ('g', net, L) a gate.
        Returns {'c': [(x, li bottom, li top, net)], 'g': [(x0, x1, net)], 'y': (y0, y1)}."""
        y0, y1 = (Y_PB, Y_PB + width) if row == "P" else (-width, 0.0)
        if y_edge is not None:
            y0, y1 = y_edge, y_edge + width
        x, found = x0, {"c": [], "g": [], "y": (y0, y1)}
        for region in regions:
            kind = region[0]
            if kind == "c":
                w = region[2] if len(region) > 2 else SD
                bottom, top = self.licon_column(x + w / 2, y0, y1)
                found["c"].append((x + w / 2, bottom, top, region[1]))
                x += w
            elif kind == "u":
                x += region[1]
            else:
                length = region[2]
                self.poly(x, y0 - ENDCAP, x + length, y1 + ENDCAP)
                found["g"].append((x, x + length, region[1]))
                x += length
        self.box(DIFF, x0, y0, x, y1)
        found["x"] = (x0, x)
        return found

    def tap(self, x0, y0, x1, y1):
        """A tap rectangle with licons along its long side and li over them."""
        self.box(TAP, x0, y0, x1, y1)
        if x1 - x0 >= y1 - y0:
            yc = (y0 + y1) / 2
            count = int((x1 - x0 - 0.24 - CUT) / 0.34) + 1
            start = round((x0 + (x1 - x0 - (2 * count - 1) * CUT) / 2) * 200) / 200
            for k in range(count):
                xc = start + 0.34 * k
                self.box(LICON, xc, yc - CUT / 2, xc + CUT, yc + CUT / 2)
            self.li_h(yc, x0 + 0.04, x1 - 0.04)
        else:
            self.licon_column((x0 + x1) / 2, y0 + 0.06, y1 - 0.06)

    def rail_mcons(self, y, x0, x1):
        """mcons along a rail's li, every 0.68 um."""
        count = int((x1 - x0) / 0.68)
        for k in range(count):
            self.box(MCON, x0 + 0.68 * k, y - CUT / 2, x0 + 0.68 * k + CUT, y + CUT / 2)


def centre(gate):
    return (gate[0] + gate[1]) / 2


def draw() -> Core:
    c = Core()
    L1, L2, L3, L4, L5 = LEVEL
    yc_vss, yc_vdd = sum(Y_VSS) / 2, sum(Y_VDD) / 2

    def to_vss(term):
        c.li(term[0], Y_VSS[1] - 0.1, term[1] + 0.01)

    def to_vdd(term):
        c.li(term[0], term[2] - 0.01, Y_VDD[0] + 0.1)

    def down(term, y):
        """li from a P contact column down to a channel level y."""
        c.li(term[0], y - 0.085, term[1] + 0.01)

    def up(term, y):
        """li from an N contact column up to a channel level y."""
        c.li(term[0], term[2] - 0.01, y + 0.085)

    def through(p_term, n_term):
        c.li(p_term[0], n_term[2] - 0.01, p_term[1] + 0.01)

    def line(gate_p, gate_n):
        """A shared P/N gate: one poly line across the channel."""
        c.poly(gate_p[0], -0.05, gate_p[1], Y_PB + 0.05)

    def gate_down(gate, y):
        """A P gate's poly down to a pad level y (its pad's poly reaches 0.165 lower)."""
        c.poly(gate[0], y - 0.165, gate[1], Y_PB + 0.05)

    def gate_up(gate, y):
        c.poly(gate[0], -0.05, gate[1], y + 0.165)

    # ---- rails ----------------------------------------------------------------
    c.tap(0.90, Y_VSS[0], X_RIGHT, Y_VSS[1])
    c.box(MET1, X_LEFT, Y_VSS[0], X_RIGHT, Y_VSS[1])
    c.rail_mcons(yc_vss, 1.0, X_RIGHT - 0.2)
    c.tap(0.75, Y_VDD[0], X_RIGHT, Y_VDD[1])
    c.box(MET1, X_LEFT, Y_VDD[0], X_RIGHT, Y_VDD[1])
    c.rail_mcons(yc_vdd, 0.85, X_RIGHT - 0.2)

    # ---- column 1: MQ over MR, the anode between them ------------------------
    mq = c.strip("P", 0.90, 2.0, [("c", "VDD"), ("g", "pg", 0.18), ("c", "anode"), ("g", "pg", 0.18), ("c", "VDD")])
    mr = c.strip("N", 0.93, 2.0, [("c", "VSS"), ("g", "ng", 0.15), ("c", "anode"), ("g", "ng", 0.15), ("c", "VSS")])
    x_anode = mq["c"][1][0]
    for t in (mq["c"][0], mq["c"][2]):
        to_vdd(t)
    for t in (mr["c"][0], mr["c"][2]):
        to_vss(t)
    # MQ's fingers joined above the diffusion, pg's pad over the drain; MR's below, ng's pad
    top = Y_PB + 2.0
    c.poly(mq["g"][0][0], top + 0.12, mq["g"][1][1], Y_PG + 0.165)
    c.pad(x_anode, Y_PG, flat=True)
    c.mcon(x_anode, Y_PG)
    c.poly(mr["g"][0][0], Y_NG - 0.165, mr["g"][1][1], -2.0 - 0.12)
    c.pad(x_anode, Y_NG, flat=True)
    c.mcon(x_anode, Y_NG)
    # the anode: a met1 bar joining the two drains, one level across, a drop to the keeper
    for t in (mq["c"][1], mr["c"][1]):
        for y in (t[1] + 0.165, (t[1] + t[2]) / 2, t[2] - 0.165):
            c.mcon(t[0], y)
    c.m1_v(x_anode, mr["c"][1][1] + 0.165, mq["c"][1][2] - 0.165)
    c.li(x_anode, mr["c"][1][2] - 0.01, mq["c"][1][1] + 0.01)

    # ---- column 2: the sense input mp1, mp2 over mn1, between tap columns -----
    c.tap(2.40, Y_PB, 2.69, Y_VDD[0] + 0.01)
    c.tap(4.81, Y_PB, 5.10, Y_VDD[0] + 0.01)
    c.tap(3.25, Y_VSS[1] - 0.01, 3.54, 0.0)
    c.tap(5.25, Y_VSS[1] - 0.01, 5.54, 0.0)
    for x in (2.545, 4.955):
        c.li(x, Y_PB, Y_VDD[0] + 0.1)
    for x in (3.395, 5.395):
        c.li(x, Y_VSS[1] - 0.1, 0.0)
    mp12 = c.strip("P", 2.96, 0.84, [("c", "VDD"), ("g", "anode", 0.56), ("c", "px"), ("g", "anode", 0.15), ("c", "x")])
    mn1 = c.strip("N", 3.81, 1.5, [("c", "xs"), ("g", "anode", 0.15), ("c", "x"), ("g", "anode", 0.15), ("c", "xs")])
    to_vdd(mp12["c"][0])
    line(mp12["g"][1], mn1["g"][0])                                     # mp2 and mn1's first finger
    c.poly(mp12["g"][0][0], Y_PB - 0.29, mp12["g"][1][1], Y_PB - 0.12)  # mp1 to that line
    c.poly(mn1["g"][0][0], 0.12, mn1["g"][1][1], 0.29)                  # mn1's second finger
    gate_down(mp12["g"][0], L3)
    x_anode_pad = centre(mp12["g"][0])
    c.pad(x_anode_pad, L3)
    c.mcon(x_anode_pad, L3)
    c.m1_h(L3, 0.345, x_anode_pad)
    through(mp12["c"][2], mn1["c"][1])                                  # x
    down(mp12["c"][1], L4)                                              # px
    c.mcon(mp12["c"][1][0], L4)
    c.mcon(mp12["c"][2][0], L2)

    # ---- column 3: mp3, mph, then mpo over mno ---------------------------
    # x is the Schmitt trigger's slow node on re-arming (it rises through mp1 and mp2 against
    # mp3): its three gates and mph's drain meet on one short poly bar at L2.
    mp3 = c.strip("P", 5.37, 1.8, [("c", "px"), ("g", "x", 0.15), ("c", "VSS")])
    mpr = c.strip("P", 6.37, 0.84, [("c", "x"), ("g", "mrb", 0.15), ("c", "VDD")])
    mph = c.strip("P", 7.37, 0.42, [("c", "x"), ("g", "sense", 0.40), ("c", "VDD")])
    mpo = c.strip("P", 8.62, 1.5, [("c", "VDD"), ("g", "x", 0.15), ("c", "sense")])
    mno = c.strip("N", 8.62, 0.5, [("c", "VSS"), ("g", "x", 0.15), ("c", "sense")])
    # mnf, mn1's footer, beside the tap column right of mn1: xs in its middle, VSS outside
    mnf = c.strip("N", 5.81, 1.5, [("c", "VSS"), ("g", "mrb", 0.15), ("c", "xs"), ("g", "mrb", 0.15), ("c", "VSS")])
    to_vdd(mpo["c"][0])
    to_vdd(mph["c"][1])
    to_vdd(mpr["c"][1])
    to_vss(mno["c"][0])
    to_vss(mnf["c"][0])
    to_vss(mnf["c"][2])
    # xs: a met1 jumper over mn1, the tap column and mnf, joining mn1's sources to mnf's drain
    for t in (mn1["c"][0], mn1["c"][2], mnf["c"][1]):
        c.mcon(t[0], -0.75)
    c.m1_h(-0.75, mn1["c"][0][0], mnf["c"][1][0])
    # mnf's fingers joined below the strip, mrb's pad under its drain, on met1 at Y_MRB
    c.poly(mnf["g"][0][0], -1.5 - 0.29, mnf["g"][1][1], -1.5 - 0.12)
    x_mrb_pad = mnf["c"][1][0]
    c.pad(x_mrb_pad, Y_MRB)
    c.mcon(x_mrb_pad, Y_MRB)
    # mpr: x to the bar at L2, its gate's pad at L5 (above the x poly bar), mrb on met1 at L5
    down(mpr["c"][0], L2)
    c.mcon(mpr["c"][0][0], L2)
    gate_down(mpr["g"][0], L5)
    x_mpr_pad = centre(mpr["g"][0]) + PAD_OFF
    c.pad(x_mpr_pad, L5)
    c.mcon(x_mpr_pad, L5)
    down(mp3["c"][0], L4)                                               # px
    c.mcon(mp3["c"][0][0], L4)
    c.m1_h(L4, mp12["c"][1][0], mp3["c"][0][0])
    # mp3's drain to VSS on met2, straight down to the rail
    x_m3 = mp3["c"][1][0]
    c.mcon(x_m3, Y_PB + 0.9)
    c.via(x_m3, Y_PB + 0.9)
    c.m2_v(x_m3, yc_vss, Y_PB + 0.9)
    c.via(x_m3, yc_vss)
    # x: mp3's gate, the mpo/mno line and mph's drain on one bar at L2
    line(mpo["g"][0], mno["g"][0])
    gate_down(mp3["g"][0], L2)
    c.poly(mp3["g"][0][0], L2 - 0.075, mpo["g"][0][1], L2 + 0.075)
    x_xpad = mph["c"][0][0]
    down(mph["c"][0], L2)
    c.pad(x_xpad, L2)
    c.mcon(x_xpad, L2)
    c.m1_h(L2, mp12["c"][2][0], x_xpad)
    through(mpo["c"][1], mno["c"][1])                                   # sense
    gate_down(mph["g"][0], L4)
    x_mph_pad = centre(mph["g"][0])
    c.pad(x_mph_pad, L4)
    c.mcon(x_mph_pad, L4)
    c.mcon(mpo["c"][1][0], L4)

    # ---- column 3b: the mr inverter mpi/mni (mrb = not mr), drain on the left ----
    mpi = c.strip("P", 9.62, 1.0, [("c", "mrb"), ("g", "mr", 0.15), ("c", "VDD")])
    mni = c.strip("N", 9.62, 1.0, [("c", "mrb"), ("g", "mr", 0.15), ("c", "VSS")])
    to_vdd(mpi["c"][1])
    to_vss(mni["c"][1])
    line(mpi["g"][0], mni["g"][0])
    through(mpi["c"][0], mni["c"][0])                                   # mrb
    x_mrb = mpi["c"][0][0]
    c.li(x_mrb, Y_MRB - 0.085, mni["c"][0][1] + 0.01)
    c.mcon(x_mrb, Y_MRB)
    c.m1_h(Y_MRB, x_mrb_pad, x_mrb)                                     # to mnf's gate
    c.mcon(x_mrb, L5)
    c.m1_h(L5, x_mpr_pad, x_mrb)                                        # to mpr's gate
    x_mr_pad0 = centre(mpi["g"][0]) + PAD_OFF
    c.pad(x_mr_pad0, L3)
    c.mcon(x_mr_pad0, L3)

    # ---- column 4: the sense buffer, mpa/mna then mpb/mnb -------------------
    mpa = c.strip("P", 10.62, 1.0, [("c", "VDD"), ("g", "sense", 0.15), ("c", "sb")])
    mna = c.strip("N", 10.62, 0.5, [("c", "VSS"), ("g", "sense", 0.15), ("c", "sb")])
    mpb = c.strip("P", 11.62, 2.0, [("c", "VDD"), ("g", "sb", 0.15), ("c", "s2")])
    mnb = c.strip("N", 11.62, 1.0, [("c", "VSS"), ("g", "sb", 0.15), ("c", "s2")])
    for p, n in ((mpa, mna), (mpb, mnb)):
        to_vdd(p["c"][0])
        to_vss(n["c"][0])
        line(p["g"][0], n["g"][0])
        through(p["c"][1], n["c"][1])
    x_sense_pad = centre(mpa["g"][0]) - PAD_OFF
    c.pad(x_sense_pad, L4)
    c.mcon(x_sense_pad, L4)
    c.m1_h(L4, x_mph_pad, x_sense_pad)
    x_sb_pad = centre(mpb["g"][0]) - PAD_OFF
    c.pad(x_sb_pad, L3)
    c.li_h(L3, mpa["c"][1][0], x_sb_pad)
    c.mcon(mpb["c"][1][0], L2)                                          # s2

    # ---- column 5: en = NOR(mr, ng), pg = NAND(s2, en) ---------------------
    norp = c.strip("P", 12.62, 2.0, [("c", "VDD"), ("g", "mr", 0.15), ("u", SD), ("g", "ng", 0.15), ("c", "en")])
    norn = c.strip("N", 12.62, 1.0, [("c", "VSS"), ("g", "mr", 0.15), ("c", "en"), ("g", "ng", 0.15), ("c", "VSS")])
    to_vdd(norp["c"][0])
    to_vss(norn["c"][0])
    to_vss(norn["c"][2])
    for k in range(2):
        line(norp["g"][k], norn["g"][k])
    x_mr_pad = centre(norp["g"][0]) - PAD_OFF
    c.pad(x_mr_pad, L3)
    c.mcon(x_mr_pad, L3)
    x_ng_pad = centre(norp["g"][1]) + PAD_OFF
    c.pad(x_ng_pad, L1)
    c.mcon(x_ng_pad, L1)
    down(norp["c"][1], L5)                                              # en
    c.mcon(norp["c"][1][0], L5)
    up(norn["c"][1], L5)
    c.mcon(norn["c"][1][0], L5)

    # pg = NOT((s2 OR hold) AND en), an OAI21. N: s2's two fingers, hold's one, en's two
    # (pg, nn and VSS contacts: pg | s2 | nn | s2 | pg | hold | nn | en | VSS | en | nn); P above
    # it: pg | s2 | ph | hold | VDD | en | pg, its three gates on lines with the N's second s2, hold
    # and first en fingers (0.29 um contacts give both rows the same 0.44 um pitch).
    nandn = c.strip("N", 14.06, 1.5, [("c", "pg"), ("g", "s2", 0.15), ("c", "nn"), ("g", "s2", 0.15), ("c", "pg"),
                                      ("g", "hold", 0.15), ("c", "nn"), ("g", "en", 0.15), ("c", "VSS"),
                                      ("g", "en", 0.15), ("c", "nn")])
    nandp = c.strip("P", 14.50, 2.0, [("c", "pg"), ("g", "s2", 0.15), ("u", SD), ("g", "hold", 0.15),
                                      ("c", "VDD"), ("g", "en", 0.15), ("c", "pg")])
    to_vss(nandn["c"][4])
    to_vdd(nandp["c"][1])
    for t in (nandp["c"][0], nandp["c"][2]):                             # pg up to MQ's gate route
        c.li(t[0], t[2] - 0.01, Y_PG + 0.085)
        c.mcon(t[0], Y_PG)
    line(nandp["g"][0], nandn["g"][1])                                  # s2
    line(nandp["g"][1], nandn["g"][2])                                  # hold
    line(nandp["g"][2], nandn["g"][3])                                  # en
    c.poly(nandn["g"][0][0], 0.12, nandn["g"][1][1], 0.29)              # s2's other finger, above
    c.poly(nandn["g"][3][0], -1.5 - 0.29, nandn["g"][4][1], -1.5 - 0.12)  # en's other finger, below
    x_s2_pad = centre(nandp["g"][0]) - PAD_OFF
    c.pad(x_s2_pad, L2, flat=True)
    c.mcon(x_s2_pad, L2)
    x_hold_pad = centre(nandp["g"][1])
    c.pad(x_hold_pad, L2)
    c.mcon(x_hold_pad, L2)
    x_en_pad = centre(nandp["g"][2])
    c.pad(x_en_pad, L5)
    c.mcon(x_en_pad, L5)
    # nn: a met1 jumper over the strip; pg's two N contacts on met1 lower in the strip, the
    # left one up to pg's route at L4, as is P's left pg contact
    for t in (nandn["c"][1], nandn["c"][3], nandn["c"][5]):
        c.mcon(t[0], -0.2)
    c.m1_h(-0.2, nandn["c"][1][0], nandn["c"][5][0])
    for t in (nandn["c"][0], nandn["c"][2]):
        c.mcon(t[0], -1.3)
    c.m1_h(-1.3, nandn["c"][0][0], nandn["c"][2][0])
    up(nandn["c"][0], L4)
    c.mcon(nandn["c"][0][0], L4)
    down(nandp["c"][0], L4)
    c.mcon(nandp["c"][0][0], L4)
    c.m1_h(L2, mpb["c"][1][0], x_s2_pad)
    c.m1_h(L5, norn["c"][1][0], x_en_pad)
    c.m1_h(Y_PG, x_anode, nandp["c"][2][0])

    # ---- column 6: nm = NAND(mr, pg), ng driver, MR's gate route -------------
    rp = c.strip("P", 16.51 + SHIFT, 1.0, [("c", "nm"), ("g", "mr", 0.15), ("c", "VDD", 0.42), ("g", "pg", 0.15), ("c", "nm")])
    rn = c.strip("N", 16.51 + SHIFT, 1.5, [("c", "nm"), ("g", "mr", 0.15), ("u", 0.42), ("g", "pg", 0.15), ("c", "VSS")])
    to_vdd(rp["c"][1])
    to_vss(rn["c"][1])
    for k in range(2):
        line(rp["g"][k], rn["g"][k])
    through(rp["c"][0], rn["c"][0])                                     # nm
    for t in (rp["c"][0], rp["c"][2]):
        c.mcon(t[0], Y_PB + 0.2)
    c.m1_h(Y_PB + 0.2, rp["c"][0][0], rp["c"][2][0])
    x_mr_pad2 = centre(rp["g"][0]) + 0.13
    c.pad(x_mr_pad2, L3)
    c.mcon(x_mr_pad2, L3)
    c.m1_h(L3, x_mr_pad0, x_mr_pad2)                                    # mr: the inverter, NOR, NAND
    x_pg_pad = centre(rp["g"][1]) + PAD_OFF
    c.pad(x_pg_pad, L4)
    c.mcon(x_pg_pad, L4)
    c.m1_h(L4, nandn["c"][0][0], x_pg_pad)

    mpd = c.strip("P", 18.08 + SHIFT, 1.5, [("c", "VDD"), ("g", "nm", 0.15), ("c", "ng"), ("g", "nm", 0.15), ("c", "VDD")])
    mnd = c.strip("N", 18.08 + SHIFT, 1.5, [("c", "VSS"), ("g", "nm", 0.15), ("c", "ng")])
    to_vdd(mpd["c"][0])
    to_vdd(mpd["c"][2])
    to_vss(mnd["c"][0])
    line(mpd["g"][0], mnd["g"][0])
    c.poly(mpd["g"][0][0], Y_PB - 0.29, mpd["g"][1][1], Y_PB - 0.12)
    x_nm_pad = centre(mpd["g"][0]) - PAD_OFF
    c.pad(x_nm_pad, L5)
    c.mcon(x_nm_pad, L5)
    c.mcon(rp["c"][0][0], L5)
    c.m1_h(L5, rp["c"][0][0], x_nm_pad)
    x_ng = mpd["c"][1][0]
    through(mpd["c"][1], mnd["c"][1])
    c.li(x_ng, Y_NG - 0.085, mnd["c"][1][1] + 0.01)
    c.mcon(x_ng, Y_NG)
    c.mcon(x_ng, L1)
    c.m1_h(L1, x_ng_pad, x_ng)
    c.m1_h(Y_NG, x_anode, x_ng)

    # ---- column 7: the hold inverter (holdn = not hold, for the keeper switch MKH) ----
    mhp = c.strip("P", 19.90, 0.42, [("c", "VDD"), ("g", "hold", 0.15), ("c", "holdn")])
    mhn = c.strip("N", 19.90, 0.42, [("c", "VSS"), ("g", "hold", 0.15), ("c", "holdn")])
    to_vdd(mhp["c"][0])
    to_vss(mhn["c"][0])
    line(mhp["g"][0], mhn["g"][0])
    through(mhp["c"][1], mhn["c"][1])                                   # holdn
    x_hold_pad2 = centre(mhp["g"][0]) - 0.21                            # its poly abuts the gate; li clear of holdn's
    c.pad(x_hold_pad2, L2)
    c.mcon(x_hold_pad2, L2)
    c.m1_h(L2, x_hold_pad, x_hold_pad2)                                 # hold: the OAI21 and the inverter
    x_holdn = mhp["c"][1][0]
    c.mcon(x_holdn, L4)
    c.via(x_holdn, L4)                                                  # holdn down on met2 (below)

    # ---- the keeper MK1..MK6: six strips under one poly sheet at VDD ----------
    pitch, top1 = 0.69, Y_VSS[0] - 0.48
    xk0, length = 0.20, 10.0
    strips = [c.strip("N", xk0, 0.42, [("c", "k"), ("g", "VDD", length), ("c", "k")], y_edge=top1 - 0.42 - pitch * k)
              for k in range(5)]
    # MK6's strip carries the keeper switch MKH (gate holdn, L=0.5) at its VSS end, on the left:
    # VSS | holdn | k6 (shared, uncontacted) | MK6's gate | k5
    l_kh = 0.5
    strips.append(c.strip("N", xk0 - l_kh - SD, 0.42, [("c", "VSS"), ("g", "holdn", l_kh), ("u", SD),
                                                           ("g", "VDD", length), ("c", "k")],
                          y_edge=top1 - 0.42 - pitch * 5))
    # The strips draw their own gates; one sheet covers them and the gaps between.
    c.poly(xk0 + SD, strips[-1]["y"][0] - ENDCAP, xk0 + SD + length, top1 + ENDCAP)
    right, left = [s["c"][1] for s in strips], [s["c"][0] for s in strips]
    for a, b in ((0, 1), (2, 3), (4, 5)):                                 # k1, k3, k5
        c.li(right[a][0], right[b][1], right[a][2])
    for a, b in ((1, 2), (3, 4)):                                         # k2, k4
        c.li(left[a][0], left[b][1], left[a][2])
    # MK1's drain on the anode: the drop at the left edge
    y_mk1 = (left[0][1] + left[0][2]) / 2
    c.mcon(left[0][0], y_mk1)
    c.m1_v(left[0][0], y_mk1, L3)
    # MKH's gate: a pad below the strip, holdn on met2 from the inverter (column 7)
    y_s5 = strips[-1]["y"][0]
    x_kh = xk0 - l_kh / 2
    y_khpad = y_s5 - 0.355
    c.poly(x_kh - l_kh / 2, y_khpad, x_kh + l_kh / 2, y_s5 - ENDCAP)
    c.pad(x_kh, y_khpad)
    c.mcon(x_kh, y_khpad)
    c.via(x_kh, y_khpad)
    c.box(MET2, x_kh - 0.16, y_khpad - 0.16, x_holdn + 0.16, y_khpad + 0.16)
    c.m2_v(x_holdn, y_khpad, L4)
    # MKH's source on a p-tap strip below, joined to the rail on the right
    y_tap = (y_khpad - 0.33 - 0.29, y_khpad - 0.33)   # 0.235 um from the pad's licon (licon.9 + psdm.5a)
    c.tap(xk0 - l_kh - SD, y_tap[0], 11.80, y_tap[1])
    c.li(left[5][0], sum(y_tap) / 2, left[5][2])
    x_tie = 11.60
    c.mcon(x_tie, sum(y_tap) / 2)
    c.m1_v(x_tie, sum(y_tap) / 2, yc_vss)
    # the gate sheet's arm to a pad right of the strips, then met2 up to VDD
    x_end = strips[0]["x"][1]
    x_kpad = x_end + 0.275
    c.poly(xk0 + SD, top1 + 0.08, x_kpad + 0.135, top1 + 0.23)
    c.pad(x_kpad, top1 + 0.155, li_to=top1 - 0.40, flat=True)
    c.mcon(x_kpad, top1 - 0.30)
    c.via(x_kpad, top1 - 0.30)
    c.m2_v(x_kpad, top1 - 0.30, yc_vdd)
    c.via(x_kpad, yc_vdd)

    # ---- labels ------------------------------------------------------------------
    c.label("anode", x_anode, L3)
    c.label("sense", 8.40, L4)
    c.label("mr", 14.60, L3)
    c.label("ng", 6.00, Y_NG)
    c.label("hold", 19.00, L2)
    c.label("VDD", 3.00, yc_vdd)
    c.label("VSS", 3.00, yc_vss)

    finish(c)
    return c


def finish(c: Core) -> None:
    """Well and implants from the drawn diffusion and taps, and npc over the poly contacts."""
    dbu = c.layout.dbu

    def grow(region, value):
        return region.sized(round(value / dbu))

    nwell_box = db.Region(db.Box(um(0.57), um(Y_NWELL), um(X_RIGHT + 0.18), um(Y_VDD[1] + 0.18)))
    diff, tap = c.region(DIFF), c.region(TAP)
    pdiff, ntap = diff & nwell_box, tap & nwell_box
    ndiff, ptap = diff - nwell_box, tap - nwell_box
    p_implant = grow(pdiff + ptap, 0.125).merged()
    n_implant = grow(ndiff + ntap, 0.125).merged()
    # close gaps under the implants' 0.38 um spacing, then keep each off the other's diffusion
    p_implant = grow(grow(p_implant, 0.19), -0.19) - grow(ndiff + ntap, 0.125)
    n_implant = grow(grow(n_implant, 0.19), -0.19) - grow(pdiff + ptap, 0.125)
    # one npc band over the channel's gate contacts (0.15 um from the diffusion, whose contacts
    # lie 0.06 further in), and npc over each contact outside it
    band = db.Region(db.Box(um(2.70), um(0.15), um(20.40), um(Y_PB - 0.15)))
    npc = (c.npc + band).merged()
    for layer, region in ((NWELL, nwell_box), (PSDM, p_implant), (NSDM, n_implant), (NPC, npc)):
        c.cell.shapes(c.layout.layer(*layer)).insert(region.merged())
    for layer in (LI, MET1, MET2, POLY, DIFF, TAP):
        shapes = c.cell.shapes(c.layout.layer(*layer))
        merged = db.Region(shapes).merged()
        shapes.clear()
        shapes.insert(merged)


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[1].startswith("-"):
        print("usage: layout/core.py OUTPUT.gds  (writes the cell 'core'; the output folder must exist)", file=sys.stderr)
        return 2
    out = Path(argv[1])
    if out.suffix.lower() != ".gds":
        print(f"layout/core.py: the output must be a .gds file, not '{out}'", file=sys.stderr)
        return 2
    if not out.parent.is_dir():
        print(f"layout/core.py: the output folder '{out.parent}' does not exist", file=sys.stderr)
        return 2
    c = draw()
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False      # the same drawing gives the same file
    c.layout.write(str(out), options)
    box = c.cell.dbbox()
    print(f"core: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.1f} um2 -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
