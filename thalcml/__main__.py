"""python -m thalcml VERB: the flow's steps for the primitive test cells.

  primitives   generate every test cell: build/tcl/CELL.tcl, build/xschem/CELL.sym/.sch,
               and build/area.tsv (each cell's own area report)
  layout       Magic on every build/tcl/CELL.tcl -> build/mag/CELL.mag, build/gds/CELL.gds
  netlists     xschem on every build/xschem/CELL.sch -> build/netlist/CELL.spice
"""
from __future__ import annotations

import sys
from pathlib import Path

from . import magic, testcells, xschem
from .cell import LayoutError
from .files import FlowError, write_atomic

BUILD = Path("build")


def primitives() -> None:
    cells = testcells.cells()          # every cell is drawn before anything is written
    rows = ["cell\tarea_um2"]
    for c in cells:
        write_atomic(BUILD / "tcl" / f"{c.name}.tcl", magic.tcl(c, "python -m thalcml primitives"))
        xschem.write_sym(c, BUILD / "xschem" / f"{c.name}.sym")
        xschem.write_sch(c, BUILD / "xschem" / f"{c.name}.sch")
        rows.append(f"{c.name}\t{c.area_um2:.4f}")
        print(f"{c.name}: {c.area_um2:.3f} um^2")
    write_atomic(BUILD / "area.tsv", "\n".join(rows) + "\n")


def layout() -> None:
    names = [c.name for c in testcells.cells()]
    for name in names:
        magic.run(name, BUILD / "tcl" / f"{name}.tcl", BUILD / "mag", BUILD / "gds",
                  BUILD / "tmp")
        print(f"{name}: build/gds/{name}.gds")


def netlists() -> None:
    for c in testcells.cells():
        out = xschem.netlist(BUILD / "xschem" / f"{c.name}.sch",
                             BUILD / "netlist" / f"{c.name}.spice", [BUILD / "xschem"])
        print(f"{c.name}: {out}")


VERBS = {"primitives": primitives, "layout": layout, "netlists": netlists}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in VERBS:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        VERBS[argv[0]]()
    except (LayoutError, FlowError) as e:
        print(f"thalcml {argv[0]}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
