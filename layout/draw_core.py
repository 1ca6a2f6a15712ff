#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_core.py : draws the tank core's leaf blocks with the kit's PCells
# ----------------------------------------------------------------------------
"""Draws each block of the tank core as its own top cell in build/layout/.

Run by $PYTHON_EXE, which has the klayout module. Devices, capacitors, taps and
via stacks are the kit's PCells (library SG13_dev); the wires are drawn here.
Lengths are in um. Every block is drawn from the subcircuit of the same name in
circuits/, whose sizes are repeated in the tables below; LVS compares the two.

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
    "Metal5":    (67,  0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
LABEL_TYPE = 25

# ---------------------------------------------------------------- bank sizes
# name: (capacitor side, switch width, switch fingers), as in cap_bank.spice
UNIT  = (6.525, 40.0, 4)
LOWER = {
    "bank_cell_b0": (2.015, 2.5,  1),
    "bank_cell_b1": (2.615, 5.0,  1),
    "bank_cell_b2": (3.475, 10.0, 1),
    "bank_cell_b3": (4.720, 20.0, 2),
}
BIAS_W = 0.3     # X and Y bias devices, w and l
BIAS_L = 2.0

# ---------------------------------------------------------------- bank frame
# The cell's own axis is y = 0, with X, LP above and Y, LN below. Every bank
# cell has the unit's frame, so that the lower cells carry the unit's wiring.
PITCH      = 10.0    # cell width
BAR        = 5.6     # lower edge of the X strap, above the unit's 10 um fingers
PLATE      = 6.3     # lower edge of the capacitor's Metal5 plate
RAIL       = 14.5    # lower edge of the LP rail
RAIL_WIDTH = 3.0
GATE_X     = -1.62   # switch gate contact and DG stub
BIAS_X     = 3.15    # bias devices, left (PMOS) and right (NMOS)
BIAS_Y     = 2.6     # lower end of the upper bias devices' active
TAP_Y      = 1.2     # taps span -TAP_Y to TAP_Y
SUPPLY_Y   = 1.0     # VSS rail above the axis, VSW rail below, both Metal3
SUPPLY_H   = 0.5     # half height of the supply rails
TRACKS     = [2.0, 2.6, 3.2, 3.8, -2.0, -2.6, -3.2, -3.8]    # DG0 to DG7, Metal3
TRACK_H    = 0.18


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

    def region(self, cell, layer):
        return db.Region(cell.begin_shapes_rec(self.index[layer])).merged()

    def boxes(self, cell, layer):
        scale = self.layout.dbu
        return sorted((box.to_dtype(scale) for box in (p.bbox() for p in self.region(cell, layer).each())),
                      key=lambda box: (box.left, box.bottom))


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

    Strips 0, 2, 4 are X and reach up to the X strap; strips 1, 3 are Y and
    reach down to the Y strap. Poly bars at both ends of the fingers meet in a
    poly column on the left, contacted once on the axis.
    """
    name = f"bank_switch_{width:g}_{fingers}"
    cell = drawing.layout.create_cell(name)
    device = mos(drawing, "nmos", width, 0.13, fingers)
    active = drawing.boxes(device, "Activ")[-1]
    for box in drawing.boxes(device, "Activ"):
        active = active + box
    left, half = -active.width() / 2, active.height() / 2
    drawing.place(cell, device, left - active.left, -half - active.bottom)

    shift = left - active.left
    strips = [db.DBox(b.left + shift, b.bottom - half, b.right + shift, b.top - half)
              for b in drawing.boxes(device, "Metal1")]
    gates = [db.DBox(b.left + shift, b.bottom - half, b.right + shift, b.top - half)
             for b in drawing.boxes(device, "GatPoly")]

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
    device = mos(drawing, kind, BIAS_W, BIAS_L, 1)
    drawing.place(cell, device, 0.0, 0.0, rotation=90)
    span = max(box.top for box in drawing.boxes(cell, "Activ"))
    drawing.box(cell, "GatPoly", 0.0, span / 2 - 0.15, 0.35, span / 2 + 0.15)
    gate_contact(drawing, cell, 0.35, span / 2)
    return cell, span


