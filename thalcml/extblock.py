"""EXTBlock over the rppd resistors of a GDS, which the kit's Magic output leaves out.

The kit's KLayout LVS deck recognises an rppd only under EXTBlock, and its DRC checks Rppd.d,
so the GDS handed to signoff and to the deck gets it here: every rppd body (PolyRes) and the
poly heads that touch it, grown by Rppd.d, with gaps under EXTB.b filled.
"""
from __future__ import annotations

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from . import gds
from . import rules as R
from .files import FlowError

USAGE = "usage: python -m thalcml.extblock GDS..."


def add(path) -> int:
    """Add EXTBlock over every rppd of the GDS's one top cell, in place; returns the count of
    rppd bodies. A GDS with no rppd body is refused: the caller draws one."""
    path = Path(path)
    layout, top = gds.top_cell(path, what="the EXTBlock step")
    layers = gds.drawing(("GatPoly", "PolyRes", "EXTBlock"))

    def region(spec):
        index = layout.find_layer(*spec)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    bodies = region(layers["PolyRes"]).merged()
    if bodies.is_empty():
        raise FlowError(f"{path}: {top.name} holds no rppd body (PolyRes "
                        f"{layers['PolyRes'][0]}/{layers['PolyRes'][1]}), where the cell draws one")
    nm = 0.001 / layout.dbu
    poly = region(layers["GatPoly"]).interacting(bodies) + bodies
    half_gap = round(R.EXTB_B // 2 * nm)
    block = poly.sized(round(R.RPPD_D * nm)).sized(half_gap).sized(-half_gap)
    target = layout.layer(*layers["EXTBlock"])
    block = (block + db.Region(top.shapes(target))).merged()
    top.shapes(target).clear()
    top.shapes(target).insert(block)

    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".gds")
    os.close(fd)
    try:
        layout.write(tmp)
        os.replace(tmp, path)
    except BaseException:
        os.unlink(tmp)
        raise
    return bodies.count()


def main(argv: list) -> int:
    return gds.each_file(argv, USAGE, "extblock",
                         lambda path: ([f"EXTBlock over {add(path)} rppd bodies"], True))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
