#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rules.py    LU.b and wide-metal spacing measured on a GDS
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import namedtuple
from pathlib import Path

import klayout.db as db


class RulesError(RuntimeError):
    pass


Marker = namedtuple("Marker", "layer box")

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

TIE_REACH_UM  = 20.0
CIRCLE_POINTS = 256        # reach falls short of the circle by 1.5 nm at most

LOWER_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

# name                    layers               wider than  run above  space (um)
WIDE_RULES = [
    ("metal1_wide_space",    ("Metal1",),          0.30,       1.0,      0.22),
    ("metal2_wide_space",    ("Metal2",),          0.39,       1.0,      0.24),
    ("metal3_wide_space",    ("Metal3",),          0.39,       1.0,      0.24),
    ("metal4_wide_space",    ("Metal4",),          0.39,       1.0,      0.24),
    ("metal5_wide_space",    ("Metal5",),          0.39,       1.0,      0.24),
    ("metal_10um_space",     LOWER_METALS,        10.0,       10.0,      0.60),
    ("topmetal2_wide_space", ("TopMetal2",),       5.0,       50.0,      5.00),
]

# TopMetal2 inside an inductor marker never counts as the wide line
KEEP_OUT = {"TopMetal2": "IND.drawing"}

LAYER_NAMES = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing",
               "PWell.block", "PWell.drawing", "IND.drawing"]
LAYER_NAMES += [f"{metal}.drawing" for metal in LOWER_METALS + ("TopMetal2",)]

KIT_LAYERS = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


# ------------------------------------------------------------------------------
# Kit layer table
# ------------------------------------------------------------------------------

def kit_layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RulesError("PDK_ROOT is not set, so the kit's layer table cannot be found")
    return Path(root) / KIT_LAYERS


def layer_table(path=None):
    """GDS layer and datatype of every layer used here, by the kit's names."""
    path = Path(path) if path else kit_layer_file()
    if not path.is_file():
        raise RulesError(f"layer table {path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RulesError(f"layer table {path} cannot be read ({error})") from None

    table = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name in LAYER_NAMES and source:
            table[name] = (int(source.group(1)), int(source.group(2)))
    missing = [name for name in LAYER_NAMES if name not in table]
    if missing:
        raise RulesError(f"layer table {path} lacks {', '.join(missing)}")
    return table


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def read_layout(gds, top=None):
    path = Path(gds)
    if not path.is_file():
        raise RulesError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{gds}: cannot be read as a layout ({error})") from None

    if top:
        cell = layout.cell(top)
        if cell is None:
            raise RulesError(f"{gds}: no cell named {top}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise RulesError(f"{gds}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops[:5])
        raise RulesError(f"{gds}: {len(tops)} top cells ({names}), pick one with --top")
    return layout, tops[0]


def flat(layout, cell, table, name):
    index = layout.find_layer(*table[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, um):
    return round(um / layout.dbu)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def circle(radius):
    """Polygon with its vertices on the circle, so the reach is never overstated."""
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)),
                                round(radius * math.sin(k * step)))
                       for k in range(CIRCLE_POINTS)])


def untied_nplus(layer, reach):
    """N+ Activ in PWell that lies farther than reach from every substrate tie."""
    activ = layer("Activ.drawing")
    psd = layer("pSD.drawing")

    # PWell is everything outside NWell and PWell:block, plus PWell:drawing
    no_pwell = layer("NWell.drawing") + layer("PWell.block")
    pwell = layer("PWell.drawing")

    # gate channels stay in, as they are part of the device's Activ
    nplus = activ - (psd + layer("nSD.block"))
    pplus = activ & psd
    nplus_pwell = (nplus - no_pwell) + (nplus & pwell)
    ties = ((pplus - no_pwell) + (pplus & pwell)).merged()

    if ties.is_empty():
        return nplus_pwell.merged()

    # square growth by reach over root two stays inside the reach, and clears
    # most N+ before the slow round growth of the ties that are left near it
    far = nplus_pwell - ties.sized(math.floor(reach / math.sqrt(2)))
    if far.is_empty():
        return far
    near = ties.interacting(far.sized(reach))
    return (far - near.minkowski_sum(circle(reach))).merged()


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def open_runs(pair, blockers, run):
    """Pieces of the gap of a pair that no blocker crosses, each longer than run."""
    gap = db.Region(pair.polygon(0))
    inside = blockers & gap
    if inside.is_empty():
        return gap

    # positions along the first edge, from its start
    edge = pair.first
    length = edge.length()
    ux, uy = edge.dx() / length, edge.dy() / length

    def span(polygon):
        along = [(point.x - edge.p1.x) * ux + (point.y - edge.p1.y) * uy
                 for point in polygon.each_point_hull()]
        return min(along), max(along)

    start, end = span(pair.polygon(0))
    runs, position = [], start
    for low, high in sorted(span(piece) for piece in inside.each()):
        if low > position:
            runs.append((position, low))
        position = max(position, high)
    runs.append((position, end))

    # strips across the gap cut out the open runs
    across = gap.bbox().perimeter()
    pieces = db.Region()
    for low, high in runs:
        if high - low > run:
            corners = [(low, -across), (high, -across), (high, across), (low, across)]
            pieces.insert(db.Polygon([
                db.Point(round(edge.p1.x + a * ux - b * uy), round(edge.p1.y + a * uy + b * ux))
                for a, b in corners]))
    return gap & pieces


