#!/usr/bin/env python3
"""Layout of s2i_core, the S2I memory cell and its 50 uA source, drawn with klayout.db.

    $PYTHON_EXE layout/s2i_core.py [build/layout/s2i_core.gds]

Hand-written for this cell: every shape is placed here, in um, from the sizes at the top. The
output GDS is a build product and is never committed.

Floor plan (y grows upwards):

    ntap ring (vdd) in the n-well
      source row   Dp | J JC JC J | J JC JC J | ... (5 times) | Dp      J: vbp, JC: vbpc
    ptap ring (vss), the guard ring of the memory array
      Sc (x-gc)    memory row  Dm | A B B A A B B A A B | Dm            A = Mc (gc), B = Mf (gf)
      Sr (gf-vref_f)                                        Sf (gf-x), its dummy above
      vss shield
      Sin/Sdmp (x-iin-dmp)   in-dump MD (5 units of the memory's size), its strap below

The memory units share their diffusion: sources (vss) and drains (x) alternate, Mc's gates meet
on a strap above the row (gc) and Mf's below it (gf). Ten units in one row cannot share one
centroid (5 + 5 positions); ABBAABBAAB puts Mc's centroid 0.2 unit pitches left of Mf's. The
source row is symmetric about its centre. Shorted dummies (gate, source and drain on the rail)
end each row. Clock lines (s_c, s_f, s_in, s_dmp) reach their switches from the cell's edges and
never cross gc or gf.

Coupling into the held gates sets the layout: x's drain columns are contacted only under the x
bus (0.6 um of each column). The diffusion then adds up to 0.8 kohm (n+, 120 ohm/sq, memory) or
2.1 kohm (p+, 197 ohm/sq, cascode) end to end in series with the drains, a few mV at their
currents, the same in every phase; capacitance-only extraction does not model it. x reaches the
source row past the end of gc's strap, and a vss shield and MD's strap turned away keep the
dump node, which swings when the input changes during the hold, off gf (layout iterations in
doc/failures.md).
"""
import os
import sys

import klayout.db as db

# SIZES (the schematic's, ip/s2i_core.spice)
W_J, L_J = 6.0, 2.0        # source unit J, 10 units
L_JC = 0.5                 # its cascode, 10 units of W_J
W_M, L_M = 4.8, 3.0        # memory unit, 5 coarse (A) + 5 fine (B); in-dump MD has 5 of them
W_SC, W_SR, W_SF = 2.0, 2.0, 2.0
W_SFD = 1.0                # Sf's half-size dummy
W_SIN = 8.0                # Sin and Sdmp
L_SW = 0.15
MEM_ORDER = "ABBAABBAAB"   # interdigitation of the memory row

# DRAWING CONSTANTS
SD = 0.5                   # contacted source/drain column between two gates
GAP = 0.40                 # diffusion edge to gate strap
STRAP = 0.45               # poly strap height
ENDCAP = 0.13              # poly past diffusion where no strap is
RING = 0.45                # guard ring tap width
DBU = 0.001

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16)}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}

layout = db.Layout()
layout.dbu = DBU
top = layout.create_cell("s2i_core")
_idx = {}


def _layer(spec):
    if spec not in _idx:
        _idx[spec] = layout.layer(*spec)
    return _idx[spec]


def g(v):
    """um to database units on the 5 nm grid"""
    return int(round(v / 0.005)) * 5


