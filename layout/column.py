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


def fail(message):
    """Stop with the message: KLayout drops the text of sys.exit(text) and ends with status 0."""
    print(f"column.py: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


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
            fail(f"no PCell {kind} in SG13_dev (KLAYOUT_PATH must hold the kit's klayout folder)")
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
JUMP_X = (TRACK_WBL + TRACK_WBLB) / 2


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

    # jump the cell supply from PU1's source to PU2's source on Metal2, then up to its row line;
    # the jump runs midway between the write bitlines, which it would load most of all
    s1, s2 = pu1.pad(0), pu2.pad(0)
    for pad in (s1, s2):
        rect(cell, M1, pad.x - 0.15, pad.y - 0.15, pad.x + 0.15, pad.y + 0.15)
        via1(cell, pad.x, pad.y)
    rect(cell, M2, s1.x, s1.y - 0.105, JUMP_X + 0.105, s1.y + 0.105)
    rect(cell, M2, JUMP_X - 0.105, s1.y - 0.105, JUMP_X + 0.105, s2.y + 0.105)
    rect(cell, M2, JUMP_X - 0.105, s2.y - 0.105, s2.x, s2.y + 0.105)
    via2(cell, JUMP_X, ROW_VDDC)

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
# Rows of transistors with vertical gates: a strip of devices against each rail (VSS for NMOS, VDDP
# for PMOS) and a routing channel between the two strips. Neighbours in a strip share a diffusion
# where their contacts line up. Each net of a channel runs on one Metal1 track; pads reach it on
# Metal2, gates on their own poly. A net that joins rows leaves its track through a via stack on
# Metal3, with a short Metal4 jog between two rows where its stacks stand apart. Rows share their
# rails, so the strips alternate as the rails do; each rail reaches a Metal4 strap at its end.
TRACK_PITCH = 0.42
RAIL_GAP = 0.48           # rail centre to the strip's active: tap pSD 0.30 from any NMOS gate
TRACK_GAP = 0.30          # active edge to the nearest track's centre
PERI_LEFT, PERI_RIGHT = -0.70, 4.83
STRAP_VSS, STRAP_VDDP = -0.51, 4.64     # Metal4 straps at the block's edges, one stack on each rail
LINK_LEFT, LINK_RIGHT = 0.0, 4.13       # where Metal3 lines between rows may stand, clear of both
SPACE = {M1: 0.18, M2: 0.21, M3: 0.21, POLY: 0.18}
RAIL_NET = {"n": "VSS", "p": "VDDP"}


def size_spec(text):
    """'w', 'w/l' (l with a point) or 'w/ng' into (w, l, ng)."""
    w, _, rest = text.partition("/")
    if not rest:
        return float(w), 0.13, 1
    if "." in rest:
        return float(w), float(rest), 1
    return float(w), 0.13, int(rest)


def boxes(cell, spec):
    found = {(b.left, b.bottom, b.right, b.top) for b in (s.dbbox() for s in cell.shapes(layer(spec)).each())}
    return [db.DBox(*b) for b in sorted(found)]


def spacing(a, b):
    dx = max(0.0, b.left - a.right, a.left - b.right)
    dy = max(0.0, b.bottom - a.top, a.bottom - b.top)
    return (dx * dx + dy * dy) ** 0.5


def bound(shapes):
    edge = db.DBox()
    for _, box in shapes:
        edge += box
    return edge


def near(a, b, reach=0.25):
    return spacing(a, b) < reach


def box_at(x, y, half_x, half_y):
    return db.DBox(x - half_x, y - half_y, x + half_x, y + half_y)


class Device:
    """A PCell transistor with vertical gates: its first pad's centre at x, its active's edge on the
    channel side at y (side 'b': the strip below the channel, 't': the strip above)."""

    def __init__(self, kind, w, l, ng, x, y, side):
        self.cell = pcell("nmos" if kind == "n" else "pmos", w, l, ng)
        active = db.DBox()
        for box in boxes(self.cell, ACTIV):
            active += box
        pads = sorted(boxes(self.cell, M1), key=lambda b: b.center().x)
        dx = x - pads[0].center().x
        dy = y - active.top if side == "b" else y - active.bottom
        self.trans = db.DTrans(dx, dy)
        self.active = self.trans * active
        self.pads = [self.trans * b for b in pads]
        self.gates = sorted((self.trans * b for b in boxes(self.cell, POLY)), key=lambda b: b.center().x)
        self.contacts = [self.trans * b for b in boxes(self.cell, CONT)]

    def draw(self, cell, y0):
        cell.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(0, y0) * self.trans))


