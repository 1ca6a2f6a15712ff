#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_dco_core.py : draws the oscillator core with the kit's PCells
# ----------------------------------------------------------------------------
"""Draws the oscillator core as its own top cell in build/layout/dco_core.gds:
the cross-coupled pair, the PMOS and NMOS rows below it and the capacitors.

Run by $PYTHON_EXE, which has the klayout module, with the shared parts of
layout/drawing.py. Lengths are in um. The core is drawn from the subcircuit of
circuits/dco_core.spice, whose sizes are repeated here; LVS compares the two.

    $PYTHON_EXE layout/draw_dco_core.py
"""

from drawing import fingers, gate_contact, mos, stack, top_vias, wire, write_block

# ---------------------------------------------------------------- pair
PAIR_UNITS = "ABBAABBAABBAABBA"     # A is XM1 (drain LP, gate LN), B is XM2

# Below the pair's active, from the top: the gate contacts, the VSS bar and
# the two gate lines, each line Metal3 and Metal4 with arrays between them.
VSS_BAR    = (-3.2, -1.2)    # Metal1 under y0, 2 um for the tail from one end
GATE_LINE  = {"B": -4.0, "A": -5.2}    # LP's line above LN's, 0.8 um each
LINE_H     = 0.4
VSS_RISER  = (3.7, 6.6)      # Metal5 beyond each end of the active, from its middle
VSS_STRIP  = (2.6, 5.0)      # Metal5 above the drains' bars, the VSS pin


