"""Guard rings in a GDS: every device of the top cell inside a closed tap ring of its kind.

An NMOS gate (GatPoly over Activ outside NWell) or a poly resistor body (the kit's PolyRes
marker, which Magic draws over an rppd body) on the substrate needs a ptap ring (Activ under pSD, outside NWell), a PMOS gate or a
body inside NWell an ntap ring (Activ in NWell, without pSD). A ring is
closed when its merged tap diffusion is one polygon whose hole holds the gates. The ring must
carry contacts on each of its four sides and a closed Metal1 ring over its diffusion.
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

from . import gds
from .files import FlowError

LAYERS = ("Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "PolyRes")
# gates closer than this are reported as one group
GROUP_UM = 2.0
# how far out from its gates the diffusion of an open ring is looked for, to name the side
SEARCH_UM = 5.0
USAGE = "usage: python -m thalcml.ringcheck GDS..."


class RingError(FlowError):
    """A GDS that cannot be judged: missing, empty, not GDS, no single top cell, no devices."""


def layers() -> dict:
    """(layer, datatype) of each drawing layer the check reads, from the kit's layer properties."""
    return gds.drawing(LAYERS, RingError)


def top_cell(path: Path):
    return gds.top_cell(path, RingError)


def merged(region: db.Region) -> db.Region:
    # Corners that only touch do not join: a ring held together at a point is open.
    return region.merged(True, 0)


def rings(tap: db.Region):
    """Each closed ring in a tap region, as (ring, hole): a merged polygon and one of its holes."""
    for polygon in merged(tap).each():
        ring = db.Region(polygon)
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        for hole in merged(hull - ring).each():
            yield ring, db.Region(hole)


def encloses(shapes: db.Region, gates: db.Region) -> bool:
    return any(gates.not_inside(hole).is_empty() for _, hole in rings(shapes))


def gaps(shapes: db.Region, inner: db.Box) -> list:
    """Sides of the inner box whose band, out to the edge of the shapes, the shapes leave open.

    The shapes in each band are projected on the band's length: the bottom band on x, from
    the left to the right end of the shapes, and so on.
    """
    outer = shapes.bbox()
    bands = {"bottom": (outer.left, outer.bottom, outer.right, inner.bottom),
             "top": (outer.left, inner.top, outer.right, outer.top),
             "left": (outer.left, outer.bottom, inner.left, outer.top),
             "right": (inner.right, outer.bottom, outer.right, outer.top)}
    sides = []
    for side, (x0, y0, x1, y1) in bands.items():
        if x1 <= x0 or y1 <= y0:
            sides.append(side)
            continue
        along_x = side in ("bottom", "top")
        pieces = merged(shapes & db.Region(db.Box(x0, y0, x1, y1)))
        spans = sorted((b.left, b.right) if along_x else (b.bottom, b.top)
                       for b in (p.bbox() for p in pieces.each()))
        # Two pieces that only meet end to end did not merge, so a gap lies between them.
        reach, end = (x0, x1) if along_x else (y0, y1)
        for k, (low, high) in enumerate(spans):
            if low > reach or (k and low == reach):
                break
            reach = max(reach, high)
        if reach < end:
            sides.append(side)
    return sides


def side_boxes(inner: db.Box, outer: db.Box) -> dict:
    """The four sides of a ring between its hole and its outline, corners left out."""
    return {"bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
            "top": db.Box(inner.left, inner.top, inner.right, outer.top),
            "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
            "right": db.Box(inner.right, inner.bottom, outer.right, inner.top)}


def open_sides(shapes: db.Region, gates: db.Region) -> str:
    sides = gaps(shapes, gates.bbox())
    if not sides:
        return "does not close around them (no side's projection shows the gap)"
    return f"is open on the {' and '.join(sides)} side"