class Strip:
    """Groups of devices along one rail; a group is (x of its first pad, [device, ...]), a device
    (size, gate, pad nets from the left), and neighbours in a group share the pad between them."""

    def __init__(self, kind, side, groups, y):
        self.kind, self.side = kind, side
        self.devices = []       # (Device, gate net, pad nets)
        self.bridges = []       # Activ joining a group to the one before it
        for group in groups:
            x, specs = group[:2]
            if len(group) > 2 and group[2] == "bridge":
                # one diffusion with the group before: the pads either side carry one net
                device, _, nets = self.devices[-1]
                if nets[-1] != specs[0][2]:
                    fail(f"{specs[0]} bridges {nets[-1]} to {specs[0][2]}")
                edge = device.active.top if side == "b" else device.active.bottom
                self.bridges.append((nets[-1], db.DBox(device.pads[-1].center().x, edge - 0.30 if side == "b" else edge,
                                                       x, edge if side == "b" else edge + 0.30)))
            last = None
            for spec in specs:
                size, gate, *nets = spec
                w, l, ng = size_spec(size)
                device = Device(kind, w, l, ng, x, y, side)
                if len(nets) != len(device.pads):
                    fail(f"{spec} lists {len(nets)} pads, its PCell has {len(device.pads)}")
                if last:
                    if last[2][-1] != nets[0]:
                        fail(f"{spec} shares a pad of {last[2][-1]} as {nets[0]}")
                    here = sorted(str(c) for c in device.contacts if abs(c.center().x - x) < 0.01)
                    there = sorted(str(c) for c in last[0].contacts if abs(c.center().x - x) < 0.01)
                    if here != there:
                        fail(f"{spec} and its neighbour have their contacts apart at x = {x:.2f}")
                last = (device, gate, nets)
                self.devices.append(last)
                x = device.pads[-1].center().x

    def height(self):
        return max((d.active.height() for d, _, _ in self.devices), default=0.0)


