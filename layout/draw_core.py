#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_core.py : draws the tank core's leaf blocks with the kit's PCells
# ----------------------------------------------------------------------------
"""Draws each block of the tank core as its own top cell in build/layout/:
cap_bank, dco_core and ind_switch.

Run by $PYTHON_EXE, which has the klayout module. Devices, capacitors, taps and
via stacks are the kit's PCells (library SG13_dev); the wires are drawn here.
Lengths are in um. Every block is drawn from the subcircuit of the same name in
circuits/, whose sizes are repeated here; LVS compares the two.

    $PYTHON_EXE layout/draw_core.py [cap_bank ...]
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT  = ROOT / "build" / "layout"
KIT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"

sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db          # noqa: E402
import sg13g2_pycell_lib         # noqa: E402,F401  registers the library SG13_dev

# ---------------------------------------------------------------- layers
LAYER = {
    "Activ":     (1,   0),
    "GatPoly":   (5,   0),
    "Cont":      (6,   0),
    "Metal1":    (8,   0),
    "Metal2":    (10,  0),
    "Via1":      (19,  0),
    "Via2":      (29,  0),
    "Metal3":    (30,  0),
    "NWell":     (31,  0),
    "Metal4":    (50,  0),
    "Metal5":    (67,  0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
LABEL_TYPE = 25

# ---------------------------------------------------------------- bank sizes
# name: (capacitor side, switch width, switch fingers), as in cap_bank.spice
UNIT  = (6.525, 39.0, 3)
LOWER = {
    "bank_cell_b0": (1.955, 2.5,  1),
    "bank_cell_b1": (2.560, 5.0,  1),
    "bank_cell_b2": (3.480, 10.0, 1),
    "bank_cell_b3": (4.710, 19.5, 3),
}
BIAS_W = 1.0     # X and Y bias devices: width, NMOS and PMOS lengths
BIAS_L = {"nmos": 0.25, "pmos": 0.5}

# bit drivers: first PMOS and NMOS widths, second stage's per unit of size,
# and each bit's size, the number of unit cells on its DG
DRIVER_FIRST  = (1.0, 0.5)
DRIVER_SECOND = (2.0, 1.0)
DRIVER_SIZE   = [1, 1, 1, 1, 1, 2, 4, 8]

# ---------------------------------------------------------------- bank floor plan
# bits of the cells in the middle and, from the middle out, on either side
CENTRE = [3, 1, 4, 0, 2]
SIDE   = [7, 6, 7, 5, 7, 6, 7]

# ---------------------------------------------------------------- bank frame
# The cell's own axis is y = 0, with X, LP above and Y, LN below. Every bank
# cell has the unit's frame, so that the lower cells carry the unit's wiring.
PITCH       = 10.0    # cell width
BAR         = 7.1     # lower edge of the X strap, above the unit's 13 um fingers
STRAP       = 1.2     # height of the X strap, which holds the array up to Metal5
STRAP_VIAS  = (14, 3) # that array, 42 vias a level at about 9 Ohm each
PLATE       = 8.4     # lower edge of the capacitor's Metal5 plate
RAIL        = 16.6    # lower edge of the LP rail
RAIL_WIDTH  = 3.0
GATE_X      = -1.62   # switch gate contact and DG stub
BIAS_X      = 3.15    # bias devices, left (PMOS) and right (NMOS)
BIAS_Y      = 2.6     # lower end of the upper bias devices' active
TAP_Y       = 1.2     # taps span -TAP_Y to TAP_Y
SUPPLY_Y    = 1.0     # VSS rail above the axis, VSW rail below, both Metal3
SUPPLY_H    = 0.5     # half height of the supply rails
TRACKS      = [2.0, 2.6, 3.2, 3.8, -2.0, -2.6, -3.2, -3.8]    # DG0 to DG7, Metal3
TRACK_H     = 0.18
DRIVER_STEP = 1.6     # second inverter right of the first
DRIVER_TAP  = 1.0     # source strips out to the tap lines
DRIVER_Y    = 7.0     # lowest upper driver; DG leaves 2.26 below it


# ---------------------------------------------------------------- drawing
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cells = {}
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYER.items()}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, cell, layer, text, x, y):
        number = LAYER[layer][0]
        cell.shapes(self.layout.layer(number, LABEL_TYPE)).insert(db.DText(text, x, y))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", dict(params))
        return self.cells[key]

    def place(self, parent, child, x=0.0, y=0.0, rotation=0, mirror=False):
        parent.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1.0, rotation, mirror, x, y)))

    def via(self, parent, bottom, top, x, y, columns=1, rows=1):
        stack = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
        self.place(parent, stack, x, y)

    def place_device(self, cell, device, left, bottom):
        """Places a device with its active's lower left at (left, bottom),
        returning the active and the device's Metal1 strips and gates there."""
        active = self.extent(device, "Activ")
        dx, dy = left - active.left, bottom - active.bottom
        self.place(cell, device, dx, dy)
        strips = [box.moved(dx, dy) for box in self.boxes(device, "Metal1")]
        gates = [box.moved(dx, dy) for box in self.boxes(device, "GatPoly")]
        return active, strips, gates

    def region(self, cell, layer):
        return db.Region(cell.begin_shapes_rec(self.index[layer])).merged()

    def extent(self, cell, layer):
        return self.region(cell, layer).bbox().to_dtype(self.layout.dbu)

    def boxes(self, cell, layer):
        scale = self.layout.dbu
        return sorted((box.to_dtype(scale) for box in (p.bbox() for p in self.region(cell, layer).each())),
                      key=lambda box: (box.left, box.bottom))


