"""GDS files of the flow: the kit's layer numbers by name, and a file's one top cell."""
from __future__ import annotations

import functools
import re
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db

from .files import FlowError, kit_path

LYP = "libs.tech/klayout/tech/sg13g2.lyp"
HEADER = b"\x00\x06\x00\x02"


@functools.cache
def layer_sources() -> dict:
    """Name -> 'layer/datatype' of every entry of the kit's KLayout layer properties."""
    path = kit_path(LYP)
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise FlowError(f"the kit's layer properties {path} cannot be read: {e}") from None
    return {p.findtext("name"): (p.findtext("source") or "").strip()
            for p in root.iter("properties")}


def drawing(names, error=FlowError) -> dict:
    """(layer, datatype) of each named drawing layer, as the kit numbers it."""
    sources = layer_sources()
    found = {}
    for name in names:
        m = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", sources.get(f"{name}.drawing", ""))
        if not m:
            raise error(f"{name}.drawing is not in the kit's layer properties "
                        f"{kit_path(LYP)}")
        found[name] = (int(m[1]), int(m[2]))
    return found


def top_cell(path, error=FlowError, what: str = "the check"):
    """(layout, top cell) of a GDS file that holds exactly one top cell."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    with open(path, "rb") as f:
        head = f.read(4)
    if not head:
        raise error(f"{path}: the file is empty")
    if head != HEADER:
        raise error(f"{path}: not a GDS file (it does not begin with a GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        raise error(f"{path}: the GDS cannot be read: {e}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise error(f"{path}: {len(tops)} top cells ({names}), {what} needs one")
    return layout, tops[0]


def each_file(argv: list, usage: str, name: str, judge) -> int:
    """The command line of a GDS check: judge(path) gives (lines to print, clean) for each
    file; 0 only when every file is clean, 1 on a fault or a file that cannot be judged, 2
    without files."""
    import sys
    if not argv:
        print(usage, file=sys.stderr)
        return 2
    failed = False
    for path in argv:
        try:
            lines, clean = judge(path)
        except FlowError as e:
            print(f"{name}: {e}", file=sys.stderr)
            failed = True
            continue
        for line in lines:
            print(f"{path}: {line}")
        failed = failed or not clean
    return 1 if failed else 0
