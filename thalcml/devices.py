"""The MOS atom: one row of sg13_lv_nmos or sg13_lv_pmos fingers sharing diffusion.

A row of n gates has n + 1 diffusion regions. The caller names the net of every gate and of
every region; the atom draws the diffusion, one contact column and a Metal1 strap on every
region, a poly head with a contact on every gate, and horizontal Metal2 tracks, one a net:
region nets below the row, gate nets above it. A net that is both (a dummy gate tied to its
source) is joined by a Metal1 riser at the row's left end. NMOS and PMOS rows have the same
geometry; a PMOS row needs the NWell that its ntap ring draws. Coordinates in nm; rules from
`thalcml.rules` ("SG13G2 Layout Rules").
"""
from __future__ import annotations

from dataclasses import dataclass

from . import rules as R
from .cell import Cell, LayoutError, Rect

# kit Magic layers and least channel length of each device type
LAYERS = {"n": {"diff": "ndiff", "cont": "ndc", "l_min": (R.GAT_A1, "Gat.a1")},
          "p": {"diff": "pdiff", "cont": "pdc", "l_min": (R.GAT_A2, "Gat.a2")}}

STRAP_W = R.V1_A + 2 * R.V1_C            # 210: Metal1 strap wide enough to land Via1 (V1.c)
TRACK_W = R.V1_A + 2 * R.MN_C            # 200: Metal2 track over Via1 (Mn.c), = Mn.a
# Track pitch: two Metal1 lines landing on adjacent tracks from opposite sides (the shared
# gate tracks of a two-row pair) end V1.c1 past their vias and keep M1.b between them.
TRACK_PITCH = R.V1_A + 2 * R.V1_C1 + R.M1_B     # 470, more than Mn.a + Mn.b (410)
END_REGION = R.CNT_C + R.CNT_A + R.CNT_F   # 340: Cnt.c + Cnt.a + Cnt.f, > Act.c (230)
INNER_REGION = 2 * R.CNT_F + R.CNT_A       # 380: Cnt.f + Cnt.a + Cnt.f
HEAD = R.CNT_A + 2 * R.CNT_D             # 300: poly head around a gate contact (Cnt.d)
# A gate's Metal1 must clear the region straps beside it by M1.b, and the strap ends
# M1.c1 above the top contact, itself Cnt.c under the Activ edge: the gate contact sits
# (M1.c1 - Cnt.c) + M1.b + M1.c1 = 210 above Activ, more than Cnt.e (140).
PC_ABOVE = (R.M1_C1 - R.CNT_C) + R.M1_B + R.M1_C1
TRACK_GAP = 300                          # Activ or poly head edge to the first Metal2 track
RISER_GAP = 250                          # Metal1 riser to the first strap, > M1.b


def um_to_nm(value_um: float, what: str) -> int:
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % R.GRID:
        raise LayoutError(f"{what} = {value_um} um is not on the {R.GRID} nm grid "
                          "(SG13G2 Layout Rules, 3.1)")
    return nm


def contacts_nm(w_nm: int) -> int:
    """How many contacts fit in a column across a finger of width w (Cnt.a, Cnt.b, Cnt.c)."""
    return (w_nm - 2 * R.CNT_C + R.CNT_B) // (R.CNT_A + R.CNT_B)


def check_mos(mos_type: str, w_um: float, l_um: float, fingers: int) -> tuple:
    """Refuse a parameter under its rule, naming the rule; returns (w_nm, l_nm)."""
    if mos_type not in LAYERS:
        known = ", ".join(sorted(LAYERS))
        raise LayoutError(f"unknown device type {mos_type!r}: the MOS atom draws {known}")
    w_nm = um_to_nm(w_um, "w per finger")
    l_nm = um_to_nm(l_um, "l")
    w_min = R.CNT_A + 2 * R.CNT_C
    if w_nm < w_min:
        raise LayoutError(f"w per finger = {w_um} um is under {w_min / 1000} um, the least "
                          "width that holds a contact: Cnt.a + 2 Cnt.c")
    l_min, rule = LAYERS[mos_type]["l_min"]
    if l_nm < l_min:
        raise LayoutError(f"l = {l_um} um is under {rule}, {l_min / 1000} um")
    if not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f"finger count {fingers!r} is not a whole number of at least 1")
    return w_nm, l_nm


