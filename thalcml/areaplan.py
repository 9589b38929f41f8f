"""The area plan of the prescaler: each device group of a netlist drawn by the project's
generators at its drawn sizes, the device area of every block, and the block area that
placement and routing bring, with the MIM capacitors beside the circuit or over it.

Each group's area is its generator's area_um2, the bounding box of every shape of the cell's
GDS with guard ring and implant. Devices with no generator yet take their area from their
rule geometry ("SG13G2 Layout Rules", Rev. 0.4):

- cap_cmim: the MIM w x l and its Metal5 bottom plate reaching MIM.c (0.60 um) past it on
  every side, so (w + 1.2 um) x (l + 1.2 um); no guard ring.
- rhigh: the body w x l, a contacted poly head at each end, Rhi.d (0.20 um SalBlock to
  Cont) + Cnt.a (0.16 um) + Cnt.d (0.07 um) = 0.43 um long as in the kit's rhigh cell, and the
  pSD, nSD and EXTBlock reaching Rhi.c and Rhi.e (0.18 um) past the poly; no guard ring.
- rsil: the body w x l under RES, a contacted poly head at each end, Rsil.b (0.12 um RES to
  Cont) + Cnt.a (0.16 um) + Cnt.d (0.07 um) = 0.35 um long, and the EXTBlock reaching Rsil.e
  (0.18 um) past the poly, with pSD held Rsil.d (0.18 um) away; no guard ring.

Placement and routing take 1.3 to 1.6 times the device area. With the MIM over the circuit
the block is the larger of that factor times the devices other than the MIM and the MIM area
alone: the MIM counts only where it exceeds the rest of the block under it.
"""
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import devices as D
from . import rules as R
from .cell import Cell, LayoutError, Rect
from .files import FlowError
from .primitives import load, mirror, pair, ring
from .primitives.mirror import unit_order
from .primitives.pair import RINGS, STYLES

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "prescaler.spice"
USAGE = "usage: python -m thalcml.areaplan [NETLIST]"
TOP = "prescaler"
FACTORS = (1.3, 1.6)

MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
KIT_DEVICES = tuple(MOS) + ("rppd", "rhigh", "rsil", "cap_cmim")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?$", re.I)

# the least finger the MOS atom draws: one contact and its Activ enclosure (Cnt.a + 2 Cnt.c)
FINGER_MIN_NM = R.CNT_A + 2 * R.CNT_C
# A pair or mirror call tries the group's least drawn finger width and half of it: the
# families build from units of two fingers, so a one-finger device enters as a unit of two
# half-width fingers.
FINGER_SPLITS = 2
RHIGH_HEAD = R.RHI_D + R.CNT_A + R.CNT_D           # 430
RHIGH_IMPLANT = max(R.RHI_C, R.RHI_E)              # 180
RSIL_HEAD = R.RSIL_B + R.CNT_A + R.CNT_D           # 350
RSIL_BLOCK = max(R.RSIL_D, R.RSIL_E)               # 180


class AreaPlanError(FlowError):
    """A netlist or plan that cannot be read or drawn."""


@dataclass(frozen=True)
class Part:
    """One kit device of a subcircuit, in nm."""
    name: str
    model: str
    w_nm: float
    l_nm: float
    ng: int


@dataclass
class Subcircuit:
    name: str
    statements: list = field(default_factory=list)    # (line, words) of each X line
    parts: dict = field(default_factory=dict)
    children: list = field(default_factory=list)      # subcircuit names, one an instance


@dataclass(frozen=True)
class Group:
    name: str
    kind: str             # pair, mirror, row, load, mim, rhigh or rsil
    devices: tuple
    style: str = "id"     # pair style
    own_well: bool = False    # in an NWell of its own with its own ntap ring, in a shared block


@dataclass(frozen=True)
class Row:
    block: str
    group: str
    devices: tuple
    call: str
    area_um2: float
    kind: str
    note: str = ""


