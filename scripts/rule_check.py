#!/usr/bin/env python3
"""Latch-up and wide-line spacing check"""

import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Wide-line regimes: layer, width above, parallel run above, least space (um)
WIDE_SPACING = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    *[(f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# Farthest that any N+ point outside a well may lie from a substrate tie (um)
LATCHUP_REACH = 20.0
CIRCLE_POINTS = 256


class CheckError(Exception):
    pass


def read(path, cell_name):
    """Read a GDS or OASIS file and return (layout, top cell)."""
    if not Path(path).is_file():
        raise CheckError(f"no layout file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path} holds no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} holds {len(tops)} top cells; name one with --cell")
    return layout, tops[0]


def check_netlist(path, cell_name):
    """The netlist must define the cell checked, so the layout is the one that was extracted."""
    if not Path(path).is_file():
        raise CheckError(f"no netlist at {path}")
    text = Path(path).read_text(errors="replace")
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell_name)}(\s|$)", text):
        raise CheckError(f"{path} defines no subcircuit {cell_name}")


def region(layout, cell, name):
    """All shapes of one layer under the cell, flat and merged."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def latchup_violations(layers, dbu):
    """N+ areas outside every well with some part beyond reach of a contacted P+ tie."""
    outside = layers["Activ"] - layers["NWell"]
    n_plus = outside - layers["pSD"]
    ties = (outside & layers["pSD"]).interacting(layers["Cont"])

    # Grow the ties by an inscribed polygon of the reach, so nothing beyond it counts as covered
    radius = LATCHUP_REACH / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    covered = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    return (n_plus - covered).merged().count()


def spacing_violations(metal, width, run, space, dbu):
    """Places where a line wider than width lies closer than space to metal over a run above run."""
    half = round(width / dbu / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0

    # Check edge against edge, so a notch inside one shape counts as well
    edges = metal.edges()
    wide_edges = edges & wide.edges()
    pairs = edges.separation_check(wide_edges, round(space / dbu), False, db.Metrics.Projection, None,
                                   round(run / dbu) + 1, None)
    return pairs.polygons(1).merged().count()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count LU.b and wide-line spacing violations in a layout.")
    parser.add_argument("layout")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--netlist", help="extracted netlist that must define the same cell")
    parser.add_argument("--require", default="Activ,pSD,Cont,Metal1",
                        help="layers that must hold shapes, with commas between them")
    args = parser.parse_args(argv)

    # Read the layout and every layer that the rules use
    try:
        layout, cell = read(args.layout, args.cell)
        if args.netlist:
            check_netlist(args.netlist, cell.name)
        required = [name.strip() for name in args.require.split(",") if name.strip()]
        unknown = [name for name in required if name not in LAYERS]
        if unknown:
            raise CheckError(f"unknown layers {', '.join(unknown)}")
        layers = {name: region(layout, cell, name) for name in LAYERS}
        empty = [name for name in required if layers[name].is_empty()]
        if empty:
            raise CheckError(f"{args.layout} has no shapes on {', '.join(empty)}")
    except CheckError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2
    print(f"rule_check: cell {cell.name} of {args.layout}")
    dbu = layout.dbu

    # Count each wide-line regime
    total = 0
    for name, width, run, space in WIDE_SPACING:
        found = spacing_violations(layers[name], width, run, space, dbu)
        total += found
        print(f"rule_check: {name} wider than {width} um, run above {run} um, space under {space} um: {found}")

    # Count N+ areas out of latch-up reach
    latchup = latchup_violations(layers, dbu)
    print(f"rule_check: N+ outside wells beyond {LATCHUP_REACH} um of a substrate tie: {latchup}")

    print(f"lu_b_violations = {latchup}")
    print(f"wide_space_violations = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
