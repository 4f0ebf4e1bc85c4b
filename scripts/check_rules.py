#!/usr/bin/env python3
"""Measures the latch-up tie distance (LU.b) and the wide-metal spacings of an SG13G2 layout."""

import argparse
import math
import pathlib
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)

TIE_DISTANCE = 20.0

# layer, its rules as (name, wider than, run above, space), all in um
WIDE_SPACING = [
    ("Metal1", (8, 0), [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]),
    ("Metal2", (10, 0), [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.6)]),
    ("Metal3", (30, 0), [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.6)]),
    ("Metal4", (50, 0), [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.6)]),
    ("Metal5", (67, 0), [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.6)]),
    ("TopMetal2", (134, 0), [("TM2.bR", 5.0, 50.0, 5.0)]),
]

CIRCLE_POINTS = 256
PLACES_SHOWN = 40


class Unmeasurable(Exception):
    pass


def load(path, cell_name):
    file = pathlib.Path(path)
    if not file.is_file():
        raise Unmeasurable(f"{path}: no such file")
    if file.stat().st_size == 0:
        raise Unmeasurable(f"{path}: empty file")

    layout = db.Layout()
    try:
        layout.read(str(file))
    except RuntimeError as error:
        raise Unmeasurable(f"{path}: unreadable ({error})")

    if cell_name:
        if not layout.has_cell(cell_name):
            raise Unmeasurable(f"{path}: no cell named {cell_name}")
        return layout, layout.cell(cell_name)
    tops = [layout.cell(index).name for index in layout.each_top_cell()]
    if not tops:
        raise Unmeasurable(f"{path}: no cell")
    if len(tops) > 1:
        raise Unmeasurable(f"{path}: several top cells ({', '.join(sorted(tops))}), name one with --cell")
    return layout, layout.cell(tops[0])


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def um(layout, value):
    return value * layout.dbu


def dbu(layout, value):
    return int(round(value / layout.dbu))


def place(layout, box):
    return (f"({um(layout, box.left):.3f}, {um(layout, box.bottom):.3f}) to "
            f"({um(layout, box.right):.3f}, {um(layout, box.top):.3f})")


def print_places(lines):
    for line in lines[:PLACES_SHOWN]:
        print("  " + line)
    if len(lines) > PLACES_SHOWN:
        print(f"  and {len(lines) - PLACES_SHOWN} more")


def disc(radius, count):
    # the first vertex lies on the x axis, so the reach across a Manhattan edge is exact;
    # between vertices the polygon falls short of the circle, by at most 0.008% of the radius at 256 points
    points = []
    for step in range(count):
        angle = 2 * math.pi * step / count
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, radius, count=CIRCLE_POINTS):
    # grown edge by edge: the sum of a whole ring and a disc costs far more than its edges' sums
    circle = disc(radius, count)
    grown = ties.dup()
    for edge in ties.edges().each():
        grown.insert(circle.minkowski_sum(edge, False))
    return grown