def ring_faults(ring: db.Region, hole: db.Region, gates: db.Region, shapes: dict) -> list:
    """What is wrong with a closed tap ring around the gates: diffusion joined to the devices',
    Metal1 not closed, a side without contacts."""
    faults = []
    if not (shapes["Activ"].interacting(gates) & ring).is_empty():
        faults.append("joins the diffusion of the devices it holds")

    # Metal1 between the ring's outline and its hole: straps inside the hole stay out of it
    metal = merged(shapes["Metal1"] & (db.Region(ring.bbox()) - hole))
    if metal.is_empty():
        faults.append("has no Metal1 over it")
    elif not encloses(metal, gates):
        faults.append(f"has Metal1 that {open_sides(metal, gates)}")

    contacts = shapes["Cont"].inside(ring & shapes["Metal1"])
    for side, box in side_boxes(hole.bbox(), ring.bbox()).items():
        if box.empty() or (contacts & db.Region(box)).is_empty():
            faults.append(f"has no contacts on its {side} side")
    return faults


def groups(loose: db.Region, tap: db.Region, dbu: float):
    """Gates in no closed ring, in groups: gates near each other, joined by every other such
    gate within the outline of the tap diffusion around them (the rows of one open ring)."""
    grow, search = round(GROUP_UM / 2 / dbu), round(SEARCH_UM / dbu)
    left = loose
    while not left.is_empty():
        seed = next(iter(merged(left.sized(grow)).each()))
        group = left.interacting(db.Region(seed))
        near = tap & db.Region(group.bbox().enlarged(search))
        if not near.is_empty():
            group = left.interacting(db.Region(near.bbox() + group.bbox()))
        left = left.not_interacting(group)
        yield group


def um(box: db.Box, dbu: float) -> str:
    return "({:.3f}, {:.3f}; {:.3f}, {:.3f}) um".format(
        *(v * dbu for v in (box.left, box.bottom, box.right, box.top)))


def check(path) -> list:
    """Every fault of the guard rings in one GDS, each as a line naming the cell; [] if clean."""
    path = Path(path)
    layout, top = top_cell(path)
    dbu = layout.dbu
    shapes = {}
    for name, (number, datatype) in layers().items():
        index = layout.find_layer(number, datatype)
        shapes[name] = merged(db.Region() if index is None
                              else db.Region(top.begin_shapes_rec(index)))
    activ, nwell, psd = shapes["Activ"], shapes["NWell"], shapes["pSD"]
    gates = merged(shapes["GatPoly"] & activ)
    bodies = merged(shapes["PolyRes"] - activ)
    if gates.is_empty() and bodies.is_empty():
        raise RingError(f"{path}: {top.name} has no devices (no GatPoly over Activ, no "
                        "PolyRes resistor body), so there is nothing to check")

    taps = {"ptap": merged((activ & psd) - nwell), "ntap": merged((activ & nwell) - psd)}
    devices = [("NMOS gates", merged(gates - nwell), "ptap", "ntap"),
               ("PMOS gates", merged(gates & nwell), "ntap", "ptap"),
               ("resistor bodies", merged(bodies - nwell), "ptap", "ntap"),
               ("resistor bodies in NWell", merged(bodies & nwell), "ntap", "ptap")]
    faults = []
    for what, kind_gates, kind, other in devices:
        loose = kind_gates
        for ring, hole in rings(taps[kind]):
            inside = kind_gates.inside(hole)
            if inside.is_empty():
                continue
            loose = loose.not_inside(hole)
            where = f"the {kind} ring around the {what} at {um(inside.bbox(), dbu)}"
            faults += [f"{top.name}: {where} {fault}"
                       for fault in ring_faults(ring, hole, inside, shapes)]

        for group in groups(loose, taps[kind], dbu):
            box = group.bbox()
            near = taps[kind] & db.Region(box.enlarged(round(SEARCH_UM / dbu)))
            where = f"the {what} at {um(box, dbu)}"
            if near.is_empty():
                fault = f"no {kind} ring around {where}"
            else:
                fault = f"the {kind} ring around {where} {open_sides(near, group)}"
            if encloses(taps[other], group):
                fault += f" (they lie in a closed {other} ring, the wrong kind)"
            faults.append(f"{top.name}: {fault}")
    return faults


def main(argv: list) -> int:
    def judge(path):
        faults = check(path)
        return faults or ["clean (every device in a closed guard ring of its kind, contacted on "
                          "four sides, closed Metal1 over it)"], not faults
    return gds.each_file(argv, USAGE, "ringcheck", judge)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