class Row:
    """Two strips and the channel between them; y = 0 is the bottom rail, y = height the top rail.
    links: nets that join other rows on Metal3; edges: {net: (x, 'up' or 'down')} for nets that
    leave on Metal2 through the top or bottom rail. Routing chooses the number of tracks, each
    net's track and the x of its link stack."""

    def __init__(self, name, bottom, top, links=(), edges=None):
        self.name = name
        self.spec = (bottom, top)
        self.links = tuple(links)
        self.edges = edges or {}
        self.reach = {}             # link net: (joins a row below, joins a row above)
        self.passes = []            # nets whose Metal3 line only crosses the row
        self.avoid = {}             # net: x where its link may not stand
        self.assignment = {}

    # ---- placement for a given number of tracks ----

    def place(self, count):
        (bkind, bgroups), (tkind, tgroups) = self.spec
        self.kinds = (bkind, tkind)
        self.y_bottom = RAIL_GAP + Strip(bkind, "b", bgroups, 0.0).height()
        self.tracks = [self.y_bottom + TRACK_GAP + TRACK_PITCH * k for k in range(count)]
        self.y_top = self.tracks[-1] + TRACK_GAP
        if bkind != tkind:
            # n-well 0.31 from the NMOS active, and the PMOS pSD 0.30 from the NMOS gates
            self.y_top = max(self.y_top, self.y_bottom + 0.62)
        self.height = self.y_top + Strip(tkind, "t", tgroups, 0.0).height() + RAIL_GAP
        self.bottom = Strip(bkind, "b", bgroups, self.y_bottom)
        self.top = Strip(tkind, "t", tgroups, self.y_top)
        self.collect()

    def collect(self):
        """Terminals of each net (pads, gates, links, edges) and the fixed shapes for the checks."""
        self.fixed = []             # (layer, net, box)
        self.supply = []            # (pad box, rail y, net)
        self.fills = []             # Metal1 on signal pads
        self.terminals = {}
        rails = {"b": 0.0, "t": self.height}
        gates = {}
        for strip in (self.bottom, self.top):
            via_y = self.y_bottom - 0.15 if strip.side == "b" else self.y_top + 0.15
            for device, gate, nets in strip.devices:
                for box, net in zip(device.pads, nets):
                    self.fixed.append((M1, net, box))
                    if net == RAIL_NET[strip.kind]:
                        self.supply.append((box, rails[strip.side], net))
                        continue
                    # a short pad gets Metal1 for the least area, towards its rail but 0.18 clear of
                    # it, and wider where the room to the rail is short; a bridged pad has the bridge's
                    x = box.center().x
                    bridged = any(abs(b.left - x) < 0.01 or abs(b.right - x) < 0.01 for _, b in strip.bridges)
                    if box.height() < 0.60 and not bridged:
                        if strip.side == "b":
                            high = box.top
                            low = max(high - 0.45, rails["b"] + 0.33)
                        else:
                            low = box.bottom
                            high = min(low + 0.45, rails["t"] - 0.33)
                        half = max(0.105, 0.0475 / (high - low))
                        fill = db.DBox(x - half, low, x + half, high)
                        self.fills.append(fill)
                        self.fixed.append((M1, net, fill))
                    term = ("pad", box.center().x, via_y, strip.side)
                    bridged = any(abs(b.right - x) < 0.01 for _, b in strip.bridges)
                    if not bridged and term not in self.terminals.setdefault(net, []):
                        self.terminals[net].append(term)
                for box in device.gates:
                    self.fixed.append((POLY, gate, box))
                    gates.setdefault(gate, []).append((box, strip.side))
        for box, y, net in self.supply:
            self.fixed.append((M1, net, db.DBox(box.left, min(box.bottom, y), box.right, max(box.top, y))))
        for strip in (self.bottom, self.top):
            for net, box in strip.bridges:
                low, high = (0.33, box.top) if strip.side == "b" else (box.bottom, self.height - 0.33)
                self.fills.append(db.DBox(box.left - 0.105, low, box.right + 0.105, high))
                self.fixed.append((M1, net, self.fills[-1]))
        for y, kind in ((0.0, self.kinds[0]), (self.height, self.kinds[1])):
            self.fixed.append((M1, RAIL_NET[kind], self.rail_box(y)))

        # gates of one net that face each other across the channel share one poly line
        for net, found in gates.items():
            merged = []
            for box, side in sorted(found, key=lambda g: g[0].center().x):
                if merged and merged[-1][1] not in (side, "bt") and box.left - merged[-1][0].right < 0.18:
                    last = merged[-1][0]
                    low, high = (last, box) if side == "t" else (box, last)
                    merged[-1] = (last + box, "bt", low, high)
                else:
                    merged.append((box, side))
            self.terminals.setdefault(net, []).extend(("gate",) + tuple(m) for m in merged)
        for net in self.links:
            self.terminals.setdefault(net, []).append(("link",))
        for net, (x, way) in self.edges.items():
            self.terminals.setdefault(net, []).append(("edge", x, way))

        # a supply net with a gate here reaches its track from the nearest pad on its own rail
        for net in ("VSS", "VDDP"):
            pads = [s for s in self.supply if s[2] == net]
            if net in self.terminals and pads:
                gx = min(t[1].center().x for t in self.terminals[net] if t[0] == "gate")
                box, y, _ = min(pads, key=lambda s: abs(s[0].center().x - gx))
                via_y = self.y_bottom - 0.15 if y == 0.0 else self.y_top + 0.15
                self.terminals[net].append(("pad", box.center().x, via_y, "b" if y == 0.0 else "t"))

        # nets on a track: any with a gate or a link, or with pads in more than one column
        self.routed, self.columns = [], []
        for net, terms in self.terminals.items():
            kinds = {t[0] for t in terms}
            columns = {round(t[1], 3) for t in terms if t[0] in ("pad", "edge")}
            if kinds & {"gate", "link"} or len(columns) > 1:
                self.routed.append(net)
            elif kinds == {"pad"} and len(terms) == 1:
                continue    # a node inside a series stack
            else:
                self.columns.append(net)

    @staticmethod
    def rail_box(y):
        return db.DBox(PERI_LEFT, y - 0.15, PERI_RIGHT, y + 0.15)

    # ---- shapes of one net ----

    def net_shapes(self, net, track, link=None):
        """(layer, box) of a net on track index track, or joined in one column (track None); its
        link stack, if it has one, at x = link."""
        shapes = []
        terms = self.terminals[net]
        if track is None:
            pads = [t for t in terms if t[0] == "pad"]
            x, ys = pads[0][1], [t[2] for t in pads]
            for y in ys:
                shapes += [(M1, box_at(x, y, 0.105, 0.145)), (V1, box_at(x, y, 0.095, 0.095))]
            low, high = min(ys) - 0.145, max(ys) + 0.145
            for term in terms:
                if term[0] == "edge":
                    low, high = (low, self.height + 0.30) if term[2] == "up" else (-0.30, high)
            shapes.append((M2, db.DBox(x - 0.105, low, x + 0.105, high)))
            return shapes
        ty = self.tracks[track]
        xs = []
        for term in terms:
            if term[0] == "pad":
                _, x, vy, side = term
                shapes += [(M1, box_at(x, vy, 0.105, 0.145)), (V1, box_at(x, vy, 0.095, 0.095)),
                           (M2, db.DBox(x - 0.105, min(vy, ty) - 0.145, x + 0.105, max(vy, ty) + 0.145)),
                           (V1, box_at(x, ty, 0.095, 0.095)), (M1, box_at(x, ty, 0.145, 0.105))]
            elif term[0] == "gate":
                box, side = term[1], term[2]
                x = box.center().x
                if side == "bt":
                    # the two gates' own lines, joined by the contact's pad
                    low, high = term[3], term[4]
                    shapes += [(POLY, db.DBox(low.left, low.top, low.right, ty + 0.15)),
                               (POLY, db.DBox(high.left, ty - 0.15, high.right, high.bottom))]
                elif side == "t":
                    shapes.append((POLY, db.DBox(box.left, ty - 0.15, box.right, box.bottom)))
                else:
                    shapes.append((POLY, db.DBox(box.left, box.top, box.right, ty + 0.15)))
                shapes += [(POLY, box_at(x, ty, max(0.15, box.width() / 2), 0.15)),
                           (CONT, box_at(x, ty, 0.08, 0.08)), (M1, box_at(x, ty, 0.13, 0.08))]
            elif term[0] == "link":
                x = link
                below, above = self.reach[net]
                low = self.y_bottom if below else ty - 0.145
                high = self.y_top if above else ty + 0.145
                # on the net's own pad column the pad's Metal2 gives the area; elsewhere a square
                own = any(t[0] == "pad" and abs(t[1] - x) < 0.01 for t in terms)
                pad2 = box_at(x, ty, 0.105, 0.145) if own else box_at(x, ty, 0.19, 0.19)
                shapes += [(M1, box_at(x, ty, 0.145, 0.105)), (V1, box_at(x, ty, 0.095, 0.095)),
                           (M2, pad2), (V2, box_at(x, ty, 0.095, 0.095)),
                           (M3, db.DBox(x - 0.105, low, x + 0.105, high))]
            else:
                _, x, way = term
                low, high = (ty - 0.145, self.height + 0.30) if way == "up" else (-0.30, ty + 0.145)
                shapes += [(M2, db.DBox(x - 0.105, low, x + 0.105, high)),
                           (V1, box_at(x, ty, 0.095, 0.095)), (M1, box_at(x, ty, 0.145, 0.105))]
            xs.append(x)
        shapes = self.merge_close(shapes, ty)
        shapes.append((M1, db.DBox(min(xs), ty - 0.08, max(xs), ty + 0.08)))
        # the line at full pad height where two pads on it would leave a notch
        ends = sorted((b.left, b.right) for s, b in shapes if s == M1 and abs(b.center().y - ty) < 0.01 and b.height() > 0.17)
        for (_, right), (left, _) in zip(ends, ends[1:]):
            if 0.0 < left - right < 0.20:
                shapes.append((M1, db.DBox(right, ty - 0.105, left, ty + 0.105)))
        if max(xs) - min(xs) < 0.45:
            # a short net: enough Metal1 for the least area
            middle = (min(xs) + max(xs)) / 2
            shapes.append((M1, box_at(middle, ty, 0.225, 0.105)))
        return shapes

    @staticmethod
    def merge_close(shapes, ty):
        """Fill the gap between a net's own Metal2 pieces where they face each other closer than
        the spacing rule, and keep only the first of its vias on the track closer than 0.41 um."""
        metal2 = [b for s, b in shapes if s == M2]
        fillers = []
        for i, one in enumerate(metal2):
            for other in metal2[i + 1:]:
                if not 0.0 < spacing(one, other) < SPACE[M2]:
                    continue
                low, high = max(one.bottom, other.bottom), min(one.top, other.top)
                left, right = max(one.left, other.left), min(one.right, other.right)
                if high > low:
                    fillers.append(db.DBox(min(one.right, other.right), low, max(one.left, other.left), high))
                elif right > left:
                    fillers.append(db.DBox(left, min(one.top, other.top), right, max(one.bottom, other.bottom)))
        kept, result = [], []
        for spec, box in shapes:
            if spec == V1 and abs(box.center().y - ty) < 0.01:
                if any(0.01 < abs(box.center().x - k.center().x) < 0.41 for k in kept):
                    continue
                kept.append(box)
            result.append((spec, box))
        return result + [(M2, b) for b in fillers]

    # ---- track assignment ----

    def clash(self, net, shapes, other_net, others):
        """True if the shapes of two nets short or break a spacing rule. Shapes of one net are
        left to the DRC: most that come close are joined by a third."""
        if other_net == net:
            return False
        for spec, box in shapes:
            rule = SPACE.get(spec)
            if rule is None:
                continue
            for other_spec, other in others:
                if other_spec != spec:
                    continue
                gap = spacing(box, other)
                if gap < rule - 1e-6:
                    return True
        return False

    def route(self, most=10):
        """Fewest tracks that take every net; False if none up to most."""
        for count in range(1, most + 1):
            self.place(count)
            fixed = list(self.fixed)
            for net in self.columns:
                fixed += [(s, net, b) for s, b in self.net_shapes(net, None)]
            found = self.solve(fixed, count)
            if found is not None:
                self.assignment = found
                return True
        return False

    def solve(self, fixed, count):
        """Tracks for the routed nets: each net's tracks clear of the fixed shapes, then a search
        over pairs of nets that clear each other."""
        groups = {}
        for spec, net, box in fixed:
            groups.setdefault(net, []).append((spec, box))
        fixed = [(net, shapes, bound(shapes)) for net, shapes in groups.items()]
        options = {}
        for net in self.passes:
            options[net] = []
            for x in self.link_places(net):
                line = [(M3, db.DBox(x - 0.105, self.y_bottom, x + 0.105, self.y_top))]
                options[net].append(((None, x), line, bound(line)))
        for net in self.routed:
            options[net] = []
            for link in self.link_places(net):
                for track in self.preference(net):
                    shapes = self.net_shapes(net, track, link)
                    edge = bound(shapes)
                    if not any(near(edge, fbound) and self.clash(net, shapes, fnet, fshapes)
                               for fnet, fshapes, fbound in fixed):
                        options[net].append(((track, link), shapes, edge))
            if not options[net]:
                return None
        memo = {}

        def fits(a, oa, b, ob):
            key = (a, oa[0], b, ob[0])
            if key not in memo:
                memo[key] = not (near(oa[2], ob[2]) and self.clash(a, oa[1], b, ob[1]))
            return memo[key]

        # least remaining options first, each choice checked forward against every open net
        done, budget = {}, [20000]

        def search(domains):
            if not domains:
                return True
            budget[0] -= 1
            if budget[0] < 0:
                return False
            net = min(domains, key=lambda n: (len(domains[n]), -self.span(n)))
            rest = {n: d for n, d in domains.items() if n != net}
            for option in domains[net]:
                narrowed = {}
                for other, choices in rest.items():
                    keep = [c for c in choices if fits(net, option, other, c)]
                    if not keep:
                        break
                    narrowed[other] = keep
                else:
                    done[net] = option[0]
                    if search(narrowed):
                        return True
                    del done[net]
            return False

        return dict(done) if search(dict(options)) else None

    def link_places(self, net):
        """Pad columns for a net's link stack, nearest its other terminals first."""
        if net not in self.links and net not in self.passes:
            return [None]
        pads = sorted({round(b.center().x, 3) for strip in (self.bottom, self.top)
                       for d, _, _ in strip.devices for b in d.pads})
        places = [x for x in pads + [pads[0] - 0.51, pads[-1] + 0.51]
                  if LINK_LEFT <= x <= LINK_RIGHT and all(abs(x - a) > 0.01 for a in self.avoid.get(net, ()))]
        xs = self.xs(net) if net in self.terminals else []
        middle = sum(xs) / len(xs) if xs else (pads[0] + pads[-1]) / 2
        return sorted(places, key=lambda x: abs(x - middle))

    def xs(self, net):
        if net not in self.terminals:
            return []
        return [t[1].center().x if t[0] == "gate" else t[1] for t in self.terminals[net] if t[0] != "link"]

    def span(self, net):
        xs = self.xs(net)
        return max(xs) - min(xs) if xs else 0.0

    def preference(self, net):
        """Tracks nearest the net's pads first."""
        ys = [t[2] for t in self.terminals[net] if t[0] == "pad"]
        middle = sum(ys) / len(ys) if ys else (self.tracks[0] + self.tracks[-1]) / 2
        return sorted(range(len(self.tracks)), key=lambda k: abs(self.tracks[k] - middle))

    # ---- drawing ----

    def draw(self, cell, y0):
        """Draw the row with its bottom rail at y0; returns a point on each routed net's track."""
        for strip in (self.bottom, self.top):
            for device, _, _ in strip.devices:
                device.draw(cell, y0)
            for _, box in strip.bridges:
                rect(cell, ACTIV, box.left, y0 + box.bottom, box.right, y0 + box.top)
        for box, y, net in self.supply:
            rect(cell, M1, box.left, y0 + min(box.bottom, y), box.right, y0 + max(box.top, y))
        for box in self.fills:
            rect(cell, M1, box.left, y0 + box.bottom, box.right, y0 + box.top)
        for y, kind in ((0.0, self.kinds[0]), (self.height, self.kinds[1])):
            box = self.rail_box(y)
            rect(cell, M1, box.left, y0 + box.bottom, box.right, y0 + box.top)
            tap(cell, STRAP_VSS + 0.40, y0 + y - 0.15, STRAP_VDDP - 0.40, y0 + y + 0.15, well=(kind == "p"))
        for strip in (self.bottom, self.top):
            if strip.kind == "p":
                # n-well from 0.31 inside the channel (across it between two PMOS strips) to past the rail's tie
                low, high = (-0.39, self.y_bottom + 0.31) if strip.side == "b" else (self.y_top - 0.31, self.height + 0.39)
                if self.kinds == ("p", "p"):
                    low, high = -0.39, self.height + 0.39
                rect(cell, NWELL, PERI_LEFT, y0 + low, PERI_RIGHT, y0 + high)
        for net in self.columns:
            for spec, box in self.net_shapes(net, None):
                rect(cell, spec, box.left, y0 + box.bottom, box.right, y0 + box.top)
        marks = {}
        for net, (track, link) in self.assignment.items():
            if track is None:
                rect(cell, M3, link - 0.105, y0 + self.y_bottom, link + 0.105, y0 + self.y_top)
                continue
            for spec, box in self.net_shapes(net, track, link):
                rect(cell, spec, box.left, y0 + box.bottom, box.right, y0 + box.top)
            xs = self.xs(net)
            marks[net] = ((min(xs) + max(xs)) / 2 if xs else link, y0 + self.tracks[track])
        return marks