# The groups of each block, as section 6 of the plan lays them out. Each latch group sits in
# its own ring; the bias shares one ptap ring (NMOS and rppd) and one ntap ring (PMOS).
PLAN = {
    "scl_latch": (
        Group("loads", "load", ("RL1", "RL2")),
        Group("coupling pair", "pair", ("M7", "M8"), "cc"),
        Group("regeneration pair", "pair", ("M9", "M10"), "cc"),
        Group("clock devices, wide", "pair", ("M3", "M6")),
        Group("clock devices, narrow", "pair", ("M4", "M5")),
        Group("tails", "mirror", ("M1", "M2")),
    ),
    "bias": (
        Group("reference", "mirror", ("MN1", "MN2")),
        Group("reference resistor", "load", ("R1",)),
        Group("reference resistor, rsil", "rsil", ("R3",)),
        Group("reference degeneration", "rhigh", ("R2",)),
        Group("reference cascode", "row", ("MNC",)),
        Group("cascode gate diode, upper", "row", ("MV1",)),
        Group("cascode gate diode, lower", "row", ("MV2",)),
        Group("reference mirror", "mirror", ("MP2", "MP1", "MPZ", "MPT", "MPF", "MPD", "MPV")),
        Group("steering pair", "pair", ("MA", "MB"), "cc"),
        Group("steering loads", "mirror", ("MPA", "MPB", "MPC")),
        Group("pair tail", "mirror", ("MND", "MNT")),
        Group("pair tail cascodes", "mirror", ("MNDC", "MNTC")),
        Group("clock replicas", "mirror", ("MC1", "MC2", "MC3")),
        Group("tail replicas", "mirror", ("MD1", "MD2", "MD3")),
        Group("VREF diode", "row", ("MZ",), own_well=True),
        Group("start-up, PMOS", "row", ("MS1",)),
        Group("start-up, NMOS", "row", ("MS2",)),
        Group("start-up, cascode", "row", ("MS3",)),
    ),
    "clock_shift": (
        Group("coupling capacitor", "mim", ("C1",)),
        Group("coupling capacitor", "mim", ("C2",)),
        Group("clock bias resistors", "load", ("R1", "R2")),
        Group("clock bias resistor", "rhigh", ("R3",)),
        Group("replica resistor", "rhigh", ("R4",)),
        Group("clock bias NMOS", "row", ("M1",)),
        Group("clock bias tail", "row", ("M2",)),
        Group("clock bias PMOS", "row", ("M3",)),
    ),
}
SHARED_RINGS = ("bias",)


# netlist

def spice_number(text: str) -> float:
    found = NUMBER.match(text)
    if not found:
        raise ValueError(text)
    value = float(found.group(1))
    return value * SCALE[found.group(2).lower()] if found.group(2) else value


