#!/usr/bin/env python3
"""Adds to a GDS from Magic the two marks that Magic leaves off its rhigh resistors.

    python3 layout/rhigh_marks.py build/layout/gm.gds

Magic writes rhigh without nSD (7/0) and without EXTBlock (111/0). As the kit's KLayout PCell draws
them, both cover the body (RES 128/0 under the poly) 0.61 um past its ends; nSD 0.18 um past its
sides, as pSD does (Rhi.b, Rhi.c), EXTBlock 0.2 um (Rhi.e). The file is rewritten in place.
"""
import sys

import klayout.db as db

BODY, NSD, EXTBLOCK = (128, 0), (7, 0), (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cells()
    if len(top) != 1:
        sys.exit(f"{path}: {len(top)} top cells")
    top = top[0]
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*BODY))).merged()
    um = lambda value: round(value / layout.dbu)
    for mark, side in ((NSD, 0.18), (EXTBLOCK, 0.2)):
        grown = db.Region([db.Polygon(box.enlarged(um(side), um(0.61))) for box in (p.bbox() for p in bodies.each())])
        top.shapes(layout.layer(*mark)).insert(grown.merged())
    layout.write(path)
    print(f"{path}: nSD and EXTBlock on {bodies.count()} rhigh bodies")


if __name__ == "__main__":
    main(sys.argv[1])
