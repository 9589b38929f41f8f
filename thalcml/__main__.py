"""The commands of the package, as `python -m thalcml VERB`: the flow's steps for the primitive
test cells and the prescaler's schematics, and the commands that end in a report."""
from __future__ import annotations

import sys
from pathlib import Path

from . import klvs as kit_lvs
from . import commands, extblock, magic, sizing, testcells, xschem
from .cell import LayoutError
from .files import FlowError, write_atomic
from .primitives.load import holds_rppd

BUILD = Path("build")
SCHEMATICS = Path("xschem")
USAGE = "\n       ".join(["usage: python -m thalcml primitives|layout|netlists|klvs|schematics",
                          sizing.COMMAND, commands.BENCH_LINE, commands.PRESCALER_LINE,
                          commands.CROSSINGS_LINE])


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
    for c in testcells.cells():
        # the kit's Magic output has no EXTBlock over rppd: it is added before the GDS moves in
        amend = extblock.add if holds_rppd(c) else None
        magic.run(c.name, BUILD / "tcl" / f"{c.name}.tcl", BUILD / "mag", BUILD / "gds",
                  BUILD / "tmp", amend=amend)
        print(f"{c.name}: build/gds/{c.name}.gds")


def netlists() -> None:
    # the simulation netlist, and beside it the LVS form the kit's KLayout deck reads
    for c in testcells.cells():
        sch = BUILD / "xschem" / f"{c.name}.sch"
        out = xschem.netlist(sch, BUILD / "netlist" / f"{c.name}.spice", [BUILD / "xschem"])
        lvs = xschem.netlist(sch, BUILD / "netlist" / f"{c.name}.lvs.spice",
                             [BUILD / "xschem"], lvs=True)
        print(f"{c.name}: {out}, {lvs}")


def klvs() -> None:
    failed = []
    for c in testcells.cells():
        try:
            kit_lvs.run(c.name, BUILD / "gds" / f"{c.name}.gds",
                        BUILD / "netlist" / f"{c.name}.lvs.spice", BUILD / "klvs" / c.name)
            print(f"{c.name}: the kit's LVS deck matches")
        except kit_lvs.LvsError as e:
            failed.append(c.name)
            print(f"{c.name}: {e}", file=sys.stderr)
    if failed:
        raise FlowError(f"{len(failed)} of {len(testcells.cells())} cells fail the kit's "
                        f"LVS deck: {', '.join(failed)}")


def schematics() -> None:
    # the parts before the top, so that a broken part stops the run before the cell that holds it
    for cell in ("scl_latch", "msdff", "bias", "clock_shift", "prescaler"):
        out = xschem.netlist(SCHEMATICS / f"{cell}.sch", BUILD / "netlist" / f"{cell}.spice")
        print(f"{cell}: {out}")


VERBS = {"primitives": primitives, "layout": layout, "netlists": netlists, "klvs": klvs,
         "schematics": schematics}
# each prints its own usage and returns 2 on words it does not take
COMMANDS = {"sizing": commands.sizing_main, "bench": commands.bench_main,
            "prescaler": commands.prescaler_main, "crossings": commands.crossings_main}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in COMMANDS:
        return COMMANDS[argv[0]](argv[1:])
    if len(argv) != 1 or argv[0] not in VERBS:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        VERBS[argv[0]]()
    except (LayoutError, FlowError) as e:
        print(f"thalcml {argv[0]}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
