#!/usr/bin/env python3
"""Adds to a GDS from Magic the marks that Magic leaves off the kit's high-ohmic resistors.

    python3 layout/rhigh_marks.py build/layout/gm.gds          # rhigh: nSD and EXTBlock
    python3 layout/rhigh_marks.py --rppd build/layout/bias.gds  # rppd: EXTBlock only

Magic writes rhigh without nSD (7/0) and without EXTBlock (111/0), and rppd without EXTBlock. As the
kit's KLayout PCells draw them, both cover the body (RES 128/0 under the poly) 0.61 um past its
ends; nSD 0.18 um past its sides, as pSD does (Rhi.b, Rhi.c), EXTBlock 0.2 um (Rhi.e). In Magic's GDS
the two resistors look the same, so a cell is one kind or the other: nSD on an rppd makes it an
rhigh. For rppd, gaps in EXTBlock under 0.32 um are closed (EXTB.b). The file is rewritten in place.
"""
import sys

import klayout.db as db

BODY, NSD, EXTBLOCK = (128, 0), (7, 0), (111, 0)


def main(args):
    rppd = args[:1] == ["--rppd"]
    path = args[-1]
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cells()
    if len(top) != 1:
        sys.exit(f"{path}: {len(top)} top cells")
    top = top[0]
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*BODY))).merged()
    um = lambda value: round(value / layout.dbu)
    marks = ((EXTBLOCK, 0.2),) if rppd else ((NSD, 0.18), (EXTBLOCK, 0.2))
    for mark, side in marks:
        if rppd:
            grown = bodies.sized(um(side), um(0.61)).sized(um(0.16)).sized(-um(0.16))
        else:
            grown = db.Region([db.Polygon(box.enlarged(um(side), um(0.61))) for box in (p.bbox() for p in bodies.each())])
        top.shapes(layout.layer(*mark)).insert(grown.merged())
    layout.write(path)
    kind = "EXTBlock on" if rppd else "nSD and EXTBlock on"
    print(f"{path}: {kind} {bodies.count()} {'rppd' if rppd else 'rhigh'} bodies")


if __name__ == "__main__":
    main(sys.argv[1:])
