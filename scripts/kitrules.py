#!/usr/bin/env python3
# ==============================================================================
# kitrules.py  LU.b and wide-metal spacing on a GDS
# ==============================================================================
# Python, not Tcl, because KLayout's layout database has no Tcl binding.
#
# Usage: $PYTHON_EXE scripts/kitrules.py GDS [TOPCELL]
# Exit status: 0 clean, 1 violations found, 2 the check could not run.

import heapq
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

try:
    import klayout.db as db
except ImportError as error:
    print("kitrules: %s (run with $PYTHON_EXE)" % error, file=sys.stderr)
    sys.exit(2)

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------
# LU.b as the kit's deck words it, but measured from every point of every N+
# area to the nearest contacted tie, where the deck flags only an area that
# lies wholly beyond the distance and counts any P+ area as a tie.
LATCHUP_RULE     = "LU.b"
LATCHUP_DISTANCE = 20.0

# Wide-line spacing, rule names from the kit's deck (sections 5.16, 5.17
# and 5.25 of its rule tables): space below which a violation is flagged,
# beside a part wider than width, over a parallel run longer than run.
#                 rule      layer        width   run    space
WIDE_RULES = [
    ("M1.e",   "Metal1",     0.30,   1.0,   0.22),
    ("M1.f",   "Metal1",    10.00,  10.0,   0.60),
]
for number in range(2, 6):
    WIDE_RULES += [
        ("M%d.e" % number, "Metal%d" % number,  0.39,   1.0,   0.24),
        ("M%d.f" % number, "Metal%d" % number, 10.00,  10.0,   0.60),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.00, 50.0, 5.00))

# The deck skips TM2.bR inside inductor areas (IND). Here it applies
# everywhere.

FRONT_LAYERS = ["Activ.drawing", "NWell.drawing", "pSD.drawing",
                "nSD.block", "Cont.drawing", "PWell.block"]

# The search stops once the worst distance is known within this (um)
TOLERANCE = 0.0005


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------
def kit_layers(names):
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout",
                        "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise CheckError("kit layer table %s not found" % path)
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise CheckError("%s: %s" % (path, error))

    table = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name and source:
            table[name.strip()] = source.strip()

    layers = {}
    for name in names:
        if name not in table:
            raise CheckError("layer %s not in %s" % (name, path))
        source = table[name].split("@")[0]
        try:
            layer, datatype = (int(part) for part in source.split("/"))
        except ValueError:
            raise CheckError("layer %s has source '%s' in %s"
                             % (name, table[name], path))
        layers[name] = (layer, datatype)
    return layers


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise CheckError("%s not found" % path)

    # KLayout guesses the format, so anything but a GDS header is refused
    with open(path, "rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":
            raise CheckError("%s is not a GDS stream" % path)

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError("cannot read %s: %s" % (path, error))
    if layout.cells() == 0:
        raise CheckError("%s holds no cell" % path)

    if top_name:
        if not layout.has_cell(top_name):
            raise CheckError("%s has no cell %s" % (path, top_name))
        top = layout.cell(top_name)
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise CheckError("%s has %d top cells (%s), name one"
                             % (path, len(tops),
                                " ".join(cell.name for cell in tops)))
        top = tops[0]
    return layout, top


def flat_region(layout, top, source):
    index = layout.find_layer(source[0], source[1])
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# ------------------------------------------------------------------------------
# Planar geometry in um
# ------------------------------------------------------------------------------
def convex_pieces(region, dbu):
    pieces = []
    for polygon in region.each():
        for trapezoid in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            points = [(point.x * dbu, point.y * dbu)
                      for point in trapezoid.each_point()]
            if len(points) >= 3:
                pieces.append(points)
    return pieces


def bounds(points):
    xs = [point[0] for point in points]
    ys = [point[1] for point in points]
    return min(xs), min(ys), max(xs), max(ys)


def box_distance(first, second):
    dx = max(first[0] - second[2], second[0] - first[2], 0.0)
    dy = max(first[1] - second[3], second[1] - first[3], 0.0)
    return math.hypot(dx, dy)


def segment_distance(point, start, end):
    px, py = point
    ax, ay = start
    bx, by = end
    dx, dy = bx - ax, by - ay
    length2 = dx * dx + dy * dy
    if length2 == 0.0:
        return math.hypot(px - ax, py - ay)
    t = max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length2))
    return math.hypot(px - ax - t * dx, py - ay - t * dy)


def convex_distance(point, points):
    count = len(points)
    positive = negative = False
    for index in range(count):
        ax, ay = points[index]
        bx, by = points[(index + 1) % count]
        cross = (bx - ax) * (point[1] - ay) - (by - ay) * (point[0] - ax)
        if cross > 0.0:
            positive = True
        elif cross < 0.0:
            negative = True
    if not (positive and negative):
        return 0.0
    return min(segment_distance(point, points[index],
                                points[(index + 1) % count])
               for index in range(count))