def junction(y_low, y_high, nets):
    """Metal3 and Metal4 that join the nets' lines between two rows, nets {net: (x below, x above)}:
    from x below at y_low up to a jog level, across (on Metal3 for a short step, else Metal4), up to
    x above at y_high. Returns {net: (level, pieces)} or None."""
    jogs = [net for net, (xa, xb) in nets.items() if abs(xa - xb) > 0.01]
    levels = [y_low + 0.30 + TRACK_PITCH * k for k in range(int((y_high - y_low - 0.60) / TRACK_PITCH) + 1)]
    placed = {}

    def pieces(net, level):
        xa, xb = nets[net]
        if level is None:
            return [(M3, db.DBox(xa - 0.105, y_low, xa + 0.105, y_high))]
        if abs(xa - xb) < 0.42:
            return [(M3, db.DBox(xa - 0.105, y_low, xa + 0.105, level + 0.105)),
                    (M3, db.DBox(xb - 0.105, level - 0.105, xb + 0.105, y_high)),
                    (M3, db.DBox(min(xa, xb) - 0.105, level - 0.105, max(xa, xb) + 0.105, level + 0.105))]
        return [(M3, db.DBox(xa - 0.105, y_low, xa + 0.105, level + 0.145)),
                (M3, db.DBox(xb - 0.105, level - 0.145, xb + 0.105, y_high)),
                (M4, db.DBox(min(xa, xb) - 0.145, level - 0.105, max(xa, xb) + 0.145, level + 0.105))]

    def clear(net, shapes):
        for other, (_, found) in placed.items():
            for spec, box in shapes:
                for ospec, obox in found:
                    if spec == ospec and spacing(box, obox) < 0.21:
                        return False
        return True

    for net in nets:
        if net not in jogs:
            shapes = pieces(net, None)
            if not clear(net, shapes):
                return None
            placed[net] = (None, shapes)

    def search(k):
        if k == len(jogs):
            return True
        for level in levels:
            shapes = pieces(jogs[k], level)
            if clear(jogs[k], shapes):
                placed[jogs[k]] = (level, shapes)
                if search(k + 1):
                    return True
                del placed[jogs[k]]
        return False

    return placed if search(0) else None


