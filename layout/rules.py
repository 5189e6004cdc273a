import argparse
import math
import os
import sys

import klayout.db as db

# kit drawing layers
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
DIGISUB = (60, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TIE_DISTANCE = 20.0
COARSE_SIDES = 16
COARSE_REACH = math.cos(math.pi / COARSE_SIDES)

# rule, layer, wider than, run above, least space (um)
WIDE_RULES = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
    ("M2.e", METAL2, 0.39, 1.0, 0.24),
    ("M2.f", METAL2, 10.0, 10.0, 0.6),
    ("M3.e", METAL3, 0.39, 1.0, 0.24),
    ("M3.f", METAL3, 10.0, 10.0, 0.6),
    ("M4.e", METAL4, 0.39, 1.0, 0.24),
    ("M4.f", METAL4, 10.0, 10.0, 0.6),
    ("M5.e", METAL5, 0.39, 1.0, 0.24),
    ("M5.f", METAL5, 10.0, 10.0, 0.6),
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]

# the least space is reported for pairs closer than this many times the limit
SEARCH_FACTOR = 2.0


class LayoutError(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise LayoutError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"no cell {cell_name} in {path}")
        return layout, cell
    tops = list(layout.top_cells())
    if not tops:
        raise LayoutError(f"no cells in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise LayoutError(f"several top cells in {path} ({names}), choose one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def um(value, dbu):
    return f"{value * dbu:.3f}"


def where(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)})..({um(box.right, dbu)}, {um(box.top, dbu)}) um"


def fine(distance):
    # enough vertices to overshoot the circle by less than half a database unit
    count = 8
    while count < 1024 and distance * (1 / math.cos(math.pi / count) - 1) >= 0.5:
        count += 8
    return distance, count


def coarse(distance):
    # reaches no further than the circle, so it only ever bounds from below
    return math.floor(distance * COARSE_REACH), COARSE_SIDES


def grow(ties, radius, count):
    # The ties are grown by a polygon of count vertices around a circle of
    # radius, with a side across every axis and diagonal. Region.minkowski_sum
    # is slow where the grown shapes overlap widely, as inside a guard ring,
    # so each trapezoid is grown on its own.
    outer = radius / math.cos(math.pi / count)
    angles = [(2 * k + 1) * math.pi / count for k in range(count)]
    corners = [(round(outer * math.cos(angle)), round(outer * math.sin(angle))) for angle in angles]

    grown = db.Region()
    for piece in ties.decompose_trapezoids_to_region().each():
        if piece.is_box():
            grown.insert(db.Polygon(piece.bbox().enlarged(radius, radius)).round_corners(0, radius, count))
            continue

        # the sum of two convex shapes has a vertex at every corner plus the
        # piece's farthest vertex in that direction
        points = [(point.x, point.y) for point in piece.each_point_hull()]
        area = sum(x1 * y2 - x2 * y1 for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]))
        if area < 0:
            points.reverse()
        size = len(points)
        projection = lambda index, x, y: points[index % size][0] * x + points[index % size][1] * y
        first_x, first_y = corners[0]
        index = max(range(size), key=lambda k: projection(k, first_x, first_y))
        outline = []
        for x, y in corners:
            while projection(index + 1, x, y) > projection(index, x, y):
                index += 1
            vertex_x, vertex_y = points[index % size]
            outline.append(db.Point(vertex_x + x, vertex_y + y))
        grown.insert(db.Polygon(outline))
    return grown


def nearby(ties, nplus, distance):
    # Region.interacting slows down as the search boxes grow, so the N+
    # boxes are put in a box tree and each tie asks it once
    boxes = db.Shapes()
    for piece in nplus.each():
        boxes.insert(piece.bbox())
    near = db.Region()
    for tie in ties.each():
        if next(iter(boxes.each_touching(tie.bbox().enlarged(distance, distance))), None) is not None:
            near.insert(tie)
    return near


def uncovered(nplus, ties, distance, shape):
    if distance <= 0:
        return nplus
    near = nearby(ties, nplus, distance)
    if near.is_empty():
        return nplus
    return nplus - grow(near, *shape(distance))


