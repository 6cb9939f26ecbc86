#!/usr/bin/env python3
"""Draw the cell `core` of klaxon-quench (SKY130) with klayout.db.

    $PYTHON_EXE layout/core.py build/layout/core.gds

The core is cells/core.spice: the anode sense Schmitt trigger (cells/sense.spice),
the quench switch MQ with its predriver (cells/quench.spice) and the recharge
switch MR with its driver and the keeper MK (cells/recharge.spice). Every device
and size is the schematic's; this script only places and wires them. The sizes
drawn are the table of constants below (W of one finger, L, finger count).

Floorplan (y up; one row of PMOS in an n-well over one row of NMOS, every gate
vertical, so the Schmitt trigger's stacks share one orientation):

    VDD  n-tap rail, met1 .................................................................
         pg on met1 (MQ's gate, from the OAI21 in the quench predriver)
         vp, vh on met1 in the P row, over the short strips of columns 2 to 4
    P    MQ x8 | guard | mp1 mp2 | guard | mp3 mpr mph mpo | mpa | mu1 mpb mu2 (L=4) | mpi |
    N    MR x6 | guard | mn1     | guard | mnf         mno | mna | mnb mnb2 mnsw     | mni |
         channel: five met1 levels L1..L5 (gate pads on poly, li drops)
         mrb on met1 (the sense footer mnf's gate, from the mr inverter mpi/mni)
         ng on met1 (MR's gate, from the recharge driver)
    VSS  p-tap rail, met1 .................................................................
         keeper MK1..MK6 (W=0.42 L=10): three rows of two gates under two poly
         sheets at VDD, the chain snaking through them from MK1 at the top left
         (its drain the anode) to the switch MKH (gate holdn) at the bottom
         row's right end, its source on li up to the VSS rail

    (continued to the right)
    P    mhs/mhh | mpb | NOR (mpe1, mpe2) | OAI21 p | NAND p | mpd x4 | inv
    N            | mnb | NOR (mne1, mne2) | OAI21 n: mnn2 x4, mnn1 x4 ; mnh | NAND n | mnd x2 | inv

The anode. MQ (eight 2 um fingers) and MR (six) share it: each anode strip is
the drain of two fingers, MQ's four inner strips over MR's three (MR's inner VSS
strips are 0.39 um wide so that its pitch is MQ's, L=0.2 against 0.15). Each pair
is joined by li across the channel and strapped in met1 from MR's strip to MQ's;
one met1 level (L3) joins the four straps, goes across to the sense input's gates
(mp1, mp2, mn1, joined in poly) and, at the left edge, drops to the keeper's first
strip. pg runs along the top (MQ's eight gates joined above the row, its pad over
the first anode strip) and ng along the bottom (MR's below), the clocked mr in the
channel's right half: none of them runs beside the anode. The sense input has tap
columns on both sides (p-taps by mn1, n-taps by mp1 and mp2), joined to the rails.

The re-arm reset (mr high: x pulled high, mn1 cut from VSS) adds mpr on x, the
footer mnf right of the sense input's right tap column (mn1's two sources, xs,
joined to mnf's drain by a met1 jumper over the strip at -0.75 um) and the mr
inverter after the second threshold's bias (the x poly bar at L2 ends at mpo's
gate, so nothing with another gate net stands between mp3 and mpo). mrb reaches
mpr's gate on met1 at L5 and mnf's gate pad below the N row on met1 at Y_MRB; mr
comes in at L3 from the NOR and the NAND to the inverter's gate.

The sense buffer's first stage mpa/mna stands right after mpo/mno, so that sense's
met1 (L4) is as short as before; sb goes on at L4 over the bias and mpi to mpb.

The second threshold (stage 6: port `hr`, high for SPADs of high series
resistance), columns 3a (after mpa/mna) and 4a, none of it on the anode:
- the bias's PMOS, gate gb and L=4: three strips under one poly sheet, their
  signal contacts on the left, VDD on the right: mu1 at the bottom (its drain on
  x: li down to x's met1 at L2, which now runs from the sense input past mph's
  drain, over mpo and mpa, to here: 3.6 um more of x's track), the diode mpb in
  the middle (its gb contact 0.34 um further left, so that gb's li passes beside
  x's) and mu2 at the top (vh; W=0.84 drawn as one strip: the schematic's nf=2
  fingers are parallel, and LVS merges them);
- the bias's NMOS under the sheet, one strip: gb | mnb (L=1) | nb2 | mnb2 (L=1) |
  nb | mnsw (hr) | VSS. mnb's gate rises into the P sheet (gb is all poly and li:
  one pad at L1 on that poly, li to the diodes' drain); mnb2's diode pad at L1;
- mhs (vp, mp1's source) and mhh (vh, mph's source), W=3 each as two 1.5 um
  fingers on one strip of four hr gates, joined under the P row, after the mr
  inverter. vp and vh run on met1 in the P row (Y_VP, Y_VH) above the short
  strips from mp1 and mph (vh also to mu2);
- `hr` is on met1 at L1 between mnsw's pad and the mhs/mhh pad, labelled there.

The larger switches' drivers (stage 6), each a strip of fingers with their gates
joined by short poly bars and crossing the channel as lines:
- the sense buffer's mpb: two fingers (L=0.2) around s2; mnb one 2 um finger whose
  drain strip is widened so that s2's li runs straight across;
- NOR (en): P VDD | mr | e1 | ng | en | ng | e1 | mr | VDD (e1 joined by a met1
  jumper inside the strip), N the same gates; ng's inner pair joined above P, mr's
  outer pair under N below the inner gates' ends;
- OAI21 (pg): N en's four fingers, then s2's four (nn shared, pg on s2's two inner
  strips), hold's finger on its own 1.5 um strip; nn and pg joined by met1
  jumpers inside the strips. P en's three fingers (L=0.2), then s2 and hold in
  series, their ph uncontacted and long enough to put hold's gate over mnh's;
  the last p pg strip stands over an n one (li across, to pg's L4 route);
- NAND (nm): two fingers each, P VDD | mr | nm | pg | VDD | pg | nm | mr | VDD over
  N nm | mr | n1 | pg | VSS | pg | n1 | mr | nm (n1 and nm joined by jumpers);
- the ng driver: mpd four fingers (L=0.2) over mnd two (its ng strip widened to
  mpd's pitch): mpd's first ng strip and mnd's joined by li across the channel and
  down to ng's route under the N row, its second ng strip down to ng's L1 route.

The force-off port `hold` comes in on met1 at L2 (labelled between the OAI21 and
the inverter): it gates the OAI21's hold fingers and the inverter at the cell's
right end; holdn runs on met2 down the right edge and along the bottom to the
keeper switch MKH, which shares MK6's strip (its uncontacted k6 between the two
gates) at the stack's VSS end. Nothing of it is on the anode.

The keeper (stage 6) stands in three rows of two gates, not six of one: the
wider cell left room beside it, and the cell is 2.6 um lower (MK1's strip, the
anode's, is as before).

Layer numbers are the kit's (sky130A.lyp); the spacings follow the kit's KLayout
deck and Magic's full rules.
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
X_LEFT = 0.65                                       # rails' left end (the right end follows the last column)
Y_VSS = (-2.92, -2.63)                              # main p-tap rail
Y_VDD = (4.95, 5.24)                                # n-tap rail
Y_NG, Y_PG = -2.29, 4.64                            # MR's and MQ's gate routes
Y_MRB = -1.87                                       # mrb to the sense footer's gate, below the N row
Y_VH, Y_VP = 3.83, 4.23                             # vh and vp, met1 in the P row over the short strips
GAP = 0.27                                          # diffusion to diffusion (difftap.3)

# --- sizes drawn: W of one finger (the strip's height), L, fingers (nf) ----------------
# Each is the schematic's device (cells/*.spice). A W or L here is the whole edit; so is a
# finger count for the strips drawn in a loop: MQ and MR (even counts, MR's anode strips no
# more than MQ's), the OAI21's n side (OAIN_NF) and en's p fingers (MPN2_NF), mpd (even).
# The NOR, the NAND, mpb/mnb, mnd, mhs/mhh and the bias keep their finger counts in their
# strips' patterns. (MQ 10 x 1.8 um at L=0.18, MR 4, OAIN_NF 2 and mpd 2 drew DRC-clean.)
MQ_W, MQ_L, MQ_NF = 2.0, 0.20, 8        # quench Xmq W=16 nf=8 (anode on the inner strips)
MR_W, MR_L, MR_NF = 2.0, 0.15, 6        # recharge Xmr W=12 nf=6 (its anode strips under MQ's)
MPB_W, MPB_L = 2.0, 0.20                # quench Xmpb W=4 nf=2 (two fingers)
MNB_W = 2.0                             # quench Xmnb W=2 (one finger)
NORP_W, NORN_W = 2.0, 1.0               # quench Xmpe1, Xmpe2 W=4 (two fingers each); Xmne1, Xmne2 W=2 (two each)
OAIN_W, OAIN_NF = 2.0, 4                # quench Xmnn1, Xmnn2 W=8 nf=4 each
MNH_W = 1.5                             # quench Xmnh W=1.5
OAIP_W, MPN2_L, MPN2_NF = 2.0, 0.20, 3  # quench Xmph, Xmpn1 W=2; Xmpn2 W=6 L=0.2 (three 2 um fingers)
NANDN_W, NANDP_W = 1.5, 1.0             # recharge Xmn1, Xmn2 W=3 (two each); Xmp1, Xmp2 W=2 (two each)
MPD_W, MPD_L, MPD_NF = 2.0, 0.20, 4     # recharge Xmpd W=8 nf=4
MND_W = 1.5                             # recharge Xmnd W=3 (two fingers)
MHX_W = 1.5                             # sense Xmhs, Xmhh W=3 (two fingers each)
GB_L, MU_W, MU2_W = 4.0, 0.42, 0.84     # sense Xmpb, Xmu1 (W=0.42), Xmu2 (W=0.84, one strip), L=4
NB_L, NB_W, NSW_L = 1.0, 0.42, 0.15     # sense Xmnb, Xmnb2 (L=1), Xmnsw (L=0.15), W=0.42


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
        x, y = round(x * 200) / 200, round(y * 200) / 200      # on the grid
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

    def to_rails(*strips):
        """Every contact column named VDD or VSS of these strips to its rail."""
        for strip in strips:
            for t in strip["c"]:
                if t[3] == "VDD":
                    to_vdd(t)
                elif t[3] == "VSS":
                    to_vss(t)

    def down(term, y):
        """li from a P contact column down to a channel level y."""
        c.li(term[0], y - 0.085, term[1] + 0.01)

    def up(term, y):
        """li from an N contact column up to a channel level y."""
        c.li(term[0], term[2] - 0.01, y + 0.085)

    def through(p_term, n_term):
        c.li(p_term[0], n_term[2] - 0.01, p_term[1] + 0.01)

    def line(gate_p, gate_n):
        """A shared P/N gate: one poly line across the channel (each part its own gate's width)."""
        c.poly(gate_n[0], -0.05, gate_n[1], 1.2)
        c.poly(gate_p[0], 1.1, gate_p[1], Y_PB + 0.05)
        if gate_p[0] != gate_n[0] or gate_p[1] != gate_n[1]:
            c.poly(min(gate_p[0], gate_n[0]), 1.1, max(gate_p[1], gate_n[1]), 1.2)

    def gate_down(gate, y):
        """A P gate's poly down to a pad level y (its pad's poly reaches 0.165 lower)."""
        c.poly(gate[0], y - 0.165, gate[1], Y_PB + 0.05)

    def gate_up(gate, y):
        c.poly(gate[0], -0.05, gate[1], y + 0.165)

    def bar_below_p(g0, g1):
        """Join P gates under the P row (0.12 um from the diffusion)."""
        c.poly(g0[0], Y_PB - 0.29, g1[1], Y_PB - 0.12)

    def bar_above_p(strip, g0, g1):
        top = strip["y"][1]
        c.poly(g0[0], top + 0.12, g1[1], top + 0.29)

    def bar_above_n(g0, g1):
        c.poly(g0[0], 0.12, g1[1], 0.29)

    def bar_below_n(strip, g0, g1):
        bottom = strip["y"][0]
        c.poly(g0[0], bottom - 0.29, g1[1], bottom - 0.12)

    def outer_below_n(strip, g0, g1):
        """Join two N gates under the strip, past the ends of the gates between them."""
        bottom = strip["y"][0] - ENDCAP - 0.21
        c.poly(g0[0], bottom - 0.17, g1[1], bottom)
        for g in (g0, g1):
            c.poly(g[0], bottom - 0.17, g[1], strip["y"][0])

    def end(strip):
        return strip["x"][1]

    # ---- column 1: MQ over MR, the anode strips shared by finger pairs ---------------
    x_mq = 0.90
    mq_regions = [("c", "VDD")]
    for k in range(MQ_NF):
        mq_regions += [("g", "pg", MQ_L), ("c", "anode" if k % 2 == 0 else "VDD")]
    mq = c.strip("P", x_mq, MQ_W, mq_regions)
    # MR's anode strips stand under MQ's first ones: its inner VSS strips are widened to MQ's pitch
    w_vss = 2 * (SD + MQ_L) - 2 * MR_L - SD
    mr_regions = [("c", "VSS")]
    for k in range(MR_NF):
        last = k == MR_NF - 1
        net = "anode" if k % 2 == 0 else "VSS"
        mr_regions += [("g", "ng", MR_L), ("c", net, SD if net == "anode" or last else w_vss)]
    mr = c.strip("N", x_mq + MQ_L - MR_L, MR_W, mr_regions)
    to_rails(mq, mr)
    # MQ's fingers joined above the diffusion, pg's pad over the first drain; MR's below, ng's pad
    a_mq = [t for t in mq["c"] if t[3] == "anode"]
    a_mr = [t for t in mr["c"] if t[3] == "anode"]
    x_anode = a_mq[0][0]
    top = Y_PB + MQ_W
    c.poly(mq["g"][0][0], top + 0.12, mq["g"][-1][1], Y_PG + 0.165)
    c.pad(x_anode, Y_PG, flat=True)
    c.mcon(x_anode, Y_PG)
    c.poly(mr["g"][0][0], Y_NG - 0.165, mr["g"][-1][1], -MR_W - 0.12)
    c.pad(x_anode, Y_NG, flat=True)
    c.mcon(x_anode, Y_NG)
    # the anode: each drain strip strapped in met1 (li across the channel where MR's lies under
    # MQ's), all joined at L3 by the bar that goes on to the sense input
    for k, t in enumerate(a_mq):
        for y in (t[1] + 0.165, (t[1] + t[2]) / 2, t[2] - 0.165):
            c.mcon(t[0], y)
        if k < len(a_mr):
            b = a_mr[k]
            assert abs(b[0] - t[0]) < 1e-6, "MR's anode strips must stand under MQ's"
            for y in (b[1] + 0.165, (b[1] + b[2]) / 2, b[2] - 0.165):
                c.mcon(b[0], y)
            through(t, b)
            c.m1_v(t[0], b[1] + 0.165, t[2] - 0.165)
        else:
            down(t, L3)
            c.mcon(t[0], L3)
            c.m1_v(t[0], L3, t[2] - 0.165)

    # ---- column 2: the sense input mp1, mp2 over mn1, between tap columns -----
    o = end(mq) - 2.13                                   # columns 2 and 3 as drawn before, moved right
    c.tap(2.40 + o, Y_PB, 2.69 + o, Y_VDD[0] + 0.01)
    c.tap(4.81 + o, Y_PB, 5.10 + o, Y_VDD[0] + 0.01)
    c.tap(3.25 + o, Y_VSS[1] - 0.01, 3.54 + o, 0.0)
    c.tap(5.25 + o, Y_VSS[1] - 0.01, 5.54 + o, 0.0)
    for x in (2.545 + o, 4.955 + o):
        c.li(x, Y_PB, Y_VDD[0] + 0.1)
    for x in (3.395 + o, 5.395 + o):
        c.li(x, Y_VSS[1] - 0.1, 0.0)
    mp12 = c.strip("P", 2.96 + o, 0.84, [("c", "vp"), ("g", "anode", 0.56), ("c", "px"), ("g", "anode", 0.15), ("c", "x")])
    mn1 = c.strip("N", 3.81 + o, 1.5, [("c", "xs"), ("g", "anode", 0.15), ("c", "x"), ("g", "anode", 0.15), ("c", "xs")])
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
    x_vp = mp12["c"][0][0]                                              # vp: mp1's source, up to its track
    c.li(x_vp, mp12["c"][0][2] - 0.01, Y_VP + 0.085)
    c.mcon(x_vp, Y_VP)

    # ---- column 3: mp3, mpr, mph, then mpo over mno ---------------------------
    # x is the Schmitt trigger's slow node on re-arming (it rises through mp1 and mp2 against
    # mp3): its three gates and mph's drain meet on one short poly bar at L2.
    mp3 = c.strip("P", 5.37 + o, 1.8, [("c", "px"), ("g", "x", 0.15), ("c", "VSS")])
    mpr = c.strip("P", 6.37 + o, 0.84, [("c", "x"), ("g", "mrb", 0.15), ("c", "VDD")])
    mph = c.strip("P", 7.37 + o, 0.42, [("c", "x"), ("g", "sense", 0.40), ("c", "vh")])
    mpo = c.strip("P", 8.62 + o, 1.5, [("c", "VDD"), ("g", "x", 0.15), ("c", "sense")])
    mno = c.strip("N", 8.62 + o, 0.5, [("c", "VSS"), ("g", "x", 0.15), ("c", "sense")])
    # mnf, mn1's footer, beside the tap column right of mn1: xs in its middle, VSS outside
    mnf = c.strip("N", 5.81 + o, 1.5, [("c", "VSS"), ("g", "mrb", 0.15), ("c", "xs"), ("g", "mrb", 0.15), ("c", "VSS")])
    to_vdd(mpo["c"][0])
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
    through(mpo["c"][1], mno["c"][1])                                   # sense
    gate_down(mph["g"][0], L4)
    x_mph_pad = centre(mph["g"][0])
    c.pad(x_mph_pad, L4)
    c.mcon(x_mph_pad, L4)
    c.mcon(mpo["c"][1][0], L4)
    x_vh = mph["c"][1][0]                                               # vh: mph's source, up to its track
    c.li(x_vh, mph["c"][1][2] - 0.01, Y_VH + 0.085)
    c.mcon(x_vh, Y_VH)

    # ---- column 3+: the sense buffer's first stage mpa/mna, next to mpo/mno ------------
    x4 = end(mpo) + GAP
    mpa = c.strip("P", x4, 1.0, [("c", "VDD"), ("g", "sense", 0.15), ("c", "sb")])
    mna = c.strip("N", x4, 0.5, [("c", "VSS"), ("g", "sense", 0.15), ("c", "sb")])
    to_vdd(mpa["c"][0])
    to_vss(mna["c"][0])
    line(mpa["g"][0], mna["g"][0])
    through(mpa["c"][1], mna["c"][1])
    x_sense_pad = centre(mpa["g"][0]) - PAD_OFF
    c.pad(x_sense_pad, L4)
    c.mcon(x_sense_pad, L4)
    c.box(MET1, x_mph_pad - 0.145, L4 - W1 / 2, x_sense_pad + 0.115, L4 + W1 / 2)   # ends trimmed: sb's
    x_sb = mpa["c"][1][0]                                               # sb on to mpb at L4
    c.mcon(x_sb, L4)

    # ---- column 3a: the second threshold (hr high), right of mpa/mna ----------------
    # The bias's PMOS (gate gb, L=4) first, next to x: three strips under one poly sheet, their
    # signal contacts on the left, VDD on the right. Bottom mu1 (x, down to the bar at L2),
    # middle the diode mpb (gb, its contact set 0.34 um further out, so that gb's li passes
    # beside x's), top mu2 (vh, on its track).
    xg = end(mpa) + GAP
    mpbs = c.strip("P", xg, MU_W, [("c", "gb"), ("u", 0.34), ("g", "gb", GB_L), ("c", "VDD")],
                   y_edge=Y_PB + MU_W + GAP)
    x_sheet = xg + SD + 0.34
    mu1 = c.strip("P", xg + 0.34, MU_W, [("c", "x"), ("g", "gb", GB_L), ("c", "VDD")], y_edge=Y_PB)
    mu2 = c.strip("P", xg + 0.34, MU2_W, [("c", "vh"), ("g", "gb", GB_L), ("c", "VDD")],
                  y_edge=Y_PB + 2 * (MU_W + GAP))
    c.poly(x_sheet, Y_PB - ENDCAP, x_sheet + GB_L, mu2["y"][1] + ENDCAP)
    c.li(mu1["c"][1][0], mu1["c"][1][1], Y_VDD[0] + 0.1)               # the three VDD contacts
    x_x3 = mu1["c"][0][0]
    down(mu1["c"][0], L2)
    c.mcon(x_x3, L2)
    c.m1_h(L2, mp12["c"][2][0], x_x3)                                   # x: col 2, mph's drain, mu1
    x_vh3 = mu2["c"][0][0]
    c.li(x_vh3, Y_VH - 0.085, mu2["c"][0][2])
    c.mcon(x_vh3, Y_VH)
    # the bias's NMOS, one strip under the sheet: gb | gb (L=1) | nb2 | nb2 (L=1) | nb | hr (mnsw) | VSS
    x_gb = mpbs["c"][0][0]
    nbs = c.strip("N", xg, NB_W, [("c", "gb"), ("g", "gb", NB_L), ("c", "nb2"), ("g", "nb2", NB_L), ("u", SD),
                                  ("g", "hr", NSW_L), ("c", "VSS")])
    to_vss(nbs["c"][2])
    through(mpbs["c"][0], nbs["c"][0])                                  # gb
    g_nb = nbs["g"][0]
    c.poly(x_sheet, -0.05, g_nb[1], Y_PB - ENDCAP + 0.01)               # mnb's gate up into the sheet
    x_gbpad = (x_sheet + g_nb[1]) / 2
    c.pad(x_gbpad, L1, flat=True)
    c.li_h(L1, x_gb, x_gbpad)
    g_nb2 = nbs["g"][1]                                                 # mnb2: diode on nb2
    gate_up(g_nb2, L1)
    x_nb2pad = centre(g_nb2)
    c.pad(x_nb2pad, L1, flat=True)
    up(nbs["c"][1], L1)
    c.li_h(L1, nbs["c"][1][0], x_nb2pad)
    g_sw = nbs["g"][2]                                                  # mnsw: hr at L1
    gate_up(g_sw, L1)
    x_hr_pad2 = centre(g_sw)
    c.pad(x_hr_pad2, L1)
    c.mcon(x_hr_pad2, L1)

    # ---- column 3b: the mr inverter mpi/mni (mrb = not mr), drain on the left (after the bias)
    xi = max(end(mu1), end(mpbs), end(mu2), end(nbs)) + GAP
    mpi = c.strip("P", xi, 1.0, [("c", "mrb"), ("g", "mr", 0.15), ("c", "VDD")])
    mni = c.strip("N", xi, 1.0, [("c", "mrb"), ("g", "mr", 0.15), ("c", "VSS")])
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

    # ---- column 4a: mhs (vp) and mhh (vh), the hr-low headers: one strip of four hr fingers,
    # joined under the P row, hr's pad at L1 (hr on met1 at L1 from mnsw under the bias)
    xh = end(mpi) + GAP
    mhx = c.strip("P", xh, MHX_W, [("c", "VDD"), ("g", "hr", 0.15), ("c", "vh"), ("g", "hr", 0.15), ("c", "VDD"),
                                    ("g", "hr", 0.15), ("c", "vp"), ("g", "hr", 0.15), ("c", "VDD")])
    for k in (0, 2, 4):
        to_vdd(mhx["c"][k])
    bar_below_p(mhx["g"][0], mhx["g"][3])
    x_hr_pad = centre(mhx["g"][0]) - PAD_OFF
    c.poly(mhx["g"][0][0], L1 - 0.165, mhx["g"][0][1], Y_PB - 0.12)
    c.pad(x_hr_pad, L1)
    c.mcon(x_hr_pad, L1)
    c.m1_h(L1, x_hr_pad2, x_hr_pad)
    x_hr_label = (x_hr_pad + x_hr_pad2) / 2
    x_vh2 = mhx["c"][1][0]
    c.li(x_vh2, mhx["c"][1][2] - 0.01, Y_VH + 0.085)
    c.mcon(x_vh2, Y_VH)
    c.m1_h(Y_VH, x_vh, x_vh2)                                           # vh: mph, mu2, mhh
    x_vp2 = mhx["c"][3][0]
    c.li(x_vp2, mhx["c"][3][2] - 0.01, Y_VP + 0.085)
    c.mcon(x_vp2, Y_VP)
    c.m1_h(Y_VP, x_vp, x_vp2)                                           # vp: mp1, mhs

    # ---- column 4b: the sense buffer's second stage mpb (two fingers) over mnb ----------
    mpb = c.strip("P", end(mhx) + GAP, MPB_W, [("c", "VDD"), ("g", "sb", MPB_L), ("c", "s2"), ("g", "sb", MPB_L),
                                                ("c", "VDD")])
    # mnb's gate centred under mpb's first; its drain strip wider so that its contact stands under mpb's
    x_mnb = centre(mpb["g"][0]) - 0.075 - SD
    mnb = c.strip("N", x_mnb, MNB_W, [("c", "VSS"), ("g", "sb", 0.15), ("c", "s2", 2 * (mpb["c"][1][0] - x_mnb - SD - 0.15))])
    to_vdd(mpb["c"][0])
    to_vdd(mpb["c"][2])
    to_vss(mnb["c"][0])
    line(mpb["g"][0], mnb["g"][0])
    bar_below_p(mpb["g"][0], mpb["g"][1])
    through(mpb["c"][1], mnb["c"][1])                                   # s2
    x_sb_pad = centre(mpb["g"][0]) - PAD_OFF - 0.025
    c.pad(x_sb_pad, L4)
    c.mcon(x_sb_pad, L4)
    c.box(MET1, x_sb - 0.115, L4 - W1 / 2, x_sb_pad + 0.145, L4 + W1 / 2)  # sb: over the bias, mpi, mhs/mhh
    x_s2 = mpb["c"][1][0]
    c.mcon(x_s2, L2)

    # ---- column 5: en = NOR(mr, ng) -------------------------------------------------
    # P: VDD | mr | e1 | ng | en | ng | e1 | mr | VDD (two fingers each); N: the same gates,
    # VSS | mr | en | ng | VSS | ng | en | mr | VSS. ng's pair joined above P, mr's below N.
    x5 = end(mpb) + GAP
    norp = c.strip("P", x5, NORP_W, [("c", "VDD"), ("g", "mr", 0.15), ("c", "e1"), ("g", "ng", 0.15), ("c", "en"),
                                      ("g", "ng", 0.15), ("c", "e1"), ("g", "mr", 0.15), ("c", "VDD")])
    norn = c.strip("N", x5, NORN_W, [("c", "VSS"), ("g", "mr", 0.15), ("c", "en"), ("g", "ng", 0.15), ("c", "VSS"),
                                      ("g", "ng", 0.15), ("c", "en"), ("g", "mr", 0.15), ("c", "VSS")])
    for k in (0, 4):
        to_vdd(norp["c"][k])
    for k in (0, 2, 4):
        to_vss(norn["c"][k])
    for k in range(4):
        line(norp["g"][k], norn["g"][k])
    bar_above_p(norp, norp["g"][1], norp["g"][2])
    outer_below_n(norn, norn["g"][0], norn["g"][3])
    y_e1 = Y_PB + NORP_W / 2                                            # e1: a jumper inside the strip
    for k in (1, 3):
        c.mcon(norp["c"][k][0], y_e1)
    c.m1_h(y_e1, norp["c"][1][0], norp["c"][3][0])
    x_mr_pad = centre(norp["g"][0]) - PAD_OFF
    c.pad(x_mr_pad, L3)
    c.mcon(x_mr_pad, L3)
    x_ng_pad = (centre(norp["g"][1]) + centre(norp["g"][2])) / 2       # between ng's lines, bridging both
    c.poly(norp["g"][1][1], L1 - 0.165, norp["g"][2][0], L1 + 0.165)
    c.pad(x_ng_pad, L1)
    c.mcon(x_ng_pad, L1)
    down(norp["c"][2], L5)                                              # en
    c.mcon(norp["c"][2][0], L5)
    for k in (1, 3):
        up(norn["c"][k], L5)
        c.mcon(norn["c"][k][0], L5)

    # ---- column 5b: pg = NOT((s2 OR hold) AND en), the OAI21 driving MQ's gate -----------
    # N: en's four fingers and s2's four on one strip (nn shared between them, pg on s2's two
    # inner strips), hold's finger on its own 1.5 um strip. P: en's three fingers in parallel,
    # then s2 and hold in series (ph uncontacted, long enough to set hold's gate over hold's n).
    oai_regions = [("c", "nn")]
    for k in range(OAIN_NF):
        oai_regions += [("g", "en", 0.15), ("c", "VSS" if k % 2 == 0 else "nn")]
    for k in range(OAIN_NF):
        oai_regions += [("g", "s2", 0.15), ("c", "pg" if k % 2 == 0 else "nn")]
    p_regions = [("c", "VDD")]
    for k in range(MPN2_NF):
        p_regions += [("g", "en", MPN2_L), ("c", "pg" if k % 2 == 0 else "VDD")]
    w_p = sum(r[2] if r[0] == "g" else SD for r in p_regions)
    to_s2 = SD + (2 * OAIN_NF - 1) * (0.15 + SD)                       # N's start to its last s2 gate
    x5b = end(norp) + GAP + max(0.0, w_p - to_s2)                       # P's en part must clear the NOR
    oain = c.strip("N", x5b, OAIN_W, oai_regions)
    mnh = c.strip("N", end(oain) + GAP, MNH_W, [("c", "nn"), ("g", "hold", 0.15), ("c", "pg")])
    g_s2n = oain["g"][-1]
    w_ph = mnh["g"][0][0] - g_s2n[1]
    assert abs(g_s2n[0] - x5b - to_s2) < 1e-6
    oaip = c.strip("P", g_s2n[0] - w_p, OAIP_W, p_regions + [("g", "s2", 0.15), ("u", w_ph), ("g", "hold", 0.15),
                                                              ("c", "VDD")])
    to_rails(oain, oaip)
    g_en = [g for g in oain["g"] if g[2] == "en"]
    g_s2 = [g for g in oain["g"] if g[2] == "s2"]
    gp_en = [g for g in oaip["g"] if g[2] == "en"]
    gp_s2 = [g for g in oaip["g"] if g[2] == "s2"][0]
    gp_hold = [g for g in oaip["g"] if g[2] == "hold"][0]
    bar_below_n(oain, g_en[0], g_en[-1])                                # en's n fingers
    bar_above_n(g_s2[0], g_s2[-1])                                      # s2's n fingers
    c.poly(min(g_en[-1][0], gp_en[0][0]), Y_PB - 0.29, gp_en[-1][1], Y_PB - 0.12)  # en's p fingers, down to n
    c.poly(g_en[-1][0], -0.05, g_en[-1][1], Y_PB - 0.2)
    line(gp_s2, g_s2[-1])
    line(gp_hold, mnh["g"][0])
    x_en_pad = centre(g_en[-1])
    c.pad(x_en_pad, L5, flat=True)
    c.mcon(x_en_pad, L5)
    c.m1_h(L5, norn["c"][1][0], x_en_pad)
    x_s2_pad = centre(gp_s2) + PAD_OFF
    c.pad(x_s2_pad, L2)
    c.mcon(x_s2_pad, L2)
    c.m1_h(L2, x_s2, x_s2_pad)
    x_hold_pad = centre(gp_hold) + PAD_OFF
    c.pad(x_hold_pad, L2)
    c.mcon(x_hold_pad, L2)
    # nn: a met1 jumper high in the n strips; pg: one lower, and up through the channel where
    # a p pg strip stands over an n one
    nn_n = [t for t in oain["c"] if t[3] == "nn"] + [mnh["c"][0]]
    for t in nn_n:
        c.mcon(t[0], -0.2)
    c.m1_h(-0.2, nn_n[0][0], nn_n[-1][0])
    pg_n = [t for t in oain["c"] if t[3] == "pg"] + [mnh["c"][1]]
    for t in pg_n:
        c.mcon(t[0], -1.3)
    c.m1_h(-1.3, pg_n[0][0], pg_n[-1][0])
    pg_p = [t for t in oaip["c"] if t[3] == "pg"]
    for t in pg_p:                                                      # pg up to MQ's gate route
        c.li(t[0], t[2] - 0.01, Y_PG + 0.085)
        c.mcon(t[0], Y_PG)
    c.m1_h(Y_PG, x_anode, pg_p[-1][0])
    x_pg = pg_p[-1][0]
    assert abs(x_pg - pg_n[-2][0]) < 1e-6, "the OAI21's p pg strip must stand over its n one"
    through(pg_p[-1], pg_n[-2])
    c.mcon(x_pg, L4)

    # ---- column 6: nm = NAND(mr, pg), two fingers each ------------------------------
    # P: VDD | mr | nm | pg | VDD | pg | nm | mr | VDD; N: nm | mr | n1 | pg | VSS | pg | n1 | mr | nm
    x6 = max(end(mnh), end(oaip)) + GAP
    rp = c.strip("P", x6, NANDP_W, [("c", "VDD"), ("g", "mr", 0.15), ("c", "nm"), ("g", "pg", 0.15), ("c", "VDD"),
                                     ("g", "pg", 0.15), ("c", "nm"), ("g", "mr", 0.15), ("c", "VDD")])
    rn = c.strip("N", x6, NANDN_W, [("c", "nm"), ("g", "mr", 0.15), ("c", "n1"), ("g", "pg", 0.15), ("c", "VSS"),
                                     ("g", "pg", 0.15), ("c", "n1"), ("g", "mr", 0.15), ("c", "nm")])
    for k in (0, 2, 4):
        to_vdd(rp["c"][k])
    to_vss(rn["c"][2])
    for k in range(4):
        line(rp["g"][k], rn["g"][k])
    bar_above_p(rp, rp["g"][1], rp["g"][2])
    outer_below_n(rn, rn["g"][0], rn["g"][3])
    for k in (1, 3):                                                    # n1: a jumper in the strip
        c.mcon(rn["c"][k][0], -0.75)
    c.m1_h(-0.75, rn["c"][1][0], rn["c"][3][0])
    for k in (0, 4):                                                    # nm: n's outer strips joined low
        c.mcon(rn["c"][k][0], -0.3)
    c.m1_h(-0.3, rn["c"][0][0], rn["c"][4][0])
    up(rn["c"][0], L5)
    c.mcon(rn["c"][0][0], L5)
    for k in (1, 3):
        down(rp["c"][k], L5)
        c.mcon(rp["c"][k][0], L5)
    x_mr_pad2 = centre(rp["g"][3])
    c.pad(x_mr_pad2, L3)
    c.mcon(x_mr_pad2, L3)
    c.m1_h(L3, x_mr_pad0, x_mr_pad2)                                    # mr: the inverter, NOR, NAND
    x_pg_pad = (centre(rp["g"][1]) + centre(rp["g"][2])) / 2           # between pg's lines, bridging both
    c.poly(rp["g"][1][1], L4 - 0.165, rp["g"][2][0], L4 + 0.165)
    c.pad(x_pg_pad, L4)
    c.mcon(x_pg_pad, L4)
    c.m1_h(L4, x_pg, x_pg_pad)

    # ---- column 6b: the ng driver mpd (four fingers) over mnd (two) ----------------
    x6b = end(rp) + GAP
    mpd_regions = [("c", "VDD")]
    for k in range(MPD_NF):
        mpd_regions += [("g", "nm", MPD_L), ("c", "ng" if k % 2 == 0 else "VDD")]
    mpd = c.strip("P", x6b, MPD_W, mpd_regions)
    x_mnd = centre(mpd["g"][0]) - 0.075 - SD
    w_ng = centre(mpd["g"][1]) - centre(mpd["g"][0]) - 0.15
    mnd = c.strip("N", x_mnd, MND_W, [("c", "VSS"), ("g", "nm", 0.15), ("c", "ng", w_ng), ("g", "nm", 0.15), ("c", "VSS")])
    to_rails(mpd)
    to_vss(mnd["c"][0])
    to_vss(mnd["c"][2])
    line(mpd["g"][0], mnd["g"][0])
    line(mpd["g"][1], mnd["g"][1])
    bar_below_p(mpd["g"][0], mpd["g"][-1])
    x_nm_pad = centre(mpd["g"][0]) - PAD_OFF - 0.05                  # its li clear of ng's
    c.pad(x_nm_pad, L5, flat=True)
    c.mcon(x_nm_pad, L5)
    c.m1_h(L5, rn["c"][0][0], x_nm_pad)
    ng_p = [t for t in mpd["c"] if t[3] == "ng"]
    x_ng = ng_p[0][0]
    assert abs(x_ng - mnd["c"][1][0]) < 1e-6
    through(ng_p[0], mnd["c"][1])
    c.li(x_ng, Y_NG - 0.085, mnd["c"][1][1] + 0.01)
    c.mcon(x_ng, Y_NG)
    c.mcon(x_ng, L1)
    for t in ng_p[1:]:
        down(t, L1)
        c.mcon(t[0], L1)
    c.m1_h(L1, x_ng_pad, ng_p[-1][0])
    c.m1_h(Y_NG, x_anode, x_ng)

    # ---- column 7: the hold inverter (holdn = not hold, for the keeper switch MKH) ----
    x7 = end(mpd) + 0.30
    mhp = c.strip("P", x7, 0.42, [("c", "VDD"), ("g", "hold", 0.15), ("c", "holdn")])
    mhn = c.strip("N", x7, 0.42, [("c", "VSS"), ("g", "hold", 0.15), ("c", "holdn")])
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
    x_right = end(mhp) + 0.32

    # ---- rails ----------------------------------------------------------------
    c.tap(0.90, Y_VSS[0], x_right, Y_VSS[1])
    c.box(MET1, X_LEFT, Y_VSS[0], x_right, Y_VSS[1])
    c.rail_mcons(yc_vss, 1.0, x_right - 0.2)
    c.tap(0.75, Y_VDD[0], x_right, Y_VDD[1])
    c.box(MET1, X_LEFT, Y_VDD[0], x_right, Y_VDD[1])
    c.rail_mcons(yc_vdd, 0.85, x_right - 0.2)

    # ---- the keeper MK1..MK6 and its switch MKH: three rows of two L=10 gates -------------
    # Two poly sheets at VDD (A on the left, B on the right) cover the three rows; the chain
    # snakes through them: top row anode | MK1 | k1 | MK2 | k2, middle row (right to left)
    # k2 | MK3 | k3 | MK4 | k4, bottom row k4 | MK5 | k5 | MK6 | k6 | MKH (gate holdn) | VSS.
    # k1, k3, k5 and k6 are uncontacted; k2 and k4 are li columns at the rows' ends.
    pitch, top1 = 0.69, Y_VSS[0] - 0.48
    xk0, length = 0.20, 10.0
    l_kh, w_k6 = 0.5, 0.69                            # MKH's L; k6 long enough to clear the VDD pad's li
    rows = []
    for k, nets in enumerate((("anode", "k1", "k2"), ("k4", "k3", "k2"), ("k4", "k5", "k6"))):
        regions = [("c", nets[0]), ("g", "VDD", length), ("u", SD), ("g", "VDD", length)]
        regions += [("c", nets[2])] if k < 2 else [("u", w_k6), ("g", "holdn", l_kh), ("c", "VSS")]
        rows.append(c.strip("N", xk0, 0.42, regions, y_edge=top1 - 0.42 - pitch * k))
    # the strips draw their own gates; each sheet covers them and the gaps between
    for g in rows[0]["g"]:
        c.poly(g[0], rows[-1]["y"][0] - ENDCAP, g[1], top1 + ENDCAP)
    c.li(rows[0]["c"][1][0], rows[1]["c"][1][1], rows[0]["c"][1][2])    # k2
    c.li(rows[1]["c"][0][0], rows[2]["c"][0][1], rows[1]["c"][0][2])    # k4
    # MK1's drain on the anode: the drop at the left edge
    left = rows[0]["c"][0]
    y_mk1 = (left[1] + left[2]) / 2
    c.mcon(left[0], y_mk1)
    c.m1_v(left[0], y_mk1, L3)
    # MKH's source up to the VSS rail; its gate's pad below the strip, holdn on met2 from the
    # inverter (column 7)
    x_kvss = rows[2]["c"][1][0]
    c.li(x_kvss, rows[2]["c"][1][1], Y_VSS[0] + 0.1)
    g_kh = rows[2]["g"][2]
    y_s5 = rows[2]["y"][0]
    x_kh = centre(g_kh)
    y_khpad = y_s5 - 0.355
    c.poly(g_kh[0], y_khpad, g_kh[1], y_s5 - ENDCAP)
    c.pad(x_kh, y_khpad)
    c.mcon(x_kh, y_khpad)
    c.via(x_kh, y_khpad)
    c.box(MET2, x_kh - 0.16, y_khpad - 0.16, x_holdn + 0.16, y_khpad + 0.16)
    c.m2_v(x_holdn, y_khpad, L4)
    # the sheets' arm along the top to a pad right of the top row, then met2 up to VDD
    x_end = rows[0]["x"][1]
    x_kpad = x_end + 0.275
    c.poly(xk0 + SD, top1 + 0.08, x_kpad + 0.135, top1 + 0.23)
    c.pad(x_kpad, top1 + 0.155, li_to=top1 - 0.40, flat=True)
    c.mcon(x_kpad, top1 - 0.30)
    c.via(x_kpad, top1 - 0.30)
    c.m2_v(x_kpad, top1 - 0.30, yc_vdd)
    c.via(x_kpad, yc_vdd)

    # ---- labels ------------------------------------------------------------------
    c.label("anode", x_anode, L3)
    c.label("sense", (x_mph_pad + x_sense_pad) / 2, L4)
    c.label("mr", (x_mr_pad + x_mr_pad2) / 2, L3)
    c.label("ng", (x_anode + x_ng) / 2, Y_NG)
    c.label("hold", (x_hold_pad + x_hold_pad2) / 2, L2)
    c.label("hr", x_hr_label, L1)
    c.label("VDD", 3.00, yc_vdd)
    c.label("VSS", 3.00, yc_vss)

    finish(c, npc_from=2.70 + o, x_right=x_right)
    return c


def finish(c: Core, npc_from: float, x_right: float) -> None:
    """Well and implants from the drawn diffusion and taps, and npc over the poly contacts
    (one band over the channel from npc_from); x_right is the rails' right end."""
    dbu = c.layout.dbu

    def grow(region, value):
        return region.sized(round(value / dbu))

    nwell_box = db.Region(db.Box(um(0.57), um(Y_NWELL), um(x_right + 0.18), um(Y_VDD[1] + 0.18)))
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
    band = db.Region(db.Box(um(npc_from), um(0.15), um(x_right - 0.55), um(Y_PB - 0.15)))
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