def statements(text: str, source: str) -> list:
    """(line, words) of each statement, continuation lines joined; comments dropped."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not found:
                raise AreaPlanError(f"{source}, line {number}: a continuation without a "
                                    "statement")
            first, before = found[-1]
            found[-1] = (first, before + line.lstrip()[1:].split())
            continue
        found.append((number, words))
    return found


def subcircuits(text: str, source: str) -> dict:
    """Each .subckt of TEXT by name, with its X lines; anything else fails."""
    found, current = {}, None
    for number, words in statements(text, source):
        head = words[0].lower()
        if head == ".subckt":
            if current:
                raise AreaPlanError(f"{source}, line {number}: a .subckt inside "
                                    f"{current.name}")
            if len(words) < 2:
                raise AreaPlanError(f"{source}, line {number}: a .subckt without a name")
            name = words[1].lower()
            if name in found:
                raise AreaPlanError(f"{source}, line {number}: the subcircuit {name} is "
                                    "defined twice")
            current = found[name] = Subcircuit(name)
        elif head == ".ends":
            if not current:
                raise AreaPlanError(f"{source}, line {number}: .ends outside a subcircuit")
            current = None
        elif head == ".end" and not current:
            break
        elif current and head.startswith("x"):
            current.statements.append((number, words))
        else:
            where = f"in {current.name}" if current else "outside a subcircuit"
            raise AreaPlanError(f"{source}, line {number}: unparsed {where}: "
                                f"{' '.join(words)!r}")
    if current:
        raise AreaPlanError(f"{source}: the subcircuit {current.name} has no .ends")
    return found


def part(subckt: str, number: int, words: list, model: str, source: str) -> Part:
    where = f"{source}, line {number}: {subckt}/{words[0]}"
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    for key in ("w", "l") + (("ng",) if model in MOS else ()):
        if key not in params:
            raise AreaPlanError(f"{where}: no {key}= on the {model} line")
    size = {}
    for key in ("w", "l"):
        try:
            size[key] = spice_number(params[key])
        except ValueError:
            raise AreaPlanError(f"{where}: {key}={params[key]} is not a SPICE number") from None
        if not size[key] > 0:
            raise AreaPlanError(f"{where}: {key}={params[key]} is not positive")
    w, l = size["w"], size["l"]
    ng = params.get("ng", "1")
    if not ng.isdigit() or int(ng) < 1:
        raise AreaPlanError(f"{where}: ng={ng} is not a whole number of fingers")
    # a multiplied or bent device is not what the generators draw for it
    if params.get("m", "1") != "1":
        raise AreaPlanError(f"{where}: m={params['m']}; the plan reads one device a line")
    if params.get("b", "0") != "0":
        raise AreaPlanError(f"{where}: b={params['b']}; the plan draws straight bodies only")
    return Part(words[0][1:].upper(), model, w * 1e9, l * 1e9, int(ng))


def read_netlist(text: str, source: str = "netlist", needed=()) -> dict:
    """The subcircuits of TEXT, each with its kit devices (by name, without the X) and its
    subcircuit instances; every name of NEEDED must be defined."""
    found = subcircuits(text, source)
    for name in needed:
        if name not in found:
            raise AreaPlanError(f"{source}: the subcircuit {name} is missing")
    for sub in found.values():
        for number, words in sub.statements:
            positional = []
            for word in words[1:]:
                if "=" in word:
                    break
                positional.append(word)
            if len(positional) < 2:
                raise AreaPlanError(f"{source}, line {number}: {sub.name}/{words[0]}: no nets "
                                    "and model before the parameters")
            model = positional[-1].lower()
            if model in found:
                sub.children.append(model)
            elif model in KIT_DEVICES:
                device = part(sub.name, number, words, model, source)
                if device.name in sub.parts:
                    raise AreaPlanError(f"{source}, line {number}: {sub.name}/{words[0]} "
                                        "is named twice")
                sub.parts[device.name] = device
            else:
                raise AreaPlanError(f"{source}, line {number}: {sub.name}/{words[0]}: unknown "
                                    f"model {model}, neither a subcircuit of the netlist nor "
                                    f"one of {', '.join(KIT_DEVICES)}")
    return found


def instances(found: dict, top: str) -> dict:
    """How many times each subcircuit is placed under TOP, TOP itself once."""
    counts = {}

    def visit(name, times, trail):
        if name in trail:
            raise AreaPlanError(f"the subcircuit {name} holds itself")
        counts[name] = counts.get(name, 0) + times
        for child in found[name].children:
            visit(child, times, trail + (name,))

    visit(top, 1, ())
    return counts


def check_groups(found: dict, counts: dict, plan: dict, source: str) -> None:
    """Every kit device placed under the top in exactly one group, and every group's devices
    in the netlist."""
    for name in counts:
        if found[name].parts and name not in plan:
            raise AreaPlanError(f"{source}: the subcircuit {name} holds devices "
                                f"({', '.join(found[name].parts)}) that the plan has no "
                                "group for")
    for name, groups in plan.items():
        if name not in counts:
            raise AreaPlanError(f"{source}: the subcircuit {name} is not placed under the top")
        parts = found[name].parts
        grouped = [d for g in groups for d in g.devices]
        twice = sorted({d for d in grouped if grouped.count(d) > 1})
        if twice:
            raise AreaPlanError(f"the plan of {name} groups {', '.join(twice)} more than once")
        absent = [d for d in grouped if d not in parts]
        if absent:
            raise AreaPlanError(f"{source}: {name} has no {', '.join(absent)}, which the plan "
                                "groups")
        loose = [d for d in parts if d not in grouped]
        if loose:
            raise AreaPlanError(f"{source}: {name}/{', '.join(loose)} in no group of the plan")


# generator calls

def grid_up(nm: float) -> int:
    """NM raised to the 5 nm drawing grid; a float's last digit does not count."""
    return math.ceil(round(nm, 3) / R.GRID) * R.GRID