def search(nplus, ties, low, high, remaining):
    # coarse bracket, where the coarse polygon leaves remaining uncovered at
    # low and covers all of nplus at high
    while high - low > max(1, high // 64):
        middle = (low + high) // 2
        left = uncovered(remaining, ties, middle, coarse)
        if left.is_empty():
            high = middle
        else:
            low, remaining = middle, left

    # fine search
    low = max(0, math.floor(low * COARSE_REACH) - 1)
    remaining = uncovered(nplus, ties, low, coarse)
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(remaining, ties, middle, fine)
        if left.is_empty():
            high = middle
        else:
            low, remaining = middle, left
    return high


def latchup(layout, cell, lines):
    dbu = layout.dbu
    grab = lambda layer: flat_region(layout, cell, layer)

    # N+ (nact_fet) and ties (ptap) follow the common derivations of the kit's
    # DRC deck. The p-well is the cell extent less NWell, PWell.block and the
    # DigiSub edge, N+ is Activ outside pSD and nSD.block, and a tie is Activ
    # in pSD, both within the p-well.
    digisub = grab(DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = db.Region(cell.bbox()) - grab(PWELL_BLOCK) - grab(NWELL) - digisub_gap
    activ = grab(ACTIV)
    psd = grab(PSD)
    nplus = ((activ - (psd + grab(NSD_BLOCK))) & pwell).merged()
    ties = ((activ & psd) & pwell).merged()

    if nplus.is_empty():
        lines.append("LU.b: no N+ active outside an n-well, nothing to judge")
        lines.append("lub_violations = 0")
        return 0

    # the kit deck flags only N+ shapes that miss the grown ties entirely,
    # but the rule covers every portion of N+, so the uncovered part is taken
    limit = round(TIE_DISTANCE / dbu)
    lines.append(f"lub_nplus_regions = {nplus.count()}")
    lines.append(f"lub_ties = {ties.count()}")
    if ties.is_empty():
        outside = nplus
        lines.append("lub_worst_um = inf")
    else:
        candidates = uncovered(nplus, ties, limit, coarse)
        outside = uncovered(candidates, ties, limit, fine)
        if candidates.is_empty():
            worst = search(nplus, ties, 0, limit, nplus)
        else:
            reach = nplus.bbox() + ties.bbox()
            bound = math.ceil(math.hypot(reach.width(), reach.height()) / COARSE_REACH) + 2
            worst = search(nplus, ties, limit, bound, candidates)
        lines.append(f"lub_worst_um = {um(worst, dbu)}")

    pieces = sorted(outside.merged().each(), key=lambda piece: (piece.bbox().left, piece.bbox().bottom))
    lines.append(f"lub_violations = {len(pieces)}")
    for piece in pieces:
        lines.append(f"LU.b violation: N+ beyond {TIE_DISTANCE:g} um from a tie at {where(piece.bbox(), dbu)}")
    return len(pieces)


def parallel_run(pair):
    first, second = pair.first, pair.second
    length = second.length()
    dx, dy = second.dx() / length, second.dy() / length
    ends = [(point.x - second.x1) * dx + (point.y - second.y1) * dy for point in (first.p1, first.p2)]
    return max(0.0, min(max(ends), length) - max(min(ends), 0.0))


def wide_spacing(layout, cell, lines):
    dbu = layout.dbu
    inductor = flat_region(layout, cell, IND)
    violations = []
    judged = 0

    for rule, layer, width, run, space in WIDE_RULES:
        metal = flat_region(layout, cell, layer)
        if metal.is_empty():
            continue
        source = metal - inductor if layer == TOPMETAL2 else metal
        half = round(width / 2 / dbu)
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue
        judged += 1

        # shielding is turned off because the wide part coincides with the
        # layer, and those coincident edges would hide a pair of two wide lines
        pairs = metal.separation_check(
            wide, round(SEARCH_FACTOR * space / dbu), False, db.Region.Euclidian, None,
            round(run / dbu) + 1, None, False,
        )
        if pairs.is_empty():
            continue
        least = min(pair.distance() for pair in pairs.each())
        lines.append(f"{rule.lower().replace('.', '')}_space_um = {um(least, dbu)}")

        # a space is seen from both sides, so the violating pairs are merged
        # into the gaps they span and each gap counts once
        close = [pair for pair in pairs.each() if pair.distance() < round(space / dbu)]
        gaps = db.Region([pair.polygon(0) for pair in close]).merged()
        for gap in gaps.each():
            inside = [pair for pair in close if gap.inside(pair.bbox().center())]
            violations.append((rule, gap.bbox(), min(inside, key=lambda pair: pair.distance()), space))

    if not judged:
        lines.append("wide-line spacing: no wide lines, nothing to judge")
    lines.append(f"wide_space_violations = {len(violations)}")
    violations.sort(key=lambda item: (item[0], item[1].left, item[1].bottom))
    for rule, box, pair, space in violations:
        centre = box.center()
        overlap = parallel_run(pair)
        lines.append(
            f"{rule} violation: space {um(pair.distance(), dbu)} um, run {um(overlap, dbu)} um, "
            f"limit {space:g} um at ({um(centre.x, dbu)}, {um(centre.y, dbu)}) um"
        )
    return len(violations)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules of IHP SG13G2 on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to judge (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        judged = [ACTIV, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2]
        if all(flat_region(layout, cell, layer).is_empty() for layer in judged):
            raise LayoutError(f"cell {cell.name} has no Activ, Metal1 to Metal5 or TopMetal2 shapes to judge")
    except LayoutError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    lines = [f"cell {cell.name}"]
    failed = latchup(layout, cell, lines)
    failed += wide_spacing(layout, cell, lines)
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