# Magic's via1 is a contact area from which its GDS output cuts 190 nm squares with a 5 nm
# border (the kit's cifoutput, squares-grid 5 190 220): the area is the cut plus that border.
VIA1_BORDER = 5


def via1(cx_nm: int, cy_nm: int, rect=Rect) -> Rect:
    """A Via1 (V1.a) centred at (cx, cy), as the Magic contact area that yields it."""
    half = R.V1_A // 2 + VIA1_BORDER
    return rect("via1", cx_nm - half, cy_nm - half, cx_nm + half, cy_nm + half)


def gate_centre(gx_nm: int, l_nm: int) -> int:
    """Centre of a gate, on the grid (an l of an odd number of grid steps rounds down)."""
    return gx_nm + l_nm // 2 // R.GRID * R.GRID


@dataclass
class Row:
    cell: Cell
    region_tracks: dict   # net -> its Metal2 track on the region side
    gate_tracks: dict     # net -> its Metal2 track on the gate side
    x_end_nm: int         # right end of the diffusion strip (the left end is at 0)
    region_x_nm: list     # centre of each diffusion region
    gate_x_nm: list       # left edge of each gate


def mos_row(mos_type: str, w_um: float, l_um: float, gates: list, regions: list,
            gate_order: list | None = None, region_order: list | None = None,
            flip: bool = False, mirror: bool = False, matched=(), name: str = "row") -> Row:
    """One finger row. gates[i] is the net of gate i, regions[i] of the region left of it.

    gate_order / region_order fix the order of the tracks away from the row (nearest first);
    flip mirrors the row about y = 0 (gate tracks below, region tracks above); mirror adds a
    riser right of the strip for each one left of it; matched names the nets whose straps and
    gate lines run to the same depth.
    """
    w_nm, l_nm = check_mos(mos_type, w_um, l_um, len(gates))
    if len(regions) != len(gates) + 1:
        raise LayoutError(f"{len(gates)} gates need {len(gates) + 1} region nets, "
                          f"got {len(regions)}")
    lay = LAYERS[mos_type]
    gate_order = gate_order or list(dict.fromkeys(gates))
    region_order = region_order or list(dict.fromkeys(regions))
    if set(gate_order) != set(gates) or set(region_order) != set(regions) \
            or len(set(gate_order)) != len(gate_order):
        raise LayoutError("track order must name each gate and region net once")
    cell = Cell(name)
    sy = -1 if flip else 1

    def rect(layer, x0, y0, x1, y1):
        y0, y1 = sy * y0, sy * y1
        return Rect(layer, x0, min(y0, y1), x1, max(y0, y1))

    # Place: the diffusion strip, region by region, with the gates between.
    region_x, gate_x, x = [], [], 0
    for i in range(len(regions)):
        width = END_REGION if i in (0, len(gates)) else INNER_REGION
        if i == 0:
            region_x.append(R.CNT_C + R.CNT_A // 2)
        elif i == len(gates):
            region_x.append(x + R.CNT_F + R.CNT_A // 2)
        else:
            region_x.append(x + width // 2)
        x += width
        if i < len(gates):
            gate_x.append(x)
            x += l_nm
    x_end = x
    cell.add(f"place: {len(gates)} gates of w {w_nm / 1000} um, l {l_nm / 1000} um on one "
             "diffusion strip", rect(lay["diff"], 0, 0, x_end, w_nm))

    # Contact columns: separate squares, centred across the finger (Cnt.a, Cnt.b, Cnt.c).
    n = contacts_nm(w_nm)
    col = n * R.CNT_A + (n - 1) * R.CNT_B
    y0 = (w_nm - col) // 2 // R.GRID * R.GRID
    squares = []
    for cx in region_x:
        for k in range(n):
            yk = y0 + k * (R.CNT_A + R.CNT_B)
            squares.append(rect(lay["cont"], cx - R.CNT_A // 2, yk, cx + R.CNT_A // 2, yk + R.CNT_A))
    cell.add(f"place: {n} contacts a region", *squares)

    # Gates: poly over the strip with Gat.c end caps, and a contacted head above it.
    pc_y = w_nm + PC_ABOVE
    head_y0, head_y1 = pc_y - R.CNT_D, pc_y + R.CNT_A + R.CNT_D
    polys = []
    for gx in gate_x:
        cxg = gate_centre(gx, l_nm)
        polys.append(rect("poly", gx, -R.GAT_C, gx + l_nm, head_y0))
        polys.append(rect("poly", min(gx, cxg - HEAD // 2), head_y0,
                          max(gx + l_nm, cxg + HEAD // 2), head_y1))
        polys.append(rect("pc", cxg - R.CNT_A // 2, pc_y, cxg + R.CNT_A // 2, pc_y + R.CNT_A))
    cell.add("place: gates, poly heads with contacts (Gat.c, Cnt.d, Cnt.e)", *polys)

    # Route: Metal2 tracks, region nets below and gate nets above the row. A net named twice
    # in region_order gets a second, farther track; its straps land on the nearer one.
    low0 = -R.GAT_C - TRACK_GAP
    high0 = head_y1 + TRACK_GAP
    low, high = {}, {}
    for k, net in enumerate(region_order):
        top = low0 - k * TRACK_PITCH
        low.setdefault(net, []).append((top - TRACK_W, top))
    for k, net in enumerate(gate_order):
        bottom = high0 + k * TRACK_PITCH
        high[net] = (bottom, bottom + TRACK_W)

    # Risers left of the strip join a net's tracks: one that is both gate and region net, or
    # one with two region tracks. With mirror, a second riser stands as far right of the strip.
    joined = [net for net in gate_order if net in low]
    joined += [net for net in low if len(low[net]) > 1 and net not in joined]
    first = region_x[0] - STRAP_W // 2 - RISER_GAP - STRAP_W // 2
    risers = {net: first - k * (STRAP_W + RISER_GAP) for k, net in enumerate(joined)}
    x_left = min(risers.values()) - STRAP_W // 2 - R.MN_C1 - 5 if risers else 0
    x_right = x_end - x_left if mirror else x_end
    tracks, m2 = {"low": {}, "high": {}}, []
    spans = [("low", net, y) for net, ys in low.items() for y in ys]
    spans += [("high", net, y) for net, y in high.items()]
    for side, net, (ya, yb) in spans:
        r = rect("m2", x_left, ya, x_right, yb) if net in risers else rect("m2", 0, ya, x_end, yb)
        m2.append(r)
        tracks[side].setdefault(net, r)
    cell.add("route: Metal2 tracks", *m2)

    def via_on(cx, ya, yb):
        """Via1 centred on a track; the strap or line that lands it ends V1.c1 past it."""
        return via1(cx, (ya + yb) // 2, rect)

    # Straps and gate lines of the nets in `matched` all reach the farthest of their tracks,
    # so that A's and B's run the same length and cross the same tracks.
    deepest = min([low[net][0] for net in matched if net in low], default=None)
    highest = max([high[net] for net in matched if net in high], default=None)

    straps = []
    for cx, net in zip(region_x, regions):
        ya, yb = low[net][0]
        v = via_on(cx, ya, yb)
        top = y0 + col + R.M1_C1
        if net in matched:
            ya, yb = deepest
        bottom = ya + (yb - ya - R.V1_A) // 2 - R.V1_C1
        straps += [rect("m1", cx - STRAP_W // 2, bottom, cx + STRAP_W // 2, top), v]
    cell.add("route: a Metal1 strap from each region down to its nearest track", *straps)
    lines = []
    for gx, net in zip(gate_x, gates):
        cxg = gate_centre(gx, l_nm)
        ya, yb = high[net]
        v = via_on(cxg, ya, yb)
        if net in matched:
            ya, yb = highest
        top = yb - (yb - ya - R.V1_A) // 2 + R.V1_C1
        lines += [rect("m1", cxg - STRAP_W // 2, pc_y - R.M1_C1, cxg + STRAP_W // 2, top), v]
    cell.add("route: a Metal1 line from each gate head up to its track", *lines)
    riser_shapes = []
    for net, cx in risers.items():
        ys = low[net] + ([high[net]] if net in high else [])
        (la, lb) = low[net][-1]
        (ha, hb) = high[net] if net in high else low[net][0]
        for x in ([cx, x_end - cx] if mirror else [cx]):
            riser_shapes.append(rect("m1", x - STRAP_W // 2, la + (lb - la - R.V1_A) // 2 - R.V1_C1,
                                     x + STRAP_W // 2, hb - (hb - ha - R.V1_A) // 2 + R.V1_C1))
            riser_shapes += [via_on(x, ya, yb) for ya, yb in ys]
    if riser_shapes:
        cell.add("route: Metal1 risers joining a net's tracks", *riser_shapes)
    return Row(cell, tracks["low"], tracks["high"], x_end, region_x, gate_x)