def um(nm: float) -> str:
    return f"{nm / 1000:g}"


def row(mos_type: str, w_um: float, l_um: float, nf: int) -> Cell:
    """One device of NF fingers in a row of the MOS atom with a dummy at each end, in its
    guard ring: the closest drawing of a device that no family matches."""
    kind, body = RINGS[mos_type]
    name = f"row_{mos_type}_w{w_um:g}_l{l_um:g}_nf{nf}".replace(".", "")
    gates = ["S"] + ["G"] * nf + ["S"]
    regions = ["S", "S"] + ["D" if k % 2 == 0 else "S" for k in range(nf)] + ["S"]
    core = Cell(name)
    core.place(D.mos_row(mos_type, w_um, l_um, gates, regions, name=f"{name}_row").cell, 0, 0)
    return ring(core, kind, body, name=name)


def same_model(group: Group, parts: list, models) -> str:
    found = {p.model for p in parts}
    if len(found) != 1 or not found <= set(models):
        raise AreaPlanError(f"{group.name} ({', '.join(p.name for p in parts)}): models "
                            f"{', '.join(sorted(found))}, where one of {', '.join(models)} "
                            "is planned")
    return found.pop()


def same_length(group: Group, parts: list) -> int:
    lengths = {grid_up(p.l_nm) for p in parts}
    if len(lengths) != 1:
        raise AreaPlanError(f"{group.name} ({', '.join(p.name for p in parts)}): unequal "
                            f"lengths {', '.join(um(v) for v in sorted(lengths))} um")
    return lengths.pop()


def finger_widths(parts: list) -> list:
    least = min(p.w_nm / p.ng for p in parts)
    widths = []
    for k in range(1, FINGER_SPLITS + 1):
        nm = max(grid_up(least / k), FINGER_MIN_NM)
        if nm not in widths:
            widths.append(nm)
    return widths


def width_note(drawn_nm: float, called_nm: float) -> str:
    if called_nm <= drawn_nm * 1.005:
        return ""
    return f"gate width {um(called_nm)} um for {um(drawn_nm)} um drawn"


def pair_call(group: Group, parts: list) -> tuple:
    """The pair of the group's style closest to the drawn devices: each gets at least its
    drawn width at its drawn length, with the least surplus width and then the least area."""
    if len(parts) != 2:
        raise AreaPlanError(f"{group.name}: a pair is two devices, got {len(parts)}")
    mos_type = MOS[same_model(group, parts, MOS)]
    l_nm = same_length(group, parts)
    a, b = parts
    if (a.w_nm, a.ng) != (b.w_nm, b.ng):
        raise AreaPlanError(f"{group.name}: {a.name} (w {um(a.w_nm)} um, ng {a.ng}) and "
                            f"{b.name} (w {um(b.w_nm)} um, ng {b.ng}) are unequal")
    if group.style not in STYLES:
        raise AreaPlanError(f"{group.name}: unknown pair style {group.style!r}")
    step = STYLES[group.style]
    best = None
    for f in finger_widths(parts):
        nf = math.ceil(math.ceil(round(a.w_nm / f, 6)) / step) * step
        cell = pair(mos_type, f / 1000, l_nm / 1000, nf, style=group.style)
        key = (f * nf, cell.area_um2)
        if best is None or key < best[0]:
            best = (key, cell, f, nf)
    _, cell, f, nf = best
    call = f'pair("{mos_type}", {um(f)}, {um(l_nm)}, {nf}, style="{group.style}")'
    return call, cell, RINGS[mos_type][0], width_note(2 * a.w_nm, 2 * f * nf), parts


