"""Current mirrors of sg13g2 MOS devices: a diode-connected reference R and outputs of whole
ratios 1:N1:N2..., in a guard ring.

Every branch is built from equal units of two fingers around one drain region, and all units
share one row, so that every finger carries the same current and every source region between
two units carries the same current. The reference's drain is the gate net G. End dummies are
tied to S. An NMOS mirror sits in a ptap ring on VSS, a PMOS mirror in an ntap ring on VDD.
"""
from __future__ import annotations

import math
from fractions import Fraction

from .. import devices as D
from ..cell import Cell, Device, LayoutError, Rect
from .pair import RINGS
from .ring import ring

# Metal2 added under the S track, which is the farthest from the row. All source current
# runs along it to the port, so it is kept about 1.2 um wide; the track above it sits
# 270 nm away, more than Mn.e (240 nm) beside a wide line.
S_BUS_W = 1000
REFERENCE = 0


def whole(value, what: str) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value != int(value):
        raise LayoutError(f"{what} = {value!r} is not a whole number")
    return int(value)


def check_ratios(ratios) -> list:
    if isinstance(ratios, (str, bytes)) or not hasattr(ratios, "__iter__"):
        raise LayoutError(f"ratios = {ratios!r} is not a list of output ratios")
    ratios = [whole(n, f"ratio of output {k}") for k, n in enumerate(ratios, 1)]
    if not ratios:
        raise LayoutError("a mirror needs at least one output: ratios is empty")
    for k, n in enumerate(ratios, 1):
        if n < 1:
            raise LayoutError(f"ratio of output {k} = {n} is under 1")
    return ratios


def branch_name(k: int) -> str:
    return "R" if k == REFERENCE else f"output {k}"


def unit_order(counts: list) -> list:
    """Branch of every unit along the row, left to right (0 is the reference)."""
    # Each branch puts half its units in the left half of the row, spread evenly, and the
    # right half mirrors the left, so that every branch's centroid lies on the centre of the
    # row and a linear gradient cancels (1:1:2 with two reference units: B R A B B A R B).
    # A branch with an odd unit count takes the centre, so only one may have one. The branch
    # with the most units takes the ends, because the source region beside a dummy carries
    # one finger's current instead of two and the outermost fingers run slightly high.
    odd = [k for k, c in enumerate(counts) if c % 2]
    if len(odd) > 1:
        names = " and ".join(branch_name(k) for k in odd)
        values = ", ".join(str(counts[k]) for k in odd)
        raise LayoutError(f"{names} have odd unit counts ({values}): one row holds a single "
                          "odd branch, at its centre; use an even count of reference units")
    slots = []
    for k, c in enumerate(counts):
        h = c // 2
        slots += [(Fraction(2 * j + 1, 2 * h), k) for j in range(h)]
    half = [k for _, k in sorted(slots)]
    return half + odd + half[::-1]


def mirror_name(mos_type: str, w_um: float, l_um: float, units: int, ratios: list,
                dummies: int) -> str:
    def num(v):
        return f"{v:g}".replace(".", "")
    r = "_".join(str(n) for n in [1] + ratios)
    name = f"mirror_{mos_type}_w{num(w_um)}_l{num(l_um)}_u{units}_r{r}"
    return name if dummies == 1 else f"{name}_d{dummies}"


def mirror(mos_type: str = "n", w_um: float = 1.0, l_um: float = 0.5, ratios=(1,),
           units: int = 1, dummies: int = 1) -> Cell:
    """A mirror: w_um per finger, `units` two-finger units in the reference, and ratios[k]
    times as many in output k + 1, in its guard ring."""
    ratios = check_ratios(ratios)
    units = whole(units, "units")
    if units < 1:
        raise LayoutError(f"units = {units} is under 1: the reference needs a unit")
    dummies = whole(dummies, "dummies")
    if dummies < 0:
        raise LayoutError(f"dummies = {dummies} is under 0")
    D.check_mos(mos_type, w_um, l_um, 2 * units)
    kind, body = RINGS[mos_type]
    name = mirror_name(mos_type, w_um, l_um, units, ratios, dummies)
    order = unit_order([units] + [units * n for n in ratios])
    drains = ["G"] + [f"D{k}" for k in range(1, len(ratios) + 1)]

    # place: dummies, then each unit as gate, drain, gate between source regions
    gates, regions = ["S"] * dummies, ["S"] * (dummies + 1)
    for k in order:
        gates += ["G", "G"]
        regions += [drains[k], "S"]
    gates += ["S"] * dummies
    regions += ["S"] * dummies

    # The S track lies farthest from the row, under the drain tracks, so that it can widen
    # downwards. The riser that joins G's gate track to the reference drain stands at the
    # left end only: the gate track then carries no current and every gate sees one voltage.
    core = Cell(name)
    row = D.mos_row(mos_type, w_um, l_um, gates, regions, ["G"] + ["S"] * bool(dummies),
                    drains + ["S"], name=f"{name}_row")
    core.place(row.cell, 0, 0)
    track = row.region_tracks["S"]
    bus = Rect("m2", track.x0_nm, track.y0_nm - S_BUS_W, track.x1_nm, track.y1_nm)
    core.add("route: the S track widened into a bus", bus)

    for net in drains[1:]:
        core.port(net, row.region_tracks[net])
    core.port("G", row.region_tracks["G"])
    core.port("S", bus)

    # S is a port of its own, not the ring's net: the ring's 260 nm Metal1 then carries no
    # source current, and the level above joins S to the supply with a wide wire of its own.
    model = f"sg13_lv_{mos_type}mos"
    for k, drain in enumerate(drains):
        fingers = 2 * units * ([1] + ratios)[k]
        core.devices.append(Device("MR" if k == REFERENCE else f"M{k}", model,
                                   {"D": drain, "G": "G", "S": "S", "B": body},
                                   w_um=round(w_um * fingers, 6), l_um=l_um, ng=fingers))
    # The kit's KLayout LVS deck keeps shorted dummies as a device, so the schematic draws
    # them too, as one device with all terminals on S.
    if dummies:
        core.devices.append(Device("MD", model, {"D": "S", "G": "S", "S": "S", "B": body},
                                   w_um=round(w_um * 2 * dummies, 6), l_um=l_um,
                                   ng=2 * dummies))
    return ring(core, kind, body, name=name)
