"""Each test cell's own area report (build/area.tsv) against signoff's CELL.area_um2.

Both are the bounding box of every shape of the cell's GDS, so they must agree to well under
one 5 nm grid step along an edge; a cell missing from either side is a fault too.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

# far below one grid step along a 1 um edge (0.005 um^2), far above float rounding
TOLERANCE_UM2 = 1e-4
USAGE = "usage: python -m thalcml.areas AREA_TSV SIGNOFF_REPORT_JSON"


class AreaError(ValueError):
    """A report that is missing or cannot be read."""


def generator_areas(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path} is missing: run the primitives step first")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split("\t") != ["cell", "area_um2"]:
        raise AreaError(f"{path}: the first line is not 'cell<TAB>area_um2'")
    areas = {}
    for number, line in enumerate(lines[1:], 2):
        parts = line.split("\t")
        try:
            cell, value = parts
            areas[cell] = float(value)
        except ValueError:
            raise AreaError(f"{path}, line {number}: cannot read {line!r}") from None
    if not areas:
        raise AreaError(f"{path} lists no cell")
    return areas


def signoff_areas(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path} is missing: run signoff first")
    try:
        figures = json.loads(path.read_text())["figures"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise AreaError(f"{path} holds no figures section") from None
    areas = {}
    for name, value in figures.items():
        if name.endswith(".area_um2"):
            if not isinstance(value, (int, float)):
                raise AreaError(f"{path}: {name} is {value!r}, not a number")
            areas[name.removesuffix(".area_um2")] = float(value)
    if not areas:
        raise AreaError(f"{path} holds no CELL.area_um2 figure")
    return areas


def compare(generator: dict, signoff: dict) -> list:
    faults = []
    for cell in sorted(set(generator) | set(signoff)):
        if cell not in signoff:
            faults.append(f"{cell}: signoff measured no area")
        elif cell not in generator:
            faults.append(f"{cell}: the generator reported no area")
        elif abs(generator[cell] - signoff[cell]) > TOLERANCE_UM2:
            faults.append(f"{cell}: the generator reports {generator[cell]:.4f} um^2, "
                          f"signoff measured {signoff[cell]:.4f} um^2")
    return faults


def main(argv: list) -> int:
    if len(argv) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        generator, signoff = generator_areas(argv[0]), signoff_areas(argv[1])
    except AreaError as e:
        print(f"areas: {e}", file=sys.stderr)
        return 1
    faults = compare(generator, signoff)
    for fault in faults:
        print(f"areas: {fault}", file=sys.stderr)
    if not faults:
        print(f"areas: {len(generator)} cells, each generator area equals signoff's")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