def mirror_call(group: Group, parts: list) -> tuple:
    """The mirror closest to the drawn devices: each branch gets at least its device's drawn
    width at the drawn length, with the least surplus width and then the least area. The
    narrowest device is the reference, so that every ratio is whole; for area alone which
    branch is the diode does not matter."""
    if len(parts) < 2:
        raise AreaPlanError(f"{group.name}: a mirror is at least two devices")
    mos_type = MOS[same_model(group, parts, MOS)]
    l_nm = same_length(group, parts)
    parts = sorted(parts, key=lambda p: p.w_nm)
    best = None
    for f in finger_widths(parts):
        need = [math.ceil(round(p.w_nm / (2 * f), 6)) for p in parts]
        for units in range(need[0], 2 * need[0] + 1):
            ratios = [math.ceil(n / units) for n in need[1:]]
            try:
                unit_order([units] + [units * r for r in ratios])
            except LayoutError:
                continue        # more than one branch of odd unit count
            cell = mirror(mos_type, f / 1000, l_nm / 1000, ratios, units)
            key = (2 * f * units * (1 + sum(ratios)), cell.area_um2)
            if best is None or key < best[0]:
                best = (key, cell, f, units, ratios)
    if best is None:
        raise AreaPlanError(f"{group.name}: no mirror call draws "
                            f"{', '.join(p.name for p in parts)}")
    (called, _), cell, f, units, ratios = best
    call = f'mirror("{mos_type}", {um(f)}, {um(l_nm)}, ratios={ratios}, units={units})'
    return call, cell, RINGS[mos_type][0], width_note(sum(p.w_nm for p in parts), called), \
        parts


def row_call(group: Group, parts: list) -> tuple:
    if len(parts) != 1:
        raise AreaPlanError(f"{group.name}: a row is one device")
    p = parts[0]
    mos_type = MOS[same_model(group, parts, MOS)]
    f = max(grid_up(p.w_nm / p.ng), FINGER_MIN_NM)
    l_nm = grid_up(p.l_nm)
    cell = row(mos_type, f / 1000, l_nm / 1000, p.ng)
    call = f'row("{mos_type}", {um(f)}, {um(l_nm)}, {p.ng})'
    return call, cell, RINGS[mos_type][0], width_note(p.w_nm, f * p.ng), parts


def load_call(group: Group, parts: list) -> tuple:
    same_model(group, parts, ("rppd",))
    sizes = {(grid_up(p.w_nm), grid_up(p.l_nm)) for p in parts}
    if len(parts) not in (1, 2) or len(sizes) != 1:
        raise AreaPlanError(f"{group.name}: a load is one strip or a matched pair of equal "
                            f"strips, got {', '.join(p.name for p in parts)}")
    w_nm, l_nm = sizes.pop()
    matched = len(parts) == 2
    cell = load(w_nm / 1000, l_nm / 1000, matched_pair=matched)
    call = f"load({um(w_nm)}, {um(l_nm)}" + (", matched_pair=True)" if matched else ")")
    return call, cell, "ptap", "", parts


def mim_um2(w_nm: float, l_nm: float) -> float:
    """A MIM w x l with its Metal5 bottom plate MIM.c past it on every side."""
    if min(w_nm, l_nm) < R.MIM_A:
        raise LayoutError(f"a MIM side of {um(min(w_nm, l_nm))} um is under MIM.a, "
                          f"{R.MIM_A / 1000} um")
    if w_nm * l_nm > R.MIM_G_NM2:
        raise LayoutError(f"a MIM of {w_nm * l_nm / 1e6:g} um2 is over MIM.g, "
                          f"{R.MIM_G_NM2 / 1e6:g} um2")
    return (w_nm + 2 * R.MIM_C) * (l_nm + 2 * R.MIM_C) / 1e6


