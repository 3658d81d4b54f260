#!/usr/bin/env python3
# ============================================================================
# kit_rules.py  Own measurement of LU.b and wide-metal spacing
# ============================================================================

import argparse
import math
import os
import re
import sys

# OpenBLAS would start a busy thread for every core at import, and the
# project runs on one core
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import klayout.db as db
import numpy

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
IND         = (27, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

# ----------------------------------------------------------------------------
# Rules, lengths in um
# ----------------------------------------------------------------------------
# printed when N+ area has no substrate tie to measure to
NO_TIE_UM = 1.0e6

# name, layer, minimum space, width above which a line is wide, run above
# which the space applies, and whether IND is taken out of the wide part
# (TM2.bR is a recommended rule and is not checked inside IND)
WIDE_RULES = [
    ("M1.e",   METAL1,    0.22,  0.30,  1.0, False),
    ("M1.f",   METAL1,    0.60, 10.0,  10.0, False),
    ("M2.e",   METAL2,    0.24,  0.39,  1.0, False),
    ("M2.f",   METAL2,    0.60, 10.0,  10.0, False),
    ("M3.e",   METAL3,    0.24,  0.39,  1.0, False),
    ("M3.f",   METAL3,    0.60, 10.0,  10.0, False),
    ("M4.e",   METAL4,    0.24,  0.39,  1.0, False),
    ("M4.f",   METAL4,    0.60, 10.0,  10.0, False),
    ("M5.e",   METAL5,    0.24,  0.39,  1.0, False),
    ("M5.f",   METAL5,    0.60, 10.0,  10.0, False),
    ("TM2.bR", TOPMETAL2, 5.00,  5.0,  50.0, True),
]

MEASURED_LAYERS = [ACTIV, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2]

# ----------------------------------------------------------------------------
# Search settings
# ----------------------------------------------------------------------------
# the circle is a 512-gon, which falls 0.4 nm short of a 20 um radius
CIRCLE_SIDES = 512
PIECE_UM     = 4.0
CHUNK        = 1_000_000

NOTES_PER_RULE = 10

GDS_HEADER = b"\x00\x06\x00\x02"


class KitRulesError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout input
# ----------------------------------------------------------------------------
def load_top(path, cell_name):
    if not os.path.isfile(path):
        raise KitRulesError(f"no such file: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise KitRulesError(f"not a GDS file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise KitRulesError(f"unreadable GDS {path}: {error}") from None

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise KitRulesError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise KitRulesError(f"no cells in {path}")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise KitRulesError(f"several top cells ({names}), choose one with --cell")
        top = tops[0]

    if top.bbox().empty():
        raise KitRulesError(f"cell {top.name} is empty")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# ----------------------------------------------------------------------------
# LU.b: worst distance from N+ Activ in PWell to a substrate tie
# ----------------------------------------------------------------------------
def circle(radius):
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2.0 * math.pi * step / CIRCLE_SIDES
        points.append(db.Point(round(radius * math.cos(angle)),
                               round(radius * math.sin(angle))))
    return db.Polygon(points)


def segment_array(region):
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in region.edges().each()]
    return numpy.array(rows, dtype=float).reshape(-1, 4)


def point_distances(points, segments):
    """Distance in dbu from each point to the nearest segment."""
    result = numpy.empty(len(points))
    start = segments[:, 0:2]
    along = segments[:, 2:4] - start
    length2 = numpy.maximum((along ** 2).sum(axis=1), 1e-12)
    rows = max(1, CHUNK // max(1, len(segments)))
    for first in range(0, len(points), rows):
        block = points[first:first + rows]
        offset = block[:, None, :] - start[None, :, :]
        t = numpy.clip((offset * along[None, :, :]).sum(axis=2) / length2, 0.0, 1.0)
        near = start[None, :, :] + t[:, :, None] * along[None, :, :]
        result[first:first + rows] = numpy.sqrt(((block[:, None, :] - near) ** 2).sum(axis=2)).min(axis=1)
    return result


def split_pieces(region, size):
    """Trapezoids of the region, cut so that no side is longer than size."""
    pieces = []
    for polygon in region.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        if box.width() <= size and box.height() <= size:
            pieces.append(polygon)
            continue
        single = db.Region(polygon)
        for left in range(box.left, box.right, size):
            for bottom in range(box.bottom, box.top, size):
                tile = db.Region(db.Box(left, bottom, min(left + size, box.right),
                                        min(bottom + size, box.top)))
                pieces.extend((single & tile).each())
    return pieces


def covered(piece, ties, radius):
    return (piece - ties.minkowski_sum(circle(radius))).is_empty()


def lu_b_worst(nplus, ties, dbu):
    """Largest distance (dbu) from any point of nplus to ties, and where."""
    if nplus.is_empty():
        return 0, None
    if ties.is_empty():
        return None, nplus.bbox().center()

    pieces = split_pieces(nplus, max(1, round(PIECE_UM / dbu)))
    segments = segment_array(ties)

    # The worst distance over a piece is at least that of its vertices and at
    # most that of its centre plus its half-diagonal, because the distance
    # changes no faster than the position. Only pieces whose upper bound
    # beats the best so far are searched exactly.
    vertices, owners, centres, halves = [], [], [], []
    for number, piece in enumerate(pieces):
        for point in piece.each_point_hull():
            vertices.append((point.x, point.y))
            owners.append(number)
        box = piece.bbox()
        centres.append((box.center().x, box.center().y))
        halves.append(0.5 * math.hypot(box.width(), box.height()))
    vertex_distance = point_distances(numpy.array(vertices, dtype=float), segments)
    lower = numpy.zeros(len(pieces))
    numpy.maximum.at(lower, numpy.array(owners), vertex_distance)
    centre_distance = point_distances(numpy.array(centres, dtype=float), segments)
    upper = centre_distance + numpy.array(halves)

    best = int(math.floor(lower.max()))
    where = pieces[int(lower.argmax())].bbox().center()
    for number in numpy.argsort(-upper):
        if upper[number] <= best:
            break
        piece = db.Region(pieces[number])

        # ties beyond this box cannot be the nearest to any point of the piece
        reach = int(math.ceil(centre_distance[number] + 2.0 * halves[number])) + 2
        x, y = centres[number]
        window = db.Box(int(x) - reach, int(y) - reach, int(x) + reach, int(y) + reach)
        local = ties & db.Region(window)
        if local.is_empty() or (best > 0 and covered(piece, local, best)):
            continue

        low, high = best, int(math.ceil(upper[number])) + 2
        while not covered(piece, local, high):
            high *= 2
        while high - low > 1:
            middle = (low + high) // 2
            if covered(piece, local, middle):
                high = middle
            else:
                low = middle
        best = high
        where = pieces[number].bbox().center()
    return best, where


def measure_lu_b(layout, top):
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    nwell = shapes(layout, top, NWELL)
    pwell = db.Region(top.bbox()) - nwell - shapes(layout, top, PWELL_BLOCK)

    # N+ Activ is Activ outside pSD and nSD:block. A substrate tie is Activ
    # in pSD, and the kit asks for no contact on it.
    nplus = (activ - psd - shapes(layout, top, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell

    distance, where = lu_b_worst(nplus, ties, layout.dbu)
    if distance is None:
        note(f"LU.b: N+ Activ in PWell near {point_um(where, layout.dbu)} and no substrate tie")
        return NO_TIE_UM
    if where is None:
        note("LU.b: no N+ Activ in PWell")
    else:
        note(f"LU.b: worst N+ Activ near {point_um(where, layout.dbu)}")
    return distance * layout.dbu


# ----------------------------------------------------------------------------
# Wide-line spacing: M1.e, M1.f, Mn.e, Mn.f, TM2.bR
# ----------------------------------------------------------------------------
def projected_length(edge, onto):
    """Length of onto covered by the projection of edge on its line."""
    dx, dy = onto.dx(), onto.dy()
    length2 = float(dx * dx + dy * dy)
    if length2 == 0.0:
        return 0.0
    ends = []
    for point in (edge.p1, edge.p2):
        t = ((point.x - onto.p1.x) * dx + (point.y - onto.p1.y) * dy) / length2
        ends.append(min(1.0, max(0.0, t)))
    return abs(ends[1] - ends[0]) * math.sqrt(length2)


def wide_run(edge, other, wide_edges, run):
    for piece in (db.Edges([edge]) & wide_edges).each():
        if max(projected_length(piece, other), projected_length(other, piece)) > run:
            return True
    return False


def wide_spacing_pairs(metal, wide_source, space, width, run):
    """Facing edge pairs closer than space, over a run above run, where at
    least one side runs along a part of the metal wider than width (dbu)."""
    half = width // 2
    wide = wide_source.sized(-half).sized(half)
    if wide.is_empty():
        return []
    wide_edges = metal.edges() & wide.edges()

    pairs = metal.space_check(space, False, db.Metrics.Projection, None, run + 1, None)
    found = []
    for pair in pairs.each():
        if (wide_run(pair.first, pair.second, wide_edges, run)
                or wide_run(pair.second, pair.first, wide_edges, run)):
            found.append(pair)
    return found


def measure_spacing(layout, top):
    dbu = layout.dbu
    inductor = shapes(layout, top, IND)
    total = 0
    for name, layer, space, width, run, without_ind in WIDE_RULES:
        metal = shapes(layout, top, layer)
        if metal.is_empty():
            continue
        wide_source = metal - inductor if without_ind else metal
        pairs = wide_spacing_pairs(metal, wide_source, round(space / dbu),
                                   round(width / dbu), round(run / dbu))
        for pair in pairs[:NOTES_PER_RULE]:
            note(f"{name}: space {pair.distance() * dbu:.3f} um at "
                 f"{point_um(pair.bbox().center(), dbu)}")
        if len(pairs) > NOTES_PER_RULE:
            note(f"{name}: {len(pairs) - NOTES_PER_RULE} more pairs")
        total += len(pairs)
    return total


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def check_netlist(path, name):
    try:
        text = open(path).read()
    except OSError as error:
        raise KitRulesError(f"cannot read {path}: {error.strerror}") from None
    if not re.search(rf"^\.subckt\s+{re.escape(name)}\b", text, re.IGNORECASE | re.MULTILINE):
        raise KitRulesError(f"{path} has no subcircuit {name}, so the GDS is not the cell signed off")


def point_um(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def note(text):
    print(f"note: {text}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Own measurement of LU.b and wide-metal spacing")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--netlist", help="netlist that must hold a subcircuit of the top cell's name")
    arguments = parser.parse_args(argv)

    try:
        layout, top = load_top(arguments.gds, arguments.cell)
        if arguments.netlist:
            check_netlist(arguments.netlist, top.name)
        if all(shapes(layout, top, layer).is_empty() for layer in MEASURED_LAYERS):
            raise KitRulesError(f"cell {top.name} has no Activ or metal to measure")
        lu_b = measure_lu_b(layout, top)
        violations = measure_spacing(layout, top)
    except KitRulesError as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        return 1

    print(f"lu_b_worst_um = {lu_b:.3f}")
    print(f"spacing_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
