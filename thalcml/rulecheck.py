"""LU.b and the wide-line spaces of the metals in a GDS, measured as "SG13G2 Layout Rules"
words them rather than as the kit's deck approximates them."""
from __future__ import annotations

import math
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db
import numpy as np
from scipy.spatial import Delaunay, QhullError

from . import gds, rules
from .files import FlowError

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")
LAYERS = ("Activ", "pSD", "NWell") + METALS
USAGE = "usage: python -m thalcml.rulecheck GDS..."

LU_B = rules.LU_B

# (rule, layers, line wider than, parallel run above, min. space), from thalcml.rules
WIDE = (
    ("M1.e", ("Metal1",), rules.M1_WIDE, rules.M1_E_RUN, rules.M1_E),
    ("M1.f", ("Metal1",), rules.M1_F_WIDE, rules.M1_F_RUN, rules.M1_F),
    ("Mn.e", METALS[1:5], rules.MN_WIDE, rules.MN_E_RUN, rules.MN_E),
    ("Mn.f", METALS[1:5], rules.MN_F_WIDE, rules.MN_F_RUN, rules.MN_F),
    ("TM2.bR", ("TopMetal2",), rules.TM2_WIDE, rules.TM2_BR_RUN, rules.TM2_BR),
)

# Points found by the Delaunay step are in floating point: one farther than the radius by
# less than this many grid units counts as within it.
SLACK = 1e-6
# region edges taken at a time against every bisector
CHUNK = 256


class Report(NamedTuple):
    """A cell's figures in um keyed by (rule, layer), None where a note says why there is
    none, the metals it draws, and its faults, each a line naming the cell."""
    cell: str
    figures: dict
    notes: dict
    drawn: tuple
    faults: list


class RuleError(FlowError):
    """A GDS that cannot be judged: missing, empty, not GDS, no single top cell, no shapes."""


def layers() -> dict:
    """(layer, datatype) of each drawing layer the check reads, from the kit's layer properties."""
    return gds.drawing(LAYERS, RuleError)


def units(nm: int, dbu: float) -> int:
    steps = nm / (dbu * 1000)
    if abs(steps - round(steps)) > 1e-9:
        raise RuleError(f"{nm} nm is not a whole number of database units of {dbu} um")
    return round(steps)


def um(box: db.Box, dbu: float) -> str:
    return "({:.3f}, {:.3f}; {:.3f}, {:.3f}) um".format(
        *(v * dbu for v in (box.left, box.bottom, box.right, box.top)))


# LU.b

def tie_boxes(ties: db.Region, cell: str, dbu: float) -> list:
    boxes = []
    for polygon in ties.merged().decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            raise RuleError(f"{cell}: the substrate tie at {um(polygon.bbox(), dbu)} is not "
                            "Manhattan, and LU.b is measured on Manhattan ties only")
        boxes.append(polygon.bbox())
    return boxes


def corner_sites(boxes: list):
    """Tie corners and the pairs and triangles of their Delaunay triangulation."""
    sites = np.unique(np.array([(x, y) for b in boxes for x in (b.left, b.right)
                                for y in (b.bottom, b.top)], dtype=float), axis=0)
    try:
        triangles = Delaunay(sites).simplices
    except QhullError as e:
        raise RuleError(f"the Delaunay triangulation of the tie corners failed: {e}") from None
    pairs = np.unique(np.sort(np.concatenate(
        [triangles[:, [0, 1]], triangles[:, [1, 2]], triangles[:, [0, 2]]]), axis=1), axis=0)
    a, b, c = (sites[triangles[:, k]] for k in range(3))
    d = 2 * ((a[:, 0] - c[:, 0]) * (b[:, 1] - c[:, 1]) - (b[:, 0] - c[:, 0]) * (a[:, 1] - c[:, 1]))
    ac, bc = ((a - c) ** 2).sum(axis=1), ((b - c) ** 2).sum(axis=1)
    keep = d != 0
    centres = c[keep] + np.stack(
        [ac * (b[:, 1] - c[:, 1]) - bc * (a[:, 1] - c[:, 1]),
         bc * (a[:, 0] - c[:, 0]) - ac * (b[:, 0] - c[:, 0])], axis=1)[keep] / d[keep, None]
    return sites, pairs, centres