def clip(points, axis, limit, keep_below):
    def inside(point):
        return point[axis] <= limit if keep_below else point[axis] >= limit

    result = []
    count = len(points)
    for index in range(count):
        current = points[index]
        following = points[(index + 1) % count]
        if inside(current):
            result.append(current)
        if inside(current) != inside(following):
            t = (limit - current[axis]) / (following[axis] - current[axis])
            crossing = [current[0] + t * (following[0] - current[0]),
                        current[1] + t * (following[1] - current[1])]
            crossing[axis] = limit
            result.append(tuple(crossing))
    return result


# ------------------------------------------------------------------------------
# Distance to the nearest tie
# ------------------------------------------------------------------------------
class Ties:
    def __init__(self, pieces):
        self.pieces = [(bounds(points), points) for points in pieces]

    # Only ties that can be nearest to some point of the box
    def near(self, box):
        def farthest(other):
            dx = max(abs(box[2] - other[0]), abs(other[2] - box[0]))
            dy = max(abs(box[3] - other[1]), abs(other[3] - box[1]))
            return math.hypot(dx, dy)

        reach = min(farthest(piece_box) for piece_box, _ in self.pieces)
        subset = Ties([])
        subset.pieces = [piece for piece in self.pieces
                         if box_distance(box, piece[0]) <= reach]
        return subset

    def nearest(self, point):
        best = math.inf
        box = (point[0], point[1], point[0], point[1])
        for piece_box, points in self.pieces:
            if box_distance(box, piece_box) < best:
                best = min(best, convex_distance(point, points))
        return best

    # Distance to one convex tie is convex, so over a convex piece it peaks
    # at a vertex. The least of those peaks bounds the nearest-tie distance.
    def upper_bound(self, points):
        box = bounds(points)
        best = math.inf
        for piece_box, tie_points in self.pieces:
            if box_distance(box, piece_box) < best:
                peak = max(convex_distance(point, tie_points)
                           for point in points)
                best = min(best, peak)
        return best


# Worst point of one N+ area. The search may stop early once the area can
# neither break the rule nor beat floor, the worst distance found so far.
def worst_point(pieces, ties, floor):
    ties = ties.near(bounds([point for points in pieces for point in points]))
    best_distance = -1.0
    best_point = None
    queue = []

    def visit(points):
        nonlocal best_distance, best_point
        for point in points:
            distance = ties.nearest(point)
            if distance > best_distance:
                best_distance, best_point = distance, point
        x1, y1, x2, y2 = bounds(points)
        centre = ((x1 + x2) / 2.0, (y1 + y2) / 2.0)
        radius = math.hypot(x2 - x1, y2 - y1) / 2.0
        bound = min(ties.nearest(centre) + radius, ties.upper_bound(points))
        heapq.heappush(queue, (-bound, id(points), points))

    for points in pieces:
        visit(points)

    while queue:
        bound, _, points = heapq.heappop(queue)
        if -bound <= best_distance + TOLERANCE:
            break
        if -bound <= min(floor, LATCHUP_DISTANCE):
            break
        x1, y1, x2, y2 = bounds(points)
        axis = 0 if x2 - x1 >= y2 - y1 else 1
        middle = (x1 + x2) / 2.0 if axis == 0 else (y1 + y2) / 2.0
        for keep_below in (True, False):
            half = clip(points, axis, middle, keep_below)
            if len(half) >= 3:
                visit(half)
    return best_distance, best_point


def circle(radius, dbu):
    # Circumscribed 64-gon with edges, not corners, on the axes and
    # diagonals, so the reach is never short of the radius there
    sides = 64
    outer = radius / math.cos(math.pi / sides) / dbu
    angles = [(2 * k + 1) * math.pi / sides for k in range(sides)]
    return db.Polygon([db.Point(round(outer * math.cos(angle)),
                                round(outer * math.sin(angle)))
                       for angle in angles])