def draw_block(cell, rows, y):
    """Route and draw rows upwards from y, each row's link stacks joined to the next row's; returns
    the top rail's y and a point on each net's track."""
    spans = {}
    for index, row in enumerate(rows):
        for net in row.links:
            low, high = spans.get(net, (index, index))
            spans[net] = (min(low, index), max(high, index))
    bottoms, joins = [], []
    for below, above in zip(rows, rows[1:]):
        if below.spec[1][0] != above.spec[0][0]:
            fail(f"rows {below.name} and {above.name} meet with a rail of each kind")
    for index, row in enumerate(rows):
        row.reach = {net: (spans[net][0] < index, spans[net][1] > index) for net in row.links}
        row.passes = [net for net, (low, high) in spans.items() if low < index < high and net not in row.links]
        for attempt in range(20):
            if not row.route():
                fail(f"row {row.name} does not route")
            if index == 0:
                break
            below, y_low = rows[index - 1], bottoms[-1] + rows[index - 1].y_top
            nets = {net: (below.assignment[net][1], row.assignment[net][1]) for net, (low, high) in spans.items()
                    if low < index <= high}
            found = junction(y_low, y + row.y_bottom, nets)
            if found is not None:
                joins.append(found)
                break
            # move the link that lands nearest another net's line from below
            worst = min(nets, key=lambda n: min((abs(nets[n][1] - nets[o][0]) for o in nets if o != n), default=9))
            row.avoid.setdefault(worst, []).append(nets[worst][1])
        else:
            fail(f"no joins between rows {rows[index - 1].name} and {row.name}")
        bottoms.append(y)
        y += row.height
    marks = {}
    for row, y0 in zip(rows, bottoms):
        print(f"column.py: row {row.name}: {len(row.routed)} nets on {len(row.tracks)} tracks, "
              f"{row.height:.2f} um tall")
        for net, point in row.draw(cell, y0).items():
            marks.setdefault(net, point)
    for found in joins:
        for net, (level, shapes) in found.items():
            for spec, box in shapes:
                rect(cell, spec, box.left, box.bottom, box.right, box.top)
            if level is not None and shapes[-1][0] == M4:
                for x in (shapes[0][1].center().x, shapes[1][1].center().x):
                    rect(cell, V3, x - 0.095, level - 0.095, x + 0.095, level + 0.095)

    # each rail to its strap on Metal4
    for row, y0 in zip(rows, bottoms):
        for y, kind in ((y0, row.kinds[0]), (y0 + row.height, row.kinds[1])):
            supply_stack(cell, STRAP_VSS if kind == "n" else STRAP_VDDP, y)
    rect(cell, M4, STRAP_VSS - 0.13, bottoms[0] - 0.15, STRAP_VSS + 0.13, y + 0.15)
    rect(cell, M4, STRAP_VDDP - 0.13, bottoms[0] - 0.15, STRAP_VDDP + 0.13, y + 0.15)
    return y, marks


