#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_rules.py : measures LU.b and the wide-line spacing rules
# ----------------------------------------------------------------------------
"""Measures two groups of kit rules on drawn GDS files, flattened.

LU.b: every part of an N+ area outside an NWell lies within 20 um of a
substrate tie (P+ active outside an NWell). The figure is the largest distance
from a point of N+ to the nearest tie, found by bisection on a 64-sided
inscribed polygon, so it reads at most 0.2% long.

Wide lines: the smallest space beside a line wider than the rule's width over
a parallel run longer than the rule's run, against the rule's space.

    python3 layout/check_rules.py GDS [GDS ...]

Exits 1 on a violation, 2 on a missing or unreadable file.
"""

import math
import sys
from pathlib import Path

import klayout.db as db

# ---------------------------------------------------------------- rules
LATCHUP = 20.0      # LU.b, um
RESOLUTION = 0.005  # bisection step of the LU.b figure, um
SIDES = 64

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)

# name, layer, width above, run above, least space; all in um
WIDE = [
    ("M1.e",  (8,   0), 0.30, 1.0,  0.22),
    ("M1.f",  (8,   0), 10.0, 10.0, 0.60),
    ("M2.e",  (10,  0), 0.39, 1.0,  0.24),
    ("M2.f",  (10,  0), 10.0, 10.0, 0.60),
    ("M3.e",  (30,  0), 0.39, 1.0,  0.24),
    ("M3.f",  (30,  0), 10.0, 10.0, 0.60),
    ("M4.e",  (50,  0), 0.39, 1.0,  0.24),
    ("M4.f",  (50,  0), 10.0, 10.0, 0.60),
    ("M5.e",  (67,  0), 0.39, 1.0,  0.24),
    ("M5.f",  (67,  0), 10.0, 10.0, 0.60),
    ("TM2.c", (134, 0), 5.0,  50.0, 5.00),
]


class InputError(Exception):
    pass


# ---------------------------------------------------------------- reading
def read(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ---------------------------------------------------------------- LU.b
def disc(radius, dbu):
    """A polygon inscribed in a circle of radius um, in database units."""
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / SIDES)),
                       round(radius / dbu * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return db.Polygon(points)


def reaches(ties, nplus, radius, dbu):
    if radius <= 0:
        return (nplus - ties).is_empty()
    return (nplus - ties.minkowski_sum(disc(radius, dbu))).is_empty()


def latchup(layout, cell):
    """(largest N+ to tie distance in um or None without N+, its limit)"""
    activ, psd, nwell = (region(layout, cell, pair) for pair in (ACTIV, PSD, NWELL))
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf
    low, high = 0.0, 2 * LATCHUP
    if not reaches(ties, nplus, high, layout.dbu):
        return math.inf
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if reaches(ties, nplus, middle, layout.dbu):
            high = middle
        else:
            low = middle
    return high


# ---------------------------------------------------------------- wide lines
def wide_space(layout, cell, pair, width, run, space):
    """Smallest space in um beside a line wider than width over a run longer
    than run, searched up to twice the rule's space; None where none is near."""
    metal = region(layout, cell, pair)
    if metal.is_empty():
        return None
    scale = 1 / layout.dbu
    half = round(width * scale / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    reach = round(2 * space * scale)
    pairs = metal.space_check(reach, False, db.Metrics.Projection, None, round(run * scale) + 1, None)
    found = []
    for edges in pairs.each():
        for edge in (edges.first, edges.second):
            probe = db.Box(edge.p1, edge.p2).enlarged(1, 1)
            if not (wide & db.Region(probe)).is_empty():
                found.append(edges.distance() / scale)
                break
    return min(found) if found else None


# ---------------------------------------------------------------- report
def check(path):
    layout, cell = read(path)
    failed = False
    worst = latchup(layout, cell)
    if worst is None:
        print(f"{path}: LU.b    no N+ outside an NWell")
    else:
        bad = worst > LATCHUP
        failed |= bad
        shown = "beyond 40" if math.isinf(worst) else f"{worst:.3f}"
        print(f"{path}: LU.b    largest N+ to tie distance {shown} um, limit {LATCHUP:g} um"
              f"{'  VIOLATION' if bad else ''}")
    for name, pair, width, run, space in WIDE:
        least = wide_space(layout, cell, pair, width, run, space)
        if least is None:
            print(f"{path}: {name:6s}  no line wider than {width:g} um within {2 * space:g} um of another")
            continue
        bad = least < space - 1e-9
        failed |= bad
        print(f"{path}: {name:6s}  least space beside wide lines {least:.3f} um, limit {space:g} um"
              f"{'  VIOLATION' if bad else ''}")
    return failed


def main(argv):
    if not argv:
        print("check_rules: give at least one GDS file", file=sys.stderr)
        return 2
    failed = False
    for path in argv:
        try:
            failed |= check(path)
        except InputError as error:
            print(f"check_rules: {error}", file=sys.stderr)
            return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
