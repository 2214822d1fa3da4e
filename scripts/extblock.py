# ==========================================================================
# extblock.py  add EXTBlock over rppd bodies in a GDS
# ==========================================================================
"""IHP's Magic writes rppd without EXTBlock (111/0), so the kit's deck and
extraction see no resistor there. The block is added over the PolyRes body
and its GatPoly, grown 0.18 um, wherever the body carries pSD (rsil has none)."""

import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
GROWTH_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    dbu = layout.dbu

    def region(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair)))

    bodies = region(POLYRES).merged().interacting(region(PSD))
    poly = region(GATPOLY).interacting(bodies)
    blocks = (bodies + poly).merged().sized(int(round(GROWTH_UM / dbu)))

    existing = region(EXTBLOCK)
    top.shapes(layout.layer(*EXTBLOCK)).insert(blocks - existing)
    layout.write(path)
    print(f"extblock: {bodies.count()} rppd bodies in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