def supply_stack(cell, x, y):
    """Via1 to Via3 on one point of a rail, square pads between for the least area."""
    for cut in (V1, V2, V3):
        rect(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (M2, M3):
        rect(cell, metal, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    rect(cell, M4, x - 0.13, y - 0.145, x + 0.13, y + 0.145)


# write driver, as cells/wdrv.spice, in three rows: the input inverters and the CLR NAND; the
# NOR3 that makes the drive enable beside the two pull-up NAND gates it feeds; the bitline drivers
# (their outputs under the array's bitline tracks) beside the two pull-down NAND gates
WDRV_ROWS = [
    Row("wdrv 1",
        ("p", [(-0.24, [("0.45", "WEN", "wenb", "VDDP"), ("0.45", "D", "VDDP", "db")]),
               (1.29, [("0.45", "ISO", "isob", "VDDP")]),
               (2.31, [("0.45", "isob", "VDDP", "nclr"), ("0.45", "CLR", "nclr", "VDDP")])]),
        ("n", [(-0.24, [("0.3", "WEN", "wenb", "VSS"), ("0.3", "D", "VSS", "db")]),
               (1.29, [("0.3", "ISO", "isob", "VSS")]),
               (2.31, [("0.6", "isob", "VSS", "n5"), ("0.6", "CLR", "n5", "nclr")])]),
        links=("wenb", "db", "D", "CLR", "ISO", "nclr")),
    Row("wdrv 2",
        ("n", [(-0.24, [("0.3", "wenb", "VSS", "en"), ("0.3", "CLR", "en", "VSS"), ("0.3", "ISO", "VSS", "en")]),
               (1.80, [("0.6", "en", "pu1", "n6"), ("0.6", "D", "n6", "VSS"),
                       ("0.6", "db", "VSS", "n7"), ("0.6", "en", "n7", "pu2")])]),
        ("p", [(-0.24, [("0.9", "wenb", "VDDP", "en1"), ("0.9", "CLR", "en1", "en2"), ("0.9", "ISO", "en2", "en")]),
               (1.80, [("0.45", "en", "VDDP", "pu1"), ("0.45", "D", "pu1", "VDDP"),
                       ("0.45", "db", "VDDP", "pu2"), ("0.45", "en", "pu2", "VDDP")])]),
        links=("wenb", "db", "D", "CLR", "ISO", "nclr", "pu1", "pu2")),
    Row("wdrv 3",
        ("p", [(TRACK_WBL - 0.85, [("1.6/2", "pu1", "VDDP", "WBL", "VDDP"), ("1.6/2", "pu2", "VDDP", "WBLB", "VDDP")]),
               (TRACK_WBL + 1.70, [("0.45", "nclr", "VDDP", "pd2"), ("0.45", "pu1", "pd2", "VDDP"),
                                   ("0.45", "pu2", "VDDP", "pd1"), ("0.45", "nclr", "pd1", "VDDP")])]),
        ("n", [(TRACK_WBL - 0.34, [("0.8", "pd1", "WBL", "VSS"), ("0.8", "pd2", "VSS", "WBLB")]),
               (TRACK_WBL + 1.70, [("0.6", "nclr", "pd2", "n9"), ("0.6", "pu1", "n9", "VSS"),
                                   ("0.6", "pu2", "VSS", "n8"), ("0.6", "nclr", "n8", "pd1")])]),
        links=("pu1", "pu2", "nclr"),
        edges={"WBL": (TRACK_WBL - 0.34, "up"), "WBLB": (TRACK_WBL + 0.68, "up")}),
]


# read periphery, as cells/rdper.spice, from the array upwards: the precharge and its gate, the
# NMOS of the gate under the PMOS they share an input with; the sense PMOS and the keeper's
# switch; the latch input NMOS and the sense NMOS under the keeper's long PMOS; the latch with
# the control inverters; the output inverter and the last feedback PMOS
RDPER_ROWS = [
    Row("rdper 1",
        ("n", [(0.035, [("0.15", "LEN", "pcgb", "VSS")]),
               (0.975, [("0.15", "PRE_N", "VSS", "pcgb")], "bridge"),
               (1.915, [("0.15", "RET", "pcgb", "VSS"), ("0.15", "pcgb", "VSS", "pcg")], "bridge")]),
        ("p", [(-0.15, [("0.15/0.5", "LEN", "pcgb", "pg2"), ("0.15/0.5", "PRE_N", "pg2", "pg1"),
                        ("0.15/0.5", "RET", "pg1", "VDDP"), ("0.3", "pcgb", "VDDP", "pcg")]),
               (3.69, [("0.6", "pcg", "VDDP", "RBL")])]),
        links=("RBL", "RET", "LEN"),
        edges={"RBL": (3.84, "down")}),
    Row("rdper 2",
        ("p", [(-0.15, [("0.6/4", "RBL", "ps1", "so", "ps1", "so", "ps1")]),
               (2.70, [("0.15", "so", "RBL", "pk1")])]),
        ("p", [(0.42, [("0.6/4", "RET", "VDDP", "ps1", "VDDP", "ps1", "VDDP")])]),
        links=("RBL", "so", "RET", "pk1")),
    Row("rdper 3",
        ("p", [(-0.15, [("0.15/2.0", "VSS", "VDDP", "pk1")])]),
        ("n", [(-0.15, [("0.6", "so", "VSS", "nl1"), ("0.6", "LEN", "nl1", "qb")]),
               (1.38, [("0.15", "RBL", "VSS", "so"), ("0.15", "RET", "so", "VSS")])]),
        links=("RBL", "so", "RET", "LEN", "qb", "pk1")),
    Row("rdper 4",
        ("n", [(-0.15, [("0.15", "Q", "VSS", "nf1"), ("0.15", "lenb", "nf1", "qb"), ("0.15", "RET", "qb", "nf1")]),
               (3.03, [("0.15", "LEN", "lenb", "VSS"), ("0.15", "RET", "VSS", "retb")])]),
        ("p", [(-0.15, [("0.3", "so", "VDDP", "pl1"), ("0.3", "lenb", "pl1", "pl2"), ("0.3", "RET", "pl2", "qb"),
                        ("0.15", "LEN", "qb", "pf1"), ("0.15", "Q", "pf1", "VDDP")]),
               (3.03, [("0.3", "LEN", "lenb", "VDDP"), ("0.15", "RET", "VDDP", "retb")])]),
        links=("so", "RET", "LEN", "qb", "Q", "retb", "pf1")),
    Row("rdper 5",
        ("p", [(-0.15, [("0.6/4", "qb", "VDDP", "Q", "VDDP", "Q", "VDDP")]),
               (2.70, [("0.15", "retb", "qb", "pf1")])]),
        ("n", [(1.00, [("0.45", "qb", "VSS", "Q")])]),
        links=("qb", "Q", "retb", "pf1")),
]

PORTS = {"D", "WEN", "CLR", "ISO", "PRE_N", "LEN", "RET", "Q"}
GAP = 0.80          # a periphery block's outer rail to the array, or to the header


def draw_column():
    top = layout.create_cell("column")

    # write driver at the bottom, its top rail on VSS
    print("column.py: write driver")
    wdrv_top, marks = draw_block(top, WDRV_ROWS, 0.0)
    base = wdrv_top + GAP

    # write bitlines up to the array's tracks, each stepping over on Metal2
    for net, track in (("WBL", TRACK_WBL), ("WBLB", TRACK_WBLB)):
        x = WDRV_ROWS[-1].edges[net][0]
        step = wdrv_top + 0.45
        rect(top, M2, x - 0.105, wdrv_top, x + 0.105, step + 0.105)
        rect(top, M2, min(x, track) - 0.105, step - 0.105, max(x, track) + 0.105, step + 0.105)
        rect(top, M2, track - 0.10, step - 0.105, track + 0.10, base)

    # the sixteen cells, their taps and the header
    print("column.py: array")
    array_top = draw_array(top, base)

    # read periphery above the header, its bottom rail on VSS
    print("column.py: read periphery")
    rdper_base = array_top + GAP
    rdper_top, found = draw_block(top, RDPER_ROWS, rdper_base)
    marks.update(found)

    # read bitline from the header to where it enters the first row
    rbl_x = RDPER_ROWS[0].edges["RBL"][0]
    step = array_top + 0.35
    rect(top, M2, TRACK_RBL - 0.10, array_top - HDR_HEIGHT, TRACK_RBL + 0.10, step + 0.105)
    rect(top, M2, TRACK_RBL - 0.10, step - 0.105, rbl_x + 0.105, step + 0.105)
    rect(top, M2, rbl_x - 0.105, step - 0.105, rbl_x + 0.105, rdper_base - 0.30)

    # ground: the array's strap on Metal4 over to the left-hand straps of both blocks
    for y in (wdrv_top + 0.40, rdper_base - 0.40):
        rect(top, M4, STRAP_VSS - 0.13, y - 0.15, TRACK_VSS + 0.15, y + 0.15)
    rect(top, M4, STRAP_VSS - 0.13, wdrv_top, STRAP_VSS + 0.13, wdrv_top + 0.55)
    rect(top, M4, STRAP_VSS - 0.13, rdper_base - 0.55, STRAP_VSS + 0.13, rdper_base)
    rect(top, M4, TRACK_VSS - 0.15, wdrv_top + 0.25, TRACK_VSS + 0.15, base)
    rect(top, M4, TRACK_VSS - 0.15, array_top - 0.10, TRACK_VSS + 0.15, rdper_base - 0.25)

    # VDDP: the right-hand straps of both blocks joined on Metal4 past the array
    rect(top, M4, STRAP_VDDP - 0.13, wdrv_top - 1.0, STRAP_VDDP + 0.13, rdper_base + 1.0)

    # port labels
    first = WDRV_ROWS[0]
    label(top, M1, PERI_RIGHT - 0.10, 0.0 if first.kinds[0] == "p" else first.height, "VDDP", half=0.08)
    label(top, M4, TRACK_VSS, base + 0.6, "VSS")
    label(top, M4, TRACK_VDD, base + 0.6, "VDD")
    for net in sorted(PORTS):
        x, y = marks[net]
        label(top, M1, x, y, net, half=0.07)
    return top


def main():
    top = draw_column()
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    layout.write(OUT)
    box = top.dbbox()
    print(f"column.py: wrote {OUT}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