def box(name, x1, y1, x2, y2):
    top.shapes(_layer(LAYERS[name])).insert(
        db.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def cuts(name, size, space, x1, y1, x2, y2):
    """an array of square cuts centred in a box"""
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) // pitch) + 1)
    ny = max(1, int((y2 - y1 - size) // pitch) + 1)
    ox = g((x1 + x2 - (nx - 1) * pitch - size) / 2)
    oy = g((y1 + y2 - (ny - 1) * pitch - size) / 2)
    p, s = g(pitch), g(size)
    for i in range(nx):
        for j in range(ny):
            top.shapes(_layer(LAYERS[name])).insert(
                db.Box(ox + i * p, oy + j * p, ox + i * p + s, oy + j * p + s))


def stack(x, y, lo, hi):
    """contacts from layer lo up to layer hi at one point, each landing padded to its rules"""
    order = ["li", "m1", "m2", "m3"]
    for a, b in zip(order[order.index(lo):order.index(hi)], order[order.index(lo) + 1:order.index(hi) + 1]):
        if a == "li":
            box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            box("li", x - 0.085, y - 0.145, x + 0.085, y + 0.145)
            box("m1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        elif a == "m1":
            box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            box("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
            box("m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        else:
            box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            box("m2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
            box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def port(name, metal, x1, y1, x2, y2):
    """a port: metal, its pin shape and its label, in the top cell"""
    box(metal, x1, y1, x2, y2)
    top.shapes(_layer(PIN[metal])).insert(db.Box(g(x1), g(y1), g(x2), g(y2)))
    top.shapes(_layer(LABEL[metal])).insert(db.Text(name, db.Trans(g((x1 + x2) / 2), g((y1 + y2) / 2))))


class Row:
    """One diffusion of fingers that share their source/drain columns.

    fingers: list of (L, gate net); nets: the net of each column (len(fingers) + 1). Each column
    is contacted (licon, li) over the whole width, and met1 covers it too; for a net in m1, met1
    covers only the spans (y1, y2) given there, and for a net in part, the contacts and li too, so
    that a drain's wiring stays short beside the gates. Gates get 0.13 um end caps; straps are
    added by strap().
    """

    def __init__(self, x0, y0, w, fingers, nets, m1=None, part=()):
        self.x0, self.y0, self.w = x0, y0, w
        self.y1 = y0 + w
        self.fingers, self.nets = fingers, nets
        self.cols, self.gates = [], []
        x = x0
        for i, (length, _) in enumerate(fingers):
            self.cols.append((x, x + SD))
            x += SD
            self.gates.append((x, x + length))
            x += length
        self.cols.append((x, x + SD))
        self.x1 = x + SD
        box("diff", x0, y0, self.x1, self.y1)
        for gx1, gx2 in self.gates:
            box("poly", gx1, y0 - ENDCAP, gx2, self.y1 + ENDCAP)
        for k, (cx1, cx2) in enumerate(self.cols):
            c = (cx1 + cx2) / 2
            net = nets[k]
            if net in part:
                for ya, yb in m1[net]:
                    cuts("licon", 0.17, 0.17, c - 0.085, ya, c + 0.085, yb)
                    box("li", c - 0.115, ya - 0.08, c + 0.115, yb + 0.08)
            else:
                cuts("licon", 0.17, 0.17, c - 0.085, y0 + 0.06, c + 0.085, self.y1 - 0.06)
                n = int((w - 0.12 - 0.17) // 0.34) + 1
                half = ((n - 1) * 0.34 + 0.17) / 2
                ym = (y0 + self.y1) / 2
                box("li", c - 0.115, ym - half - 0.08, c + 0.115, ym + half + 0.08)
            if m1 and net in m1:
                for ya, yb in m1[net]:
                    cuts("mcon", 0.17, 0.19, c - 0.085, ya + 0.06, c + 0.085, yb - 0.06)
                    box("m1", c - 0.145, ya, c + 0.145, yb)
                continue
            cuts("mcon", 0.17, 0.19, c - 0.085, ym - half, c + 0.085, ym + half)
            nm = int((2 * half - 0.17) // 0.36) + 1
            mh = ((nm - 1) * 0.36 + 0.17) / 2
            box("m1", c - 0.145, ym - mh - 0.06, c + 0.145, ym + mh + 0.06)

    def col(self, i):
        return (self.cols[i][0] + self.cols[i][1]) / 2

    def gate(self, i):
        return (self.gates[i][0] + self.gates[i][1]) / 2

    def of(self, net):
        return [i for i, n in enumerate(self.nets) if n == net]

    def strap(self, idx, side):
        """poly strap joining the gates idx on one side; returns (x1, x2, yc) of its li bar"""
        if side == "top":
            ys = self.y1 + GAP
        else:
            ys = self.y0 - GAP - STRAP
        xs1 = min(min(self.gates[i][0], self.gate(i) - 0.165) for i in idx)
        xs2 = max(max(self.gates[i][1], self.gate(i) + 0.165) for i in idx)
        box("poly", xs1, ys, xs2, ys + STRAP)
        for i in idx:
            if side == "top":
                box("poly", self.gates[i][0], self.y1, self.gates[i][1], ys + STRAP)
            else:
                box("poly", self.gates[i][0], ys, self.gates[i][1], self.y0)
        yc = ys + STRAP / 2
        for i in idx:
            c = self.gate(i)
            box("licon", c - 0.085, yc - 0.085, c + 0.085, yc + 0.085)
        lx1 = min(self.gate(i) for i in idx) - 0.165
        lx2 = max(self.gate(i) for i in idx) + 0.165
        box("npc", lx1 - 0.02, yc - 0.185, lx2 + 0.02, yc + 0.185)
        box("li", lx1, yc - 0.115, lx2, yc + 0.115)
        return lx1, lx2, yc


def ring(x1, y1, x2, y2, kind):
    """guard ring: tap, licon, li, mcon and met1 around a box (outer edge given)"""
    impl = "psdm" if kind == "p" else "nsdm"
    w = RING
    sides = [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        box("tap", sx1, sy1, sx2, sy2)
        box("li", sx1, sy1, sx2, sy2)
        box("m1", sx1, sy1, sx2, sy2)
        box(impl, sx1 - 0.13, sy1 - 0.13, sx2 + 0.13, sy2 + 0.13)
    for sx1, sy1, sx2, sy2 in sides[:2]:
        cuts("licon", 0.17, 0.17, sx1 + w + 0.2, sy1, sx2 - w - 0.2, sy2)
        cuts("mcon", 0.17, 0.19, sx1 + w + 0.2, sy1, sx2 - w - 0.2, sy2)
    for sx1, sy1, sx2, sy2 in sides[2:]:
        cuts("licon", 0.17, 0.17, sx1, sy1 + w + 0.2, sx2, sy2 - w - 0.2)
        cuts("mcon", 0.17, 0.19, sx1, sy1 + w + 0.2, sx2, sy2 - w - 0.2)


def vias(row, i, y1, y2, lo="m1", hi="m2"):
    """via1 (or a stack) on column i of a row, as many as fit between y1 and y2"""
    c = row.col(i)
    n = max(1, int((y2 - y1 - 0.32) // 0.6) + 1)
    for k in range(n):
        y = (y1 + y2) / 2 + (k - (n - 1) / 2) * 0.6
        stack(c, y, lo, hi)


# ---------------------------------------------------------------------------------------------
# MEMORY ROW (y from Y_M): Dm + ten units + Dm, sources on odd columns
X_M, Y_M = 6.0, 14.0
mem_f = [(L_M, "vss")] + [(L_M, "gc" if u == "A" else "gf") for u in MEM_ORDER] + [(L_M, "vss")]
mem_n = ["vss"] + ["vss" if i % 2 == 0 else "x" for i in range(11)] + ["vss"]
# buses over the row: x above, vss below; each column's met1 only under its own bus
XB = (Y_M + 3.3, Y_M + 3.9)
VB = (Y_M + 0.6, Y_M + 1.8)
mem = Row(X_M, Y_M, W_M, mem_f, mem_n, m1={"x": [XB], "vss": [VB]}, part={"x"})
gc_bar = mem.strap([i for i, f in enumerate(mem_f) if f[1] == "gc"], "top")
gf_bar = mem.strap([i for i, f in enumerate(mem_f) if f[1] == "gf"], "bot")
# dummies: gate pad above, li to the outer column
for d, outer in ((0, 0), (len(mem_f) - 1, len(mem_f))):
    px1, px2, pyc = mem.strap([d], "top")
    c = mem.col(outer)
    box("li", min(c - 0.115, px1), mem.y1 - 0.3, max(c + 0.115, px2), pyc + 0.115)
box("m2", mem.col(1) - 0.3, XB[0], mem.col(12) + 0.3, XB[1])
for i in mem.of("x"):
    vias(mem, i, *XB)
for i in mem.of("vss"):
    vias(mem, i, *VB)
# gc: met1 over its li bar, carried left over the dummy pad to Sc
box("m1", gc_bar[0], gc_bar[2] - 0.16, gc_bar[1], gc_bar[2] + 0.16)
for k in range(int((gc_bar[1] - gc_bar[0]) // 3.5) + 1):
    stack(min(gc_bar[0] + 0.3 + 3.5 * k, gc_bar[1] - 0.3), gc_bar[2], "li", "m1")
# gf: li bar runs both ways past the dummies (their pads are above), met1 on it
box("m1", gf_bar[0], gf_bar[2] - 0.16, gf_bar[1], gf_bar[2] + 0.16)
for k in range(int((gf_bar[1] - gf_bar[0]) // 3.5) + 1):
    stack(min(gf_bar[0] + 0.3 + 3.5 * k, gf_bar[1] - 0.3), gf_bar[2], "li", "m1")

# SC, left of the memory row at gc's height: columns x | gc
sc = Row(X_M - 3.3, gc_bar[2] - W_SC / 2 + 0.4, W_SC, [(L_SW, "s_c")], ["x", "gc"])
box("m1", sc.col(1) - 0.145, gc_bar[2] - 0.16, gc_bar[0] + 0.5, gc_bar[2] + 0.16)
sc_pad = sc.strap([0], "top")
# x to Sc: the x bus runs left, then up to Sc's drain column
box("m2", sc.col(0) - 0.16, XB[0], mem.col(1), XB[1])
box("m2", sc.col(0) - 0.16, XB[0], sc.col(0) + 0.16, sc.y1 - 0.2)
stack(sc.col(0), sc.y1 - 0.36, "m1", "m2")

# SR, left of the memory row at gf's height: columns vref_f | gf
sr = Row(X_M - 3.3, gf_bar[2] - W_SR / 2 - 0.4, W_SR, [(L_SW, "s_c")], ["vref_f", "gf"])
box("m1", sr.col(1) - 0.145, gf_bar[2] - 0.16, gf_bar[0], gf_bar[2] + 0.16)
box("li", sr.col(1) - 0.115, gf_bar[2] - 0.115, gf_bar[0], gf_bar[2] + 0.115)
sr_pad = sr.strap([0], "bot")

# SF, right of the memory row at gf's height: columns gf | x
sf = Row(mem.x1 + 2.0, gf_bar[2] - W_SF / 2, W_SF, [(L_SW, "s_f")], ["gf", "x"])
box("m1", gf_bar[1], gf_bar[2] - 0.16, sf.col(0) + 0.145, gf_bar[2] + 0.16)
box("li", gf_bar[1], gf_bar[2] - 0.115, sf.col(0), gf_bar[2] + 0.115)
sf_pad = sf.strap([0], "bot")
# x down the right side to Sf's drain
XR = sf.col(1) + 1.2
box("m2", mem.col(11), XB[0], XR + 0.3, XB[1])
box("m2", XR - 0.3, sf.y0 + 0.2, XR + 0.3, XB[1])
box("m2", sf.col(1) - 0.16, sf.y0 + 0.2, XR, sf.y0 + 0.8)
stack(sf.col(1), sf.y0 + 0.5 if W_SF > 1.2 else (sf.y0 + sf.y1) / 2, "m1", "m2")

# SF'S DUMMY, above Sf: both columns gf, joined by li under the gate and by met1 to Sf's gf column
sfd = Row(sf.x0, sf.y1 + 0.6, W_SFD, [(L_SW, "s_fn")], ["gf", "gf"])
box("li", sfd.col(0) - 0.115, sfd.y0 - 0.25, sfd.col(1) + 0.115, sfd.y0 - 0.08)
box("li", sfd.col(0) - 0.115, sfd.y0 - 0.25, sfd.col(0) + 0.115, sfd.y0 + 0.3)
box("li", sfd.col(1) - 0.115, sfd.y0 - 0.25, sfd.col(1) + 0.115, sfd.y0 + 0.3)
box("m1", sf.col(0) - 0.145, (sf.y0 + sf.y1) / 2, sf.col(0) + 0.145, (sfd.y0 + sfd.y1) / 2)
sfd_pad = sfd.strap([0], "top")

# BOTTOM ROW: Sin/Sdmp (x | iin | dmp) and the in-dump MD (dmp | vss ...)
Y_B = gf_bar[2] - 0.3 - 2.6 - W_SIN
sw = Row(X_M + 3.0, Y_B, W_SIN, [(L_SW, "s_in"), (L_SW, "s_dmp")], ["x", "iin", "dmp"])
md_f = [(L_M, "dmp")] * 5
Y_MD = Y_B + W_SIN - W_M
md = Row(sw.x1 + 2.0, Y_MD, W_M, md_f, ["dmp", "vss", "dmp", "vss", "dmp", "vss"],
         m1={"dmp": [(Y_MD + 0.05, Y_MD + 0.7)], "vss": [(Y_MD + W_M - 0.7, Y_MD + W_M - 0.05)]})
sin_pad = sw.strap([0], "bot")
sdmp_pad = sw.strap([1], "bot")
md_bar = md.strap(list(range(5)), "bot")
# MD: diode, its gate strap below the row (away from gf) carried on met1 to its drain columns
# and to Sdmp
box("m1", sw.col(2) - 0.145, md_bar[2] - 0.16, md_bar[1], md_bar[2] + 0.16)
for k in range(5):
    stack(md.gate(k), md_bar[2], "li", "m1")
for i in md.of("dmp"):
    box("m1", md.col(i) - 0.145, md_bar[2], md.col(i) + 0.145, md.y0 + 0.3)
# vss shield between gf's strap and the dump row, fed by MD's sources, tied to the ring
Y_SH = md.y1 + 0.7
for i in md.of("vss"):
    box("m1", md.col(i) - 0.145, md.y1 - 0.3, md.col(i) + 0.145, Y_SH)

# x to Sin: down from the x bus on met3, across vss and gf
stack(sw.col(0), XB[0] + 0.4, "m2", "m3")
box("m3", sw.col(0) - 0.25, sw.y1 - 0.5, sw.col(0) + 0.25, XB[0] + 0.65)
stack(sw.col(0), sw.y1 - 0.5, "m1", "m2")
stack(sw.col(0), sw.y1 - 0.5, "m2", "m3")

# ptap guard ring around the n-channel devices
RX1, RY1 = sr.x0 - 3.0, Y_B - 3.4
RX2, RY2 = XR + 1.4, sc_pad[2] + 1.2
ring(RX1, RY1, RX2, RY2, "p")
box("nsdm", RX1 + RING + 0.35, RY1 + RING + 0.35, RX2 - RING - 0.35, RY2 - RING - 0.35)
box("lvtn", RX1 + RING + 0.35, RY1 + RING + 0.35, RX2 - RING - 0.35, RY2 - RING - 0.35)

# vss: the memory row's vss bus to the ring's left side; the shield to its right side
box("m2", RX1 + 0.05, VB[0], mem.col(12) + 0.3, VB[1])
for k in range(2):
    stack(RX1 + RING / 2, VB[0] + 0.35 + 0.5 * k, "m1", "m2")
box("m1", sw.x0 - 0.8, Y_SH - 0.25, RX2 - 0.1, Y_SH + 0.25)

# s_c: met3 at the far left, from Sc's pad down to Sr's pad
XSC = RX1 + RING + 1.0
stack(XSC, sc_pad[2], "li", "m3")
box("li", XSC - 0.085, sc_pad[2] - 0.115, sc_pad[0], sc_pad[2] + 0.115)
stack(XSC, sr_pad[2], "li", "m3")
box("li", XSC - 0.085, sr_pad[2] - 0.115, sr_pad[0], sr_pad[2] + 0.115)
box("m3", XSC - 0.25, sr_pad[2] - 0.25, XSC + 0.25, sc_pad[2] + 0.25)
port("s_c", "m3", RX1 - 1.0, sr_pad[2] - 1.25, XSC + 0.25, sr_pad[2] - 0.75)
box("m3", XSC - 0.25, sr_pad[2] - 1.25, XSC + 0.25, sr_pad[2])

# vref_f: from Sr's left column out to the left edge on met2
stack(sr.col(0), (sr.y0 + sr.y1) / 2, "m1", "m2")
port("vref_f", "m2", RX1 - 1.0, (sr.y0 + sr.y1) / 2 - 0.16, sr.col(0), (sr.y0 + sr.y1) / 2 + 0.16)

# s_f: Sf's pad down, then to the right edge on met2
stack(sf.gate(0), sf_pad[2], "li", "m2")
box("m2", sf.gate(0) - 0.16, sf_pad[2] - 1.0, sf.gate(0) + 0.16, sf_pad[2])
port("s_f", "m2", sf.gate(0) - 0.16, sf_pad[2] - 1.32, RX2 + 1.0, sf_pad[2] - 1.0)

# s_fn: the dummy's pad up to met3, then to the right edge over x's met2
stack(sfd.gate(0), sfd_pad[2], "li", "m3")
port("s_fn", "m3", sfd.gate(0) - 0.25, sfd_pad[2] - 0.25, RX2 + 1.0, sfd_pad[2] + 0.25)

# s_in, s_dmp: pads led sideways on li, then down across the ring on met2; iin between them
xin = sw.col(0) - 0.6
box("li", xin - 0.085, sin_pad[2] - 0.115, sin_pad[1], sin_pad[2] + 0.115)
stack(xin, sin_pad[2], "li", "m2")
port("s_in", "m2", xin - 0.16, RY1 - 1.0, xin + 0.16, sin_pad[2])
xdm = sw.col(2) + 0.6
box("li", sdmp_pad[0], sdmp_pad[2] - 0.115, xdm + 0.085, sdmp_pad[2] + 0.115)
stack(xdm, sdmp_pad[2], "li", "m2")
port("s_dmp", "m2", xdm - 0.16, RY1 - 1.0, xdm + 0.16, sdmp_pad[2])
box("m1", sw.col(1) - 0.145, sin_pad[2] - 0.9, sw.col(1) + 0.145, sw.y0 + 0.3)
stack(sw.col(1), sin_pad[2] - 0.75, "m1", "m2")
port("iin", "m2", sw.col(1) - 0.16, RY1 - 1.0, sw.col(1) + 0.16, sin_pad[2] - 0.6)

# ---------------------------------------------------------------------------------------------
# SOURCE ROW (in the n-well above): Dp + 5 x (J JC JC J) + Dp, vdd on columns 1, 5, ...
Y_P = RY2 + 4.0
src_f = [(L_J, "vdd")] + [(L_J, "vbp"), (L_JC, "vbpc"), (L_JC, "vbpc"), (L_J, "vbp")] * 5 + [(L_J, "vdd")]
src_n = ["vdd"] + [["vdd", "jm", "x", "jm"][i % 4] for i in range(21)] + ["vdd"]
PX, PJ, PV = (Y_P + 0.5, Y_P + 1.1), (Y_P + 2.4, Y_P + 3.6), (Y_P + 4.5, Y_P + 5.7)
src = Row(X_M + (mem.x1 - X_M) / 2 - 20.25, Y_P, W_J, src_f, src_n,
          m1={"x": [PX], "jm": [PJ], "vdd": [PV]}, part={"x"})
vbp_bar = src.strap([i for i, f in enumerate(src_f) if f[1] == "vbp"], "top")
vbpc_bar = src.strap([i for i, f in enumerate(src_f) if f[1] == "vbpc"], "bot")
for d, outer in ((0, 0), (len(src_f) - 1, len(src_f))):
    px1, px2, pyc = src.strap([d], "top")
    c = src.col(outer)
    box("li", min(c - 0.115, px1), src.y1 - 0.3, max(c + 0.115, px2), pyc + 0.115)
box("m2", src.col(2) - 0.3, PX[0], src.col(20) + 0.3, PX[1])
box("m2", src.col(2) - 0.3, PJ[0], src.col(20) + 0.3, PJ[1])
for i in src.of("x"):
    vias(src, i, *PX)
for i in src.of("jm"):
    vias(src, i, *PJ)
for i in src.of("vdd"):
    vias(src, i, *PV)

# n-well, ntap ring, p implant and lvtn
NX1, NY1 = src.x0 - 3.0, vbpc_bar[2] - 1.6
NX2, NY2 = src.x1 + 3.0, vbp_bar[2] + 1.6
ring(NX1, NY1, NX2, NY2, "n")
box("nwell", NX1 - 0.3, NY1 - 0.3, NX2 + 0.3, NY2 + 0.3)
box("psdm", NX1 + RING + 0.35, NY1 + RING + 0.35, NX2 - RING - 0.35, NY2 - RING - 0.35)
box("lvtn", NX1 + RING + 0.35, NY1 + RING + 0.35, NX2 - RING - 0.35, NY2 - RING - 0.35)
box("m2", NX1 + 0.05, PV[0], NX2 - 0.05, PV[1])
for xe in (NX1 + RING / 2, NX2 - RING / 2):
    for k in range(2):
        stack(xe, PV[0] + 0.35 + 0.6 * k, "m1", "m2")

# vbp: up from its strap across the ring to the top edge
xv = src.gate(10)
for xs in (src.gate(1), xv, src.gate(20)):
    stack(xs, vbp_bar[2], "li", "m1")
box("m1", src.gate(1) - 0.145, vbp_bar[2] - 0.16, src.gate(20) + 0.145, vbp_bar[2] + 0.16)
stack(xv, vbp_bar[2], "m1", "m2")
port("vbp", "m2", xv - 0.16, vbp_bar[2], xv + 0.16, NY2 + 1.0)

# vbpc: its strap led left on li and met1, then on met2 across the ring to the left edge
box("li", NX1 + RING + 0.6, vbpc_bar[2] - 0.115, vbpc_bar[0], vbpc_bar[2] + 0.115)
box("m1", NX1 + RING + 0.6, vbpc_bar[2] - 0.16, vbpc_bar[1], vbpc_bar[2] + 0.16)
for k in range(int((vbpc_bar[1] - vbpc_bar[0]) // 4.0) + 1):
    stack(min(vbpc_bar[0] + 0.3 + 4.0 * k, vbpc_bar[1] - 0.3), vbpc_bar[2], "li", "m1")
stack(NX1 + RING + 0.8, vbpc_bar[2], "m1", "m2")
port("vbpc", "m2", RX1 - 1.0, vbpc_bar[2] - 0.16, NX1 + RING + 0.8, vbpc_bar[2] + 0.16)

# x: two met2 lines from the source row's x bus down to the memory row's x bus, past the right
# end of gc's strap, so that x never crosses it
for xc in (gc_bar[1] + 1.0, gc_bar[1] + 2.2):
    box("m2", xc - 0.3, XB[0] + 0.3, xc + 0.3, PX[1])
port("x", "m2", XR - 0.3, XB[0], RX2 + 1.0, XB[1])

# supplies: labels on the rings
port("vdd", "m1", NX1 + 1.0, NY2 - RING, NX1 + 3.0, NY2)
port("vss", "m1", RX1 + 1.0, RY1, RX1 + 3.0, RY1 + RING)

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/s2i_core.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
bb = top.dbbox()
print(f"s2i_core: {bb.width():.2f} x {bb.height():.2f} um -> {out}")