def check_latchup(layout, top, layers):
    dbu = layout.dbu
    region = {name: flat_region(layout, top, layers[name])
              for name in FRONT_LAYERS}

    # N+ and tie areas as the kit's deck derives them
    activ = region["Activ.drawing"]
    nplus = (activ - (region["pSD.drawing"] + region["nSD.block"])) \
        - region["NWell.drawing"]
    pplus = activ & region["pSD.drawing"]
    substrate_pplus = pplus - region["NWell.drawing"] - region["PWell.block"]
    ties = substrate_pplus.merged().interacting(
        region["Cont.drawing"] & substrate_pplus)
    nplus.merge()

    tie_set = Ties(convex_pieces(ties, dbu))
    reach = ties.minkowski_sum(circle(LATCHUP_DISTANCE, dbu)) \
        if not ties.is_empty() else db.Region()

    # Areas with far corners first, so the floor rises early
    def corner_distance(polygon):
        box = polygon.bbox().to_dtype(dbu)
        return max(tie_set.nearest(corner) for corner in
                   ((box.left, box.bottom), (box.left, box.top),
                    (box.right, box.bottom), (box.right, box.top)))

    polygons = list(nplus.each())
    if tie_set.pieces:
        polygons.sort(key=corner_distance, reverse=True)
    areas = []
    floor = 0.0
    for polygon in polygons:
        single = db.Region(polygon)
        if ties.is_empty():
            distance, point = math.inf, None
        else:
            distance, point = worst_point(convex_pieces(single, dbu),
                                          tie_set, floor)
            floor = max(floor, distance)
        areas.append((polygon, distance, point, single - reach))
    return areas, ties.count()


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def check_wide(layout, top, layers):
    dbu = layout.dbu
    found = []
    for rule, layer, width, run, space in WIDE_RULES:
        metal = flat_region(layout, top, layers[layer + ".drawing"])
        if metal.is_empty():
            continue

        # Parts wider than width survive an opening by half of it
        half = int(round(width / 2.0 / dbu))
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue

        pairs = metal.separation_check(
            wide, int(round(space / dbu)), False, db.Region.Euclidian, None,
            int(round(run / dbu)) + 1, None)
        if pairs.is_empty():
            continue

        # Both sides of one gap report, so gaps are merged before counting
        groups = list(pairs.polygons().merged().each())
        gaps = [math.inf] * len(groups)
        for pair in pairs.each():
            owner = [index for index, group in enumerate(groups)
                     if group.inside(pair.first.p1)]
            if not owner:
                raise CheckError("%s: edge pair %s in no group" % (rule, pair))
            gaps[owner[0]] = min(gaps[owner[0]], pair.distance())
        for group, gap in zip(groups, gaps):
            found.append((rule, layer, space, gap * dbu,
                          group.bbox().to_dtype(dbu)))
    return found


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def format_box(box):
    return "(%.3f, %.3f)-(%.3f, %.3f)" % (box.left, box.bottom,
                                          box.right, box.top)


def main(arguments):
    if len(arguments) not in (1, 2):
        raise CheckError("usage: kitrules.py GDS [TOPCELL]")
    path = arguments[0]
    top_name = arguments[1] if len(arguments) == 2 else ""

    names = FRONT_LAYERS + sorted({layer + ".drawing"
                                   for _, layer, _, _, _ in WIDE_RULES})
    layers = kit_layers(names)
    layout, top = read_layout(path, top_name)
    dbu = layout.dbu

    # A stream written with another layer map would otherwise read as clean
    if all(flat_region(layout, top, source).is_empty()
           for source in layers.values()):
        raise CheckError("cell %s holds no shape on the kit layers checked"
                         % top.name)

    areas, tie_count = check_latchup(layout, top, layers)
    wide = check_wide(layout, top, layers)

    print("note: cell %s, %d N+ areas outside NWell, %d contacted ties"
          % (top.name, len(areas), tie_count))
    latchup = [area for area in areas if area[1] > LATCHUP_DISTANCE + 1e-6]
    worst = max((area[1] for area in areas), default=0.0)
    for _, distance, point, _ in areas:
        if point is not None and distance == worst:
            print("note: worst N+ point at (%.3f, %.3f) um" % point)
            break
    for polygon, distance, point, beyond in latchup:
        where = polygon.bbox().to_dtype(dbu)
        if point is None:
            print("violation %s N+ %s: no contacted tie in the cell"
                  % (LATCHUP_RULE, format_box(where)))
            continue
        line = ("violation %s at (%.3f, %.3f) um: %.3f um from the nearest "
                "contacted tie, N+ %s"
                % (LATCHUP_RULE, point[0], point[1], distance,
                   format_box(where)))
        if not beyond.is_empty():
            line += ", beyond %g um %s" % (LATCHUP_DISTANCE,
                                           format_box(beyond.bbox().to_dtype(dbu)))
        print(line)

    for rule, layer, space, gap, box in wide:
        print("violation %s %s at (%.3f, %.3f) um: space %.3f um below "
              "%.2f um, %s" % (rule, layer, box.center().x, box.center().y,
                               gap, space, format_box(box)))

    print("lub_violations = %d" % len(latchup))
    print("lub_worst_um = %.3f" % worst)
    print("wide_space_violations = %d" % len(wide))
    return 1 if latchup or wide else 0


if __name__ == "__main__":
    try:
        status = main(sys.argv[1:])
    except CheckError as error:
        print("kitrules: %s" % error, file=sys.stderr)
        status = 2
    except Exception as error:
        print("kitrules: internal error: %r" % error, file=sys.stderr)
        status = 2
    sys.exit(status)