# ---------------------------------------------------------------- wires
def stack(drawing, cell, bottom, top, x, y):
    """A via stack with its middle pads grown to the kit's least area."""
    drawing.via(cell, bottom, top, x, y)
    order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for layer in order[order.index(bottom) + 1:order.index(top) if top in order else len(order)]:
        drawing.box(cell, layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def wire(drawing, cell, layer, x1, y1, x2, y2, width=0.3):
    """A straight wire of the given width between two points on one axis."""
    h = width / 2
    drawing.box(cell, layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


# ---------------------------------------------------------------- devices
def grid(value):
    """value on the kit's 5 nm drawing grid"""
    return round(value / 0.005) * 0.005


def mos(drawing, kind, width, length, fingers):
    return drawing.pcell(kind, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)


def gate_contact(drawing, cell, x, y):
    """A contact on poly at (x, y), with its poly and Metal1 pads."""
    drawing.box(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    drawing.box(cell, "Cont",    x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    drawing.box(cell, "Metal1",  x - 0.18, y - 0.18, x + 0.18, y + 0.18)


def switch(drawing, width, fingers):
    """The bank switch, fingers upright and centred on the origin.

    The finger count is odd, so that X and Y have as many strips each and one
    outer strip each. Even strips are X and reach up to the X strap; odd
    strips are Y and reach down to the Y strap. Poly bars at both ends of the
    fingers meet in a poly column on the left, contacted once on the axis.
    """
    name = f"bank_switch_{width:g}_{fingers}"
    cell = drawing.layout.create_cell(name)
    device = mos(drawing, "nmos", width, 0.13, fingers)
    extent = drawing.extent(device, "Activ")
    left, half = -extent.width() / 2, extent.height() / 2
    active, strips, gates = drawing.place_device(cell, device, left, -half)

    # strips to straps
    for n, strip in enumerate(strips):
        if n % 2 == 0:
            drawing.box(cell, "Metal1", strip.left, strip.top, strip.right, BAR + 0.3)
        else:
            drawing.box(cell, "Metal1", strip.left, -BAR - 0.3, strip.right, strip.bottom)
    drawing.box(cell, "Metal1", strips[0].left, BAR, strips[-1].right, BAR + 0.3)
    drawing.box(cell, "Metal1", strips[0].left, -BAR - 0.3, strips[-1].right, -BAR)

    # gate bars and column
    column = left - 0.45
    end = half + 0.18
    drawing.box(cell, "GatPoly", column - 0.15, end, gates[-1].right, end + 0.3)
    drawing.box(cell, "GatPoly", column - 0.15, -end - 0.3, gates[-1].right, -end)
    drawing.box(cell, "GatPoly", column - 0.15, -end - 0.3, column + 0.15, end + 0.3)
    gate_contact(drawing, cell, column, 0.0)
    return cell, column


def bias(drawing, kind):
    """A bias device upright, source at the bottom, drain at the top.

    Its active spans x from -w to 0 and y from 0 to the device's length, with
    the gate contacted on the right at half height.
    """
    cell = drawing.layout.create_cell(f"bank_bias_{kind}")
    device = mos(drawing, kind, BIAS_W, BIAS_L[kind], 1)
    drawing.place(cell, device, 0.0, 0.0, rotation=90)
    span = drawing.extent(cell, "Activ").top
    gate = drawing.boxes(device, "GatPoly")[0]
    drawing.box(cell, "GatPoly", 0.0, gate.left, 0.45, gate.right)
    gate_contact(drawing, cell, 0.45, span / 2)
    return cell, span


# ---------------------------------------------------------------- bank cell
def bank_cell(drawing, name, side, width, fingers):
    """One differential cell: LP - cap - X - switch - Y - cap - LN.

    The lower half mirrors the upper half about the cell's axis, with Y for
    X and LN for LP, but for the supply rails and the switch's strips, which
    alternate X and Y from the left. PMOS bias devices sit left of the switch
    in one NWell with the VSW tap, NMOS ones right of it beside the VSS tap.
    X and Y reach their capacitor's bottom plate through one via array at
    every level across the strap.
    """
    cell = drawing.layout.create_cell(name)
    half = PITCH / 2

    # switch
    device, column = switch(drawing, width, fingers)
    drawing.place(cell, device)
    drawing.box(cell, "Metal1", min(GATE_X, column) - 0.18, -0.18, max(GATE_X, column) + 0.18, 0.18)

    # bias devices, gate pads towards the switch
    pmos, span = bias(drawing, "pmos")
    nmos, nspan = bias(drawing, "nmos")
    inner = BIAS_X - BIAS_W / 2
    stub = inner - 0.45
    pad, npad = BIAS_Y + span / 2, BIAS_Y + nspan / 2
    drawing.place(cell, pmos, -inner, BIAS_Y)
    drawing.place(cell, pmos, -inner, -BIAS_Y, mirror=True)
    drawing.place(cell, nmos, inner, BIAS_Y, rotation=180, mirror=True)
    drawing.place(cell, nmos, inner, -BIAS_Y, rotation=180)
    drawing.box(cell, "NWell", -BIAS_X - 1.39, -BIAS_Y - span - 0.31, -inner + 0.31, BIAS_Y + span + 0.31)

    # taps
    ntap = drawing.pcell("ntap1", w="1u", l=f"{2 * TAP_Y:g}u")
    ptap = drawing.pcell("ptap1", w="0.78u", l=f"{2 * TAP_Y:g}u")
    drawing.place(cell, ntap, -BIAS_X - 1.15, -TAP_Y)
    drawing.place(cell, ptap, BIAS_X + 0.26, -TAP_Y)

    for sign in (1, -1):
        # X and Y straps, drains of the bias devices
        drawing.box(cell, "Metal1", -BIAS_X - BIAS_W / 2, sign * BAR, BIAS_X + BIAS_W / 2, sign * (BAR + STRAP))
        for x, length in ((-BIAS_X, span), (BIAS_X, nspan)):
            drawing.box(cell, "Metal1", x - 0.15, sign * (BIAS_Y + length - 0.23), x + 0.15, sign * (BAR + 0.3))

        # sources to the taps
        for x, tap in ((-BIAS_X, -BIAS_X - 1.15 + 0.08), (BIAS_X, BIAS_X + 0.26 + 0.64)):
            drawing.box(cell, "Metal1", x - 0.15, sign * (TAP_Y - 0.3), x + 0.15, sign * (BIAS_Y + 0.23))
            drawing.box(cell, "Metal1", min(x - 0.15, tap), sign * (TAP_Y - 0.3), max(x + 0.15, tap), sign * TAP_Y)

        # bias gates to DG
        drawing.box(cell, "Metal1", -stub - 0.18, sign * pad - 0.18, GATE_X + 0.18, sign * pad + 0.18)
        drawing.via(cell, "Metal1", "Metal2", GATE_X, sign * pad)
        drawing.via(cell, "Metal1", "Metal2", stub, sign * npad)

        # X and Y to the capacitors' bottom plates
        columns, rows = STRAP_VIAS
        reach = 0.41 * columns / 2 - 0.06
        drawing.via(cell, "Metal1", "Metal5", 0.0, sign * (BAR + STRAP / 2), columns, rows)
        drawing.box(cell, "Metal5", -reach, sign * (BAR + STRAP / 2), reach, sign * (PLATE + 0.6))

    # DG on Metal2: the stub that the tracks reach, the right column, the link
    drawing.via(cell, "Metal1", "Metal2", GATE_X, 0.0)
    reach = max(pad, max(TRACKS)) + 0.25
    drawing.box(cell, "Metal2", GATE_X - 0.15, -reach, GATE_X + 0.15, reach)
    drawing.box(cell, "Metal2", stub - 0.15, -npad - 0.1, stub + 0.15, npad + 0.1)
    drawing.box(cell, "Metal2", GATE_X - 0.15, -0.15, stub + 0.15, 0.15)

    # supply rails on Metal3, VSS above the axis and VSW below
    drawing.box(cell, "Metal3", -half, SUPPLY_Y - SUPPLY_H, half, SUPPLY_Y + SUPPLY_H)
    drawing.box(cell, "Metal3", -half, -SUPPLY_Y - SUPPLY_H, half, -SUPPLY_Y + SUPPLY_H)
    for x, y in ((BIAS_X + 0.65, SUPPLY_Y - 0.3), (-BIAS_X - 0.65, -SUPPLY_Y + 0.3)):
        drawing.via(cell, "Metal1", "Metal3", x, y)
        drawing.box(cell, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # capacitors, top plate on TopMetal1 up to the rail
    cap = drawing.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    plate = drawing.boxes(cap, "TopMetal1")[0]
    neck = max(plate.width(), 1.64)
    for sign in (1, -1):
        y = PLATE + 0.6 if sign > 0 else -PLATE - 0.6 - side
        drawing.place(cell, cap, grid(-side / 2), y)
        inner = y + (plate.bottom if sign > 0 else plate.top)
        drawing.box(cell, "TopMetal1", grid(-neck / 2), inner, grid(neck / 2), sign * RAIL)

        # LP and LN rails on TopMetal1 over Metal5
        drawing.box(cell, "TopMetal1", -half, sign * RAIL, half, sign * (RAIL + RAIL_WIDTH))
        drawing.box(cell, "Metal5", -half, sign * RAIL, half, sign * (RAIL + RAIL_WIDTH))
        for column in range(9):
            x = -4.0 + column
            for row in range(3):
                y = sign * (RAIL + 0.63 + 0.87 * row)
                drawing.box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    return cell


# ---------------------------------------------------------------- driver
def driver(drawing, size):
    """Two inverters on VSW, D to DB to DG, drawn with sources down (VSS) and
    up (VSW) and placed turned, so that the taps run beside the column.

    Local frame, the same for every size: NMOS tops at y = n, PMOS bottoms at
    y = n + 0.8, gates contacted between them; inverter 1 at x = 0, inverter
    2 at x = 1.6.
    """
    cell = drawing.layout.create_cell(f"bank_driver_{size}")
    largest = max(DRIVER_SIZE)
    n = max(DRIVER_FIRST[1], DRIVER_SECOND[1] * largest)
    p = max(DRIVER_FIRST[0], DRIVER_SECOND[0] * largest)
    sizes = (*DRIVER_FIRST, DRIVER_SECOND[0] * size, DRIVER_SECOND[1] * size)
    bottom, above = n + 0.8, n + 0.8 + p
    contact = n + 0.4
    for x, (wp, wn) in ((0.0, sizes[0:2]), (DRIVER_STEP, sizes[2:4])):
        drawing.place(cell, mos(drawing, "nmos", wn, 0.13, 1), x, n - wn)
        drawing.place(cell, mos(drawing, "pmos", wp, 0.13, 1), x, bottom)
        drawing.box(cell, "GatPoly", x + 0.34, n + 0.18, x + 0.47, bottom - 0.18)
        drawing.box(cell, "GatPoly", x - 0.15, contact - 0.15, x + 0.47, contact + 0.15)
        gate_contact(drawing, cell, x, contact)

        # sources to the tap lines, drains joined
        drawing.box(cell, "Metal1", x + 0.07, -DRIVER_TAP, x + 0.23, n - wn)
        drawing.box(cell, "Metal1", x + 0.07, bottom + wp, x + 0.23, above + DRIVER_TAP)
        drawing.box(cell, "Metal1", x + 0.58, n, x + 0.74, bottom)
    drawing.box(cell, "NWell", -0.31, bottom - 0.31, DRIVER_STEP + 0.81 + 0.31, above + DRIVER_TAP)

    # DB to the second gate, DG out on Metal2
    drawing.box(cell, "Metal1", 0.58, contact - 0.18, DRIVER_STEP + 0.18, contact + 0.18)
    out = DRIVER_STEP + 0.66
    drawing.box(cell, "Metal1", out - 0.2, contact - 0.2, out + 0.2, contact + 0.2)
    drawing.via(cell, "Metal1", "Metal2", out, contact)
    return cell, contact, above


# ---------------------------------------------------------------- bank
def cap_bank(drawing):
    """The bank: one row of cells, lower cells and bit 4 in the middle.

    Bits 5 to 7 sit in mirrored columns, one half of each bit on either side,
    so that every bit's centroid is on the middle. The drivers sit in a column
    left of the row, and each DG runs to its cells on its own Metal3 track.
    """
    top = drawing.layout.create_cell("cap_bank")
    unit = bank_cell(drawing, "bank_cell", *UNIT)
    lower = {bit: bank_cell(drawing, name, *sizes) for bit, (name, sizes) in enumerate(LOWER.items())}

    # row
    slots = list(reversed(SIDE)) + CENTRE + SIDE
    first = -(len(slots) - 1) / 2 * PITCH
    for at, bit in enumerate(slots):
        x = first + at * PITCH
        drawing.place(top, lower[bit] if bit < 4 else unit, x, 0.0)
        drawing.via(top, "Metal2", "Metal3", x + GATE_X, TRACKS[bit])
    left, right = first - PITCH / 2, -first + PITCH / 2

    # rail ends, so that the last TopVia1 columns keep their enclosure
    for sign in (1, -1):
        for layer in ("TopMetal1", "Metal5"):
            drawing.box(top, layer, left - 0.5, sign * RAIL, right + 0.5, sign * (RAIL + RAIL_WIDTH))

    # driver column, turned so that its tap lines run upright
    drivers = {size: driver(drawing, size) for size in sorted(set(DRIVER_SIZE))}
    _, contact, above = drivers[1]
    channel = [left - 1.0 - 0.6 * bit for bit in range(8)]
    column = channel[-1] - 1.5 - DRIVER_TAP - 1.0 - above - DRIVER_TAP
    rows = [DRIVER_Y + 3.6 * row for row in range(4)] + [-DRIVER_Y + 4.5 - 3.6 * row for row in range(4)]
    low, high = min(rows) - 3.2, max(rows) + 0.8
    for bit, y in enumerate(rows):
        drawing.place(top, drivers[DRIVER_SIZE[bit]][0], column, y, rotation=270)
        drawing.label(top, "Metal1", f"D{bit}", column + contact, y)

        # DG: Metal2 out, Metal4 down the channel, Metal3 track
        out_x, out_y = column + contact, y - DRIVER_STEP - 0.66
        x = channel[bit]
        drawing.box(top, "Metal2", out_x - 0.15, out_y - 0.15, x + 0.15, out_y + 0.15)
        drawing.via(top, "Metal2", "Metal4", x, out_y)
        drawing.box(top, "Metal3", x - 0.2, out_y - 0.2, x + 0.2, out_y + 0.2)
        drawing.box(top, "Metal4", x - 0.15, min(out_y, TRACKS[bit]) - 0.15, x + 0.15, max(out_y, TRACKS[bit]) + 0.15)
        drawing.via(top, "Metal3", "Metal4", x, TRACKS[bit])
        drawing.box(top, "Metal3", x - 0.2, TRACKS[bit] - TRACK_H, right, TRACKS[bit] + TRACK_H)

    # tap lines, VSS left and VSW right, with their NWell
    ptap = drawing.pcell("ptap1", w="0.78u", l=f"{high - low:g}u")
    ntap = drawing.pcell("ntap1", w="1u", l=f"{high - low:g}u")
    vss_x = column - DRIVER_TAP - 0.64 + 0.05
    vsw_x = column + above + DRIVER_TAP - 0.13
    drawing.place(top, ptap, vss_x, low)
    drawing.place(top, ntap, vsw_x, low)
    drawing.box(top, "NWell", column + contact + 0.09, low - 0.24, vsw_x + 1.24, high + 0.24)

    # supplies on Metal3 from the tap lines to the row
    for x, y in ((vss_x + 0.39, SUPPLY_Y), (vsw_x + 0.5, -SUPPLY_Y)):
        drawing.via(top, "Metal1", "Metal3", x, y)
        drawing.box(top, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        drawing.box(top, "Metal3", x - 0.3, y - SUPPLY_H, left, y + SUPPLY_H)

    # ports
    drawing.label(top, "Metal3", "VSS", left + 0.5 * PITCH, SUPPLY_Y)
    drawing.label(top, "Metal3", "VSW", left + 0.5 * PITCH, -SUPPLY_Y)
    drawing.label(top, "TopMetal1", "LP", 0.0, RAIL + RAIL_WIDTH / 2)
    drawing.label(top, "TopMetal1", "LN", 0.0, -RAIL - RAIL_WIDTH / 2)
    return top


# ---------------------------------------------------------------- finger rows
class Terminals:
    """Where a row device's nets come out: the Metal1 bars above and below
    its active and the Metal2 bar that joins its gate contacts."""

    def __init__(self, top, bottom, gate):
        self.top, self.bottom, self.gate = top, bottom, gate


def fingers(drawing, cell, kind, width, length, count, x, y, up_even, top_bar, bottom_bar, dummies=False):
    """A multi-finger device with its active's lower left at (x, y).

    Strips of one parity reach up to a Metal1 bar at top_bar, the others down
    to one at bottom_bar. The gates are joined below the active by a poly bar,
    contacted under every upward strip and joined again on Metal2. Dummy
    fingers at both ends are tied to the upward net at the top.
    """
    total = count + 2 if dummies else count
    device = mos(drawing, kind, width / count * total, length, total)
    active, strips, gates = drawing.place_device(cell, device, x, y)
    top = y + active.height()

    offset = 1 if dummies else 0
    ups, downs = [], []
    for index, strip in enumerate(strips):
        real = index - offset
        upward = (real % 2 == 0) == up_even
        if dummies and index in (0, len(strips) - 1):
            upward = True
        (ups if upward else downs).append(strip)
    for strip in ups:
        drawing.box(cell, "Metal1", strip.left, top, strip.right, top_bar + 0.3)
    for strip in downs:
        drawing.box(cell, "Metal1", strip.left, bottom_bar, strip.right, y)
    if ups:
        drawing.box(cell, "Metal1", ups[0].left, top_bar, ups[-1].right, top_bar + 0.3)
    if downs:
        drawing.box(cell, "Metal1", downs[0].left, bottom_bar, downs[-1].right, bottom_bar + 0.3)

    # gates, contacted below under the upward strips
    real_gates = gates[1:-1] if dummies else gates
    contacts = [strip.center().x for strip in (ups[2:-2] if dummies else ups)]
    left = min([real_gates[0].left] + [c - 0.15 for c in contacts])
    right = max([real_gates[-1].right] + [c + 0.15 for c in contacts])
    drawing.box(cell, "GatPoly", left, y - 0.6, right, y - 0.18)
    for c in contacts:
        gate_contact(drawing, cell, c, y - 0.45)
        drawing.via(cell, "Metal1", "Metal2", c, y - 0.45)
    drawing.box(cell, "Metal2", min(contacts) - 0.15, y - 0.6, max(contacts) + 0.15, y - 0.3)

    # dummies, gate to the upward net above the active
    if dummies:
        for gate, pair in ((gates[0], strips[0:2]), (gates[-1], strips[-2:])):
            c = gate.center().x
            drawing.box(cell, "GatPoly", c - 0.15, top + 0.18, c + 0.15, top + 0.48)
            drawing.box(cell, "Cont", c - 0.08, top + 0.25, c + 0.08, top + 0.41)
            drawing.box(cell, "Metal1", pair[0].left, top + 0.15, pair[1].right, top_bar + 0.3)

    return Terminals(db.DBox(ups[0].left, top_bar, ups[-1].right, top_bar + 0.3) if ups else None,
                     db.DBox(downs[0].left, bottom_bar, downs[-1].right, bottom_bar + 0.3) if downs else None,
                     db.DBox(min(contacts) - 0.15, y - 0.6, max(contacts) + 0.15, y - 0.3))


# ---------------------------------------------------------------- pair
PAIR_UNITS = "ABBAABBAABBAABBA"     # A is XM1 (drain LP, gate LN), B is XM2


def pair(drawing, cell, y0):
    """The cross-coupled pair, centred on x = 0, active from y0 to y0 + 3.

    One row of 34 fingers of 3 um: a dummy at each end and sixteen units of
    two fingers around a drain, in the order ABBA four times. LP comes out on
    the left, LN on the right, VSS below. Every drain meets its bar through
    two vias, and the bars and their joints carry via arrays.
    """
    device = mos(drawing, "nmos", 3.0 * 34, 0.15, 34)
    width = drawing.extent(device, "Activ").width()
    active, strips, gates = drawing.place_device(cell, device, -width / 2, y0)
    top, half = y0 + active.height(), active.width() / 2
    ln_y, lp_y, vss_y, a_y, b_y = top + 0.65, top + 1.6, y0 - 1.2, y0 - 1.8, y0 - 2.4
    bar = 0.35
    side = half + 1.0

    # sources and dummies to VSS, on a bar 1.3 um high for the tail's 1.8 mA
    for index in [0, *range(1, 34, 2), 34]:
        drawing.box(cell, "Metal1", strips[index].left, vss_y, strips[index].right, y0)
    drawing.box(cell, "Metal1", -half - 3.0, y0 - 2.2, half + 3.0, vss_y + 0.3)
    for gate, ends in ((gates[0], strips[0:2]), (gates[-1], strips[-2:])):
        c = gate.center().x
        drawing.box(cell, "GatPoly", c - 0.15, y0 - 0.6, c + 0.15, y0 - 0.18)
        drawing.box(cell, "Cont", c - 0.08, y0 - 0.53, c + 0.08, y0 - 0.37)
        drawing.box(cell, "Metal1", ends[0].left, y0 - 0.63, ends[1].right, y0 - 0.27)

    # units: drains up to their bars, gates down to theirs
    for unit, kind in enumerate(PAIR_UNITS):
        drain = strips[2 * unit + 2]
        x = drain.center().x
        level = lp_y if kind == "A" else ln_y
        drawing.box(cell, "Metal1", drain.left, top, drain.right, level + bar)
        drawing.via(cell, "Metal1", "Metal2", x, level, 1, 2)
        drawing.box(cell, "GatPoly", gates[2 * unit + 1].left, y0 - 0.6, gates[2 * unit + 2].right, y0 - 0.18)
        gate_contact(drawing, cell, x, y0 - 0.45)
        if kind == "A":
            drawing.via(cell, "Metal1", "Metal2", x, y0 - 0.45)
            drawing.box(cell, "Metal2", x - 0.15, a_y - 0.15, x + 0.15, y0 - 0.3)
        else:
            drawing.via(cell, "Metal1", "Metal3", x, y0 - 0.45)
            drawing.box(cell, "Metal2", x - 0.2, y0 - 0.65, x + 0.2, y0 - 0.25)
            drawing.box(cell, "Metal3", x - 0.15, b_y - 0.15, x + 0.15, y0 - 0.3)
    a_units = [strips[2 * u + 2].center().x for u, k in enumerate(PAIR_UNITS) if k == "A"]
    b_units = [strips[2 * u + 2].center().x for u, k in enumerate(PAIR_UNITS) if k == "B"]

    # LP: drains of A on Metal2 above, gates of B on Metal3 below, joined on the left
    drawing.box(cell, "Metal2", -side - 0.4, lp_y - bar, max(a_units) + 0.15, lp_y + bar)
    drawing.box(cell, "Metal3", -side - 0.4, b_y - 0.15, max(b_units) + 0.15, b_y + 0.15)
    drawing.box(cell, "Metal2", -side - 0.4, b_y - 0.35, -side + 0.4, lp_y + bar)
    drawing.via(cell, "Metal2", "Metal3", -side, b_y, 2, 1)

    # LN: drains of B above, gates of A below, both Metal2, joined on the right
    drawing.box(cell, "Metal2", min(b_units) - 0.15, ln_y - bar, side + 0.4, ln_y + bar)
    drawing.box(cell, "Metal2", min(a_units) - 0.15, a_y - 0.15, side + 0.4, a_y + 0.15)
    drawing.box(cell, "Metal2", side - 0.4, a_y - 0.15, side + 0.4, ln_y + bar)

    # substrate ties beside the pair
    tie = drawing.pcell("ptap1", w="0.78u", l=f"{top - vss_y:g}u")
    for x in (-half - 2.9, half + 2.12):
        drawing.place(cell, tie, x, vss_y)

    drawing.label(cell, "Metal2", "LP", -side, y0 + 1.5)
    drawing.label(cell, "Metal2", "LN", side, y0 + 1.5)
    drawing.label(cell, "Metal1", "VSS", 0.0, vss_y + 0.15)
    return vss_y + 0.15


# ---------------------------------------------------------------- core
# PMOS row: active bottoms at ROW, top bars at ROW + 17.4 and bottom bars at
# ROW - 1.2; NMOS row: active tops at -9, bars at -8.4 and -22.2. Metal3
# tracks run between the rows. SMALL shifts the small PMOS devices and their
# wiring to the right, clear of the EN switch's own well.
ROW         = 2.0
SMALL       = 1.7
REFERENCE_X = -3.5    # left edge of the reference diode's active
TRACK = {"VDD": -2.0, "ENB": -2.8, "EN": -3.6, "HOLD": -4.4, "LCT": -5.2, "PB": -6.0}

# Straps of the tail current, 1.8 mA. The SG13G2 Process Specification,
# section 2.15 "Maximum Current Densities" (11 years at 105 C), allows
# 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5 and 0.4 mA a Via1 to Via4,
# so every strap is at least 1.8 um wide on Metal1 and every level change
# has at least 40 vias.
STRAP_VDD = 1.8     # Metal1 over the tail's sources, Metal2 and Metal3 above
STRAP_LCT = 1.8     # Metal1 over the EN switch's drains, Metal2 and Metal3 above
STRAP_TD  = 2.1     # Metal1 from the tail's drains to the EN switch's sources
WELL_GAP  = 1.8     # NWell to NWell of another net


def dco_core(drawing):
    """The core: pair on top, PMOS row below it (reference diode and tail with
    dummies in the VDD well, EN switch in a well of its own on TD, hold and
    enable PMOS back in the VDD well), NMOS row below that, the capacitors at
    the bottom. Sizes as in dco_core.spice.
    """
    top = drawing.layout.create_cell("dco_core")
    pair_vss = pair(drawing, top, 27.0)

    # PMOS row
    hi, lo, gate_y = ROW + 17.4, ROW - 1.2, ROW - 0.45
    xmt  = fingers(drawing, top, "pmos", 302.4, 0.35, 18, 0.0,          ROW, True,  hi, lo, dummies=True)
    xms  = fingers(drawing, top, "pmos", 360,   0.13, 24, 17.5,         ROW, False, hi, lo)
    xmh5 = fingers(drawing, top, "pmos", 8,     0.13, 1,  31.2 + SMALL, ROW, True,  hi, lo)
    xmh2 = fingers(drawing, top, "pmos", 4,     0.13, 1,  32.9 + SMALL, ROW, False, hi, lo)
    xmh1 = fingers(drawing, top, "pmos", 20,    0.35, 2,  34.6 + SMALL, ROW, False, hi, lo)
    xmip = fingers(drawing, top, "pmos", 8,     0.13, 2,  37.3 + SMALL, ROW, False, hi, lo)
    right = 38.62 + SMALL

    # reference diode beside the tail, one finger between two dummies: the
    # left dummy sits on VDD, the right one on PB with its gate joined to the
    # real gate, so that both are shorted and LVS drops them
    reference = mos(drawing, "pmos", 16.8 * 3, 0.35, 3)
    active, strips, gates = drawing.place_device(top, reference, REFERENCE_X, ROW)
    row_top = ROW + active.height()
    drawing.box(top, "Metal1", strips[0].left, row_top, strips[1].right, hi + 0.3)
    c = gates[0].center().x
    drawing.box(top, "GatPoly", c - 0.15, row_top + 0.18, c + 0.15, row_top + 0.48)
    drawing.box(top, "Cont", c - 0.08, row_top + 0.25, c + 0.08, row_top + 0.41)
    drawing.box(top, "Metal1", strips[0].left, row_top + 0.15, strips[1].right, row_top + 0.55)
    for strip in strips[2:]:
        drawing.box(top, "Metal1", strip.left, lo, strip.right, ROW)
    drawing.box(top, "Metal1", strips[2].left, lo, strips[3].right, lo + 0.3)
    drawing.box(top, "GatPoly", gates[1].left, ROW - 0.6, gates[2].right, ROW - 0.18)
    pb_x = strips[2].center().x
    gate_contact(drawing, top, pb_x, gate_y)
    reference_left = strips[0].left

    # wells: VDD around the tail and the small devices, joined above the EN
    # switch, whose own well sits on TD
    well_top = hi + 3.6
    switch_well = (17.5 - 0.31, ROW - 2.9, 30.04 + 0.31, ROW + 15.31)
    drawing.box(top, "NWell", REFERENCE_X - 0.31, ROW - 0.31, switch_well[0] - WELL_GAP, well_top)
    drawing.box(top, "NWell", REFERENCE_X - 0.31, switch_well[3] + WELL_GAP, right + 0.31, well_top)
    drawing.box(top, "NWell", switch_well[2] + WELL_GAP, ROW - 0.31, right + 0.31, well_top)
    drawing.box(top, "NWell", *switch_well)
    switch_tap = drawing.pcell("ntap1", w="1u", l="12u")
    drawing.place(top, switch_tap, 29.77, ROW - 2.5, rotation=90)
    ntap = drawing.pcell("ntap1", w="1u", l=f"{right - REFERENCE_X - 0.2:g}u")
    drawing.place(top, ntap, right, hi + 2.3, rotation=90)

    # joints inside the PMOS row: LCT, HOLD, HS, VDD
    drawing.box(top, "Metal1", xms.top.right, hi, xmh5.top.left, hi + 0.3)
    drawing.box(top, "Metal1", xmh5.bottom.right, lo, xmh2.bottom.left, lo + 0.3)
    drawing.box(top, "Metal1", xmh2.top.right, hi, xmh1.top.left, hi + 0.3)
    drawing.box(top, "Metal1", xmh1.bottom.right, lo, xmip.bottom.left, lo + 0.3)
    drawing.box(top, "Metal2", xmh5.gate.right, ROW - 0.6, xmh2.gate.left, ROW - 0.3)

    # VDD strap over the reference and the tail, to the well tap above
    drawing.box(top, "Metal1", reference_left, hi, xmt.top.right, hi + STRAP_VDD)
    drawing.box(top, "Metal1", reference_left, hi + STRAP_VDD, xmt.top.right, hi + 2.4)
    drawing.via(top, "Metal1", "Metal3", 6.5, hi + 0.9, 38, 3)
    drawing.box(top, "Metal2", REFERENCE_X, hi + 0.3, 15.0, hi + 1.5)
    drawing.box(top, "Metal3", REFERENCE_X, hi + 0.3, 15.0, hi + 1.5)
    drawing.label(top, "Metal3", "VDD", 6.5, hi + 0.9)

    # TD strap under the tail's drains and the EN switch's sources
    drawing.box(top, "Metal1", xmt.bottom.left, lo + 0.3 - STRAP_TD, xms.bottom.right, lo + 0.3)

    # LCT strap over the EN switch's drains
    drawing.box(top, "Metal1", xms.top.left, hi, xms.top.right, hi + STRAP_LCT)
    drawing.via(top, "Metal1", "Metal3", 23.77, hi + 0.9, 28, 2)
    drawing.label(top, "Metal3", "LCT", 23.77, hi + 0.9)

    # NMOS row
    nhi, nlo = -8.4, -22.2
    xmin = fingers(drawing, top, "nmos", 4,  0.13, 1, 20.0, -13.0, True,  nhi, nlo)
    xmh3 = fingers(drawing, top, "nmos", 24, 0.15, 2, 30.0, -21.0, False, nhi, nlo)
    xmh4 = fingers(drawing, top, "nmos", 4,  0.13, 1, 32.5, -13.0, True,  nhi, nlo)
    drawing.box(top, "Metal1", xmh3.top.right, nhi, xmh4.top.left, nhi + 0.3)
    drawing.box(top, "Metal1", xmin.bottom.left, nlo, xmh3.bottom.right, nlo + 0.3)
    ptap = drawing.pcell("ptap1", w="0.78u", l="16u")
    drawing.place(top, ptap, 34.8, -24.0, rotation=90)
    drawing.box(top, "Metal1", xmin.bottom.left, -23.5, xmh3.bottom.right, nlo + 0.3)

    # tracks
    vdd_x, enb_x, en_x = 34.75 + SMALL, 39.6 + SMALL, 37.95 + SMALL
    span = {"VDD": (-10.0, vdd_x), "ENB": (18.0, enb_x), "EN": (19.2, en_x), "HOLD": (30.68, 31.86 + SMALL),
            "LCT": (29.5, 58.0), "PB": (-2.75, 35.5 + SMALL)}
    for net, (x1, x2) in span.items():
        wire(drawing, top, "Metal3", x1, TRACK[net], x2, TRACK[net], 0.4)
    for net in ("EN", "PB"):
        drawing.label(top, "Metal3", net, sum(span[net]) / 2, TRACK[net])

    # VDD: the strap to the track on the left, XMH1 and XMIP sources from below
    stack(drawing, top, "Metal3", "Metal4", -1.0, hi + 0.9)
    wire(drawing, top, "Metal4", -1.0, hi + 0.9, -1.0, TRACK["VDD"])
    stack(drawing, top, "Metal3", "Metal4", -1.0, TRACK["VDD"])
    stack(drawing, top, "Metal1", "Metal3", vdd_x, lo + 0.15)
    wire(drawing, top, "Metal3", vdd_x, lo + 0.15, vdd_x, TRACK["VDD"])

    # ENB: XMIP drains from above, XMS gates, XMIN drains, XMH4 gate
    drawing.box(top, "Metal1", xmip.top.right, hi, enb_x + 0.15, hi + 0.3)
    stack(drawing, top, "Metal1", "Metal4", enb_x, hi + 0.15)
    wire(drawing, top, "Metal4", enb_x, hi + 0.15, enb_x, TRACK["ENB"])
    stack(drawing, top, "Metal3", "Metal4", enb_x, TRACK["ENB"])
    for x, y in ((18.0, gate_y), (20.15, nhi + 0.15), (xmh4.gate.center().x, -13.45)):
        wire(drawing, top, "Metal2", x, y, x, TRACK["ENB"])
        stack(drawing, top, "Metal2", "Metal3", x, TRACK["ENB"])
    drawing.via(top, "Metal1", "Metal2", 20.15, nhi + 0.15)

    # EN: XMH5 and XMH2 gates, XMIP gates, XMIN gate
    wire(drawing, top, "Metal2", 19.2, -13.45, xmin.gate.right, -13.45)
    for x, y in ((33.56 + SMALL, gate_y), (en_x, gate_y), (19.2, -13.45)):
        wire(drawing, top, "Metal2", x, y, x, TRACK["EN"])
        stack(drawing, top, "Metal2", "Metal3", x, TRACK["EN"])

    # HOLD: XMH5 and XMH2 drains, XMH3 drains and gates, XMH4
    for x, y in ((31.86 + SMALL, lo + 0.15), (30.68, nhi + 0.15)):
        drawing.via(top, "Metal1", "Metal2", x, y)
        wire(drawing, top, "Metal2", x, y, x, TRACK["HOLD"])
        stack(drawing, top, "Metal2", "Metal3", x, TRACK["HOLD"])
    wire(drawing, top, "Metal2", 30.68, -21.45, 30.68, nhi + 0.15)

    # LCT: the strap to the track, XMH4 from below
    stack(drawing, top, "Metal3", "Metal4", 29.5, hi + 0.9)
    wire(drawing, top, "Metal4", 29.5, hi + 0.9, 29.5, TRACK["LCT"])
    stack(drawing, top, "Metal3", "Metal4", 29.5, TRACK["LCT"])
    stack(drawing, top, "Metal1", "Metal4", 33.16, nlo + 0.15)
    wire(drawing, top, "Metal4", 33.16, nlo + 0.15, 33.16, TRACK["LCT"])
    stack(drawing, top, "Metal3", "Metal4", 33.16, TRACK["LCT"])

    # PB: reference gate and drain, XMH1 gates
    drawing.via(top, "Metal1", "Metal2", pb_x, lo + 0.15)
    wire(drawing, top, "Metal2", pb_x, lo + 0.15, pb_x, TRACK["PB"])
    stack(drawing, top, "Metal2", "Metal3", pb_x, TRACK["PB"])
    wire(drawing, top, "Metal2", 35.5 + SMALL, gate_y, 35.5 + SMALL, TRACK["PB"])
    stack(drawing, top, "Metal2", "Metal3", 35.5 + SMALL, TRACK["PB"])

    # gate filter resistor, PBF above and PB below; PBF leaves the tail's
    # gates on Metal3, over the reference's gate
    resistor = drawing.pcell("rppd", w="0.5u", l="2.35u")
    drawing.place(top, resistor, -3.0, -10.6)
    stack(drawing, top, "Metal2", "Metal3", xmt.gate.left + 0.15, gate_y)
    wire(drawing, top, "Metal3", -5.0, gate_y, xmt.gate.left + 0.15, gate_y)
    stack(drawing, top, "Metal2", "Metal3", -2.75, gate_y)
    wire(drawing, top, "Metal2", -2.75, gate_y, -2.75, -7.97)
    drawing.via(top, "Metal1", "Metal2", -2.75, -7.97)
    stack(drawing, top, "Metal1", "Metal3", -2.75, -10.88)
    wire(drawing, top, "Metal3", -2.75, -10.88, -2.75, TRACK["PB"])

    # tail gate filter capacitors, a column of four: PBF on their joined
    # Metal5 plates, VDD on TopMetal1
    filter_cap = drawing.pcell("cmim", w="36u", l="37u")
    rows = [-63.0 - 38.4 * k for k in range(4)]
    for y in rows:
        drawing.place(top, filter_cap, -8.0, y)
    drawing.box(top, "Metal5", -8.6, rows[-1] - 0.6, 28.6, rows[0] + 37.6)
    drawing.box(top, "TopMetal1", -7.64, rows[-1] + 0.23, 27.64, rows[0] + 36.77)
    drawing.box(top, "Metal5", -5.4, -25.4, -4.6, -24.6)
    stack(drawing, top, "Metal4", "Metal5", -5.0, -24.95)
    wire(drawing, top, "Metal4", -5.0, -24.95, -5.0, gate_y)
    stack(drawing, top, "Metal3", "Metal4", -5.0, gate_y)
    drawing.box(top, "TopMetal1", -11.0, -45.0, -7.5, -43.0)
    stack(drawing, top, "Metal4", "TopMetal1", -10.0, -44.0)
    wire(drawing, top, "Metal4", -10.0, -44.0, -10.0, TRACK["VDD"])
    stack(drawing, top, "Metal3", "Metal4", -10.0, TRACK["VDD"])

    # centre-tap capacitor: VSS on its Metal5 plate, LCT on TopMetal1
    tap_cap = drawing.pcell("cmim", w="26u", l="26u")
    drawing.place(top, tap_cap, 30.0, -52.0)
    drawing.box(top, "Metal5", 32.6, -25.4, 33.4, -24.3)
    stack(drawing, top, "Metal1", "Metal5", 33.0, -24.6)
    drawing.box(top, "Metal1", 32.6, -24.9, 33.4, -23.4)
    drawing.box(top, "TopMetal1", 55.5, -40.0, 59.0, -38.0)
    stack(drawing, top, "Metal4", "TopMetal1", 58.0, -39.0)

    # The capacitor shorts the second harmonic only with little resistance
    # in series, so a TopMetal1 strap joins its plate to the LCT strap.
    drawing.via(top, "Metal3", "TopMetal1", 25.8, hi + 0.9, 8, 1)
    drawing.box(top, "TopMetal1", 21.9, hi, 32.4, hi + 1.8)
    drawing.box(top, "TopMetal1", 30.4, -27.0, 32.4, hi + 1.8)
    wire(drawing, top, "Metal4", 58.0, -39.0, 58.0, TRACK["LCT"])
    stack(drawing, top, "Metal3", "Metal4", 58.0, TRACK["LCT"])

    # pair's VSS to the NMOS row's
    stack(drawing, top, "Metal1", "Metal4", 11.7, pair_vss)
    wire(drawing, top, "Metal4", 11.7, pair_vss, 11.7, -23.35)
    stack(drawing, top, "Metal1", "Metal4", 11.7, -23.35)
    drawing.box(top, "Metal1", 11.3, -23.5, 19.0, -23.2)
    return top


# ---------------------------------------------------------------- band switch
# Switch on the axis, its DC blocks in mirrored columns either side, its bias
# resistors, pulls and drivers below it. Rows: VSW PMOS at y = -20, NMOS tops
# at -28, VDD PMOS at -43, with Metal3 tracks between them. The S/D bias
# devices stand in a column on the right: D3N under the Metal1 bar that joins
# the bias resistors' lower ends, D5N below it and D3P in the VDD row. The
# detector and the gate driver on VDD sit below: the two long loads, a PMOS
# row, a Metal3 channel and an NMOS row, one inverter or NOR input a column.
# The mean resistors run down under the DC blocks' plates, SA's on the left
# and SB's on the right, and meet below.
BLOCK_SIDE = 67.0

# The switch's S/D carry the tank's RF current, about 11 mA peak at 5 GHz,
# taken as DC against the limits at 105 C of the kit's "SG13G2 Process
# Specification", section 2.15 "Maximum Current Densities": 0.4 mA a via of
# Via1 to Via4 and 2 mA/um of Metal2 to Metal5. Each side's field, Metal1 to
# Metal5 as long as the switch (10.4 um) and 29 um wide under the plates,
# holds 63 columns of 25 vias a level (630 mA), and its Metal5 runs into the
# plates along its whole length (20 mA). The kit's array rule V1.b1 wants
# wider spaces beyond 3 columns, so the field is arrays of 3 columns. Each
# via is about 9 Ohm in the kit's extraction, so the field's width is what
# keeps its vias near 0.02 Ohm a side.
FINGER      = 20.0
FINGERS     = 20
S_D_BAR     = (10.9, 40.0)    # Metal1 field, inner and outer edge either side
FIELD_EDGE  = 11.2            # Metal2 to Metal5, 0.6 um off the gate's Metal2
VIA_COLUMNS = 3
VIA_PITCH   = 0.41
ARRAY_STEP  = 1.32            # three columns and more than the 0.29 um of V1.b1
CHANNEL    = {"BANDB": -22.6, "BANDP": -23.4, "BAND": -24.2, "DETC": -25.0, "BANDV": -35.4, "BAND2": -37.0}

# S/D bias column. SBIAS carries the bias resistors' current, up to about
# 0.7 mA after each BAND edge, against the 1 mA/um of Metal1, 2 mA/um of
# Metal4 and 0.4 mA a via of the same section. D3N takes it from LCT after a
# falling edge and D5N sinks it to VSS after a rising one, so their SBIAS,
# LCT and VSS run on Metal1 of 0.8 um or more and Metal4 of 0.38 um, and
# change level through two vias at every level, up to the pulls' sources and
# the VSS port. D3N's twelve fingers meet an SBIAS strap above and an LCT
# strap below along the whole row. D3P passes only a small share, on straps
# of 0.5 um.
BIAS_LENGTH  = 2.82              # bias resistors, 0.5 um wide
SBIAS_BAR    = (-11.6, -10.8)    # Metal1 from the resistors to D3N
SBIAS_END    = 9.9
SBIAS_RISER  = 9.5               # Metal4 down to D5N's and D3P's drains
LCT_RISER    = 5.0               # Metal4 from D3N's sources to D3P's
VSS_RISER    = 8.4               # Metal4 from D5N's source up to the pulls' VSS
RISER_WIDTH  = 0.38              # SBIAS and VSS risers, just under Metal4's wide-line width
STRAP_WIDTH  = 0.8               # Metal1 straps of SBIAS and LCT at D3N and D5N
BIAS_COLUMN  = {"D3N": (3.4, -22.4), "D5N": (7.0, -34.4), "D3P": (5.98, -47.0)}    # active lower left
BAND_RISER   = 7.15              # Metal2 from D5N's gate to D3P's, on BAND2

# mean resistors, upright under the plates, and the line that joins them
MEAN_X       = 14.0
MEAN_BOTTOM  = -75.0             # lower end of the bodies; SA and SB above
SMEAN_Y      = -77.0

# detector and gate driver on VDD
LOAD_Y     = -50.0     # active of the long loads, DETB bar above, VDD bar below
DETB_BAR   = -48.9
VDD_BAR    = -51.5     # also the PMOS row's source bar
GSW_BAR    = -52.6     # XG2P's drains, under the VDD bar
PMOS_Y     = -61.0     # PMOS active bottoms, drain bars 1.2 below
NMOS_TOP   = -68.6     # NMOS active tops, drain bars 0.6 above
VSS_BAR    = -73.8
COLUMN     = {"I1": -7.0, "I2": -5.0, "G1": -2.0, "G2": 1.2, "DET": 6.0}
GATE_TRACK = {"DETB": -63.0, "DET": -63.8, "DETC": -64.6, "BANDV": -65.4, "GSW": -66.2, "BANDP": -67.0}


def double_stack(drawing, cell, bottom, top, x, y):
    """A via stack of two vias side by side at every level, its middle pads
    grown to the kit's least area."""
    drawing.via(cell, bottom, top, x, y, 2, 1)
    order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for layer in order[order.index(bottom) + 1:order.index(top)]:
        drawing.box(cell, layer, x - 0.4, y - 0.2, x + 0.4, y + 0.2)


def ind_switch(drawing):
    """The band switch: NMOS of 20 um fingers on the axis with SA left and SB
    right, three 6.7 pF blocks a side, bias resistors, pulls, detector and
    drivers below, mean resistors under the plates."""
    top = drawing.layout.create_cell("ind_switch")

    # switch, drawn upright and turned so that SA faces left and SB right,
    # with a substrate tie above and below
    body = drawing.layout.create_cell("band_switch")
    ends = fingers(drawing, body, "nmos", 400, 0.13, FINGERS, 0.0, 0.0, True, FINGER + 0.6, -1.2)
    drawing.place(top, body, FINGER / 2, 0.0, rotation=90)
    low, high = min(ends.top.left, ends.bottom.left), max(ends.top.right, ends.bottom.right)
    tie = drawing.pcell("ptap1", w="0.78u", l=f"{FINGER:g}u")
    ties = (high + 1.2 + 0.39, low - 1.2 - 0.39)
    for y in ties:
        drawing.place(top, tie, FINGER / 2, y - 0.39, rotation=90)
        stack(drawing, top, "Metal1", "Metal4", 0.4, y)
    wire(drawing, top, "Metal4", 0.4, ties[0], 0.4, -9.85)

    # DC blocks: Metal5 plates SA and SB, TopMetal1 plates SWA and SWB
    block = drawing.pcell("cmim", w=f"{BLOCK_SIDE:g}u", l=f"{BLOCK_SIDE:g}u")
    rows = [(low + high - BLOCK_SIDE) / 2 + 68.4 * (1 - k) for k in range(3)]
    for sign, port in ((-1, "SWA"), (1, "SWB")):
        inner, outer = sign * 13.0, sign * (13.0 + BLOCK_SIDE)
        for y in rows:
            drawing.place(top, block, min(inner, outer), y)
        drawing.box(top, "Metal5", inner - sign * 0.6, rows[-1] - 0.6, outer + sign * 0.6, rows[0] + BLOCK_SIDE + 0.6)
        drawing.box(top, "TopMetal1", inner + sign * 0.11, rows[-1] + 0.11, outer - sign * 0.11, rows[0] + BLOCK_SIDE - 0.11)
        drawing.label(top, "TopMetal1", port, (inner + outer) / 2, rows[1] + BLOCK_SIDE / 2)

    # S/D fields, Metal1 to Metal5 along the switch's whole length and under
    # the plates, via arrays at every level, Metal5 run into the plates
    rows = int((high - low - 0.29) / VIA_PITCH) + 1
    arrays = int((S_D_BAR[1] - FIELD_EDGE - 1.1) / ARRAY_STEP) + 1
    for sign in (-1, 1):
        inner, outer = sign * S_D_BAR[0], sign * S_D_BAR[1]
        drawing.box(top, "Metal1", inner, low, outer, high)
        for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
            drawing.box(top, layer, sign * FIELD_EDGE, low, outer, high)
        for k in range(arrays):
            x = sign * (FIELD_EDGE + 0.6 + k * ARRAY_STEP)
            drawing.via(top, "Metal1", "Metal5", x, (low + high) / 2, VIA_COLUMNS, rows)

    # bias resistors, SA and SB above, SBIAS below
    resistor = drawing.pcell("rppd", w="0.5u", l=f"{BIAS_LENGTH:g}u")
    foot = -2.97 - 0.13 - BIAS_LENGTH
    for sign in (-1, 1):
        drawing.place(top, resistor, sign * 3.0 - 0.25, foot)
        drawing.box(top, "Metal1", sign * 3.0, -2.97, sign * 10.75 if sign < 0 else 11.05, -2.67)
        drawing.box(top, "Metal1", sign * 10.6 if sign < 0 else 10.9, -2.97, sign * 10.9 if sign < 0 else 11.2, 0.8)
        drawing.box(top, "Metal1", sign * 3.0 - 0.23, SBIAS_BAR[0], sign * 3.0 + 0.23, foot - 0.13)
    drawing.box(top, "Metal1", -3.23, SBIAS_BAR[0], SBIAS_END, SBIAS_BAR[1])

    # mean resistors, SA and SB above on the bias lines, SMEAN below
    mean = drawing.pcell("rppd", w="0.5u", l="56u")
    for sign in (-1, 1):
        drawing.place(top, mean, sign * MEAN_X - 0.25, MEAN_BOTTOM)
        drawing.box(top, "Metal1", sign * 10.9, -2.97, sign * (MEAN_X + 0.23), -2.67)
        drawing.box(top, "Metal1", sign * MEAN_X - 0.23, MEAN_BOTTOM + 56.13, sign * MEAN_X + 0.23, -2.67)
        drawing.via(top, "Metal1", "Metal2", sign * MEAN_X, MEAN_BOTTOM - 0.28)
        wire(drawing, top, "Metal2", sign * MEAN_X, MEAN_BOTTOM - 0.28, sign * MEAN_X, SMEAN_Y)
    wire(drawing, top, "Metal2", -MEAN_X, SMEAN_Y, MEAN_X, SMEAN_Y)

    # pulls either side of the axis, drains on the bias lines of SA and SB,
    # sources joined to VSS
    pull_a = fingers(drawing, top, "nmos", 4, 0.25, 1, -1.9, -8.0, True,  -2.97, -10.0)
    pull_b = fingers(drawing, top, "nmos", 4, 0.25, 1,  0.7, -8.0, False, -2.97, -10.0)
    drawing.box(top, "Metal1", -3.0, -2.97, pull_a.top.right, -2.67)
    drawing.box(top, "Metal1", pull_b.top.left, -2.97, 3.0, -2.67)
    drawing.box(top, "Metal1", pull_a.bottom.left, -10.0, pull_b.bottom.right, -9.7)
    double_stack(drawing, top, "Metal1", "Metal4", 0.4, -9.85)
    wire(drawing, top, "Metal4", -6.4, -9.85, VSS_RISER, -9.85, RISER_WIDTH)
    drawing.box(top, "Metal2", pull_a.gate.left, -8.6, pull_b.gate.right, -8.3)

    # driver rows: BAND on VSW, the pull driver's NOR, BANDV on VDD
    d1p = fingers(drawing, top, "pmos", 2,   0.13, 1, -8.0, -20.0, False, -15.4, -21.2)
    d2p = fingers(drawing, top, "pmos", 4,   0.13, 1, -5.5, -20.0, False, -15.4, -21.2)
    p1p = fingers(drawing, top, "pmos", 4,   0.13, 1, -2.3, -20.0, False, -15.4, -21.2)
    p2p = fingers(drawing, top, "pmos", 4,   0.13, 1, -0.7, -20.0, True,  -15.4, -21.2)
    d1n = fingers(drawing, top, "nmos", 1,   0.13, 1, -8.0, -29.0, False, -27.4, -33.2)
    d2n = fingers(drawing, top, "nmos", 2,   0.13, 1, -6.2, -30.0, False, -27.4, -33.2)
    d4n = fingers(drawing, top, "nmos", 0.5, 0.13, 1, -4.0, -28.5, False, -27.4, -33.2)
    p1n = fingers(drawing, top, "nmos", 2,   0.13, 1, -2.3, -30.0, False, -27.4, -33.2)
    p2n = fingers(drawing, top, "nmos", 2,   0.13, 1, -0.7, -30.0, False, -27.4, -33.2)
    d4p = fingers(drawing, top, "pmos", 1,   0.13, 1, -4.0, -43.0, False, -38.4, -44.2)

    # S/D bias column, D5N under D3N's LCT strap
    x, y = BIAS_COLUMN["D3N"]
    d3n = fingers(drawing, top, "nmos", 120, 0.13, 12, x, y, True, SBIAS_BAR[0], y - 2.1)
    x, y = BIAS_COLUMN["D5N"]
    d5n = fingers(drawing, top, "nmos", 8,   0.13, 1,  x, y, True, y + 8.6, y - 1.8)
    x, y = BIAS_COLUMN["D3P"]
    d3p = fingers(drawing, top, "pmos", 16, 0.13, 2, x, y, True, -38.4, y - 1.3)

    # VSW well and tap
    drawing.box(top, "Metal1", d1p.bottom.right, -21.2, p1p.bottom.right, -20.9)
    drawing.box(top, "Metal1", -8.75, -21.2, d1p.bottom.left, -20.9)
    drawing.box(top, "Metal1", -8.75, -21.2, -8.45, -13.7)
    well_tap = drawing.pcell("ntap1", w="1u", l="4.5u")
    drawing.place(top, well_tap, -3.5, -14.4, rotation=90)
    drawing.box(top, "Metal1", -8.75, -14.2, -7.9, -13.7)
    drawing.box(top, "NWell", -8.9, -20.31, 0.45, -12.9)
    drawing.label(top, "Metal1", "VSW", -8.6, -17.0)

    # VSS: NMOS sources, their tap, the switch's tap
    ground_tap = drawing.pcell("ptap1", w="0.78u", l="8u")
    drawing.place(top, ground_tap, -0.5, -34.6, rotation=90)
    drawing.box(top, "Metal1", d1n.bottom.left, -34.2, p2n.bottom.right, -32.9)
    wire(drawing, top, "Metal4", -6.4, -9.85, -6.4, VSS_BAR + 0.15, RISER_WIDTH)
    double_stack(drawing, top, "Metal1", "Metal4", -6.4, -34.21)
    drawing.label(top, "Metal1", "VSS", -4.0, -34.21)

    # VDD well and tap
    vdd_tap = drawing.pcell("ntap1", w="1u", l="4u")
    drawing.place(top, vdd_tap, -0.5, -46.0, rotation=90)
    drawing.box(top, "Metal1", -3.93, -45.1, -3.77, -43.9)
    drawing.box(top, "NWell", -4.74, -46.24, 0.82, -38.69)
    drawing.label(top, "Metal1", "VDD", -2.5, -45.5)

    # tracks
    extent = {"BANDB": (-7.34, -1.64), "BANDP": (-4.6, 3.0), "BAND": (-9.4, -8.4),
              "BANDV": (-2.6, d3n.gate.left + 0.15), "BAND2": (-9.4, BAND_RISER)}
    for net, (x1, x2) in extent.items():
        wire(drawing, top, "Metal3", x1, CHANNEL[net], x2, CHANNEL[net], 0.4)
    drawing.label(top, "Metal3", "BAND", -8.9, CHANNEL["BAND"])

    # BAND: first-stage gates, D4N, D4P, D5N, D3P
    wire(drawing, top, "Metal2", -8.4, -20.45, d1p.gate.right, -20.45)
    wire(drawing, top, "Metal2", -8.4, -29.45, d1n.gate.right, -29.45)
    wire(drawing, top, "Metal2", -8.4, -20.45, -8.4, -29.45)
    stack(drawing, top, "Metal2", "Metal3", -8.4, CHANNEL["BAND"])
    for y in (CHANNEL["BAND"], CHANNEL["BAND2"]):
        stack(drawing, top, "Metal3", "Metal4", -9.4, y)
    wire(drawing, top, "Metal4", -9.4, CHANNEL["BAND"], -9.4, CHANNEL["BAND2"])
    wire(drawing, top, "Metal2", -3.34, -28.95, -3.34, -43.45)
    stack(drawing, top, "Metal2", "Metal3", -3.34, CHANNEL["BAND2"])
    wire(drawing, top, "Metal2", BAND_RISER, d5n.gate.center().y, BAND_RISER, d3p.gate.center().y)
    stack(drawing, top, "Metal2", "Metal3", BAND_RISER, CHANNEL["BAND2"])

    # BANDB: first-stage drains, second-stage and NOR gates
    for y in (-15.25, -27.25):
        stack(drawing, top, "Metal1", "Metal4", -7.34, y)
    wire(drawing, top, "Metal4", -7.34, -15.25, -7.34, -27.25)
    stack(drawing, top, "Metal3", "Metal4", -7.34, CHANNEL["BANDB"])
    for x, y in ((-4.84, -20.45), (-5.54, -30.45)):
        wire(drawing, top, "Metal2", x, y, x, CHANNEL["BANDB"])
        stack(drawing, top, "Metal2", "Metal3", x, CHANNEL["BANDB"])
    wire(drawing, top, "Metal2", -1.64, -20.45, -1.64, -30.45)
    stack(drawing, top, "Metal2", "Metal3", -1.64, CHANNEL["BANDB"])

    # BANDP: second-stage drains, down to the detector
    drawing.box(top, "Metal1", d2n.top.right, -27.4, -4.45, -27.1)
    drawing.box(top, "Metal1", d2p.top.right, -15.4, -3.67, -15.1)
    for x, y in ((-4.6, -27.25), (-3.82, -15.25)):
        stack(drawing, top, "Metal1", "Metal4", x, y)
        wire(drawing, top, "Metal4", x, y, x, CHANNEL["BANDP"])
        stack(drawing, top, "Metal3", "Metal4", x, CHANNEL["BANDP"])
    stack(drawing, top, "Metal3", "Metal4", 3.0, CHANNEL["BANDP"])
    wire(drawing, top, "Metal4", 3.0, CHANNEL["BANDP"], 3.0, GATE_TRACK["BANDP"])

    # PN: the NOR's series PMOS
    drawing.box(top, "Metal1", p1p.top.left, -15.4, p2p.top.right, -15.1)

    # PULL: the NOR's drains up to the pulls' gates
    drawing.box(top, "Metal1", p2p.bottom.left, -21.2, 1.45, -20.9)
    drawing.box(top, "Metal1", p1n.top.left, -27.4, 1.45, -27.1)
    for y in (-21.05, -27.25):
        drawing.via(top, "Metal1", "Metal2", 1.3, y)
    wire(drawing, top, "Metal2", 1.3, -8.45, 1.3, -27.25)

    # DETC: from the gate driver below up to the NOR's second gates
    wire(drawing, top, "Metal2", -0.55, -20.45, -0.55, -30.45)
    wire(drawing, top, "Metal2", -0.55, -30.45, p2n.gate.right - 0.15, -30.45)
    stack(drawing, top, "Metal2", "Metal4", -0.55, CHANNEL["DETC"])
    wire(drawing, top, "Metal4", -0.55, CHANNEL["DETC"], -0.55, GATE_TRACK["DETC"])

    # GSW: the switch's gate down to the gate driver
    gate_x = FINGER / 2 + 0.45
    wire(drawing, top, "Metal2", gate_x, 0.2, gate_x, GATE_TRACK["GSW"])

    # BANDV: D4N and D4P drains, D3N's gates
    drawing.box(top, "Metal1", d4n.top.right, -27.4, -2.45, -27.1)
    drawing.box(top, "Metal1", d4p.top.right, -38.4, -2.45, -38.1)
    for y in (-27.25, -38.25):
        stack(drawing, top, "Metal1", "Metal4", -2.6, y)
    wire(drawing, top, "Metal4", -2.6, -27.25, -2.6, GATE_TRACK["BANDV"])
    stack(drawing, top, "Metal3", "Metal4", -2.6, CHANNEL["BANDV"])
    riser = d3n.gate.left + 0.15
    wire(drawing, top, "Metal2", riser, d3n.gate.center().y, riser, CHANNEL["BANDV"])
    stack(drawing, top, "Metal2", "Metal3", riser, CHANNEL["BANDV"])

    # SBIAS: D5N's and D3P's drains to the bar of the resistors and D3N
    sbias, drain = d3p.top.center().y, d5n.top.center().y
    half = STRAP_WIDTH / 2
    drawing.box(top, "Metal1", d3p.top.left, sbias - 0.25, SBIAS_END, sbias + 0.25)
    drawing.box(top, "Metal1", d5n.top.left, drain - half, SBIAS_END, drain + half)
    for y in (sum(SBIAS_BAR) / 2, drain, sbias):
        double_stack(drawing, top, "Metal1", "Metal4", SBIAS_RISER, y)
    wire(drawing, top, "Metal4", SBIAS_RISER, sum(SBIAS_BAR) / 2, SBIAS_RISER, sbias, RISER_WIDTH)

    # LCT: D3N's sources to D3P's
    upper, lower = d3n.bottom.center().y, d3p.bottom.center().y
    drawing.box(top, "Metal1", d3n.bottom.left, upper - half, d3n.bottom.right, upper + half)
    drawing.box(top, "Metal1", LCT_RISER - 0.4, lower - 0.25, d3p.bottom.right, lower + 0.25)
    for y in (upper, lower):
        double_stack(drawing, top, "Metal1", "Metal4", LCT_RISER, y)
    wire(drawing, top, "Metal4", LCT_RISER, upper, LCT_RISER, lower)
    drawing.label(top, "Metal3", "LCT", LCT_RISER, upper)

    # VSS: D5N's source, a tie below it, up to the pulls' sources
    vss = d5n.bottom.center().y
    bias_tap = drawing.pcell("ptap1", w="0.78u", l="2.6u")
    drawing.place(top, bias_tap, SBIAS_END - 0.5, vss - 1.3, rotation=90)
    drawing.box(top, "Metal1", d5n.bottom.left, vss - 1.0, VSS_RISER + 0.4, vss + 0.25)
    double_stack(drawing, top, "Metal1", "Metal4", VSS_RISER, vss)
    wire(drawing, top, "Metal4", VSS_RISER, vss, VSS_RISER, -9.85, RISER_WIDTH)

    gate_driver(drawing, top)
    return top


def gate_driver(drawing, top):
    """The detector's loads, inverters and the NOR on VDD that drives GSW.
    Each column holds a PMOS above the channel and an NMOS below it, gates
    contacted on the left, drains on the right."""

    # long loads, DETB above, VDD below
    xdl = fingers(drawing, top, "pmos", 0.5, 8.0, 1, -10.0, LOAD_Y, False, DETB_BAR, VDD_BAR)
    xdh = fingers(drawing, top, "pmos", 0.5, 8.0, 1, -0.5,  LOAD_Y, True,  DETB_BAR, VDD_BAR)
    drawing.box(top, "Metal1", xdl.top.left, DETB_BAR, 4.2, DETB_BAR + 0.3)
    drawing.box(top, "Metal1", xdl.bottom.left, VDD_BAR, xdh.bottom.right, VDD_BAR + 0.3)

    # PMOS row
    x = COLUMN
    xi1p = fingers(drawing, top, "pmos", 1,  0.13, 1, x["I1"], PMOS_Y, True,  VDD_BAR, PMOS_Y - 1.2)
    xi2p = fingers(drawing, top, "pmos", 4,  0.13, 1, x["I2"], PMOS_Y, True,  VDD_BAR, PMOS_Y - 1.2)
    xg1p = fingers(drawing, top, "pmos", 32, 0.13, 4, x["G1"], PMOS_Y, True,  VDD_BAR, PMOS_Y - 1.2)
    xg2p = fingers(drawing, top, "pmos", 32, 0.13, 4, x["G2"], PMOS_Y, False, GSW_BAR, PMOS_Y - 1.2)

    # NMOS row
    xi1n = fingers(drawing, top, "nmos", 0.5, 0.13, 1, x["I1"],  NMOS_TOP - 0.5, False, NMOS_TOP + 0.6, VSS_BAR)
    xi2n = fingers(drawing, top, "nmos", 2,   0.13, 1, x["I2"],  NMOS_TOP - 2.0, False, NMOS_TOP + 0.6, VSS_BAR)
    xg1n = fingers(drawing, top, "nmos", 4,   0.13, 1, x["G1"],  NMOS_TOP - 4.0, False, NMOS_TOP + 0.6, VSS_BAR)
    xg2n = fingers(drawing, top, "nmos", 4,   0.13, 1, x["G2"],  NMOS_TOP - 4.0, False, NMOS_TOP + 0.6, VSS_BAR)
    xdet = fingers(drawing, top, "nmos", 2,   0.13, 1, x["DET"], NMOS_TOP - 2.0, False, NMOS_TOP + 0.6, VSS_BAR)

    # wells and taps: the VDD well takes in the one above, VSS bar on a tie
    drawing.box(top, "NWell", -10.31, PMOS_Y - 0.31, xdh.bottom.right + 0.38, -38.69)
    ground_tap = drawing.pcell("ptap1", w="0.78u", l="8u")
    drawing.place(top, ground_tap, 1.5, VSS_BAR - 1.2, rotation=90)
    drawing.box(top, "Metal1", xi1n.bottom.left, VSS_BAR - 0.8, xg2n.bottom.right, VSS_BAR + 0.3)

    # VDD: the tap above to the source bar
    for y in (-45.5, VDD_BAR + 0.15):
        drawing.via(top, "Metal1", "Metal2", -0.91, y)
    wire(drawing, top, "Metal2", -0.91, -45.5, -0.91, VDD_BAR + 0.15)

    # VSS: the rail from above, XDL's gate, the NMOS sources
    gate_y = LOAD_Y - 0.45
    wire(drawing, top, "Metal2", -6.4, gate_y, xdl.gate.center().x, gate_y)
    stack(drawing, top, "Metal2", "Metal4", -6.4, gate_y)
    stack(drawing, top, "Metal1", "Metal4", -6.4, VSS_BAR + 0.15)

    # inverter and NOR columns: each gate from the PMOS's contact on the
    # left down to the NMOS's, each inverter's drains joined on Metal1
    pairs = ((xi1p, xi1n, "DETB"), (xi2p, xi2n, "DET"), (xg1p, xg1n, "BANDV"), (xg2p, xg2n, "DETC"))
    for column, (pmos, nmos, net) in zip(("I1", "I2", "G1", "G2"), pairs):
        left, n_gate = x[column] - 0.2, nmos.gate.bottom + 0.15
        wire(drawing, top, "Metal2", left, PMOS_Y - 0.45, pmos.gate.left + 0.15, PMOS_Y - 0.45)
        wire(drawing, top, "Metal2", left, PMOS_Y - 0.45, left, n_gate)
        wire(drawing, top, "Metal2", left, n_gate, nmos.gate.center().x, n_gate)
        stack(drawing, top, "Metal2", "Metal3", left, GATE_TRACK[net])
    for pmos, nmos, net in ((xi1p, xi1n, "DET"), (xi2p, xi2n, "DETC")):
        drain = nmos.top.center().x
        drawing.box(top, "Metal1", nmos.top.left, PMOS_Y - 1.2, nmos.top.right, NMOS_TOP + 0.9)
        stack(drawing, top, "Metal1", "Metal3", drain, GATE_TRACK[net])

    # GN: the NOR's series PMOS
    drawing.box(top, "Metal1", xg1p.bottom.left, PMOS_Y - 1.2, xg2p.bottom.right, PMOS_Y - 0.9)

    # GSW: XG2P's drains and both NMOS drains to the switch's gate line
    bridge = x["G2"] + 2.8
    drawing.box(top, "Metal1", xg2p.top.right, GSW_BAR, bridge + 0.15, GSW_BAR + 0.3)
    drawing.box(top, "Metal1", xg1n.top.left, NMOS_TOP + 0.6, bridge + 0.15, NMOS_TOP + 0.9)
    for y in (GSW_BAR + 0.15, NMOS_TOP + 0.75):
        drawing.via(top, "Metal1", "Metal2", bridge, y)
    wire(drawing, top, "Metal2", bridge, GSW_BAR + 0.15, bridge, NMOS_TOP + 0.75)
    stack(drawing, top, "Metal2", "Metal3", bridge, GATE_TRACK["GSW"])
    stack(drawing, top, "Metal2", "Metal3", FINGER / 2 + 0.45, GATE_TRACK["GSW"])

    # DETB: loads, XDET's drain, XI1's gates
    stack(drawing, top, "Metal1", "Metal4", 4.0, DETB_BAR + 0.15)
    wire(drawing, top, "Metal4", 4.0, DETB_BAR + 0.15, 4.0, GATE_TRACK["DETB"])
    stack(drawing, top, "Metal3", "Metal4", 4.0, GATE_TRACK["DETB"])
    drain = xdet.top.center().x
    drawing.box(top, "Metal1", drain - 0.15, GATE_TRACK["DETB"] + 0.15, drain + 0.15, NMOS_TOP + 0.9)
    stack(drawing, top, "Metal1", "Metal3", drain, GATE_TRACK["DETB"])

    # DET: XDH's gate
    wire(drawing, top, "Metal2", xdh.gate.center().x, gate_y, 5.0, gate_y)
    stack(drawing, top, "Metal2", "Metal4", 5.0, gate_y)
    wire(drawing, top, "Metal4", 5.0, gate_y, 5.0, GATE_TRACK["DET"])
    stack(drawing, top, "Metal3", "Metal4", 5.0, GATE_TRACK["DET"])

    # BANDV and BANDP from the rows above, BANDP to XDET's gate, DETC up to
    # the pull driver's NOR
    stack(drawing, top, "Metal3", "Metal4", -2.6, GATE_TRACK["BANDV"])
    stack(drawing, top, "Metal3", "Metal4", 3.0, GATE_TRACK["BANDP"])
    left, n_gate = x["DET"] - 0.2, xdet.gate.bottom + 0.15
    wire(drawing, top, "Metal2", left, GATE_TRACK["BANDP"], left, n_gate)
    wire(drawing, top, "Metal2", left, n_gate, xdet.gate.center().x, n_gate)
    stack(drawing, top, "Metal2", "Metal3", left, GATE_TRACK["BANDP"])
    stack(drawing, top, "Metal3", "Metal4", -0.55, GATE_TRACK["DETC"])

    # SMEAN: XDET's source down to the mean resistors' line
    source = xdet.bottom.center().x
    drawing.box(top, "Metal1", source - 0.15, SMEAN_Y - 0.15, source + 0.15, VSS_BAR + 0.3)
    drawing.via(top, "Metal1", "Metal2", source, SMEAN_Y)

    # tracks
    ends = {"DETB": (x["I1"] - 0.2, drain), "DET": (xi1n.top.center().x, 5.0),
            "DETC": (xi2n.top.center().x, x["G2"] - 0.2), "BANDV": (-2.6, x["G1"] - 0.2),
            "GSW": (bridge, FINGER / 2 + 0.45), "BANDP": (3.0, left)}
    for net, (x1, x2) in ends.items():
        wire(drawing, top, "Metal3", x1, GATE_TRACK[net], x2, GATE_TRACK[net], 0.4)


# ---------------------------------------------------------------- main
BLOCKS = {"cap_bank": cap_bank, "dco_core": dco_core, "ind_switch": ind_switch}


def main(names):
    OUT.mkdir(parents=True, exist_ok=True)
    for name in names or list(BLOCKS):
        drawing = Drawing()
        top = BLOCKS[name](drawing)
        for cell in list(drawing.layout.each_cell()):
            if cell.cell_index() != top.cell_index() and cell.is_top():
                drawing.layout.delete_cell(cell.cell_index())
        path = OUT / f"{name}.gds"
        drawing.layout.write(str(path))
        box = top.dbbox()
        print(f"{name:12s} {box.width():8.2f} x {box.height():7.2f} um  {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
