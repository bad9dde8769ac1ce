# Latch-up and wide-metal rules

import argparse
import math
import os
import re
import sys

import klayout.db as db

# Layers as (layer, datatype), from SG13G2 Layout Rules, section 2
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# Wide-metal spacing rules as name, layers, space, width and run in um
# A pair violates when the gap is below the space and one line is wider than
# the width over a parallel run longer than the run. The rules are M1.e and
# M1.f, Mn.e and Mn.f, and TM2.bR of SG13G2 Layout Rules, sections 5.16, 5.17
# and 5.25. TopMetal1 has no such rule.
WIDE_RULES = [
    ("m1_e", [METAL1], 0.22, 0.3, 1.0),
    ("m1_f", [METAL1], 0.60, 10.0, 10.0),
    ("mn_e", [METAL2, METAL3, METAL4, METAL5], 0.24, 0.39, 1.0),
    ("mn_f", [METAL2, METAL3, METAL4, METAL5], 0.60, 10.0, 10.0),
    ("tm2_br", [TOPMETAL2], 5.0, 5.0, 50.0),
]

# Resolution of the LU.b search, um
# The distance printed is at most this much below the exact largest distance.
RESOLUTION = 0.01

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


def progress(text):
    print(f"rules: {text}", file=sys.stderr, flush=True)


# Read the layout and find its one top cell
def read_layout(path):
    if not os.path.exists(path):
        raise RuleError(f"{path} does not exist")
    if not os.path.isfile(path):
        raise RuleError(f"{path} is not a file")
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise RuleError(f"{path} cannot be read: {error.strerror}")
    if head != GDS_HEADER:
        raise RuleError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path} is not a readable GDS file: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise RuleError(f"{path} has several top cells ({names})")
    return layout, tops[0]


# Check that a netlist defines the top cell
def check_netlist(path, name):
    try:
        with open(path, errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        raise RuleError(f"netlist {path} cannot be read: {error.strerror}")
    if not re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}(\s|$)", text):
        raise RuleError(f"netlist {path} has no subcircuit {name}")


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# Convex pieces of a region as lists of points in um
def pieces(region, dbu):
    result = []
    for polygon in region.decompose_convex_to_region().each():
        points = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
        result.append(points)
    return result


def box_of(points):
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return min(xs), min(ys), max(xs), max(ys)


def segment_distance(px, py, ax, ay, bx, by):
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    return math.hypot(px - ax - t * dx, py - ay - t * dy)


# Euclidean distance from a point to a convex polygon, 0 inside
def convex_distance(px, py, points):
    sides = set()
    nearest = math.inf
    count = len(points)
    for index in range(count):
        ax, ay = points[index]
        bx, by = points[(index + 1) % count]
        cross = (bx - ax) * (py - ay) - (by - ay) * (px - ax)
        if cross:
            sides.add(cross > 0)
        nearest = min(nearest, segment_distance(px, py, ax, ay, bx, by))
    return 0.0 if len(sides) < 2 else nearest


class Ties:
    def __init__(self, polygons):
        self.polygons = polygons
        self.boxes = [box_of(points) for points in polygons]

    # Distance to the nearest tie, skipping ties whose box is already farther
    def distance(self, px, py):
        best = math.inf
        order = []
        for index, (left, bottom, right, top) in enumerate(self.boxes):
            dx = max(left - px, 0.0, px - right)
            dy = max(bottom - py, 0.0, py - top)
            order.append((math.hypot(dx, dy), index))
        order.sort()
        for bound, index in order:
            if bound >= best:
                break
            best = min(best, convex_distance(px, py, self.polygons[index]))
            if best == 0.0:
                break
        return best


# Clip a convex polygon to one side of a vertical or horizontal line
def clip(points, axis, value, keep_below):
    result = []
    count = len(points)
    for index in range(count):
        current = points[index]
        following = points[(index + 1) % count]
        inside_current = (current[axis] <= value) if keep_below else (current[axis] >= value)
        inside_following = (following[axis] <= value) if keep_below else (following[axis] >= value)
        if inside_current:
            result.append(current)
        if inside_current != inside_following:
            t = (value - current[axis]) / (following[axis] - current[axis])
            result.append((current[0] + t * (following[0] - current[0]),
                           current[1] + t * (following[1] - current[1])))
    return result


# Farthest point of the N+ area from any tie (LU.b)
def farthest_point(nplus, ties):
    best, where = -1.0, None

    # Start from the vertices, where the farthest point usually lies
    for points in nplus:
        for x, y in points:
            distance = ties.distance(x, y)
            if distance > best:
                best, where = distance, (x, y)

    # Halve each piece until no part can hold a point more than RESOLUTION
    # beyond the best one. The distance to the ties changes by no more than the
    # distance moved, so a part whose centre is d from a tie holds no point
    # farther than d plus its radius.
    evaluated = 0
    for points in nplus:
        stack = [points]
        while stack:
            part = stack.pop()
            if len(part) < 3:
                continue
            cx = sum(x for x, _ in part) / len(part)
            cy = sum(y for _, y in part) / len(part)
            distance = ties.distance(cx, cy)
            evaluated += 1
            if distance > best:
                best, where = distance, (cx, cy)
            radius = max(math.hypot(x - cx, y - cy) for x, y in part)
            if distance + radius <= best + RESOLUTION:
                continue
            left, bottom, right, top = box_of(part)
            axis, middle = (0, (left + right) / 2) if right - left >= top - bottom else (1, (bottom + top) / 2)
            stack.append(clip(part, axis, middle, True))
            stack.append(clip(part, axis, middle, False))
    return best, where, evaluated


