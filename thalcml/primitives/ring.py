"""Guard rings: a closed ring of tap diffusion, contacted along every side, under Metal1.

Only the ptap ring (p-substrate, for NMOS) is drawn in this release; the ntap ring in NWell
comes with the PMOS pairs. Rules from "SG13G2 Layout Rules" via `thalcml.rules`.
"""
from __future__ import annotations

from .. import rules as R
from ..cell import Cell, LayoutError, Rect

KINDS = {"ptap": {"tap": "ptap", "cont": "ptapc"}}

WIDTH = R.CNT_A + 2 * R.CNT_C        # 300: one contact and its Activ enclosure (Cnt.c)
METAL_W = R.CNT_A + 2 * R.M1_C1      # 260: Metal1 over the contacts with endcaps (M1.c1),
                                     # under the 0.3 um of M1.e
# The ring keeps this far from anything it encloses: more than Act.b (210) to Activ,
# pSD.c1 + pSD.d (210) and pSD.j + pSD.c1 (330) from its pSD to N+Activ and gates,
# M1.b (180) to Metal1.
MARGIN = 400
PITCH = R.CNT_A + R.CNT_B            # 340: contact pitch along a side (Cnt.b)


def ring(inner: Cell, kind: str = "ptap", net: str = "VSS", margin_nm: int = MARGIN,
         name: str | None = None) -> Cell:
    """A new cell holding `inner` (shapes and ports) inside a closed guard ring labelled `net`."""
    if kind not in KINDS:
        raise LayoutError(f"unknown guard ring kind {kind!r}: drawn are {', '.join(KINDS)}")
    if margin_nm < MARGIN:
        raise LayoutError(f"ring margin {margin_nm} nm is under {MARGIN} nm (Act.b, pSD.d, "
                          "pSD.j with pSD.c1, M1.b)")
    lay = KINDS[kind]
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

    m = (WIDTH - METAL_W) // 2
    metal = {side: Rect("m1", s[0] + m, s[1] + m, s[2] - m, s[3] - m) if side in ("bottom", "top")
             else Rect("m1", s[0] + m, oy0 + m, s[2] - m, oy1 - m)
             for side, s in sides.items()}
    out.add("route: Metal1 over the whole ring, closed at the corners", *metal.values())
    # The kit's cifoutput draws pSD PSD_C1 around a ptap (pSD.c1): the GDS reaches past the ring.
    out.implant_nm = R.PSD_C1
    for p in inner.ports:
        out.port(p.name, p.rect, p.direction)
    out.port(net, metal["bottom"])
    return out
