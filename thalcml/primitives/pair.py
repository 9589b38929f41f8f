"""Matched pairs of sg13g2 MOS devices with a common source, in a guard ring.

Every unit is two fingers sharing one drain region, so A and B own the same count of drain
regions, each between two of their own gates, and their drain diffusions match by
construction. Dummy gates and their outer regions are tied to S, which keeps them off. An
NMOS pair sits in a ptap ring on VSS, a PMOS pair in an ntap ring on VDD, its body.
"""
from __future__ import annotations

from .. import devices as D
from .. import rules as R
from ..cell import Cell, Device, LayoutError, Rect
from .ring import ring

# gate orders, with dummies d at both ends:
#   id   d AABB AABB ... d         interdigitated two-finger units
#   cc   d AABBBBAA ... d          common centroid in one row
#   cc2  AABB... over BBAA...      common centroid in two rows (cross-coupled quad)
STYLES = {"id": 2, "cc": 4, "cc2": 4}     # fingers a device must be a multiple of this
MATCHED = ("DA", "DB", "GA", "GB")
# device type -> its guard ring kind and the ring's net, which is also the body of every device
RINGS = {"n": ("ptap", "VSS"), "p": ("ntap", "VDD")}
# Two-row drain risers stand this far outside the strip's ends, past the rows' own S risers.
RISER_OFFSET = 2 * (D.STRAP_W + D.RISER_GAP) - 150


