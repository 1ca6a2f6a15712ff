#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_ind_switch.py : draws the inductor band switch with the kit's PCells
# ----------------------------------------------------------------------------
"""Draws the band switch as its own top cell in build/layout/ind_switch.gds:
the switch with its DC blocks, bias, pulls, detector and drivers.

Run by $PYTHON_EXE, which has the klayout module, with the shared parts of
layout/drawing.py. Lengths are in um. The switch is drawn from the subcircuit of
circuits/ind_switch.spice, whose sizes are repeated here; LVS compares the two.

    $PYTHON_EXE layout/draw_ind_switch.py
"""

from drawing import fingers, stack, wire, write_block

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

# ---------------------------------------------------------------- supply and tank ports
# VSW, VSS, VDD and LCT land from above on Metal5 pads along the bottom edge,
# below the circuits, with no metal over them. Each pad's Metal5 strap runs
# up to where the net's rows meet it and joins them there through via arrays
# at every level. A rising BAND draws the most. D3N still conducts while D5N
# turns on, which draws about 2.8 mA from LCT into VSS for half a nanosecond
# at fast, and D5N then sinks SBIAS's 0.7 mA and the pulls about 0.7 mA
# while they are on. GSW's charge draws up to 2.2 mA from VDD and its
# discharge 1.5 mA into VSS. The tank's second harmonic returns up to 1.3 mA
# peak to VSS through the switch's junctions, LCT feeds SBIAS with 0.6 mA for
# about 30 ns after a falling edge, and VSW only drives gates, under 0.2 mA.
# Taken as DC against the limits of section 2.15, the straps of VSS and LCT
# are 1.5 um of Metal5 (3 mA), VDD's 1.2 um (2.4 mA) and VSW's 0.6 um
# (1.2 mA). The arrays hold 9 vias a level where D5N, the pulls and the
# switch's ties reach the strap, 8 on D3N's LCT strap, 6 on the gate driver's
# VDD and VSS bars and 4 elsewhere.
PAD       = 3.0                                                  # side of the landing pads
PORT      = {"VSW": (-9.0, 0.6, None), "VSS": (-3.0, 1.5, -86.0),
             "VDD": (3.0, 1.2, -80.0), "LCT": (9.0, 1.5, -83.0)}  # pad middle, strap width, turn
VSS_TOP   = -9.85                                                # Metal5 over the pulls' Metal4 line
VSW_TAP   = -17.0                                                # array on the VSW line beside the well
VDD_STRAP = ((-2.6 - 0.55) / 2, VDD_BAR - 0.4)                   # array over XG1P's sources, between two risers
LCT_STRAP = 6.8                                                  # array on D3N's LCT strap, between two risers


def double_stack(drawing, cell, bottom, top, x, y):
    """A via stack of two vias side by side at every level, its middle pads
    grown to the kit's least area."""
    drawing.via(cell, bottom, top, x, y, 2, 1)
    order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for layer in order[order.index(bottom) + 1:order.index(top)]:
        drawing.box(cell, layer, x - 0.4, y - 0.2, x + 0.4, y + 0.2)


def landing(drawing, cell, net, x, y, bottom):
    """A net's pad on the bottom edge with its label, and the Metal5 strap
    from (x, y) down to it, across to the pad's middle at the net's turn."""
    middle, width, turn = PORT[net]
    pad_top = bottom + PAD
    if turn is None:
        wire(drawing, cell, "Metal5", x, y, x, pad_top, width)
    else:
        wire(drawing, cell, "Metal5", x, y, x, turn, width)
        wire(drawing, cell, "Metal5", x, turn, middle, turn, width)
        wire(drawing, cell, "Metal5", middle, turn, middle, pad_top, width)
    drawing.box(cell, "Metal5", middle - PAD / 2, bottom, middle + PAD / 2, pad_top)
    drawing.label(cell, "Metal5", net, middle, bottom + PAD / 2)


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
    bottom = rows[-1] - 0.6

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
    drawing.via(top, "Metal1", "Metal5", -8.6, VSW_TAP, 2, 2)
    landing(drawing, top, "VSW", -8.6, VSW_TAP, bottom)

    # VSS: NMOS sources, their tap, the switch's tap
    ground_tap = drawing.pcell("ptap1", w="0.78u", l="8u")
    drawing.place(top, ground_tap, -0.5, -34.6, rotation=90)
    drawing.box(top, "Metal1", d1n.bottom.left, -34.2, p2n.bottom.right, -32.9)
    wire(drawing, top, "Metal4", -6.4, -9.85, -6.4, VSS_BAR + 0.15, RISER_WIDTH)
    double_stack(drawing, top, "Metal1", "Metal4", -6.4, -34.21)
    drawing.via(top, "Metal4", "Metal5", -6.4, -34.21, 2, 2)

    # VDD well and tap
    vdd_tap = drawing.pcell("ntap1", w="1u", l="4u")
    drawing.place(top, vdd_tap, -0.5, -46.0, rotation=90)
    drawing.box(top, "Metal1", -3.93, -45.1, -3.77, -43.9)
    drawing.box(top, "NWell", -4.74, -46.24, 0.82, -38.69)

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
    drawing.via(top, "Metal1", "Metal5", LCT_STRAP, upper, 4, 2)
    wire(drawing, top, "Metal5", LCT_RISER, upper, LCT_STRAP, upper, PORT["LCT"][1])
    landing(drawing, top, "LCT", LCT_RISER, upper, bottom)

    # VSS: D5N's source, a tie below it, up to the pulls' sources
    vss = d5n.bottom.center().y
    bias_tap = drawing.pcell("ptap1", w="0.78u", l="2.6u")
    drawing.place(top, bias_tap, SBIAS_END - 0.5, vss - 1.3, rotation=90)
    drawing.box(top, "Metal1", d5n.bottom.left, vss - 1.0, VSS_RISER + 0.4, vss + 0.25)
    double_stack(drawing, top, "Metal1", "Metal4", VSS_RISER, vss)
    wire(drawing, top, "Metal4", VSS_RISER, vss, VSS_RISER, -9.85, RISER_WIDTH)

    # VSS port: the pulls' line, D5N's riser and the switch's ties on Metal5,
    # down to the pad past the driver rows
    for x, size in ((-6.4, 2), (0.4, 3), (VSS_RISER, 3)):
        drawing.via(top, "Metal4", "Metal5", x, VSS_TOP, size, size)
    wire(drawing, top, "Metal5", -6.4, VSS_TOP, VSS_RISER, VSS_TOP, PORT["VSS"][1])
    landing(drawing, top, "VSS", -6.4, VSS_TOP, bottom)

    gate_driver(drawing, top, bottom)
    return top


def gate_driver(drawing, top, bottom):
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
    drawing.via(top, "Metal1", "Metal5", -6.4, VSS_BAR - 0.25, 3, 2)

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

    # VDD port: XG1P's sources, the VDD bar and the line from the tap
    strap_x, strap_y = VDD_STRAP
    drawing.box(top, "Metal1", xg1p.top.left, VDD_BAR - 1.1, xg1p.top.right, VDD_BAR + 0.3)
    drawing.via(top, "Metal1", "Metal5", strap_x, strap_y, 2, 3)
    drawing.box(top, "Metal2", strap_x, VDD_BAR - 0.3, -0.91, VDD_BAR + 0.3)
    landing(drawing, top, "VDD", strap_x, strap_y, bottom)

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
if __name__ == "__main__":
    write_block("ind_switch", ind_switch)