def candidates(rest: db.Region, sites, pairs, centres):
    """Points of the region where its distance to the nearest site can peak: its vertices,
    the crossings of its edges with the bisectors of neighbouring sites, and the Voronoi
    vertices inside it."""
    points, starts, ends = [], [], []
    for polygon in rest.each():
        for edge in polygon.each_edge():
            starts.append((edge.p1.x, edge.p1.y))
            ends.append((edge.p2.x, edge.p2.y))
    starts, ends = np.array(starts, dtype=float), np.array(ends, dtype=float)
    points.append(starts)

    s, t = sites[pairs[:, 0]], sites[pairs[:, 1]]
    normal, middle = t - s, (s + t) / 2
    for k in range(0, len(starts), CHUNK):
        start, along = starts[k:k + CHUNK], ends[k:k + CHUNK] - starts[k:k + CHUNK]
        with np.errstate(divide="ignore", invalid="ignore"):
            u = (-((start[:, None, :] - middle[None]) * normal[None]).sum(axis=2)
                 / (along[:, None, :] * normal[None]).sum(axis=2))
        edge, pair = np.nonzero((u > 0) & (u < 1))
        points.append(start[edge] + u[edge, pair, None] * along[edge])

    shapes = [db.DPolygon(p) for p in rest.each()]
    inside = [c for c in centres
              if any(p.inside(db.DPoint(*c)) for p in shapes)]
    if inside:
        points.append(np.array(inside))
    return np.concatenate(points)


def beyond(nplus: db.Region, boxes: list, sites, pairs, centres, r: int):
    """A point of the N+ Activ farther than r from every tie, or None."""
    # A tie box grown by r is the box widened by r, the box heightened by r, and a disc of
    # radius r on each corner. So the N+ Activ left outside the widened and heightened boxes
    # is within r only if within r of a tie corner, and its farthest point from the corners
    # is one of its vertices, a crossing of its edges with a bisector of two corners, or a
    # Voronoi vertex of the corners: the distance to a tie, not to its nearest edge, is
    # judged at every point of the N+ Activ.
    crosses = db.Region()
    for b in boxes:
        crosses.insert(db.Box(b.left - r, b.bottom, b.right + r, b.top))
        crosses.insert(db.Box(b.left, b.bottom - r, b.right, b.top + r))
    rest = nplus - crosses
    if rest.is_empty():
        return None
    points = candidates(rest, sites, pairs, centres)
    nearest = np.full(len(points), np.inf)
    for site in sites:
        nearest = np.minimum(nearest, ((points - site) ** 2).sum(axis=1))
    k = int(np.argmax(nearest))
    if math.sqrt(nearest[k]) <= r + SLACK:
        return None
    return tuple(points[k])


def farthest(nplus: db.Region, boxes: list, sites, pairs, centres):
    """(d, point): d the least whole number of grid units that every part of the N+ Activ
    lies within from a tie, and a point of it farther than d - 1."""
    box = nplus.bbox() + db.Region(boxes).bbox()
    low, high = -1, math.ceil(math.hypot(box.width(), box.height()))
    point = None
    while high - low > 1:
        middle = (low + high) // 2
        found = beyond(nplus, boxes, sites, pairs, centres, middle)
        if found is None:
            high = middle
        else:
            low, point = middle, found
    return high, point


def latchup(shapes: dict, cell: str, dbu: float):
    """(worst distance in um, None without N+ Activ or inf without a tie, and the faults)."""
    activ, psd, nwell = shapes["Activ"], shapes["pSD"], shapes["NWell"]
    nplus = ((activ - psd) - nwell).merged()
    ties = ((activ & psd) - nwell).merged()
    if nplus.is_empty():
        return None, []
    limit = units(LU_B, dbu)
    if ties.is_empty():
        return math.inf, [f"{cell}: LU.b: no substrate tie (pSD Activ outside NWell), so the "
                          f"N+ Activ at {um(nplus.bbox(), dbu)} has none within "
                          f"{LU_B / 1000:g} um"]

    boxes = tie_boxes(ties, cell, dbu)
    sites, pairs, centres = corner_sites(boxes)
    worst, _ = farthest(nplus, boxes, sites, pairs, centres)
    faults = []
    if worst > limit:
        for polygon in nplus.each():
            part = db.Region(polygon)
            if beyond(part, boxes, sites, pairs, centres, limit) is None:
                continue
            d, (x, y) = farthest(part, boxes, sites, pairs, centres)
            faults.append(f"{cell}: LU.b: the N+ Activ at {um(polygon.bbox(), dbu)} reaches "
                          f"{d * dbu:.3f} um from the nearest substrate tie (near "
                          f"({x * dbu:.3f}, {y * dbu:.3f}) um), over {LU_B / 1000:g} um")
    return worst * dbu, faults