def gate_rows(style: str, nf: int, dummies: int) -> list:
    if style not in STYLES:
        raise LayoutError(f"unknown pair style {style!r}: known are {', '.join(STYLES)}")
    if not isinstance(nf, int) or nf < STYLES[style] or nf % STYLES[style]:
        raise LayoutError(f"style {style} needs fingers a device in multiples of "
                          f"{STYLES[style]} (two-finger units), got nf = {nf}")
    if not isinstance(dummies, int) or dummies < 0:
        raise LayoutError(f"dummies = {dummies!r} is not a whole number of at least 0")
    ends = "d" * dummies
    if style == "id":
        rows = ["AABB" * (nf // 2)]
    elif style == "cc":
        rows = ["AABBBBAA" * (nf // 4)]
    else:
        rows = ["AABB" * (nf // 4), "BBAA" * (nf // 4)]
    return [ends + r + ends for r in rows]


def regions_of(order: str) -> list:
    """Net of every diffusion region: S at the ends and between units, each unit's drain inside."""
    regions = ["S"]
    for g in order:
        prev = regions[-1]
        if g == "d":
            if prev != "S":
                raise LayoutError(f"gate order {order}: a dummy beside drain {prev}")
            regions.append("S")
        else:
            if prev not in ("S", "D" + g):
                raise LayoutError(f"gate order {order}: gate {g} beside drain {prev}")
            regions.append("D" + g if prev == "S" else "S")
    if regions[-1] != "S":
        raise LayoutError(f"gate order {order} ends on drain {regions[-1]}")
    return regions


def pair_name(mos_type: str, w_um: float, l_um: float, nf: int, style: str, dummies: int) -> str:
    def num(v):
        return f"{v:g}".replace(".", "")
    name = f"pair_{style}_{mos_type}_w{num(w_um)}_l{num(l_um)}_nf{nf}"
    return name if dummies == 1 else f"{name}_d{dummies}"


def pair(mos_type: str = "n", w_um: float = 1.0, l_um: float = 0.13, nf: int = 2,
         style: str = "id", dummies: int = 1) -> Cell:
    """A matched pair: w_um per finger, nf fingers a device, in its guard ring."""
    D.check_mos(mos_type, w_um, l_um, nf)
    kind, body = RINGS[mos_type]
    rows = gate_rows(style, nf, dummies)
    name = pair_name(mos_type, w_um, l_um, nf, style, dummies)
    gate_nets = {"A": "GA", "B": "GB", "d": "S"}
    gate_order = ["GA", "GB"] + (["S"] if dummies else [])
    core = Cell(name)
    # Row 1: drain tracks nearest the row, S outermost.
    row1 = D.mos_row(mos_type, w_um, l_um, [gate_nets[g] for g in rows[0]],
                     regions_of(rows[0]), gate_order, ["S", "DA", "DB", "S"],
                     mirror=True, matched=MATCHED, name=f"{name}_row1")
    core.place(row1.cell, 0, 0, why="row 1: ")
    if len(rows) == 2:
        two_rows(core, row1, rows[1], mos_type, w_um, l_um, gate_nets, gate_order, name)
    for net in ("DA", "DB", "S"):
        core.port(net, row1.region_tracks[net])
    for net in ("GA", "GB"):
        core.port(net, row1.gate_tracks[net])
    for dev in "AB":
        core.devices.append(Device(f"M{dev}", f"sg13_lv_{mos_type}mos",
                                   {"D": "D" + dev, "G": "G" + dev, "S": "S", "B": body},
                                   w_um=round(w_um * nf, 6), l_um=l_um, ng=nf))
    # The kit's KLayout LVS deck keeps shorted dummies as a device, so the schematic draws
    # them too: every dummy finger of both rows as one device with all terminals on S.
    dummy_fingers = sum(r.count("d") for r in rows)
    if dummy_fingers:
        core.devices.append(Device("MD", f"sg13_lv_{mos_type}mos",
                                   {"D": "S", "G": "S", "S": "S", "B": body},
                                   w_um=round(w_um * dummy_fingers, 6), l_um=l_um,
                                   ng=dummy_fingers))
    return ring(core, kind, body, name=name)


def two_rows(core, row1, order, mos_type, w_um, l_um, gate_nets, gate_order, name):
    """Row 2 mirrored above row 1. Between the rows: row 1's gate tracks, the S track of the
    dummy gates (shared by both rows), row 2's gate tracks; no gate line of one row reaches a
    track of the other. Risers outside the strip join each net's two tracks, A's on the left
    and B's on the right at equal distances. Row 2's drain and gate tracks run in the other
    order (B nearest), so that each A riser has the length of its B riser."""
    order2 = ["GB", "GA"] + gate_order[2:]
    row2 = D.mos_row(mos_type, w_um, l_um, [gate_nets[g] for g in order], regions_of(order),
                     order2, ["S", "DB", "DA", "S"], flip=True, mirror=True,
                     matched=MATCHED, name=f"{name}_row2")
    if "S" in gate_order:
        dy = row1.gate_tracks["S"].y0_nm - row2.gate_tracks["S"].y0_nm
    else:
        dy = row1.gate_tracks["GB"].y0_nm + D.TRACK_PITCH - row2.gate_tracks["GA"].y0_nm
    core.place(row2.cell, 0, dy, why="row 2: ")
    step = D.STRAP_W + D.RISER_GAP
    left, right = -RISER_OFFSET, row1.x_end_nm + RISER_OFFSET
    risers = [("DA", left, row1.region_tracks, row2.region_tracks),
              ("DB", right, row1.region_tracks, row2.region_tracks),
              ("GA", left - step, row1.gate_tracks, row2.gate_tracks),
              ("GB", right + step, row1.gate_tracks, row2.gate_tracks)]
    if "S" not in gate_order:                  # no dummies: S has no riser in the rows
        risers.append(("S", left - 2 * step, row1.region_tracks, row2.region_tracks))
    for net, cx, lows, highs in risers:
        low, high = lows[net], highs[net].moved(0, dy)
        via = [(t.y0_nm + t.y1_nm) // 2 for t in (low, high)]
        shapes = [Rect("m1", cx - D.STRAP_W // 2, via[0] - R.V1_A // 2 - R.V1_C1,
                       cx + D.STRAP_W // 2, via[1] + R.V1_A // 2 + R.V1_C1)]
        for t, vy in zip((low, high), via):
            shapes.append(D.via1(cx, vy))
            shapes.append(Rect("m2", min(t.x0_nm, cx - R.V1_A // 2 - R.MN_C1), t.y0_nm,
                               max(t.x1_nm, cx + R.V1_A // 2 + R.MN_C1), t.y1_nm))
        core.add(f"route: {net} riser joining the two rows' {net} tracks", *shapes)