def latchup(layout, top):
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    nwell = shapes(layout, top, NWELL)

    # derived layers as the layout rules define them
    everything = db.Region(top.bbox().enlarged(1, 1))
    nsd = (everything - (psd + shapes(layout, top, NSD_BLOCK))) + shapes(layout, top, NSD)
    pwell = (everything - (nwell + shapes(layout, top, PWELL_BLOCK))) + shapes(layout, top, PWELL)
    nplus = (activ & nsd) & pwell
    ties = (activ & psd) & pwell

    if nplus.is_empty():
        print("LU.b: no N+ area outside NWell, pass")
        return True
    if ties.is_empty():
        print("LU.b: N+ outside NWell and no substrate tie, FAIL")
        print_places([place(layout, polygon.bbox()) + ": N+ with no tie" for polygon in nplus.each_merged()])
        return False

    limit = dbu(layout, TIE_DISTANCE)
    span = (nplus + ties).bbox()
    ceiling = int(math.ceil(1.001 * span.p1.distance(span.p2))) + 1
    worst, beyond = 0, []

    # each N+ area against the ties near it; the search runs only where an area is worse than the worst so far
    for area in nplus.each_merged():
        part = db.Region(area)

        # a coarse polygon inside the circle settles most areas at a fraction of the cost
        def covered(radius):
            near = ties.interacting(db.Region(area.bbox().enlarged(radius, radius)))
            if (part - reach(near, radius, 16)).is_empty():
                return True
            return (part - reach(near, radius)).is_empty()

        if covered(limit):
            if worst >= limit or (worst > 0 and covered(worst)):
                continue
            low, high = worst, limit
        else:
            outside = part - reach(ties.interacting(db.Region(area.bbox().enlarged(limit, limit))), limit)
            beyond += [polygon.bbox() for polygon in outside.each_merged()]
            if worst > limit and covered(worst):
                continue
            low, high = max(worst, limit), 2 * limit
            while high < ceiling and not covered(high):
                low, high = high, 2 * high
            if high >= ceiling:
                high = ceiling
                if not covered(high):
                    raise Unmeasurable("LU.b: the reach of the ties did not cover N+ at the layout's diagonal")

        # smallest radius, in database units, that covers the area
        while high - low > 1:
            middle = (low + high) // 2
            if covered(middle):
                high = middle
            else:
                low = middle
        worst = high

    good = not beyond
    print(f"LU.b: worst N+ to substrate tie {um(layout, worst):.3f} um, limit {TIE_DISTANCE:g} um, "
          + ("pass" if good else "FAIL"))
    print_places([place(layout, box) + f": N+ beyond {TIE_DISTANCE:g} um" for box in beyond])
    return good


def wide_spacing(layout, metal, rules, inductor):
    # the layout rules exempt inductors from the TopMetal2 rule
    candidates = metal - inductor if inductor is not None else metal

    found = []
    for rule, width, run, space in rules:
        # an opening by half the width keeps only the parts strictly wider than it
        half = dbu(layout, width) // 2
        wide = candidates.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # edges rather than polygons, so a notch beside a wide arm of the same shape counts as well
        pairs = wide.edges().separation_check(metal.edges(), dbu(layout, space), False, db.Edges.Projection,
                                              None, dbu(layout, run) + 1, None)
        gaps = db.Region()
        for pair in pairs.each():
            gaps.insert(pair.polygon(0))
        for gap in gaps.merged().each():
            box = gap.bbox()
            inside = [pair for pair in pairs.each() if pair.bbox().enlarged(1, 1).overlaps(box)]
            closest = min(pair.distance() for pair in inside)
            longest = max(max(pair.first.length(), pair.second.length()) for pair in inside)
            found.append(f"{rule}: space {um(layout, closest):.3f} um under {space:g} um, "
                         f"run {um(layout, longest):.3f} um, at {place(layout, box)}")
    return found


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of an SG13G2 layout")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell to measure, if the file holds several")
    arguments = parser.parse_args()

    try:
        layout, top = load(arguments.gds, arguments.cell)
        layers = [ACTIV] + [layer for _, layer, _ in WIDE_SPACING]
        if all(shapes(layout, top, layer).is_empty() for layer in layers):
            raise Unmeasurable(f"{arguments.gds}: cell {top.name} has no shape on Activ, Metal1 to Metal5 or TopMetal2")

        print(f"cell {top.name} of {arguments.gds}")
        good = latchup(layout, top)

        inductor = shapes(layout, top, IND)
        counts, places = [], []
        for name, layer, rules in WIDE_SPACING:
            found = wide_spacing(layout, shapes(layout, top, layer), rules,
                                 inductor if name == "TopMetal2" else None)
            counts.append(f"{name} {len(found)}")
            places += [f"{name} {line}" for line in found]
        print("wide-metal spacing: violations " + ", ".join(counts) + (", FAIL" if places else ", pass"))
        print_places(places)
        good = good and not places
    except Unmeasurable as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2

    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
