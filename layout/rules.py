#!/usr/bin/env python3
"""Two of the kit's layout rules, measured on a GDS for the project's own use.

    python3 layout/rules.py build/layout/cmfb.gds [--top CELL]

LU.b   every part of an N+ active area outside an n-well lies within 20 um of a substrate tie
       (P+ active outside an n-well, off the gates, holding a contact);
M1.e   Metal1 lines at least 0.22 um apart beside a line wider than 0.3 um, over a parallel run
       above 1 um; Mn.e (Metal2..Metal5) 0.24 um beside a line wider than 0.39 um, run above 1 um;
M1.f, Mn.f   0.6 um where both the width and the run pass 10 um;
TM2.bR TopMetal2 5 um beside a line wider than 5 um over a run above 50 um (no inductor regions
       are excluded).

"Wider than w" is a part of the line where a square of side w + 2 nm fits, which on the kit's 5 nm
grid is every width above w. A run is the length of the wide line's side that faces the other
line closer than the space, measured along the wide line.

Prints one line per rule with its count of violations; exits 1 on any violation and 2 when the
input is missing or cannot be read.
"""
import argparse
import math
import sys

import klayout.db as db

# GDS layer/datatype of each drawing layer, from the kit's layer properties
# $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp (tests/test_rules.py compares them).
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0
# rule, layer, width above (um), space (um), parallel run above (um)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 0.22, 1.0),
    ("M1.f", "Metal1", 10.0, 0.6, 10.0),
    *[(f"M{n}.{r}", f"Metal{n}", w, s, run) for n in range(2, 6)
      for r, w, s, run in (("e", 0.39, 0.24, 1.0), ("f", 10.0, 0.6, 10.0))],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


class InputError(Exception):
    pass


def read(path, top=None):
    """The layout and its top cell; InputError where the file is missing, unreadable or empty."""
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # klayout raises RuntimeError for a missing or garbled file
        raise InputError(f"{path}: {error}") from None
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise InputError(f"{path}: no cell {top}")
        return layout, cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells; name one with --top")
    return layout, tops[0]


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def nm(layout, um):
    return int(round(um / layout.dbu))


def lu_b(layout, cell, limit_um=LU_B_UM):
    """Pieces of N+ active outside the n-wells that lie farther than limit_um from every substrate tie."""
    activ, psd, nwell = (region(layout, cell, name) for name in ("Activ", "pSD", "NWell"))
    gates, contacts = region(layout, cell, "GatPoly"), region(layout, cell, "Cont")
    n_active = activ - psd - nwell
    ties = ((activ & psd) - nwell - gates).interacting(contacts)
    if n_active.is_empty():
        return db.Region()
    if ties.is_empty():
        return n_active
    # The ties grown by a disc of limit_um: a 256-gon inscribed in the circle, so reach is at most
    # 0.003 um short of the limit and never beyond it.
    r, n = nm(layout, limit_um), 256
    disc = db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / n)), round(r * math.sin(2 * math.pi * k / n)))
                       for k in range(n)])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(disc, False))
    return (n_active - reach.merged()).merged()


def wide_spacing(layout, cell, layer, width_um, space_um, run_um):
    """Edge pairs closer than space_um where one side is a line wider than width_um over more than run_um."""
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return []
    half = nm(layout, width_um) // 2 + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_sides = wide.edges()
    run = nm(layout, run_um)
    close = metal.space_check(nm(layout, space_um), False, db.Metrics.Projection, None, run + 1, None)
    found = []
    for pair in close.each():
        along_wide = max((db.Edges([side]) & wide_sides).length() for side in (pair.first, pair.second))
        if along_wide > run:
            found.append(pair)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", help="the cell to measure (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        layout, cell = read(args.gds, args.top)
    except InputError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    total = 0
    far = lu_b(layout, cell).count()
    print(f"LU.b    N+ active outside n-well beyond {LU_B_UM:g} um of a substrate tie: {far}")
    total += far
    for rule, layer, width, space, run in WIDE_SPACING:
        count = len(wide_spacing(layout, cell, layer, width, space, run))
        print(f"{rule:<7} {layer} under {space:g} um beside a line wider than {width:g} um, run above {run:g} um: {count}")
        total += count
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