# Measure LU.b of SG13G2 Layout Rules, section 7.2.2
# A cell that declares no N+ area (no_nplus) must have none and still carry a
# tie, and then no point lies beyond a tie.
def latchup(layout, top, no_nplus=False):
    dbu = layout.dbu
    activ = flat(layout, top, ACTIV)

    # Derive PWell and nSD as SG13G2 Layout Rules, section 4.2, defines them.
    # PWell is outside NWell and PWell:block or drawn, and nSD is outside pSD
    # and nSD:block or drawn.
    not_pwell = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK)
    pwell_drawn = flat(layout, top, PWELL)
    in_pwell = (activ - not_pwell) + (activ & pwell_drawn)
    psd = flat(layout, top, PSD)
    nsd_drawn = flat(layout, top, NSD)
    nsd_blocked = psd + flat(layout, top, NSD_BLOCK)

    # Take as N+ area all Activ in nSD inside PWell, gates included, and as a
    # tie the Activ in pSD inside PWell that carries at least one contact.
    nplus_region = ((in_pwell - nsd_blocked) + (in_pwell & nsd_drawn)).merged()
    tie_region = (in_pwell & psd).merged().interacting(flat(layout, top, CONT))

    if no_nplus:
        if not nplus_region.is_empty():
            raise RuleError(f"{top.name} has N+ Activ outside NWell, which --no-nplus rules out")
        if tie_region.is_empty():
            raise RuleError(f"{top.name} has no contacted substrate tie")
        progress(f"LU.b: no N+ Activ outside NWell, as declared, and {tie_region.count()} tie pieces")
        return 0.0
    if nplus_region.is_empty():
        raise RuleError(f"{top.name} has no N+ Activ outside NWell, so LU.b cannot be measured")
    if tie_region.is_empty():
        raise RuleError(f"{top.name} has no contacted substrate tie, so LU.b cannot be measured")

    nplus = pieces(nplus_region, dbu)
    ties = Ties(pieces(tie_region, dbu))
    progress(f"LU.b: {len(nplus)} N+ pieces, {len(ties.polygons)} tie pieces")
    distance, where, evaluated = farthest_point(nplus, ties)
    progress(f"LU.b: farthest N+ point at ({where[0]:.3f}, {where[1]:.3f}) um, "
             f"{distance:.3f} um from a tie ({evaluated} points searched)")
    return distance


# Find the polygon of a merged layer that holds a point
def owner(polygons, point):
    for index, polygon in enumerate(polygons):
        if polygon.bbox().contains(point) and polygon.inside(point):
            return index
    return min(range(len(polygons)), key=lambda index: polygons[index].bbox().center().distance(point))


# Find the pairs of facing polygons of one layer that break one rule
def wide_pairs(metal, polygons, dbu, name, space, width, run, unchecked):
    # Keep the parts wider than the width by shrinking and growing by half of it.
    # A line exactly as wide as the width vanishes, as the rule asks. A wide
    # line inside IND is not checked (TM2.bR), but a line there still counts
    # as the neighbour of a wide line outside.
    half = round(width / 2 / dbu)
    lines = metal - unchecked
    wide = lines.sized(-half).sized(half) & lines

    # Report facing edges closer than the space over a run longer than the run.
    # Shielding is turned off because each edge of a wide part lies on an edge
    # of the metal itself, which would shield every pair. An edge of a wide part
    # facing its own polygon is a notch, which counts.
    pairs = wide.separation_check(
        metal, round(space / dbu), False, db.Metrics.Projection, None,
        round(run / dbu) + 1, None, False)

    found = set()
    for pair in pairs.each():
        first = owner(polygons, pair.first.bbox().center())
        second = owner(polygons, pair.second.bbox().center())
        key = (min(first, second), max(first, second))
        if key in found:
            continue
        found.add(key)
        box = pair.bbox()
        progress(f"{name}: gap {pair.distance() * dbu:.3f} um below {space} um from "
                 f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")
    return found


# Count the violations of each rule, and each pair of polygons once in the total
def wide_metal(layout, top):
    counts = {name: 0 for name, *_ in WIDE_RULES}
    total = 0
    layers = dict.fromkeys(layer for _, rule_layers, *_ in WIDE_RULES for layer in rule_layers)
    for layer in layers:
        metal = flat(layout, top, layer)
        unchecked = flat(layout, top, IND) if layer == TOPMETAL2 else db.Region()
        if metal.is_empty():
            continue
        polygons = list(metal.each())
        broken = set()
        for name, rule_layers, space, width, run in WIDE_RULES:
            if layer in rule_layers:
                found = wide_pairs(metal, polygons, layout.dbu, name, space, width, run, unchecked)
                counts[name] += len(found)
                broken |= found
        total += len(broken)
    return counts, total


def main(argv):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="a SPICE netlist that must define the top cell")
    parser.add_argument("--no-nplus", action="store_true",
                        help="the cell holds no N+ Activ outside NWell, only capacitors and resistors")
    arguments = parser.parse_args(argv[1:])

    try:
        layout, top = read_layout(arguments.gds)
        if arguments.netlist:
            check_netlist(arguments.netlist, top.name)
        progress(f"measuring {top.name} in {arguments.gds}")
        distance = latchup(layout, top, arguments.no_nplus)
        counts, total = wide_metal(layout, top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    print(f"lub_distance_um = {distance:.3f}")
    for name, count in counts.items():
        print(f"{name}_violations = {count}")
    print(f"wide_metal_violations = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