# ---------------------------------------------------------------- bank cell
def bank_cell(drawing, name, side, width, fingers):
    """One differential cell: LP - cap - X - switch - Y - cap - LN.

    The lower half is the mirror image of the upper half about the cell's
    axis, with Y for X and LN for LP. PMOS bias devices sit left of the
    switch in one NWell with the VSW tap, NMOS ones right of it beside the
    VSS tap.
    """
    cell = drawing.layout.create_cell(name)
    half = PITCH / 2

    # switch
    device, column = switch(drawing, width, fingers)
    drawing.place(cell, device)
    drawing.box(cell, "Metal1", min(GATE_X, column) - 0.18, -0.18, max(GATE_X, column) + 0.18, 0.18)

    # bias devices
    pmos, span = bias(drawing, "pmos")
    nmos, _ = bias(drawing, "nmos")
    inner = BIAS_X - BIAS_W / 2
    pad = BIAS_Y + span / 2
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
        drawing.box(cell, "Metal1", -BIAS_X - BIAS_W / 2, sign * BAR, BIAS_X + BIAS_W / 2, sign * (BAR + 0.3))
        for x in (-BIAS_X, BIAS_X):
            drawing.box(cell, "Metal1", x - BIAS_W / 2, sign * (BIAS_Y + span - 0.23), x + BIAS_W / 2, sign * (BAR + 0.3))

        # sources to the taps
        for x, tap in ((-BIAS_X, -BIAS_X - 1.15 + 0.08), (BIAS_X, BIAS_X + 0.26 + 0.64)):
            drawing.box(cell, "Metal1", x - BIAS_W / 2, sign * (TAP_Y - 0.3), x + BIAS_W / 2, sign * (BIAS_Y + 0.23))
            drawing.box(cell, "Metal1", min(x - BIAS_W / 2, tap), sign * (TAP_Y - 0.3), max(x + BIAS_W / 2, tap), sign * TAP_Y)

        # bias gates to DG
        drawing.box(cell, "Metal1", -inner + 0.17, sign * pad - 0.18, GATE_X + 0.18, sign * pad + 0.18)
        drawing.via(cell, "Metal1", "Metal2", GATE_X, sign * pad)
        drawing.via(cell, "Metal1", "Metal2", inner - 0.35, sign * pad)

        # X and Y to the capacitors' bottom plates
        drawing.via(cell, "Metal1", "Metal5", 0.0, sign * (BAR + 0.6), 2, 2)

    # DG on Metal2: the stub that the tracks reach, the right column, the link
    drawing.via(cell, "Metal1", "Metal2", GATE_X, 0.0)
    drawing.box(cell, "Metal2", GATE_X - 0.15, -pad - 0.1, GATE_X + 0.15, pad + 0.1)
    drawing.box(cell, "Metal2", inner - 0.5, -pad - 0.1, inner - 0.2, pad + 0.1)
    drawing.box(cell, "Metal2", GATE_X - 0.15, -0.15, inner - 0.2, 0.15)

    # supply rails on Metal3, VSS above the axis and VSW below
    drawing.box(cell, "Metal3", -half, SUPPLY_Y - SUPPLY_H, half, SUPPLY_Y + SUPPLY_H)
    drawing.box(cell, "Metal3", -half, -SUPPLY_Y - SUPPLY_H, half, -SUPPLY_Y + SUPPLY_H)
    for x, y in ((BIAS_X + 0.65, SUPPLY_Y - 0.3), (-BIAS_X - 0.65, -SUPPLY_Y + 0.3)):
        drawing.via(cell, "Metal1", "Metal3", x, y)
        drawing.box(cell, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # capacitors, top plate on TopMetal1 up to the rail
    cap = drawing.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    plate = max(box.width() for box in drawing.boxes(cap, "TopMetal1"))
    neck = max(plate, 1.64)
    for sign in (1, -1):
        drawing.place(cell, cap, grid(-side / 2), PLATE + 0.6 if sign > 0 else -PLATE - 0.6 - side)
        drawing.box(cell, "TopMetal1", grid(-neck / 2), sign * (PLATE + 0.6 + side / 2), grid(neck / 2), sign * RAIL)

        # LP and LN rails on TopMetal1 over Metal5
        drawing.box(cell, "TopMetal1", -half, sign * RAIL, half, sign * (RAIL + RAIL_WIDTH))
        drawing.box(cell, "Metal5", -half, sign * RAIL, half, sign * (RAIL + RAIL_WIDTH))
        for column in range(9):
            x = -4.0 + column
            for row in range(3):
                y = sign * (RAIL + 0.63 + 0.87 * row)
                drawing.box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    return cell


# ---------------------------------------------------------------- bank
def cap_bank(drawing):
    top = drawing.layout.create_cell("cap_bank")
    unit = bank_cell(drawing, "bank_cell", *UNIT)
    drawing.place(top, unit)
    return top


# ---------------------------------------------------------------- main
BLOCKS = {"cap_bank": cap_bank}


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