# wide-line spaces

def outward(edge: db.Edge):
    """Unit normal pointing away from the metal: the interior lies right of an edge."""
    dx, dy = (int(math.copysign(1, v)) if v else 0 for v in (edge.dx(), edge.dy()))
    return -dy, dx


def frame(edge: db.Edge, normal, near: int, far: int) -> db.Box:
    """The box along the edge from distance near to distance far on the side of the normal."""
    nx, ny = normal
    if nx:
        x = edge.p1.x
        return db.Box(min(x + nx * near, x + nx * far), min(edge.p1.y, edge.p2.y),
                      max(x + nx * near, x + nx * far), max(edge.p1.y, edge.p2.y))
    y = edge.p1.y
    return db.Box(min(edge.p1.x, edge.p2.x), min(y + ny * near, y + ny * far),
                  max(edge.p1.x, edge.p2.x), max(y + ny * near, y + ny * far))


def runs(metal: db.Region, edge: db.Edge, normal, depth: int):
    """(space, start, end) of each piece of metal closer than depth in front of the edge:
    its least distance from the edge and the span it covers along the edge."""
    nx, ny = normal
    found = []
    for piece in (metal & db.Region(frame(edge, normal, 0, depth))).merged().each():
        b = piece.bbox()
        if nx:
            space = b.left - edge.p1.x if nx > 0 else edge.p1.x - b.right
            found.append((space, b.bottom, b.top))
        else:
            space = b.bottom - edge.p1.y if ny > 0 else edge.p1.y - b.top
            found.append((space, b.left, b.right))
    return found


def facing(metal_edges: list, edge: db.Edge, normal) -> list:
    """Distances of the metal edges in front of the edge that face it."""
    nx, ny = normal
    low, high = sorted((edge.p1.y, edge.p2.y) if nx else (edge.p1.x, edge.p2.x))
    found = set()
    for other in metal_edges:
        if (other.dx(), other.dy()) == (0, 0) or other.dx() * edge.dy() != other.dy() * edge.dx():
            continue
        if other.dx() * edge.dx() + other.dy() * edge.dy() >= 0:
            continue
        a, b = sorted((other.p1.y, other.p2.y) if nx else (other.p1.x, other.p2.x))
        if min(b, high) <= max(a, low):
            continue
        distance = (other.p1.x - edge.p1.x) * nx + (other.p1.y - edge.p1.y) * ny
        if distance > 0:
            found.add(distance)
    return sorted(found)


def span(edge: db.Edge, normal, start: int, end: int) -> db.Edge:
    """The part of the edge from start to end along it."""
    if normal[0]:
        return db.Edge(edge.p1.x, start, edge.p1.x, end)
    return db.Edge(start, edge.p1.y, end, edge.p1.y)


def line_width(metal: db.Region, part: db.Edge, normal, reach: int) -> int:
    """Least depth of the metal behind the part of an edge."""
    inward = (-normal[0], -normal[1])
    box = frame(part, inward, 0, reach)
    gaps = runs(db.Region(box) - metal, part, inward, reach)
    return min((space for space, _, _ in gaps), default=reach)