def rhigh_um2(w_nm: float, l_nm: float) -> float:
    """An rhigh body w x l with a contacted head at each end, inside its pSD, nSD and
    EXTBlock."""
    if w_nm < R.RHI_A:
        raise LayoutError(f"w = {um(w_nm)} um is under Rhi.a, {R.RHI_A / 1000} um")
    if l_nm < R.RHI_F:
        raise LayoutError(f"l = {um(l_nm)} um is under Rhi.f, {R.RHI_F / 1000} um")
    return ((w_nm + 2 * RHIGH_IMPLANT)
            * (l_nm + 2 * RHIGH_HEAD + 2 * RHIGH_IMPLANT) / 1e6)


def rsil_um2(w_nm: float, l_nm: float) -> float:
    """An rsil body w x l under RES with a contacted head at each end, inside its EXTBlock."""
    if w_nm < R.RSIL_A:
        raise LayoutError(f"w = {um(w_nm)} um is under Rsil.a, {R.RSIL_A / 1000} um")
    if l_nm < R.RSIL_F:
        raise LayoutError(f"l = {um(l_nm)} um is under Rsil.f, {R.RSIL_F / 1000} um")
    return (w_nm + 2 * RSIL_BLOCK) * (l_nm + 2 * RSIL_HEAD + 2 * RSIL_BLOCK) / 1e6


def rule_call(group: Group, parts: list) -> tuple:
    if len(parts) != 1:
        raise AreaPlanError(f"{group.name}: one device a {group.kind} group")
    p = parts[0]
    models = {"mim": ("cap_cmim",), "rhigh": ("rhigh",), "rsil": ("rsil",)}[group.kind]
    model = same_model(group, parts, models)
    w_nm, l_nm = grid_up(p.w_nm), grid_up(p.l_nm)
    if group.kind == "mim":
        return f"{model} {um(w_nm)} x {um(l_nm)} um, Metal5 MIM.c past it", \
            mim_um2(w_nm, l_nm), None, "", parts
    area = rhigh_um2(w_nm, l_nm) if group.kind == "rhigh" else rsil_um2(w_nm, l_nm)
    return f"{model} {um(w_nm)} x {um(l_nm)} um, heads and implant", area, None, "", parts


CALLS = {"pair": pair_call, "mirror": mirror_call, "row": row_call, "load": load_call,
         "mim": rule_call, "rhigh": rule_call, "rsil": rule_call}


# rings

def square(side_nm: int) -> Cell:
    core = Cell("core")
    core.add("core", Rect("m2", 0, 0, side_nm, side_nm))
    return core


def ring_growth_nm(kind: str) -> int:
    """How much a guard ring of KIND adds to each dimension of what it encloses."""
    side = 10_000
    x0, _, x1, _ = ring(square(side), kind, ring_net(kind)).outline_nm()
    return x1 - x0 - side


def ring_net(kind: str) -> str:
    return {k: net for k, net in RINGS.values()}[kind]


def core_um2(cell: Cell, kind: str) -> float:
    """The area of a generator's cell inside its guard ring of KIND."""
    x0, y0, x1, y1 = cell.outline_nm()
    g = ring_growth_nm(kind)
    return (x1 - x0 - g) * (y1 - y0 - g) / 1e6


def shared_ring_um2(kind: str, inside_um2: float) -> float:
    """What one ring of KIND adds around a square of INSIDE_UM2."""
    side = grid_up(math.sqrt(inside_um2) * 1000)
    return ring(square(side), kind, ring_net(kind)).area_um2 - inside_um2


# the plan

