"""rppd load strips: unsalicided p+ poly bodies, one a segment, joined in series or in parallel.

Each segment is a straight body between two contacted poly heads (the kit's `bar 0`: square
contacts, no bends). Segments stand side by side, bodies vertical, with a Metal1 pad over
each head's contacts; neighbouring heads of one net are joined by a Metal1 bar, so that no
via adds to a strip's resistance. The kit's Magic output draws the pSD (Rppd.b) and the
SalBlock (Sal.c past the body's sides) of every rppd body; the EXTBlock that it leaves out is
added to the GDS by `thalcml.extblock`. A matched pair of CML loads shares its VDD end and
ends on Q and QB; its two strips mirror each other about the pair's centre, so that their
wiring matches.
"""
from __future__ import annotations

import os

from .. import devices as D
from .. import rules as R
from ..cell import Cell, Device, LayoutError, Rect
from .ring import ring

CONNECTIONS = {"series": "s", "parallel": "p"}
# poly head past each end of the body: the contact Rppd.c from the SalBlock edge, which is
# the body's end, and Cnt.d of poly beyond it
HEAD = R.RPPD_C + R.CNT_A + R.CNT_D              # 430
# The SalBlock reaches Sal.c past a body's sides and must keep Sal.d from the next body's
# heads, so bodies stand 400 nm apart; the SalBlocks of two neighbours then touch and merge.
SPACE = R.SAL_C + R.SAL_D                        # 400

# Every rppd over the substrate sits in a ptap ring on VSS, its body terminal: the ring
# holds the substrate under the body at a clean VSS, so the load's capacitance to substrate
# returns locally and noise from neighbouring switching stages is collected before it
# reaches the resistor, and the body is a port that LVS and extraction see.
RING_NET = "VSS"

# Kit model of rppd ("SG13G2 Process Specification", section 2.8, and the kit's ngspice
# model): sheet resistance of each resistor corner, the model's width gain (6 nm in the
# device and 6 nm more in its r3_cmc card, where the specification gives 6 nm), the head
# resistance of each end and the temperature coefficients, referred to 27 C.
SHEET_OHM = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
WIDTH_GAIN_UM = 0.012
HEAD_OHM_UM = 35.0
TC1, TC2 = 170e-6, 0.4e-6
TC_HEAD = -950e-6
TNOM_C = 27.0


def load_name(w_um: float, l_um: float, segments: int = 1, connection: str = "series",
              matched_pair: bool = False) -> str:
    def num(v):
        return f"{v:g}".replace(".", "")
    kind = "load_pair" if matched_pair else "load"
    code = CONNECTIONS["series" if segments == 1 else connection]
    return f"{kind}_w{num(w_um)}_l{num(l_um)}_{code}{segments}"


def check_load(w_um: float, l_um: float, segments: int, connection: str) -> tuple:
    """Refuse a parameter under its rule, naming the rule; returns (w_nm, l_nm)."""
    w_nm = D.um_to_nm(w_um, "w")
    l_nm = D.um_to_nm(l_um, "l")
    if w_nm < R.RPPD_A:
        raise LayoutError(f"w = {w_um} um is under Rppd.a, {R.RPPD_A / 1000} um")
    if l_nm < R.RPPD_E:
        raise LayoutError(f"l = {l_um} um is under Rppd.e, {R.RPPD_E / 1000} um of SalBlock "
                          "along the body")
    if not isinstance(segments, int) or isinstance(segments, bool) or segments < 1:
        raise LayoutError(f"segments = {segments!r} is not a whole number of at least 1")
    if connection not in CONNECTIONS:
        raise LayoutError(f"unknown connection {connection!r}: segments are joined in "
                          f"{' or '.join(CONNECTIONS)}")
    return w_nm, l_nm


def chain(prefix: str, first: str, last: str, segments: int, connection: str) -> list:
    """(top net, bottom net) of each segment of one strip from `first` to `last`.

    In series the strip snakes: joints alternate between the bottom and the top ends."""
    if connection == "parallel":
        return [(first, last)] * segments
    nodes = [first] + [f"{prefix}{k}" for k in range(1, segments)] + [last]
    return [(nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k])
            for k in range(segments)]


