"""Latch-up tie distance (LU.b) and wide-metal spacing measured on the flattened top cell."""

import math
import os
import sys

import klayout.db as db

# layer numbers, from the kit's layer table
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH = 20.0
LISTED = 20

# wide-metal rules: name, space, wider than, parallel run above (um)
METALN_RULES = [("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0)]
LEVELS = [
    ("M1", (8, 0), [("e", 0.22, 0.3, 1.0), ("f", 0.6, 10.0, 10.0)]),
    ("M2", (10, 0), METALN_RULES),
    ("M3", (30, 0), METALN_RULES),
    ("M4", (50, 0), METALN_RULES),
    ("M5", (67, 0), METALN_RULES),
    ("TM2", (134, 0), [("bR", 5.0, 5.0, 50.0)]),
]


class RuleError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise RuleError(f"{path}: the file is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read the layout ({str(error).splitlines()[0]})")
    if layout.cells() == 0:
        raise RuleError(f"{path}: the layout has no cells")
    if top_name:
        if not layout.has_cell(top_name):
            raise RuleError(f"{path}: no cell named {top_name}")
        return layout, layout.cell(top_name)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        names = ", ".join(layout.cell(index).name for index in tops)
        raise RuleError(f"{path}: {len(tops)} top cells ({names}), name one")
    return layout, layout.cell(tops[0])


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(value, layout):
    return int(round(value / layout.dbu))


def point_text(point, layout):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"


def segment_distance(point, edge):
    x, y = point.x, point.y
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    length = (x2 - x1) ** 2 + (y2 - y1) ** 2
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x1) * (x2 - x1) + (y - y1) * (y2 - y1)) / length))
    return math.hypot(x - x1 - t * (x2 - x1), y - y1 - t * (y2 - y1))


def tie_distance(point, ties):
    best = math.inf
    for tie in ties:
        if tie.inside(point):
            return 0.0
        for edge in tie.each_edge():
            best = min(best, segment_distance(point, edge))
    return best


def lu_b(layout, cell):
    """Returns (distance in um or None for no tie, location) for each N+ area that breaks LU.b."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    pwell = db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)

    nplus = ((activ - psd - region(layout, cell, NSD_BLOCK)) & pwell).merged()
    ties = ((activ & psd & pwell).merged()).interacting(region(layout, cell, CONT))

    # The kit's deck grows the ties in 0.5 um octagonal steps, which gives an octagon
    # reaching 21.7 um on its corners. We grow them by a 64-sided polygon instead, which
    # stays within 25 nm of a true 20 um circle.
    radius = um(TIE_REACH, layout)
    circle = db.Polygon([db.Point(round(radius * math.cos(math.pi * k / 32)), round(radius * math.sin(math.pi * k / 32)))
                         for k in range(64)])
    reach = ties.minkowski_sum(circle)

    # The kit flags only an N+ area lying wholly beyond the reach. We flag any part of an
    # area beyond it. The distance is taken at the area's corners, so it can read low where
    # the farthest point lies between two ties.
    tie_polygons = list(ties.each())
    found = []
    for area in nplus.interacting(nplus - reach).each():
        corners = list(area.each_point_hull())
        if not tie_polygons:
            found.append((None, corners[0]))
            continue
        distance, corner = max(((tie_distance(point, tie_polygons), point) for point in corners),
                               key=lambda item: item[0])
        found.append((distance * layout.dbu, corner))
    found.sort(key=lambda item: -math.inf if item[0] is None else -item[0])
    return found


def wide_check(layout, metal, name, space, width, run):
    """Returns (space, limit, rule, location) for each spot where metal is too near a wide part of itself."""
    if metal.is_empty():
        return []

    # Opening by half the width keeps only the parts wider than it, as in the kit's deck.
    half = um(width / 2, layout)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # Shielding is off: with it on, the wide part's edges lie on the metal's own edges and
    # hide every space between two wide lines. Both sides then report, so the markers are merged.
    pairs = metal.separation_check(wide, um(space, layout), False, db.Region.Euclidian, None,
                                   um(run, layout) + 1, None, False)
    markers = db.Region()
    for pair in pairs.each():
        markers.insert(pair.polygon(1))
    markers = list(markers.merged().each())

    # Bin the markers on a 10 um grid to find each pair's marker quickly.
    step = um(10, layout)
    bins = {}
    for number, marker in enumerate(markers):
        box = marker.bbox()
        for x in range(box.left // step, box.right // step + 1):
            for y in range(box.bottom // step, box.top // step + 1):
                bins.setdefault((x, y), []).append(number)

    worst = {}
    for pair in pairs.each():
        points = [pair.first.p1, pair.first.p2, pair.second.p1, pair.second.p2]
        centre = db.Point(sum(p.x for p in points) // 4, sum(p.y for p in points) // 4)
        number = next(n for n in bins[(centre.x // step, centre.y // step)] if markers[n].inside(centre))
        if number not in worst or pair.distance() < worst[number][0]:
            worst[number] = (pair.distance(), centre)
    return [(distance * layout.dbu, space, name, centre) for distance, centre in worst.values()]


def wide_metal(layout, cell):
    found = []
    for level, layer, rules in LEVELS:
        metal = region(layout, cell, layer)
        if level == "TM2":
            # inductors are exempt, as in the kit's deck
            metal -= region(layout, cell, IND)
        for suffix, space, width, run in rules:
            found += wide_check(layout, metal, f"{level}.{suffix}", space, width, run)
    found.sort(key=lambda item: item[0] - item[1])
    return found


def main(argv):
    if len(argv) not in (2, 3):
        raise RuleError("usage: rules.py GDS [TOPCELL]")
    layout, cell = load(argv[1], argv[2] if len(argv) == 3 else None)
    if region(layout, cell, ACTIV).is_empty():
        raise RuleError(f"{argv[1]}: cell {cell.name} has no Activ, so nothing is checked")

    ties = lu_b(layout, cell)
    spaces = wide_metal(layout, cell)

    print(f"lu_b_violations = {len(ties)}")
    for distance, corner in ties[:LISTED]:
        text = "no contacted substrate tie at all" if distance is None else f"{distance:.2f} um from the nearest tie"
        print(f"  LU.b N+ corner at {point_text(corner, layout)}: {text}")
    print(f"wide_metal_spacing_violations = {len(spaces)}")
    for space, limit, rule, centre in spaces[:LISTED]:
        print(f"  {rule} space {space:.3f} um, at least {limit:.2f} um, at {point_text(centre, layout)}")

    return 0 if not ties and not spaces else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        sys.exit(2)