def spacing(metal: db.Region, rule: str, layer: str, wide_nm: int, run_nm: int,
            space_nm: int, cell: str, dbu: float):
    """(least space in um, or None with the reason, and the faults) of one wide-line rule on
    one layer. The least space is the least distance within which a piece of metal runs
    beside a wide line for more than the run."""
    half, run, limit = units(wide_nm, dbu) // 2, units(run_nm, dbu), units(space_nm, dbu)
    if units(wide_nm, dbu) % 2:
        raise RuleError(f"{rule}: half of {wide_nm} nm is not on the grid of {dbu} um")
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, f"no line wider than {wide_nm / 1000:g} um", []

    # a slanted edge would be cut off the grid where a strip clips it
    metal_edges = list(metal.edges().each())
    for edge in metal_edges:
        if edge.dx() and edge.dy():
            raise RuleError(f"{cell}: the {layer} edge from ({edge.p1.x * dbu:.3f}, "
                            f"{edge.p1.y * dbu:.3f}) to ({edge.p2.x * dbu:.3f}, "
                            f"{edge.p2.y * dbu:.3f}) um is not Manhattan, and wide-line spaces "
                            "are measured on Manhattan layers only")
    edges = (wide.edges() & metal.edges()).merged()
    box = metal.bbox()
    reach = box.width() + box.height()
    least, faults, seen = None, [], set()
    for edge in edges.each():
        normal = outward(edge)
        for space, start, end in runs(metal, edge, normal, limit):
            if end - start <= run:
                continue
            part = span(edge, normal, start, end)
            place = frame(part, normal, 0, space)
            if (place.left, place.bottom, place.right, place.top) in seen:
                continue
            seen.add((place.left, place.bottom, place.right, place.top))
            width = line_width(metal, part, normal, reach)
            faults.append(f"{cell}: {rule}: {layer} space {space * dbu:.3f} um beside a "
                          f"{width * dbu:.3f} um wide line over a {(end - start) * dbu:.3f} um "
                          f"run at {um(place, dbu)}, under {space_nm / 1000:g} um")

        for distance in facing(metal_edges, edge, normal):
            if least is not None and distance >= least:
                break
            if any(e - s > run for _, s, e in runs(metal, edge, normal, distance + 1)):
                least = distance
                break
    if least is None:
        return None, (f"no run above {run_nm / 1000:g} um beside a line wider than "
                      f"{wide_nm / 1000:g} um"), faults
    return least * dbu, None, faults


def check(path) -> Report:
    """Every figure and fault of one GDS; its faults are [] if it is clean."""
    path = Path(path)
    layout, top = gds.top_cell(path, RuleError, "the rule check")
    dbu = layout.dbu
    shapes = {}
    for name, (number, datatype) in layers().items():
        index = layout.find_layer(number, datatype)
        shapes[name] = (db.Region() if index is None
                        else db.Region(top.begin_shapes_rec(index))).merged()
    if all(region.is_empty() for region in shapes.values()):
        raise RuleError(f"{path}: {top.name} has no shapes on {', '.join(LAYERS)}, so there "
                        "is nothing to check")

    drawn = tuple(layer for layer in METALS if not shapes[layer].is_empty())
    report = Report(top.name, {}, {}, drawn, [])
    worst, faults = latchup(shapes, top.name, dbu)
    report.figures[("LU.b", "Activ")] = worst
    report.notes[("LU.b", "Activ")] = ("no N+ Activ outside NWell" if worst is None
                                       else "no substrate tie" if worst == math.inf else None)
    report.faults.extend(faults)
    for rule, names, wide_nm, run_nm, space_nm in WIDE:
        for layer in names:
            least, note, faults = spacing(shapes[layer], rule, layer, wide_nm, run_nm,
                                          space_nm, top.name, dbu)
            report.figures[(rule, layer)] = least
            report.notes[(rule, layer)] = note
            report.faults.extend(faults)
    return report


def lines(report: Report) -> list:
    """A line for LU.b and one a drawn metal, each figure against its limit or why it has
    none, and one naming the metals not drawn."""
    limits = {rule: space for rule, _, _, _, space in WIDE}
    worst = report.figures[("LU.b", "Activ")]
    out = [f"{report.cell}: LU.b " + (report.notes[("LU.b", "Activ")] or
           f"worst distance {worst:.3f} um to a substrate tie (limit {LU_B / 1000:g} um)")]
    for layer in METALS:
        if layer not in report.drawn:
            continue
        parts = []
        for rule, names, _, _, _ in WIDE:
            if layer in names:
                least = report.figures[(rule, layer)]
                parts.append(f"{rule} " + (report.notes[(rule, layer)] or
                             f"least space {least:.3f} um beside a wide line (limit "
                             f"{limits[rule] / 1000:g} um)"))
        out.append(f"{report.cell}: {layer}: {'; '.join(parts)}")
    bare = [layer for layer in METALS if layer not in report.drawn]
    if bare:
        out.append(f"{report.cell}: no shapes on {', '.join(bare)}")
    return out


def main(argv: list) -> int:
    def judge(path):
        report = check(path)
        clean = [] if report.faults else [
            "clean (LU.b, and the wide-line spaces of Metal1 to Metal5 and TopMetal2)"]
        return lines(report) + report.faults + clean, not report.faults
    return gds.each_file(argv, USAGE, "rulecheck", judge)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
