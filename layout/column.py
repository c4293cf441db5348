# Blarik column layout

import os
import sys

import klayout.db as db

OUT = os.environ.get("COLUMN_GDS", "build/layout/column.gds")

# IHP SG13G2 layers (GDS layer, datatype)
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M4 = (8, 0), (10, 0), (30, 0), (50, 0)
V1, V2, V3 = (19, 0), (29, 0), (49, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2)}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def layer(spec):
    return layout.layer(*spec)


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, spec, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    cell.shapes(layer(spec)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


# vias, centred on (x, y); each metal's pad runs along x or y ("x" or "y"), with the 0.05 um
# end cover on its long sides
def via(cell, cut, lower, upper, x, y, low="x", up="x"):
    rect(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for spec, along in ((lower, low), (upper, up)):
        ex, ey = (0.145, 0.105) if along == "x" else (0.105, 0.145)
        rect(cell, spec, x - ex, y - ey, x + ex, y + ey)


def via1(cell, x, y, low="x", up="x"):
    via(cell, V1, M1, M2, x, y, low, up)


def via2(cell, x, y, low="y", up="x"):
    via(cell, V2, M2, M3, x, y, low, up)


def via3(cell, x, y, low="x", up="y"):
    via(cell, V3, M3, M4, x, y, low, up)


def poly_contact(cell, x, y, along="x"):
    """Contact on a 0.30 um poly pad, with its Metal1 cover."""
    rect(cell, POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    ex, ey = (0.13, 0.08) if along == "x" else (0.08, 0.13)
    rect(cell, M1, x - ex, y - ey, x + ex, y + ey)


def tap(cell, x1, y1, x2, y2, well):
    """Substrate (well=False, p+) or n-well (well=True, n+) tie: active, contacts in a row, Metal1."""
    rect(cell, ACTIV, x1, y1, x2, y2)
    if not well:
        rect(cell, PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    count = max(1, int((x2 - x1 - 0.14 + 0.18) / 0.34))
    start = (x1 + x2) / 2 - (count * 0.16 + (count - 1) * 0.18) / 2
    yc = (y1 + y2) / 2
    for k in range(count):
        cx = start + k * 0.34
        rect(cell, CONT, cx, yc - 0.08, cx + 0.16, yc + 0.08)
    rect(cell, M1, x1 + 0.02, yc - 0.13, x2 - 0.02, yc + 0.13)


# ---- transistors from the kit's PCells ----

PCELLS = {}


def pcell(kind, w, l, ng):
    key = (kind, w, l, ng)
    if key not in PCELLS:
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
        if cell is None:
            sys.exit(f"column.py: no PCell {kind} in SG13_dev (KLAYOUT_PATH must hold the kit's klayout folder)")
        PCELLS[key] = cell
    return PCELLS[key]


class Mos:
    """A placed transistor: pads[k] is the Metal1 box of diffusion k (0 = source, then drain, source...),
    gates[k] the poly of finger k, all in the parent's um."""

    def __init__(self, parent, kind, w, l, ng, x, y, flip=False):
        cell = pcell(kind, w, l, ng)
        # rotate: R90 puts the source at the bottom, R270 at the top
        rot = db.DCplxTrans(1, 270 if flip else 90, False, 0, 0)
        active = db.DBox()
        for shape in cell.shapes(layer(ACTIV)).each():
            active += shape.dbbox()
        body = rot * active
        gates = sorted((rot * s.dbbox() for s in cell.shapes(layer(POLY)).each()), key=lambda b: b.center().y)
        gates = [g for k, g in enumerate(gates) if k == 0 or g != gates[k - 1]]
        first = gates[-1] if flip else gates[0]
        # place: active's left edge at x, first gate's centre at y
        move = db.DCplxTrans(x - body.left, y - first.center().y)
        trans = move * rot
        parent.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.body = trans * active
        self.gates = sorted((trans * s.dbbox() for s in cell.shapes(layer(POLY)).each()), key=lambda b: b.center().y)
        self.gates = [g for k, g in enumerate(self.gates) if k == 0 or g != self.gates[k - 1]]
        pads = sorted({(b.left, b.bottom, b.right, b.top) for b in (trans * s.dbbox() for s in cell.shapes(layer(M1)).each())},
                      key=lambda b: (b[1] + b[3]) / 2, reverse=flip)
        self.pads = [db.DBox(*b) for b in pads]
        if flip:
            self.gates.reverse()

    def pad(self, k):
        return self.pads[k].center()

    def gate(self, k=0):
        return self.gates[k]


# ---- bit cell ----
# Thin cell, gates horizontal. Columns of active from left: A (PD1 under PG1), B (PU1), C (PU2),
# D (PG2 under PD2), E (MR2 under MR1). The inverters sit point-symmetric about the cell centre,
# so each one's gate poly reaches over the other's output for its contact. y = 0 is PD1's gate.
XA, XB, XC, XD, XE = 0.0, 0.92, 1.43, 2.35, 3.12
CELL_BOTTOM, CELL_TOP = -0.54, 1.68     # mirror axes: the cells below and above are flipped
CELL_LEFT, CELL_RIGHT = -0.70, 4.15
CELL_PITCH = CELL_TOP - CELL_BOTTOM
NWELL_X = (0.61, 2.04)
TRACK_WBL, TRACK_WBLB, TRACK_RBL = 0.61, 2.04, XE + 0.15
ROW_WWL, ROW_VDDC, ROW_RWL = 0.0, 0.57, 1.14
WWL_X, RWL_X = -0.45, XE + 0.76


def draw_bitcell():
    cell = layout.create_cell("bitcell")

    # place the eight transistors (sizes of cells/bitcell.spice)
    pd1 = Mos(cell, "nmos", 0.2, 0.13, 1, XA, 0.0)
    pg1 = Mos(cell, "nmos", 0.15, 0.13, 1, XA, 0.57)
    pu1 = Mos(cell, "pmos", 0.3, 0.13, 1, XB, 0.0)
    pu2 = Mos(cell, "pmos", 0.3, 0.13, 1, XC, 1.14, flip=True)
    pg2 = Mos(cell, "nmos", 0.15, 0.13, 1, XD, 0.57, flip=True)
    pd2 = Mos(cell, "nmos", 0.2, 0.13, 1, XD, 1.14, flip=True)
    mr2 = Mos(cell, "nmos", 0.3, 0.13, 1, XE, 0.63, flip=True)
    mr1 = Mos(cell, "nmos", 0.3, 0.13, 1, XE, 1.14, flip=True)

    # join gates: QB over A and B, Q over C, D and E, write wordline over A to D, read wordline on E
    rect(cell, POLY, pd1.gate().left, -0.065, XC + 0.15, 0.065)
    poly_contact(cell, XC + 0.15, 0.0, along="y")
    rect(cell, POLY, XB + 0.15, 1.075, mr1.gate().right, 1.205)
    poly_contact(cell, XB + 0.15, 1.14, along="y")
    rect(cell, POLY, WWL_X, 0.505, pg2.gate().right, 0.635)
    poly_contact(cell, WWL_X, 0.57, along="y")
    rect(cell, POLY, mr2.gate().left, 0.565, RWL_X, 0.695)
    poly_contact(cell, RWL_X, 0.63, along="y")

    # wire the storage nodes to the opposite gates
    rect(cell, M1, XA + 0.02, 0.175, XB + 0.30, 0.365)
    rect(cell, M1, XB + 0.05, 0.175, XB + 0.25, 1.27)
    rect(cell, M1, XC, 0.775, XD + 0.28, 0.965)
    rect(cell, M1, XC + 0.05, -0.13, XC + 0.25, 0.965)

    # take the write bitlines to their tracks in the gaps beside the n-well
    wbl = pg1.pad(1)
    rect(cell, M1, XA + 0.02, wbl.y - 0.08, TRACK_WBL, wbl.y + 0.08)
    via1(cell, TRACK_WBL, wbl.y, up="y")
    wblb = pg2.pad(1)
    rect(cell, M1, TRACK_WBLB, wblb.y - 0.08, XD + 0.28, wblb.y + 0.08)
    via1(cell, TRACK_WBLB, wblb.y, up="y")

    # read bitline on the drain of MR2; give the stack's middle node enough Metal1
    rbl = mr2.pad(1)
    via1(cell, TRACK_RBL, rbl.y, up="y")
    for pad in (rbl, mr1.pad(1)):
        rect(cell, M1, XE, pad.y - 0.15, XE + 0.30, pad.y + 0.15)

    # jump the cell supply from PU1's source to PU2's source on Metal2, then up to its row line
    s1, s2 = pu1.pad(0), pu2.pad(0)
    for pad in (s1, s2):
        rect(cell, M1, pad.x - 0.15, pad.y - 0.15, pad.x + 0.15, pad.y + 0.15)
    via1(cell, s1.x, s1.y, up="y")
    via1(cell, s2.x, s2.y)
    rect(cell, M2, s1.x - 0.10, s1.y, s1.x + 0.10, s2.y + 0.10)
    rect(cell, M2, s1.x - 0.10, s2.y - 0.10, s2.x, s2.y + 0.10)
    via2(cell, s1.x, ROW_VDDC)

    # ground: PD1's source down to the lower mirror axis; PD2's and MR1's sources joined and up
    # to the upper one; each axis carries a ground row line shared with the mirrored cell
    g1 = pd1.pad(0)
    rect(cell, M1, XA + 0.02, CELL_BOTTOM, XA + 0.28, g1.y + 0.08)
    via1(cell, g1.x, CELL_BOTTOM, low="y", up="y")
    rect(cell, M2, g1.x - 0.105, CELL_BOTTOM, g1.x + 0.105, CELL_BOTTOM + 0.345)
    via2(cell, g1.x, CELL_BOTTOM)
    g2, g3 = pd2.pad(0), mr1.pad(0)
    rect(cell, M1, XD + 0.02, g3.y - 0.08, XE + 0.30, g2.y + 0.08)
    rect(cell, M1, XD + 0.02, g2.y - 0.08, XD + 0.28, CELL_TOP)
    via1(cell, g2.x, CELL_TOP, low="y", up="y")
    rect(cell, M2, g2.x - 0.105, CELL_TOP - 0.345, g2.x + 0.105, CELL_TOP)
    via2(cell, g2.x, CELL_TOP)

    # take the wordline contacts up to their row lines
    for x, y, row in ((WWL_X, 0.57, ROW_WWL), (RWL_X, 0.63, ROW_RWL)):
        rect(cell, M1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        via1(cell, x, y, up="y")
        rect(cell, M2, x - 0.15, min(y, row) - 0.145, x + 0.15, max(y, row) + 0.145)
        via2(cell, x, row)

    # cover the pull-ups with n-well on VDD and p+ implant, through the whole cell
    rect(cell, NWELL, NWELL_X[0], CELL_BOTTOM, NWELL_X[1], CELL_TOP)
    rect(cell, PSD, XB - 0.18, CELL_BOTTOM, XC + 0.48, CELL_TOP)

    # draw the bitline tracks and the row lines
    for x in (TRACK_WBL, TRACK_WBLB, TRACK_RBL):
        rect(cell, M2, x - 0.10, CELL_BOTTOM, x + 0.10, CELL_TOP)
    for y in (ROW_WWL, ROW_VDDC, ROW_RWL):
        rect(cell, M3, CELL_LEFT, y - 0.10, CELL_RIGHT, y + 0.10)

    # ground lines reach only the strap, not the bitlines beyond their stacks
    rect(cell, M3, CELL_LEFT, CELL_BOTTOM - 0.10, XA + 0.40, CELL_BOTTOM + 0.10)
    rect(cell, M3, CELL_LEFT, CELL_TOP - 0.10, XD + 0.40, CELL_TOP + 0.10)
    return cell


# ---- tap row: substrate and n-well ties between mirrored cells ----
# Sits on the cells' lower mirror axis; the cells on either side keep their ground stacks at its edges.
TAP_HEIGHT = 1.20
TRACK_VSS, TRACK_VDD = 0.15, 1.325


def draw_taprow():
    cell = layout.create_cell("taprow")
    top = TAP_HEIGHT

    # substrate tie under column A, joined to the ground stacks of both neighbours
    tap(cell, XA - 0.30, 0.25, XA + 0.25, top - 0.25, well=False)
    rect(cell, M1, XA + 0.02, 0.0, XA + 0.28, top)
    rect(cell, M2, XA + 0.045, 0.0, XA + 0.255, top)

    # n-well tie on VDD across the pull-up columns, up to the VDD row line
    rect(cell, NWELL, NWELL_X[0], 0.0, NWELL_X[1], top)
    tap(cell, XB, 0.25, XC + 0.30, top - 0.25, well=True)
    via1(cell, TRACK_VDD, top / 2)
    rect(cell, M2, TRACK_VDD - 0.145, top / 2 - 0.25, TRACK_VDD + 0.145, top / 2 + 0.25)
    via2(cell, TRACK_VDD, top / 2)

    # bitline tracks through, ground lines on both edges, VDD line in the middle
    for x in (TRACK_WBL, TRACK_WBLB, TRACK_RBL):
        rect(cell, M2, x - 0.10, 0.0, x + 0.10, top)
    for y in (0.0, top):
        rect(cell, M3, CELL_LEFT, y - 0.10, XA + 0.40, y + 0.10)
    rect(cell, M3, TRACK_VDD - 0.35, top / 2 - 0.15, TRACK_VDD + 0.35, top / 2 + 0.15)
    return cell


# ---- row header: one PMOS from VDD to HOUT, gate HFLT ----
HDR_HEIGHT = 2.0


def draw_header():
    cell = layout.create_cell("header")

    # W 1.2u across the n-well, source (VDD) below the gate and drain (HOUT) above
    device = Mos(cell, "pmos", 1.2, 0.13, 1, XB - 0.05, 1.0)
    rect(cell, NWELL, NWELL_X[0] - 0.10, 0.0, NWELL_X[1] + 0.15, HDR_HEIGHT)
    gate = device.gate()

    # take the gate out to the left to a contact and up to Metal2 (HFLT)
    rect(cell, POLY, 0.25, gate.bottom, gate.left, gate.top)
    poly_contact(cell, 0.25, gate.center().y, along="y")
    rect(cell, M1, 0.10, gate.center().y - 0.15, 0.40, gate.center().y + 0.15)
    via1(cell, 0.25, gate.center().y, up="y")
    rect(cell, M2, 0.15, gate.center().y - 0.40, 0.35, gate.center().y + 0.40)

    # source to the VDD track, drain to Metal2 (HOUT)
    source, drain = device.pads[0], device.pads[1]
    via1(cell, TRACK_VDD, source.center().y)
    via2(cell, TRACK_VDD, source.center().y)
    rect(cell, M2, TRACK_VDD - 0.145, source.center().y - 0.25, TRACK_VDD + 0.145, source.center().y + 0.25)
    rect(cell, M3, TRACK_VDD - 0.15, source.center().y - 0.25, TRACK_VDD + 0.15, source.center().y + 0.25)
    out = drain.center().x + 0.45
    via1(cell, out, drain.center().y)
    rect(cell, M2, out - 0.15, drain.center().y - 0.25, out + 0.15, drain.center().y + 0.25)
    return cell, (0.25, gate.center().y), (out, drain.center().y), source.center().y


def label(cell, spec, x, y, text, half=0.10):
    """Port label on a metal: a pin shape and its text, in the top cell."""
    pin = PIN[spec]
    rect(cell, pin, x - half, y - half, x + half, y + half)
    cell.shapes(layer(pin)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def draw_array(top, base):
    """Sixteen cells in mirrored pairs with tap rows below, between rows 7 and 8 and above; the
    header on top. Returns where the ground and VDD straps and the tracks start and end."""
    bitcell, taprow = draw_bitcell(), draw_taprow()
    header, hflt, hout, hdr_vdd = draw_header()
    y = base
    vss_lines, vdd_lines = [], []
    for half in (range(0, 8), range(8, 16)):
        # tap row, then eight cells whose first is upright
        top.insert(db.DCellInstArray(taprow.cell_index(), db.DTrans(0, y)))
        vss_lines += [y, y + TAP_HEIGHT]
        vdd_lines.append(y + TAP_HEIGHT / 2)
        y += TAP_HEIGHT
        origin = y - CELL_BOTTOM
        for k, row in enumerate(half):
            if k % 2 == 0:
                trans = db.DCplxTrans(1, 0, False, 0, origin + k * CELL_PITCH)
            else:
                trans = db.DCplxTrans(1, 0, True, 0, origin + (k - 1) * CELL_PITCH + 2 * CELL_TOP)
            top.insert(db.DCellInstArray(bitcell.cell_index(), trans))
            for name, local in (("WWL", ROW_WWL), ("RWL", ROW_RWL), ("VDDC", ROW_VDDC)):
                label(top, M3, CELL_LEFT + 0.15, (trans * db.DPoint(0, local)).y, f"{name}{row}")
            vss_lines += [(trans * db.DPoint(0, CELL_TOP)).y, (trans * db.DPoint(0, CELL_BOTTOM)).y]
        y += 8 * CELL_PITCH
    top.insert(db.DCellInstArray(taprow.cell_index(), db.DTrans(0, y)))
    vss_lines += [y, y + TAP_HEIGHT]
    vdd_lines.append(y + TAP_HEIGHT / 2)
    y += TAP_HEIGHT

    # header above the last tap row
    top.insert(db.DCellInstArray(header.cell_index(), db.DTrans(0, y)))
    vdd_lines.append(y + hdr_vdd)
    label(top, M2, hflt[0], y + hflt[1] + 0.15, "HFLT")
    label(top, M2, hout[0], y + hout[1], "HOUT")
    end = y + HDR_HEIGHT

    # ground and VDD straps on Metal4
    rect(top, M4, TRACK_VSS - 0.15, base - 0.10, TRACK_VSS + 0.15, end)
    for line in sorted(set(round(v, 4) for v in vss_lines)):
        via3(top, TRACK_VSS, line)
    rect(top, M4, TRACK_VDD - 0.15, base, TRACK_VDD + 0.15, end)
    for line in vdd_lines:
        via3(top, TRACK_VDD, line)
    return end


# ---- periphery: write driver and read periphery on VDDP ----
# One slot per gate signal: an NMOS on the left and a PMOS on the right, gates horizontal and
# joined by poly, with the contact between them. Every net that leaves a slot runs on a vertical
# Metal2 track on the left: NMOS pads reach it on Metal1, PMOS pads and gate contacts on Metal3,
# so the two kinds of stub never meet. Series devices sit in adjacent slots and join on Metal1.
N_RIGHT, P_LEFT, GATE_X = 2.40, 3.35, 2.85
TRACKS = [-0.65 + 0.42 * k for k in range(8)]
LEVEL = 0.42
PERI_NWELL = (P_LEFT - 0.31, P_LEFT + 0.90 + 0.31)
RAIL_X = P_LEFT + 0.90 + 0.18 + 0.15     # VDDP rail on Metal1, right of the PMOS
STRAP_X = P_LEFT + 0.70                   # local Metal1 strap between the PMOS and the rail


def active_width(w):
    return max(w, 0.30)


class Periphery:
    """Slots stacked upwards from y; terminals collects (net, metal, x, y) for the tracks."""

    def __init__(self, cell, y, chains, straps=()):
        self.cell, self.chains, self.straps = cell, chains, set(straps)
        self.strap_pads = {}
        self.terminals = []
        self.chain_pads = {}
        self.top_level = y - 1.0      # highest Metal3 level used so far
        self.top_edge = y - 0.80      # highest active, pad or dot edge so far

    def pad_terminal(self, net, pad, side, y_gate, single=True, bridged=False):
        """Metal1 for an NMOS pad; via stack to a Metal3 level for a PMOS pad."""
        c = pad.center()
        if side == "p":
            half = max(pad.width() / 2, 0.15)
            rect(self.cell, M1, c.x - half, c.y - 0.15, c.x + half, c.y + 0.15)
        if net in self.chains:
            self.chain_pads.setdefault(net, []).append(pad)
            return
        if net in self.straps:
            rect(self.cell, M1, c.x, c.y - 0.08, STRAP_X + 0.08, c.y + 0.08)
            self.strap_pads.setdefault(net, []).append(c.y)
            return
        if side == "p" and net == "VDDP" and bridged:
            # cross the strap on Metal2
            via1(self.cell, c.x, c.y)
            via1(self.cell, RAIL_X, c.y)
            rect(self.cell, M2, c.x, c.y - 0.105, RAIL_X, c.y + 0.105)
            return
        if side == "p" and net == "VDDP":
            rect(self.cell, M1, c.x, c.y - 0.08, RAIL_X, c.y + 0.08)
            return
        if side == "n":
            self.terminals.append((net, M1, c.x, c.y))
            return
        if single:
            offset = c.y - y_gate
            level = c.y if abs(offset) >= LEVEL else y_gate + (LEVEL if offset > 0 else -LEVEL)
            via1(self.cell, c.x, c.y)
            low, high = sorted((c.y, level))
            # stretch a short dot towards the gate to give it the Metal2 area
            if high - low < 0.14:
                low, high = (low, low + 0.14) if offset < 0 else (high - 0.14, high)
            rect(self.cell, M2, c.x - 0.21, low - 0.105, c.x + 0.21, high + 0.105)
        else:
            level = c.y
            via1(self.cell, c.x, c.y)
            hh = 0.125 if pad.width() > 0.35 else 0.175
            rect(self.cell, M2, c.x - 0.037 / hh, c.y - hh, c.x + 0.037 / hh, c.y + hh)
        via2(self.cell, c.x, level, low="x")
        self.terminals.append((net, M3, c.x, level))
        self.top_level = max(self.top_level, level)

    def gate_contact(self, net, y):
        poly_contact(self.cell, GATE_X, y)
        rect(self.cell, M1, GATE_X - 0.15, y - 0.15, GATE_X + 0.15, y + 0.15)
        via1(self.cell, GATE_X, y)
        rect(self.cell, M2, GATE_X - 0.19, y - 0.19, GATE_X + 0.19, y + 0.19)
        via2(self.cell, GATE_X, y, low="x")
        self.terminals.append((net, M3, GATE_X, y))

    def slot(self, nmos=None, pmos=None):
        """nmos, pmos: (w, l, ng, gate, bottom net, top net ...), PMOS pads listed bottom up."""
        specs = [spec for spec in (nmos, pmos) if spec]
        fingers = max(spec[2] for spec in specs)
        # find the gate: at least one level above the last slot, active 0.21 clear of it
        half = max(0.15 + 0.14 + spec[1] / 2 + 0.155 if spec[0] < 0.3 else 0.15 + 0.11 + spec[1] / 2 + 0.155
                   for spec in specs)
        if fingers > 1:
            y = max(self.top_edge + 1.25, self.top_level + 0.80)
        else:
            y = max(self.top_edge + 0.21 + half, self.top_level + 2 * LEVEL)
        devices = {}
        below = self.top_edge
        for side, spec in (("n", nmos), ("p", pmos)):
            if not spec:
                continue
            w, l, ng, gate, *nets = spec
            x = N_RIGHT - active_width(w / ng) if side == "n" else P_LEFT
            device = Mos(self.cell, "nmos" if side == "n" else "pmos", w, l, ng, x, y)
            devices[side] = device
            pads = sorted(device.pads, key=lambda b: b.center().y)
            bridged = any(net in self.straps for net in nets)
            for net, pad in zip(nets, pads):
                self.pad_terminal(net, pad, side, y, single=ng == 1, bridged=bridged)
            self.top_edge = max(self.top_edge, device.body.top, max(p.top for p in pads) + 0.15)
        if pmos:
            # one p+ implant over the PMOS column from slot to slot
            rect(self.cell, PSD, P_LEFT - 0.30, below, P_LEFT + 1.20, devices["p"].body.top + 0.30)
        if fingers > 1:
            # join the fingers' poly on the left and take it down to a contact below the device
            device = devices["p"]
            left = min(g.left for g in device.gates)
            low = device.body.bottom - 0.45
            rect(self.cell, POLY, left - 0.13, low, left, max(g.top for g in device.gates))
            rect(self.cell, POLY, GATE_X, low - 0.15, left, low + 0.15)
            poly_contact(self.cell, GATE_X, low)
            rect(self.cell, M1, GATE_X - 0.15, low - 0.15, GATE_X + 0.15, low + 0.15)
            self.terminals.append((pmos[3], M1, GATE_X, low))
            return
        gate = (nmos or pmos)[3]
        left = devices["n"].gate().left if "n" in devices else GATE_X
        right = devices["p"].gate().right if "p" in devices else GATE_X
        rect(self.cell, POLY, left, y - 0.065, right, y + 0.065)
        self.gate_contact(gate, y)
        self.top_level = max(self.top_level, y)

    def taps(self):
        """Substrate tie (VSS) on the NMOS side, n-well tie (VDDP) on the PMOS side."""
        y = max(self.top_edge + 0.80, self.top_level + LEVEL + 0.30)
        tap(self.cell, N_RIGHT - 0.60, y - 0.20, N_RIGHT, y + 0.20, well=False)
        self.terminals.append(("VSS", M1, N_RIGHT - 0.30, y))
        tap(self.cell, P_LEFT, y - 0.15, P_LEFT + 0.60, y + 0.15, well=True)
        rect(self.cell, M1, P_LEFT + 0.30, y - 0.13, RAIL_X, y + 0.13)
        self.top_edge = y + 0.60
        self.top_level = max(self.top_level, y - LEVEL)

    def finish(self, tracks, extend):
        """Join chain pads, then draw the tracks and stubs; extend: {net: y} for nets that leave the block at y."""
        for net, pads in self.chain_pads.items():
            pads = sorted(pads, key=lambda b: b.center().y)
            for lower, upper in zip(pads, pads[1:]):
                x = lower.center().x
                rect(self.cell, M1, x - 0.10, lower.center().y, x + 0.10, upper.center().y)
        for net, ys in self.strap_pads.items():
            rect(self.cell, M1, STRAP_X - 0.08, min(ys) - 0.08, STRAP_X + 0.08, max(ys) + 0.08)
        spans = {}
        for net, metal, x, y in self.terminals:
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y, extend.get(net, y)), max(high, y, extend.get(net, y)))
        # check that nets sharing a track keep Metal2 spacing
        for net, (low, high) in spans.items():
            for other, (low2, high2) in spans.items():
                if other != net and tracks[other] == tracks[net] and low2 >= low and low2 < high + 0.70:
                    sys.exit(f"column.py: {net} and {other} meet on track {tracks[net]} near y = {low2:.2f}")
        for net, (low, high) in spans.items():
            x = TRACKS[tracks[net]]
            middle, half = (low + high) / 2, max((high - low) / 2 + 0.145, 0.36)
            rect(self.cell, M2, x - 0.105, middle - half, x + 0.105, middle + half)
        for net, metal, x, y in self.terminals:
            tx = TRACKS[tracks[net]]
            if metal == M1:
                rect(self.cell, M1, tx, y - 0.08, x, y + 0.08)
                if abs(x - tx) < 0.30:
                    # a pad right under its track: give it Metal1 area to the left
                    rect(self.cell, M1, tx - 0.40, y - 0.105, tx, y + 0.105)
                via1(self.cell, tx, y, up="y")
            else:
                rect(self.cell, M3, tx, y - 0.10, x, y + 0.10)
                via2(self.cell, tx, y)
        return spans


# write driver, bottom up: (size, gate, pad nets bottom up) as in cells/wdrv.spice; size is
# 'w', 'w/l', or 'w/ng' for a PMOS drawn in fingers
WDRV = [
    "taps",
    (("0.3", "ISO", "VSS", "isob"), ("0.45", "ISO", "VDDP", "isob")),
    (("0.3", "WEN", "VSS", "wenb"), ("0.45", "WEN", "VDDP", "wenb")),
    (("0.3", "wenb", "VSS", "en"), ("0.9", "wenb", "VDDP", "en1")),
    (("0.3", "CLR", "VSS", "en"), ("0.9", "CLR", "en1", "en2")),
    (("0.3", "ISO", "VSS", "en"), ("0.9", "ISO", "en2", "en")),
    (("0.6", "CLR", "nclr", "n5"), ("0.45", "CLR", "VDDP", "nclr")),
    (("0.6", "isob", "n5", "VSS"), ("0.45", "isob", "VDDP", "nclr")),
    "taps",
    (("0.6", "en", "pu1", "n6"), ("0.45", "en", "VDDP", "pu1")),
    (("0.6", "D", "n6", "VSS"), ("0.45", "D", "VDDP", "pu1")),
    (("0.3", "D", "VSS", "db"), ("0.45", "D", "VDDP", "db")),
    (("0.6", "db", "VSS", "n7"), ("0.45", "db", "VDDP", "pu2")),
    (("0.6", "en", "n7", "pu2"), ("0.45", "en", "VDDP", "pu2")),
    (("0.6", "pu2", "VSS", "n8"), ("0.45", "pu2", "VDDP", "pd1")),
    (("0.6", "nclr", "n8", "pd1"), ("0.45", "nclr", "VDDP", "pd1")),
    "taps",
    (("0.6", "nclr", "pd2", "n9"), ("0.45", "nclr", "VDDP", "pd2")),
    (("0.6", "pu1", "n9", "VSS"), ("0.45", "pu1", "VDDP", "pd2")),
    (("0.8", "pd1", "VSS", "WBL"), None),
    (None, ("1.6/2", "pu1", "VDDP", "WBL", "VDDP")),
    (("0.8", "pd2", "VSS", "WBLB"), None),
    (None, ("1.6/2", "pu2", "VDDP", "WBLB", "VDDP")),
    "taps",
]
WDRV_CHAINS = {"en1", "en2", "n5", "n6", "n7", "n8", "n9"}

# read periphery, bottom up, as in cells/rdper.spice: the precharge with its gate, the keeper and
# the sense next to the read bitline, the latch right above the sense
RDPER = [
    "taps",
    (("0.15", "LEN", "pcgb", "VSS"), ("0.15/0.5", "LEN", "pcgb", "pg2")),
    (("0.15", "PRE_N", "pcgb", "VSS"), ("0.15/0.5", "PRE_N", "pg2", "pg1")),
    (("0.15", "RET", "pcgb", "VSS"), ("0.15/0.5", "RET", "pg1", "VDDP")),
    (("0.15", "pcgb", "pcg", "VSS"), ("0.3", "pcgb", "pcg", "VDDP")),
    (None, ("0.6", "pcg", "VDDP", "RBL")),
    "taps",
    (None, ("0.15/2.0", "VSS", "VDDP", "pk1")),
    (None, ("0.15", "so", "pk1", "RBL")),
    (("0.15", "RBL", "VSS", "so"), None),
    (None, ("0.6/4", "RET", "VDDP", "ps1", "VDDP", "ps1", "VDDP")),
    (None, ("0.6/4", "RBL", "ps1", "so", "ps1", "so", "ps1")),
    (("0.15", "RET", "so", "VSS"), None),
    (("0.6", "LEN", "qb", "nl1"), ("0.15", "LEN", "qb", "pf1")),
    (("0.6", "so", "nl1", "VSS"), ("0.3", "so", "VDDP", "pl1")),
    (("0.15", "lenb", "qb", "nf1"), ("0.3", "lenb", "pl1", "pl2")),
    (("0.15", "RET", "nf1", "qb"), ("0.3", "RET", "pl2", "qb")),
    (("0.15", "RET", "retb", "VSS"), ("0.15", "RET", "retb", "VDDP")),
    (None, ("0.15", "retb", "qb", "pf1")),
    (("0.15", "Q", "nf1", "VSS"), ("0.15", "Q", "pf1", "VDDP")),
    (None, ("0.6/4", "qb", "VDDP", "Q", "VDDP", "Q", "VDDP")),
    (("0.45", "qb", "Q", "VSS"), None),
    (("0.15", "LEN", "VSS", "lenb"), ("0.3", "LEN", "VDDP", "lenb")),
    "taps",
]
RDPER_CHAINS = {"nl1", "pl1", "pl2", "pg1", "pg2", "pk1"}
RDPER_STRAPS = {"ps1"}


def device_spec(text, gate, *nets):
    """'w', 'w/l' or 'w/ng' (ng for a wide PMOS drawn in fingers) into (w, l, ng, gate, nets...)."""
    w, _, rest = text.partition("/")
    l, ng = 0.13, 1
    if rest:
        if "." in rest:
            l = float(rest)
        else:
            ng = int(rest)
    return (float(w), l, ng, gate, *nets)


def draw_periphery(cell, rows, chains, y, straps=()):
    block = Periphery(cell, y, chains, straps)
    for row in rows:
        if row == "taps":
            block.taps()
        else:
            nmos, pmos = row
            block.slot(device_spec(*nmos) if nmos else None, device_spec(*pmos) if pmos else None)
    return block


# tracks of the write driver and the read periphery (index into TRACKS; 0 is ground)
WDRV_TRACKS = {"VSS": 0, "ISO": 1, "isob": 2, "WEN": 3, "wenb": 4, "en": 3, "CLR": 4, "nclr": 1, "pu1": 2,
               "D": 4, "db": 5, "pu2": 4, "pd1": 3, "pd2": 5, "WBL": 1, "WBLB": 3}
RDPER_TRACKS = {"VSS": 0, "LEN": 1, "RET": 2, "pcgb": 3, "pf1": 3, "PRE_N": 4, "pcg": 4, "lenb": 4,
                "RBL": 5, "nf1": 5, "qb": 6, "so": 7, "retb": 7, "Q": 7}
PORTS = {"D", "WEN", "CLR", "ISO", "PRE_N", "LEN", "RET", "Q"}


def jog(top, start, end, y):
    """Move a vertical line from x = start to x = end on Metal3 at height y; the ground strap
    (at TRACK_VSS) is on Metal4, every other line on Metal2."""
    for x in (start, end):
        if x == TRACK_VSS:
            via3(top, x, y)
        else:
            via2(top, x, y)
    rect(top, M3, min(start, end), y - 0.10, max(start, end), y + 0.10)


def vddp_stack(top, y):
    """VDDP rail (Metal1) up to its strap on Metal4."""
    via1(top, RAIL_X, y, up="y")
    via2(top, RAIL_X, y, up="y")
    via3(top, RAIL_X, y, low="y")
    rect(top, M2, RAIL_X - 0.105, y - 0.35, RAIL_X + 0.105, y + 0.35)
    rect(top, M3, RAIL_X - 0.105, y - 0.35, RAIL_X + 0.105, y + 0.35)


def draw_column():
    top = layout.create_cell("column")

    # write driver at the bottom
    wdrv = draw_periphery(top, WDRV, WDRV_CHAINS, 0.0)
    wdrv_top = wdrv.top_edge
    spans = wdrv.finish(WDRV_TRACKS, {"WBL": wdrv_top, "WBLB": wdrv_top, "VSS": wdrv_top})
    rect(top, NWELL, PERI_NWELL[0], -0.80, PERI_NWELL[1], wdrv_top)
    rect(top, M1, RAIL_X - 0.15, -0.80, RAIL_X + 0.15, wdrv_top)
    vddp_stack(top, wdrv_top - 0.40)

    # jog the write bitlines to the array's tracks and ground to its strap
    base = wdrv_top + 3.0
    for k, (net, end) in enumerate((("WBLB", TRACK_WBLB), ("WBL", TRACK_WBL), ("VSS", TRACK_VSS))):
        start, y = TRACKS[WDRV_TRACKS[net]], wdrv_top + 0.50 + 0.75 * k
        rect(top, M2, start - 0.105, wdrv_top, start + 0.105, y)
        jog(top, start, end, y)
        if net != "VSS":
            rect(top, M2, end - 0.10, y, end + 0.10, base)
    rect(top, M4, TRACK_VSS - 0.15, wdrv_top + 2.0, TRACK_VSS + 0.15, base)

    # the sixteen cells, their taps and the header
    array_top = draw_array(top, base)

    # read periphery above the header, its read bitline and ground jogged in from below
    rdper_base = array_top + 3.0
    rdper = draw_periphery(top, RDPER, RDPER_CHAINS, rdper_base, RDPER_STRAPS)
    peri_top = rdper.top_edge
    rbl_y, vss_y = array_top + 0.50, array_top + 1.25
    spans.update(rdper.finish(RDPER_TRACKS, {"RBL": rbl_y, "VSS": vss_y}))
    rect(top, M2, TRACK_RBL - 0.10, array_top - HDR_HEIGHT, TRACK_RBL + 0.10, rbl_y)
    jog(top, TRACK_RBL, TRACKS[RDPER_TRACKS["RBL"]], rbl_y)
    rect(top, M4, TRACK_VSS - 0.15, array_top, TRACK_VSS + 0.15, vss_y)
    jog(top, TRACK_VSS, TRACKS[0], vss_y)
    rect(top, NWELL, PERI_NWELL[0], rdper_base - 0.80, PERI_NWELL[1], peri_top)
    rect(top, M1, RAIL_X - 0.15, rdper_base - 0.80, RAIL_X + 0.15, peri_top)
    vddp_stack(top, rdper_base - 0.40)
    rect(top, M4, RAIL_X - 0.15, wdrv_top - 0.75, RAIL_X + 0.15, rdper_base - 0.05)

    # port labels
    label(top, M1, RAIL_X, 1.0, "VDDP")
    label(top, M4, TRACK_VSS, base + 0.6, "VSS")
    label(top, M4, TRACK_VDD, base + 0.6, "VDD")
    for net in PORTS:
        low, high = spans[net]
        tracks = WDRV_TRACKS if net in WDRV_TRACKS else RDPER_TRACKS
        label(top, M2, TRACKS[tracks[net]], (low + high) / 2, net)
    return top


def main():
    top = draw_column()
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    layout.write(OUT)
    box = top.dbbox()
    print(f"column.py: wrote {OUT}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