def unshielded(pairs, narrow, run):
    """Gaps between wide parts, less the runs that narrow metal in the gap blocks.

    The space check on the wide parts alone looks through narrow metal.
    """
    gaps = db.Region()
    blockers = narrow.interacting(pairs.polygons())
    for pair in pairs.each():
        gaps += open_runs(pair, blockers, run)
    return gaps


def wide_space(metal, keep_out, wider, run, space):
    """Gaps under space that face metal wider than wider over more than run.

    A wide part is what survives shrinking by half the width and growing back.
    Its partner is any other metal on the layer, a notch of the same shape included.
    """
    half, odd = divmod(wider, 2)
    if odd:
        raise RulesError(f"width limit of {wider} database units is odd")
    wide = (metal - keep_out).sized(-half).sized(half)
    narrow = metal - wide

    # metal and its own wide part share edges, which shield each other in a
    # single separation check, so the wide parts are checked against each other
    # and then against the narrow rest
    between = wide.space_check(space, False, db.Metrics.Projection, None, run + 1, None)
    beside = wide.separation_check(
        narrow, space, False, db.Metrics.Projection, None, run + 1, None, True,
        db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
        db.Region.IgnoreProperties, db.Region.NeverIncludeZeroDistance)

    return (unshielded(between, narrow, run) + beside.polygons()).merged()


# ------------------------------------------------------------------------------
# Measure
# ------------------------------------------------------------------------------

def measure(gds, top=None, layers=None):
    """Markers of every rule, by rule name, in the order of the report."""
    table = layer_table(layers)
    layout, cell = read_layout(gds, top)
    dbu = layout.dbu

    # each layer is flattened once, as that takes most of the time
    regions = {}

    def layer(name):
        if name not in regions:
            regions[name] = flat(layout, cell, table, name)
        return regions[name]

    def markers(region, label):
        return [Marker(label, polygon.bbox().to_dtype(dbu)) for polygon in region.each()]

    untied = untied_nplus(layer, to_dbu(layout, TIE_REACH_UM))
    found = {"lu_b_uncovered": markers(untied, "Activ")}
    for name, metals, wider, run, space in WIDE_RULES:
        found[name] = []
        for metal in metals:
            keep_out = layer(KEEP_OUT[metal]) if metal in KEEP_OUT else db.Region()
            region = wide_space(layer(f"{metal}.drawing"), keep_out, to_dbu(layout, wider),
                                to_dbu(layout, run), to_dbu(layout, space))
            found[name] += markers(region, metal)
    return found


def report(found, where, stream):
    for name, items in found.items():
        print(f"{name} = {len(items)}", file=stream)
        for item in items[:where]:
            box = item.box
            print(f"    {item.layer:<9} {box.left:10.3f} {box.bottom:10.3f} .. "
                  f"{box.right:10.3f} {box.top:10.3f} um", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="rules.py", description="Count LU.b and wide-metal spacing markers on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    parser.add_argument("--layers", help="KLayout layer properties (default: the kit's)")
    parser.add_argument("--where", type=int, default=3,
                        help="marker boxes to list for each rule (default 3)")
    arguments = parser.parse_args(argv)

    try:
        found = measure(arguments.gds, arguments.top, arguments.layers)
    except RulesError as error:
        print(f"rules.py: error: {error}", file=sys.stderr)
        return 2
    report(found, arguments.where, sys.stdout)
    return 1 if any(found.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