def pair(drawing, cell, y0):
    """The cross-coupled pair, centred on x = 0, active from y0 to y0 + 3.

    One row of 34 fingers of 3 um: a dummy at each end and sixteen units of
    two fingers around a drain, in the order ABBA four times. LP comes out on
    the left, LN on the right. The sources meet a Metal1 bar below, which
    rises at both ends to a Metal5 strip above the pair, the block's VSS pin.
    Every drain meets its bar through two vias, every gate its line through
    two contacts and two vias a level, and the bars, lines and joints carry
    via arrays. LP reaches its gates on the upper line over as long a joint
    as LN on the lower one, so that both see one resistance.
    """
    device = mos(drawing, "nmos", 3.0 * 34, 0.15, 34)
    width = drawing.extent(device, "Activ").width()
    active, strips, gates = drawing.place_device(cell, device, -width / 2, y0)
    top, half = y0 + active.height(), active.width() / 2
    ln_y, lp_y = top + 0.65, top + 1.6
    bar = 0.35
    side = half + 1.0
    vss_low, vss_high = y0 + VSS_BAR[0], y0 + VSS_BAR[1]
    end = half + VSS_RISER[1]

    # sources and dummies down to the VSS bar
    for index in [0, *range(1, 34, 2), 34]:
        drawing.box(cell, "Metal1", strips[index].left, vss_high - 0.1, strips[index].right, y0)
    drawing.box(cell, "Metal1", -end, vss_low, end, vss_high)
    for gate, ends in ((gates[0], strips[0:2]), (gates[-1], strips[-2:])):
        c = gate.center().x
        drawing.box(cell, "GatPoly", c - 0.15, y0 - 0.6, c + 0.15, y0 - 0.18)
        drawing.box(cell, "Cont", c - 0.08, y0 - 0.53, c + 0.08, y0 - 0.37)
        drawing.box(cell, "Metal1", ends[0].left, y0 - 0.63, ends[1].right, y0 - 0.27)

    # VSS: arrays at both ends of the bar, risers up to the strip above
    for sign in (-1, 1):
        inner, outer = sign * (half + VSS_RISER[0]), sign * end
        drawing.via(cell, "Metal1", "Metal5", (inner + outer) / 2, (vss_low + vss_high) / 2, 6, 4)
        drawing.box(cell, "Metal5", inner, vss_low, outer, top + VSS_STRIP[1])
    drawing.box(cell, "Metal5", -end, top + VSS_STRIP[0], end, top + VSS_STRIP[1])

    # units: drains up to their bars, gates down over the VSS bar to their lines
    for unit, kind in enumerate(PAIR_UNITS):
        drain = strips[2 * unit + 2]
        x = drain.center().x
        level = lp_y if kind == "A" else ln_y
        line = y0 + GATE_LINE["A" if kind == "A" else "B"]
        drawing.box(cell, "Metal1", drain.left, top, drain.right, level + bar)
        drawing.via(cell, "Metal1", "Metal2", x, level, 1, 2)
        drawing.box(cell, "GatPoly", gates[2 * unit + 1].left, y0 - 0.94, gates[2 * unit + 2].right, y0 - 0.18)
        gate_contact(drawing, cell, x, y0 - 0.45)
        gate_contact(drawing, cell, x, y0 - 0.79)
        drawing.via(cell, "Metal1", "Metal2", x, y0 - 0.62, 1, 2)
        drawing.box(cell, "Metal2", x - 0.15, line - 0.35, x + 0.15, y0 - 0.27)
        drawing.via(cell, "Metal2", "Metal3", x, line, 1, 2)
    a_units = [strips[2 * u + 2].center().x for u, k in enumerate(PAIR_UNITS) if k == "A"]
    b_units = [strips[2 * u + 2].center().x for u, k in enumerate(PAIR_UNITS) if k == "B"]

    # gate lines, Metal3 and Metal4 joined along their length
    lines = {"B": (-side - 0.4, max(b_units) + 0.4), "A": (min(a_units) - 0.4, side + 0.4)}
    for kind, (x1, x2) in lines.items():
        y = y0 + GATE_LINE[kind]
        for layer in ("Metal3", "Metal4"):
            drawing.box(cell, layer, x1, y - LINE_H, x2, y + LINE_H)
        drawing.via(cell, "Metal3", "Metal4", (x1 + x2) / 2, y, int((x2 - x1 - 0.4) / 0.41), 2)

    # joints, Metal2 and Metal3 with arrays: LP on the left from its drains'
    # bar to the B line, LN on the right from its drains' bar to the A line
    for sign, upper, line in ((-1, lp_y + bar, y0 + GATE_LINE["B"]), (1, ln_y + bar, y0 + GATE_LINE["A"])):
        x = sign * side
        for layer in ("Metal2", "Metal3"):
            drawing.box(cell, layer, x - 0.4, line - LINE_H, x + 0.4, upper)
        drawing.via(cell, "Metal2", "Metal3", x, (line + upper) / 2, 2, int((upper - line - 0.4) / 0.41))

    # drains' bars
    drawing.box(cell, "Metal2", -side - 0.4, lp_y - bar, max(a_units) + 0.15, lp_y + bar)
    drawing.box(cell, "Metal2", min(b_units) - 0.15, ln_y - bar, side + 0.4, ln_y + bar)

    # substrate ties beside the pair
    tie = drawing.pcell("ptap1", w="0.78u", l=f"{top - vss_high + 0.3:g}u")
    for x in (-half - 2.9, half + 2.12):
        drawing.place(cell, tie, x, vss_high - 0.3)

    drawing.label(cell, "Metal2", "LP", -side, y0 + 1.5)
    drawing.label(cell, "Metal2", "LN", side, y0 + 1.5)
    drawing.label(cell, "Metal5", "VSS", 0.0, top + sum(VSS_STRIP) / 2)
    return (vss_low + vss_high) / 2, top + VSS_STRIP[1]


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
    """The core: centre-tap capacitor on top, the pair below it, PMOS row
    below that (reference diode and tail with dummies in the VDD well, EN
    switch in a well of its own on TD, hold and enable PMOS back in the VDD
    well), NMOS row below that, the filter capacitors at the bottom. Sizes as
    in dco_core.spice.

    The pins where the tank's spine lands sit at the upper edge: LP and LN at
    the pair's ends, VSS on the Metal5 strip above the pair and LCT on the
    capacitor's TopMetal1 plate. VDD is the filter capacitors' TopMetal1 at
    the lower edge.
    """
    top = drawing.layout.create_cell("dco_core")
    pair_vss, strip_top = pair(drawing, top, 28.0)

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

    # TD strap under the tail's drains and the EN switch's sources
    drawing.box(top, "Metal1", xmt.bottom.left, lo + 0.3 - STRAP_TD, xms.bottom.right, lo + 0.3)

    # LCT strap over the EN switch's drains
    drawing.box(top, "Metal1", xms.top.left, hi, xms.top.right, hi + STRAP_LCT)
    drawing.via(top, "Metal1", "Metal3", 23.77, hi + 0.9, 28, 2)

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
            "LCT": (29.5, 33.16), "PB": (-2.75, 35.5 + SMALL)}
    for net, (x1, x2) in span.items():
        wire(drawing, top, "Metal3", x1, TRACK[net], x2, TRACK[net], 0.4)
    for net in ("EN", "PB"):
        drawing.label(top, "Metal3", net, sum(span[net]) / 2, TRACK[net])

    # VDD: the strap to the track on the left, XMH1 and XMIP sources from below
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

    # VDD pin: the filter capacitors' TopMetal1 at the block's lower edge,
    # up to the tail's VDD strap on a TopMetal1 strap of its own
    drawing.box(top, "TopMetal1", -3.0, rows[0] + 36.5, 15.0, hi + 1.8)
    drawing.via(top, "Metal3", "Metal5", 4.2, hi + 0.9, 30, 2)
    top_vias(drawing, top, -1.9, 10.3, hi + 0.9)
    drawing.label(top, "TopMetal1", "VDD", 10.0, rows[-1] + 1.0)

    # Centre-tap capacitor above the pair, its Metal5 plate on the VSS strip
    # and its TopMetal1 plate the LCT pin, so that the second harmonic
    # returns from LCT to the pair's sources over a few squares of Metal5.
    tap_cap = drawing.pcell("cmim", w="26u", l="26u")
    drawing.place(top, tap_cap, -13.0, strip_top + 0.5)
    drawing.label(top, "TopMetal1", "LCT", 0.0, strip_top + 13.5)

    # LCT: the capacitor's plate down to the EN switch's drains
    drawing.box(top, "TopMetal1", 10.0, strip_top + 0.9, 24.0, strip_top + 3.0)
    drawing.box(top, "TopMetal1", 21.9, hi, 24.0, strip_top + 3.0)
    drawing.box(top, "TopMetal1", 21.9, hi, 32.4, hi + 1.8)
    drawing.via(top, "Metal3", "Metal5", 25.0, hi + 0.9, 16, 2)
    top_vias(drawing, top, 21.9, 28.5, hi + 0.9)

    # pair's VSS to the NMOS row's
    stack(drawing, top, "Metal1", "Metal4", 11.7, pair_vss)
    wire(drawing, top, "Metal4", 11.7, pair_vss, 11.7, -23.35)
    stack(drawing, top, "Metal1", "Metal4", 11.7, -23.35)
    drawing.box(top, "Metal1", 11.3, -23.5, 19.0, -23.2)
    return top


# ---------------------------------------------------------------- main
if __name__ == "__main__":
    write_block("dco_core", dco_core)
