# DELIBERATE TEST BUG: this script damages a layout on purpose. It exists so that the
# guard-ring check can be shown to fail, and it is not part of the product.
# It removes one side of a guard ring from the GDS given on its command line, in place:
# the tap diffusion (Activ), contacts and Metal1 (drawing and pin) between the ring's
# corners. Run it on a copy only.
#
#     python delete_ring_segment.py GDS [bottom|top|left|right]     (default side: left)
import os
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db

LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
DELETED = ("Activ.drawing", "Cont.drawing", "Metal1.drawing", "Metal1.pin")
SIDES = ("bottom", "top", "left", "right")


def fail(message):
    print(f"delete_ring_segment: {message}", file=sys.stderr)
    sys.exit(1)


def layer_numbers():
    lyp = Path(os.environ.get("PDK_ROOT", "")) / LYP
    if not lyp.is_file():
        fail(f"the kit's layer properties {lyp} are missing (is PDK_ROOT set?)")
    sources = {p.findtext("name"): p.findtext("source") or ""
               for p in ET.parse(lyp).getroot().iter("properties")}
    numbers = {}
    for name in DELETED:
        m = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", sources.get(name, "").strip())
        if not m:
            fail(f"{name} is not in {lyp}")
        numbers[name] = (int(m[1]), int(m[2]))
    return numbers


def side_box(gds, layout, top, activ, side):
    # the ring: the Activ polygon with a hole of least area, if there are several
    region = db.Region(top.begin_shapes_rec(activ)).merged(True, 0)
    rings = sorted((p for p in region.each() if p.holes()), key=lambda p: p.area())
    if not rings:
        fail(f"{gds}: no Activ polygon with a hole in {top.name}, so no ring to cut")
    ring = rings[0]
    outer = ring.bbox()
    hull = db.Region(db.Polygon(list(ring.each_point_hull())))
    inner = (hull - db.Region(ring)).bbox()
    return {"bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
            "top": db.Box(inner.left, inner.top, inner.right, outer.top),
            "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
            "right": db.Box(inner.right, inner.bottom, outer.right, inner.top)}[side]


def main(argv):
    if len(argv) not in (1, 2) or (len(argv) == 2 and argv[1] not in SIDES):
        fail(f"usage: delete_ring_segment.py GDS [{'|'.join(SIDES)}]")
    gds, side = Path(argv[0]), argv[1] if len(argv) == 2 else "left"
    if not gds.is_file():
        fail(f"{gds} is missing")
    numbers = layer_numbers()
    layout = db.Layout()
    layout.read(str(gds))
    if len(layout.top_cells()) != 1:
        fail(f"{gds} has {len(layout.top_cells())} top cells, one is needed")
    top = layout.top_cell()
    indexes = {name: layout.find_layer(*numbers[name]) for name in DELETED}
    if indexes["Activ.drawing"] is None:
        fail(f"{gds} has no Activ")
    box = side_box(gds, layout, top, indexes["Activ.drawing"], side)

    # Only shapes of the top cell itself are cut (Magic writes the primitive cells flat); a
    # ring inside a subcell leaves nothing cut, which fails below.
    removed = dict.fromkeys(DELETED, 0)
    for name, index in indexes.items():
        if index is None:
            continue
        shapes = top.shapes(index)
        hit = [s for s in shapes.each_overlapping(box) if not s.is_text()]
        for shape in hit:
            rest = db.Region(shape.polygon) - db.Region(box)
            removed[name] += shape.polygon.area() - rest.area()
            shapes.erase(shape)
            shapes.insert(rest)
    if removed["Activ.drawing"] == 0:
        fail(f"{gds}: no tap diffusion on the {side} side of the ring in {top.name}")

    tmp = gds.with_name(f".{gds.name}.tmp")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(tmp), options)
    os.replace(tmp, gds)
    areas = ", ".join(f"{name} {area * layout.dbu ** 2:.3f} um^2" for name, area in removed.items())
    print(f"{gds}: {side} side of the ring in {top.name} deleted ({areas})")


if __name__ == "__main__":
    main(sys.argv[1:])