def load(w_um: float = 1.0, l_um: float = 8.0, segments: int = 1, connection: str = "series",
         matched_pair: bool = False) -> Cell:
    """rppd strip of `segments` bodies w x l, in series or parallel, in a ptap ring.

    One strip runs from P to M; a matched pair runs from VDD to Q and from VDD to QB.
    """
    w_nm, l_nm = check_load(w_um, l_um, segments, connection)
    if segments == 1:
        connection = "series"
    name = load_name(w_um, l_um, segments, connection, matched_pair)
    if matched_pair:
        # A's segments run outwards to the left of the centre, B's to the right
        strip_a = chain("JA", "VDD", "Q", segments, connection)
        strip_b = chain("JB", "VDD", "QB", segments, connection)
        order = [("RA", k, ends) for k, ends in reversed(list(enumerate(strip_a, 1)))]
        order += [("RB", k, ends) for k, ends in enumerate(strip_b, 1)]
        ports = ["VDD", "Q", "QB"]
    else:
        order = [("R", k, ends) for k, ends in enumerate(chain("J", "P", "M", segments,
                                                               connection), 1)]
        ports = ["P", "M"]
    core = Cell(name)
    pitch = w_nm + SPACE

    # place: bodies and heads
    n = (w_nm - 2 * R.CNT_D + R.CNT_B) // (R.CNT_A + R.CNT_B)
    row_w = n * R.CNT_A + (n - 1) * R.CNT_B
    cut_y = {1: (l_nm + R.RPPD_C, l_nm + R.RPPD_C + R.CNT_A), -1: (-R.RPPD_C - R.CNT_A, -R.RPPD_C)}
    bodies, polys, cuts = [], [], []
    for col in range(len(order)):
        x0 = col * pitch
        bodies.append(Rect("rppd", x0, 0, x0 + w_nm, l_nm))
        polys += [Rect("poly", x0, l_nm, x0 + w_nm, l_nm + HEAD),
                  Rect("poly", x0, -HEAD, x0 + w_nm, 0)]
        cx0 = x0 + (w_nm - row_w) // 2 // R.GRID * R.GRID
        for j in range(n):
            cx = cx0 + j * (R.CNT_A + R.CNT_B)
            cuts += [Rect("pc", cx, y0, cx + R.CNT_A, y1) for y0, y1 in cut_y.values()]
    core.add(f"place: {len(order)} rppd bodies of w {w_nm / 1000} um, l {l_nm / 1000} um, "
             f"{SPACE} nm apart (Rppd.a, Rppd.e, Sal.c + Sal.d)", *bodies)
    core.add(f"place: poly heads with {n} contacts, Rppd.c from the body (Cnt.d)",
             *polys, *cuts)

    # route: a Metal1 pad over each head's contacts (M1.c1), as wide as the head for M1.d;
    # one pad or bar a net at each end
    metal = {}
    for sign, end in ((1, 0), (-1, 1)):
        y0, y1 = cut_y[sign][0] - R.M1_C1, cut_y[sign][1] + R.M1_C1
        runs = []
        for col, (_, _, ends) in enumerate(order):
            net = ends[end]
            if runs and runs[-1][0] == net and runs[-1][2] == col - 1:
                runs[-1][2] = col
            else:
                if any(r[0] == net for r in runs):
                    raise LayoutError(f"{name}: the heads of {net} are not side by side")
                runs.append([net, col, col])
        for net, first, last in runs:
            metal[net] = Rect("m1", first * pitch, y0, last * pitch + w_nm, y1)
    core.add("route: Metal1 over the heads, neighbouring heads of one net joined",
             *metal.values())

    for net in ports:
        core.port(net, metal[net])
    for prefix, k, (top, bottom) in sorted(order):
        core.devices.append(Device(f"{prefix}{k}", "rppd",
                                   {"P": top, "M": bottom, "B": RING_NET},
                                   w_um=w_nm / 1000, l_um=l_nm / 1000))
    return ring(core, "ptap", RING_NET, name=name)


def holds_rppd(cell: Cell) -> bool:
    return any(r.layer == "rppd" for r in cell.shapes)


def strip_ohm(w_um: float, l_um: float, res: str = "typ", temp_c: float = TNOM_C) -> float:
    """One segment by the kit model's full expression: the body at the corner's sheet
    resistance over w plus the width gain, and a head at each end, each with its own
    temperature coefficients."""
    if res not in SHEET_OHM:
        raise ValueError(f"unknown resistor corner {res!r}: the kit has {', '.join(SHEET_OHM)}")
    dt = temp_c - TNOM_C
    body = SHEET_OHM[res] * l_um / (w_um + WIDTH_GAIN_UM) * (1 + TC1 * dt + TC2 * dt * dt)
    heads = 2 * HEAD_OHM_UM / w_um * (1 + TC_HEAD * dt)
    return body + heads


def resistance_ohm(w_um: float, l_um: float, segments: int = 1, connection: str = "series",
                   res: str = "typ", temp_c: float = TNOM_C) -> float:
    """The generator's prediction for one strip of a load cell (either strip of a pair)."""
    check_load(w_um, l_um, segments, connection)
    one = strip_ohm(w_um, l_um, res, temp_c)
    return one * segments if connection == "series" else one / segments


def corner(env=None) -> tuple:
    """(resistor corner, temperature in C) of a signoff run, from its environment."""
    env = os.environ if env is None else env
    res = env.get("SIGNOFF_RES") or "typ"
    if res not in SHEET_OHM:
        raise ValueError(f"SIGNOFF_RES = {res!r} is no resistor corner of the kit "
                         f"({', '.join(SHEET_OHM)})")
    temp = env.get("SIGNOFF_TEMP")
    try:
        return res, float(temp)
    except (TypeError, ValueError):
        raise ValueError(f"SIGNOFF_TEMP = {temp!r} is not a temperature") from None