@dataclass
class Plan:
    source: str
    rows: list
    counts: dict

    def block_um2(self, block: str) -> float:
        return sum(r.area_um2 for r in self.rows if r.block == block)

    @property
    def blocks(self) -> list:
        return list(dict.fromkeys(r.block for r in self.rows))

    @property
    def device_um2(self) -> float:
        return sum(self.counts[b] * self.block_um2(b) for b in self.blocks)

    @property
    def mim_um2(self) -> float:
        return sum(self.counts[r.block] * r.area_um2 for r in self.rows if r.kind == "mim")

    def beside_um2(self, factor: float) -> float:
        return factor * self.device_um2

    def over_um2(self, factor: float) -> float:
        return max(factor * (self.device_um2 - self.mim_um2), self.mim_um2)


def group_rows(block: str, groups, parts: dict, shared: bool) -> list:
    rows, pools = [], {}
    for group in groups:
        if group.kind not in CALLS:
            raise AreaPlanError(f"{block}/{group.name}: unknown group kind {group.kind!r}")
        try:
            call, drawn, kind, note, members = CALLS[group.kind](
                group, [parts[d] for d in group.devices])
        except LayoutError as error:
            raise AreaPlanError(f"{block}/{group.name} "
                                f"({', '.join(group.devices)}): {error}") from None
        area = drawn if isinstance(drawn, float) else drawn.area_um2
        if group.own_well:
            note = "; ".join(n for n in (note, "NWell on its source") if n)
        elif shared and kind:
            area = core_um2(drawn, kind)
            pools[kind] = pools.get(kind, 0.0) + area
            call += ", without its ring"
        rows.append(Row(block, group.name, tuple(m.name for m in members), call, area,
                        group.kind, note))
    for kind, inside in pools.items():
        rows.append(Row(block, f"one {kind} ring", (), f"ring around a square of "
                        f"{inside:.1f} um2", shared_ring_um2(kind, inside), "ring"))
    return rows


def plan(text: str, source: str = "netlist", groups: dict = PLAN, top: str = TOP,
         shared=SHARED_RINGS) -> Plan:
    found = read_netlist(text, source, needed=(top,) + tuple(groups))
    counts = instances(found, top)
    check_groups(found, counts, groups, source)
    rows = []
    for block, block_groups in groups.items():
        rows += group_rows(block, block_groups, found[block].parts, block in shared)
    return Plan(source, rows, counts)


def read(path=NETLIST, **options) -> Plan:
    path = Path(path)
    if not path.is_file():
        raise AreaPlanError(f"{path} is missing: make schematics writes it")
    return plan(path.read_text(), str(path), **options)


def table(p: Plan) -> list:
    out = [f"Area plan of {p.source}", "",
           "| block | group | devices | generator call | area (um2) | note |",
           "|---|---|---|---|---|---|"]
    for r in p.rows:
        out.append(f"| {r.block} | {r.group} | {' '.join(r.devices)} | {r.call} | "
                   f"{r.area_um2:.1f} | {r.note} |")
    out += ["", "| block | instances | area (um2) |", "|---|---|---|"]
    for b in p.blocks:
        out.append(f"| {b} | {p.counts[b]} | {p.counts[b] * p.block_um2(b):.1f} |")
    out += [f"| devices | | {p.device_um2:.1f} |",
            f"| of which MIM | | {p.mim_um2:.1f} |", "",
            "| block area (um2) | " + " | ".join(f"{f:g} x devices" for f in FACTORS) + " |",
            "|---|" + "---|" * len(FACTORS),
            "| MIM beside the circuit | "
            + " | ".join(f"{p.beside_um2(f):.0f}" for f in FACTORS) + " |",
            "| MIM over the circuit | "
            + " | ".join(f"{p.over_um2(f):.0f}" for f in FACTORS) + " |", "",
            "With the MIM over the circuit the block is the larger of the factor times the "
            "devices other than the MIM and the MIM area alone."]
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and argv[0].startswith("-")):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        p = read(argv[0] if argv else NETLIST)
    except AreaPlanError as error:
        print(f"areaplan: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(p)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
