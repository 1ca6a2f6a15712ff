# ----------------------------------------------------------------------------
# drawing.py : shared parts of the tank core's drawn blocks
# ----------------------------------------------------------------------------
"""The parts that the drawings of the tank core's blocks share: the kit's
PCell library and layers, the drawing with its boxes, labels and PCells, via
stacks and wires, devices, rows of fingers, and the writing of one block.

Run by $PYTHON_EXE, which has the klayout module. Devices, capacitors, taps and
via stacks are the kit's PCells (library SG13_dev); the wires are drawn by the
scripts draw_cap_bank.py, draw_dco_core.py and draw_ind_switch.py. Lengths are
in um.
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
        # The kit's stack draws one TopVia1 whatever it is asked, so an
        # array up to TopMetal1 would silently hang on one via.
        if top == "TopMetal1" and columns * rows > 1:
            raise ValueError(f"via array to TopMetal1 at ({x}, {y}): draw its TopVia1 with top_vias")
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


def top_vias(drawing, cell, x1, x2, y):
    """A row of TopVia1 from x1 to x2 on y, with its Metal5 and TopMetal1.

    The kit's via stack draws one TopVia1 whatever its column count, so a
    path to TopMetal1 that carries current takes a row drawn here.
    """
    count = int((x2 - x1 - 0.42) / 0.84) + 1
    first = grid((x1 + x2) / 2 - (count - 1) * 0.42)
    last = first + (count - 1) * 0.84
    for k in range(count):
        x = first + k * 0.84
        drawing.box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    drawing.box(cell, "Metal5",    first - 0.31, y - 0.31, last + 0.31, y + 0.31)
    drawing.box(cell, "TopMetal1", first - 0.82, y - 0.82, last + 0.82, y + 0.82)
    return count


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


# ---------------------------------------------------------------- output
def write_block(name, block):
    """Draws one block with block(drawing) on a drawing of its own, keeps its
    top cell as the only one, writes build/layout/NAME.gds and prints its size."""
    OUT.mkdir(parents=True, exist_ok=True)
    drawing = Drawing()
    top = block(drawing)
    for cell in list(drawing.layout.each_cell()):
        if cell.cell_index() != top.cell_index() and cell.is_top():
            drawing.layout.delete_cell(cell.cell_index())
    path = OUT / f"{name}.gds"
    drawing.layout.write(str(path))
    box = top.dbbox()
    print(f"{name:12s} {box.width():8.2f} x {box.height():7.2f} um  {path.relative_to(ROOT)}")
