"""Guard rings: a closed ring of tap diffusion, contacted along every side, under Metal1.

A ptap ring ties the p-substrate around NMOS devices; an ntap ring ties an NWell drawn over
the ring and everything inside it, around PMOS devices. Rules from "SG13G2 Layout Rules" via
`thalcml.rules`.
"""
from __future__ import annotations

from .. import rules as R
from ..cell import Cell, LayoutError, Rect

# Per kind: the tap and its contact, the NWell drawn over the ring (or none), and the
# diffusion that cannot sit inside the ring outside an NWell of the enclosed cell.
KINDS = {
    "ptap": {"tap": "ptap", "cont": "ptapc", "well": None,
             "refused": ("pdiff", "pdc", "ntap", "ntapc"),
             "margin_rules": "Act.b, pSD.d with pSD.c1, pSD.j with pSD.c1, M1.b"},
    "ntap": {"tap": "ntap", "cont": "ntapc", "well": "nwell",
             "refused": ("ndiff", "ndc", "ptap", "ptapc"),
             "margin_rules": "Act.b, pSD.c with pSD.d1, pSD.i with pSD.d1, M1.b"},
}

WIDTH = R.CNT_A + 2 * R.CNT_C        # 300: one contact and its Activ enclosure (Cnt.c)
METAL_W = R.CNT_A + 2 * R.M1_C1      # 260: Metal1 over the contacts with endcaps (M1.c1),
                                     # under the 0.3 um of M1.e
# The ring keeps this far from anything it encloses, more than Act.b (210) to Activ and
# M1.b (180) to Metal1. A ptap ring's pSD keeps pSD.c1 + pSD.d (210) from N+Activ and
# pSD.c1 + pSD.j (330) from NFET gates; an ntap ring keeps pSD.d1 (30) from the PMOS pSD,
# which reaches pSD.c (180) past P+Activ and pSD.i (300) past PFET gates.
MARGIN = 400
PITCH = R.CNT_A + R.CNT_B            # 340: contact pitch along a side (Cnt.b)
# An ntap ring's NWell reaches NW.e past the ring. Inside, P+Activ is at least MARGIN +
# WIDTH + NW.e from the NWell edge, far more than NW.c. The kit's Magic output draws nBuLay
# under the whole NWell, which is wider than NBL.a for any ring, so the ring stays 300 nm wide.
WELL_ENCLOSURE = R.NW_E


def ring(inner: Cell, kind: str = "ptap", net: str = "VSS", margin_nm: int = MARGIN,
         name: str | None = None) -> Cell:
    """A new cell holding `inner` (shapes and ports) inside a closed guard ring labelled `net`."""
    if kind not in KINDS:
        raise LayoutError(f"unknown guard ring kind {kind!r}: drawn are {', '.join(KINDS)}")
    lay = KINDS[kind]
    if margin_nm < MARGIN:
        raise LayoutError(f"{kind} ring margin {margin_nm} nm is under {MARGIN} nm "
                          f"({lay['margin_rules']})")
    # Magic turns ndiff and ptap painted under NWell into pdiff and ntap: an NMOS in an
    # ntap ring would silently become a PMOS.
    wells = [r for r in inner.shapes if r.layer == "nwell"] if kind == "ptap" else []
    for r in inner.shapes:
        if r.layer in lay["refused"] and not any(covers(w, r) for w in wells):
            raise LayoutError(f"{inner.name}: {r.layer} at {r.box_um()} cannot sit inside the "
                              f"{kind} ring")
    out = Cell(name or inner.name)
    for comment, rects in inner.groups:
        out.add(comment, *rects)
    out.devices = list(inner.devices)
    x0, y0, x1, y1 = inner.bbox_nm()
    # Inner edge of the ring, then its outer edge; both on the grid.
    ix0, iy0 = x0 - margin_nm, y0 - margin_nm
    ix1, iy1 = x1 + margin_nm, y1 + margin_nm
    ox0, oy0, ox1, oy1 = ix0 - WIDTH, iy0 - WIDTH, ix1 + WIDTH, iy1 + WIDTH
    sides = {"bottom": (ox0, oy0, ox1, iy0), "top": (ox0, iy1, ox1, oy1),
             "left": (ox0, iy0, ix0, iy1), "right": (ix1, iy0, ox1, iy1)}
    out.add(f"place: a closed {kind} guard ring, {WIDTH} nm wide, {margin_nm} nm clear",
            *(Rect(lay["tap"], *s) for s in sides.values()))

    # Contacts along each side, centred across it, kept clear of the corners so that two
    # sides' columns never come closer than Cnt.b.
    squares = []
    off = (WIDTH - R.CNT_A) // 2
    for side, (sx0, sy0, sx1, sy1) in sides.items():
        horizontal = side in ("bottom", "top")
        lo, hi = (ix0, ix1) if horizontal else (iy0, iy1)
        n = (hi - lo - R.CNT_B) // PITCH
        if n < 1:
            raise LayoutError(f"{out.name}: the ring's {side} side is too short for a contact")
        start = lo + (hi - lo - (n * PITCH - R.CNT_B)) // 2 // R.GRID * R.GRID
        for k in range(n):
            a = start + k * PITCH
            if horizontal:
                squares.append(Rect(lay["cont"], a, sy0 + off, a + R.CNT_A, sy0 + off + R.CNT_A))
            else:
                squares.append(Rect(lay["cont"], sx0 + off, a, sx0 + off + R.CNT_A, a + R.CNT_A))
    out.add("place: ring contacts along every side", *squares)

    if lay["well"]:
        e = WELL_ENCLOSURE
        out.add(f"place: NWell over the ring and all it encloses, {e} nm past the ring (NW.e)",
                Rect(lay["well"], ox0 - e, oy0 - e, ox1 + e, oy1 + e))

    m = (WIDTH - METAL_W) // 2
    metal = {side: Rect("m1", s[0] + m, s[1] + m, s[2] - m, s[3] - m) if side in ("bottom", "top")
             else Rect("m1", s[0] + m, oy0 + m, s[2] - m, oy1 - m)
             for side, s in sides.items()}
    out.add("route: Metal1 over the whole ring, closed at the corners", *metal.values())
    # The kit's cifoutput draws pSD PSD_C1 around a ptap (pSD.c1): the GDS reaches past the
    # ring. An ntap ring's drawn NWell is its outermost shape.
    out.implant_nm = R.PSD_C1 if kind == "ptap" else 0
    for p in inner.ports:
        out.port(p.name, p.rect, p.direction)
    out.port(net, metal["bottom"])
    return out


def covers(outer: Rect, r: Rect) -> bool:
    return (outer.x0_nm <= r.x0_nm and outer.y0_nm <= r.y0_nm
            and r.x1_nm <= outer.x1_nm and r.y1_nm <= outer.y1_nm)
