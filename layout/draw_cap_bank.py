#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_cap_bank.py : draws the capacitor bank with the kit's PCells
# ----------------------------------------------------------------------------
"""Draws the capacitor bank as its own top cell in build/layout/cap_bank.gds:
the row of bank cells and the column of bit drivers beside it.

Run by $PYTHON_EXE, which has the klayout module, with the shared parts of
layout/drawing.py. Lengths are in um. The bank is drawn from the subcircuits of
circuits/cap_bank.spice, whose sizes are repeated here; LVS compares the two.

    $PYTHON_EXE layout/draw_cap_bank.py
"""

from drawing import gate_contact, grid, mos, write_block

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

# ---------------------------------------------------------------- supply ports
# VSS and VSW land from above on Metal5 pads at the left end, VSS above the
# axis over its tap line and VSW below it, with no metal over them. A Metal5
# strap runs from each pad along the driver column to the row. It joins the
# tap line through an array at every level on the way, and the Metal3 rail
# through another at the row's end. A step from 0x00 to 0xFF draws the most,
# since the drivers swing every DG and the bias devices every X and Y at
# once, up to 2.0 mA into VSS and 1.1 mA out of VSW for one to two
# nanoseconds at slow. The tank's second harmonic returns up to 1.4 mA peak
# to VSS through the switches' junctions. Taken as DC against the SG13G2
# Process Specification, section 2.15 "Maximum Current Densities", 2 mA/um
# of Metal2 to Metal5 and 0.4 mA a via of Via1 to Via4 at 105 C, each strap
# is 1.2 um of Metal5 (2.4 mA) and each array holds 6 vias a level (2.4 mA).
PAD         = 3.0     # side of the landing pads
PAD_Y       = 0.4     # inner edge of the pads and straps, either side of the axis
PORT_STRAP  = 1.2     # Metal5 straps from the pads to the row
TAP_VIAS    = (2, 3)  # columns and rows on the tap lines, Metal1 to Metal5
RAIL_VIAS   = (3, 2)  # the same at the row's end, Metal3 to Metal5
RAIL_JOIN   = 1.0     # middle of those arrays left of the row


# ---------------------------------------------------------------- bank devices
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

    # supply pads, straps to the tap lines and rails
    for net, tap, sign in (("VSS", vss_x + 0.39, 1), ("VSW", vsw_x + 0.5, -1)):
        y = sign * SUPPLY_Y
        inner, outer = sign * PAD_Y, sign * (PAD_Y + PAD)
        drawing.box(top, "Metal3", tap - 0.3, y - SUPPLY_H, left, y + SUPPLY_H)
        drawing.via(top, "Metal1", "Metal5", tap, y, *TAP_VIAS)
        drawing.via(top, "Metal3", "Metal5", left - RAIL_JOIN, y, *RAIL_VIAS)
        drawing.box(top, "Metal5", vss_x, inner, left - 0.4, sign * (PAD_Y + PORT_STRAP))
        drawing.box(top, "Metal5", vss_x, inner, vss_x + PAD, outer)
        drawing.label(top, "Metal5", net, vss_x + PAD / 2, (inner + outer) / 2)

    # tank ports
    drawing.label(top, "TopMetal1", "LP", 0.0, RAIL + RAIL_WIDTH / 2)
    drawing.label(top, "TopMetal1", "LN", 0.0, -RAIL - RAIL_WIDTH / 2)
    return top


# ---------------------------------------------------------------- main
if __name__ == "__main__":
    write_block("cap_bank", cap_bank)
