# ==========================================================================
# layout_rules.py  LU.b and wide-metal spacing on a GDS
# ==========================================================================
"""Measure two of the kit's rules on drawn blocks.

Usage: python3 -m measure.layout_rules GDS [GDS ...]

Prints one line per rule and file, and exits 1 on any violation and 2 when
a file cannot be read.
"""
import math
import os
import sys

import klayout.db as db

from . import MeasureError

# --------------------------------------------------------------------------
# Layers and rules
# --------------------------------------------------------------------------

ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

# LU.b reach from a substrate tie
LATCHUP_REACH_UM = 20.0
# The reach is drawn as an inscribed polygon, so the check errs on the
# strict side by under 0.1 % of the reach.
CIRCLE_POINTS = 128

# name, layer, wider than (um), run above (um), least space (um)
SPACING_RULES = [
    ("M1.e",   (8, 0),    0.30,  1.0, 0.22),
    ("M1.f",   (8, 0),   10.0,  10.0, 0.60),
    ("M2.e",   (10, 0),   0.39,  1.0, 0.24),
    ("M2.f",   (10, 0),  10.0,  10.0, 0.60),
    ("M3.e",   (30, 0),   0.39,  1.0, 0.24),
    ("M3.f",   (30, 0),  10.0,  10.0, 0.60),
    ("M4.e",   (50, 0),   0.39,  1.0, 0.24),
    ("M4.f",   (50, 0),  10.0,  10.0, 0.60),
    ("M5.e",   (67, 0),   0.39,  1.0, 0.24),
    ("M5.f",   (67, 0),  10.0,  10.0, 0.60),
    ("TM2.bR", (134, 0),  5.0,  50.0, 5.00),
]


# --------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------

def load(path):
    """Layout and its single top cell from a GDS file."""
    if not os.path.isfile(path):
        raise MeasureError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"{path}: unreadable: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def shapes(layout, top, layer):
    """Every shape on a layer below the top cell, flattened and merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


# --------------------------------------------------------------------------
# LU.b
# --------------------------------------------------------------------------

def latchup(layout, top):
    """N+ area outside wells farther than the reach from every substrate tie.

    Returns the N+ area and the uncovered area in um2, and the uncovered
    pieces' bounding boxes in um.
    """
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    substrate = shapes(layout, top, NWELL) + shapes(layout, top, PWELL_BLOCK)
    substrate.merge()

    n_plus = (activ - (psd + shapes(layout, top, NSD_BLOCK))) - substrate
    taps = (activ & psd) - substrate

    radius = to_dbu(layout, LATCHUP_REACH_UM)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = db.Region()
    for tap in taps.each():
        reach.insert(tap.minkowski_sum(circle, False))
    reach.merge()

    uncovered = n_plus - reach
    area = layout.dbu ** 2
    boxes = [piece.bbox().to_dtype(layout.dbu) for piece in uncovered.each()]
    return n_plus.area() * area, uncovered.area() * area, boxes


# --------------------------------------------------------------------------
# Wide-metal spacing
# --------------------------------------------------------------------------

def wide_spacing(layout, top, layer, wider_um, run_um, space_um):
    """Spaces under space_um beside metal wider than wider_um over a run above run_um.

    Returns each violating space in um, smallest first.
    """
    metal = shapes(layout, top, layer)
    half = to_dbu(layout, wider_um / 2)
    # an opening by half the width keeps only what is strictly wider
    wide = metal.sized(-half).sized(half)
    wide &= metal
    # Unshielded, because the wide part's edges lie on the metal's own and
    # would hide every pair between two wide lines.
    pairs = metal.separation_check(wide, to_dbu(layout, space_um), False, db.Region.Euclidian,
                                   None, to_dbu(layout, run_um) + 1, None, False)
    # two wide lines give each pair from both sides
    unique = {}
    for pair in pairs.each():
        key = frozenset(tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))
                        for edge in (pair.first, pair.second))
        unique[key] = pair.distance() * layout.dbu
    return sorted(unique.values())


# --------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------

def check(path):
    """Lines of the report for one GDS, and whether every rule held."""
    layout, top = load(path)
    lines = []
    n_plus, uncovered, boxes = latchup(layout, top)
    held = uncovered == 0
    where = "" if held else "  first at " + str(boxes[0])
    lines.append(f"{path} {top.name} LU.b n_plus_um2={n_plus:.3f} "
                 f"beyond_{LATCHUP_REACH_UM:g}um_um2={uncovered:.3f} "
                 f"{'pass' if held else 'FAIL'}{where}")
    for name, layer, wider, run, space in SPACING_RULES:
        spaces = wide_spacing(layout, top, layer, wider, run, space)
        worst = f"{spaces[0]:.3f}" if spaces else "-"
        lines.append(f"{path} {top.name} {name} least_space={space:g}um "
                     f"violations={len(spaces)} worst_um={worst} {'FAIL' if spaces else 'pass'}")
        held = held and not spaces
    return lines, held


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__.strip())
    status = 0
    for path in argv[1:]:
        try:
            lines, held = check(path)
        except MeasureError as error:
            print(f"layout_rules: {error}", file=sys.stderr)
            status = 2
            continue
        print("\n".join(lines))
        if not held and status == 0:
            status = 1
    sys.exit(status)


if __name__ == "__main__":
    main(sys.argv)
