"""Distance from N+ and P+ active to their body ties, against LU.a and LU.b."""

import argparse
import math
import sys

import klayout.db as kdb
import numpy as np

from laven import tech
from laven.checks import CheckError, Measurement, load, region

FINE = 10  # working units per database unit
EXCESS = 1  # working units, finest circle
COARSE = 64  # bracket over excess
BATCH = 1_000_000  # point-edge pairs per batch


# EXACT DISTANCE
def edge_array(polygons):
    return np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in polygons.edges()], dtype=float)


def corner_array(polygons):
    return np.array([[edge.p1.x, edge.p1.y] for edge in polygons.edges()], dtype=float)


def distances(points, edges):
    """Euclidean distance from each point to the nearest of the edges."""
    start, along = edges[:, :2], edges[:, 2:] - edges[:, :2]
    length = np.maximum((along ** 2).sum(axis=1), 1.0)
    nearest = []
    rows = max(1, BATCH // len(edges))
    for first in range(0, len(points), rows):
        offset = points[first:first + rows, None, :] - start[None, :, :]
        share = np.clip((offset * along).sum(axis=2) / length, 0.0, 1.0)
        gap = offset - share[:, :, None] * along
        nearest.append(np.sqrt((gap ** 2).sum(axis=2)).min(axis=1))
    return np.concatenate(nearest)


def farthest_corner(polygons, edges):
    """(distance, point) of the polygon corner farthest from the edges."""
    corners = corner_array(polygons)
    reach = distances(corners, edges)
    index = int(np.argmax(reach))
    return reach[index], corners[index]


# GROWN TIES
# A point outside a polygon is nearest to an edge, and then lies in the band drawn
# outward from that edge, or to a convex corner, and then lies in the fan between
# the two edge normals there; concave corners need nothing. This draws far fewer
# points than Region.minkowski_sum with the whole circle, which took 0.1 s for one
# rectangle at 20 um.
def circle(radius, excess):
    """Corners (x, y) of a polygon around the circle of `radius` that reaches at most `excess` past it."""
    count = 4 * math.ceil(math.pi / math.acos(radius / (radius + excess)) / 4)
    outer = radius / math.cos(math.pi / count)
    angles = [2 * math.pi * step / count for step in range(count)]
    return [(round(outer * math.cos(angle)), round(outer * math.sin(angle))) for angle in angles]


def fan(points, start, end):
    """The part of the circle polygon from angle `start` counter-clockwise to `end`, with its centre."""
    step = 2 * math.pi / len(points)
    first = math.floor(start / step)
    last = math.ceil((start + (end - start) % (2 * math.pi)) / step)
    corners = [points[index % len(points)] for index in range(first, last + 1)]
    return kdb.Polygon([kdb.Point(0, 0)] + [kdb.Point(x, y) for x, y in corners])


def grown(ties, distance, excess):
    """The ties grown by `distance`, reaching at most `excess` farther."""
    points = circle(distance, excess)
    fans = {}
    result = ties.dup()
    for polygon in ties.each():
        for contour in range(polygon.holes() + 1):
            # KLayout runs every contour, hull or hole, with the polygon on its right.
            edges = list(polygon.each_edge(contour))
            for before, after in zip(edges[-1:] + edges[:-1], edges):
                # outward band
                length = math.hypot(after.dx(), after.dy())
                x, y = round(-after.dy() / length * distance), round(after.dx() / length * distance)
                result.insert(kdb.Polygon([after.p1, after.p2, kdb.Point(after.p2.x + x, after.p2.y + y),
                                           kdb.Point(after.p1.x + x, after.p1.y + y)]))

                # fan on a convex corner
                if before.dx() * after.dy() - before.dy() * after.dx() < 0:
                    key = (math.atan2(after.dx(), -after.dy()), math.atan2(before.dx(), -before.dy()))
                    if key not in fans:
                        fans[key] = fan(points, *key)
                    result.insert(fans[key].moved(after.p1.x, after.p1.y))
    return result


def uncovered(areas, ties, distance, excess):
    if distance <= 0:
        return areas - ties
    return areas - grown(ties, distance, excess)


# FARTHEST POINT
# A bisection on the distance d, in whole database units (1 nm), with the ties
# grown by a polygon drawn around a circle of radius d. Whatever that leaves
# uncovered is farther than d; whatever it covers is within d plus the polygon's
# excess, 1/64 of the bracket on d and never under 0.1 nm. Coordinates round to
# 0.1 nm, so the value lies between 0.2 nm below and 1.1 nm above the exact
# Euclidean distance, and the point is the corner, farthest from the ties, of what
# was left uncovered at the bracket's lower end. Every point farther than d plus
# the excess lies in what a test left uncovered, so later tests look only there.
def farthest(areas, ties):
    """(distance, (x, y)) in database units: the point of `areas` farthest from `ties`."""
    # tenths of a nanometre
    scale = kdb.ICplxTrans(float(FINE))
    areas, ties = areas.transformed(scale), ties.transformed(scale)
    edges = edge_array(ties)

    # start from the farthest corner
    reach, spot = farthest_corner(areas, edges)
    low, high = math.ceil(reach / FINE) - 1, None
    step = 1
    suspects = [(0, areas)]
    lowest = None

    # gallop up, then halve
    while high is None or high - low > 1:
        if high is None:
            distance, width = low + step, 2 * step
            step *= 2
        else:
            distance, width = (low + high) // 2, high - low
        excess = max(EXCESS, width * FINE // COARSE)

        # only what is still uncovered
        _, candidates = max((pair for pair in suspects if pair[0] <= distance), key=lambda pair: pair[0])
        near = ties.interacting(candidates.extents(distance * FINE + excess + 1))
        left = uncovered(candidates, near, distance * FINE, excess)
        if left.is_empty():
            high = distance if excess == EXCESS else distance + math.ceil(excess / FINE)
        else:
            low, lowest = distance, left
            suspects.append((distance + excess / FINE, left))

    if lowest is not None:
        _, spot = farthest_corner(lowest, edges)
    return high, (spot[0] / FINE, spot[1] / FINE)


# RULES
def tie_distance(cell, rule, bodies, dbu, untied, absent):
    """One measurement over (areas, ties) pairs, one pair a body: the substrate or an n-well."""
    limit = tech.rule(rule)
    worst = None
    for areas, ties in bodies:
        if areas.is_empty():
            continue
        # untied body
        if ties.is_empty():
            x, y = min(tuple(point) for point in corner_array(areas))
            return Measurement(cell, rule, math.inf, limit, "max", where=(x * dbu, y * dbu), note=untied)
        distance, (x, y) = farthest(areas, ties)
        if worst is None or distance > worst[0]:
            worst = (distance, (x * dbu, y * dbu))
    if worst is None:
        return Measurement(cell, rule, None, limit, "max", note=absent)
    return Measurement(cell, rule, worst[0] * dbu, limit, "max", where=worst[1])


def measure(path, cell=None):
    """LU.a and LU.b of the cell in the GDS file at `path`."""
    layout, top = load(path, cell)
    activ, implant, well, cuts = (region(top, name) for name in ("Activ", "pSD", "NWell", "Cont"))

    # Activ is taken whole, channels under GatPoly included: the body under a gate
    # needs its tie as much as the source and drain beside it do.
    n_plus = activ - implant
    p_plus = activ & implant

    # ties carry a contact
    substrate_ties = (p_plus - well).overlapping(cuts)
    well_ties = (n_plus & well).overlapping(cuts)

    # Each n-well is a body of its own, held only by ties inside it; the substrate is one body.
    wells = [kdb.Region(polygon) for polygon in well.each()]
    in_wells = [(p_plus & one, well_ties & one) for one in wells]
    return [
        tie_distance(top.name, "LU.a", in_wells, layout.dbu, "no n-well tie", "no P+ active in an n-well"),
        tie_distance(top.name, "LU.b", [(n_plus - well, substrate_ties)], layout.dbu,
                     "no substrate tie", "no N+ active outside an n-well"),
    ]


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laven.checks.latchup")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    arguments = parser.parse_args(argv)

    failed = False
    for path in arguments.gds:
        try:
            measurements = measure(path)
        except (CheckError, tech.KitError) as error:
            print(f"latchup: {error}", file=sys.stderr)
            failed = True
            continue

        for m in measurements:
            print(m.line())
        failed = failed or not all(m.passed for m in measurements)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
