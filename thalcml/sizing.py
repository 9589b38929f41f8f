"""Sizing of the SCL latch from equation (4), w_osc = (g_m / C_load)(Ic / Icc) with g_m = 1/R_L,
on the device characterisation that `python -m thalcml.devchar` writes
(`python -m thalcml sizing` writes design/sizes.toml, and doc/sizing.md by thalcml.reports)."""
from __future__ import annotations

import math
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np

from .files import read_toml
from .primitives.load import resistance_ohm
from .spice import CORNERS, Corner

ROOT = Path(__file__).resolve().parent.parent
CHARACTERISATION = ROOT / "design" / "devchar" / "devchar.toml"
COMMAND = "python -m thalcml sizing"
LOCKED = ("tt", "ss", "ff")
# steering points of the tt band settings, where equation (4) is checked, until the band rule
# gives them: the study's
BAND_X = (0.1, 0.3, 0.7)
RATIO_LIMIT = 1.4
MOS_KEYS = ("vs_v", "gm_us", "gds_us", "cgg_ff", "cgd_ff", "cdd_ff", "cdg_ff")

# Differential swing at 3 GHz input over I*R_L: the least the study saw, ss at x = 0.85,
# 277 mVpp with 150 uA on 2.37 kOhm. The swing bench decides.
SWING_PER_VR = 0.78
# Q and QB routes of about 40 um between the latches at about 0.1 fF/um, and the straps
# inside the primitives; schematic runs have none of it.
WIRING_F = 5e-15
# M4/M5 one finger of 4 um, twice the study's 2 um, which halves the clock pairs' share of
# the I/Q error under mismatch; M3/M6 are k such fingers.
CLOCK_UNIT_UM = 4.0
# clock DC level at the gates of the clock pairs
CLOCK_DC_V = 0.73
L_UM = 0.13
PAIR_FINGERS = 4
# rppd 1 um wide as in the study: half the width doubles the width error and the
# mismatch, twice the width doubles the area for a small cut in the load's capacitance
RL_W_UM = 1.0
RL_STEP_UM = 0.1
# The weaker tail keeps at least a tenth of the stronger, a floor a bias mirror can hold;
# k stays within ten unit fingers of clock load.
X_FLOOR = 0.1
K_MAX = 10
# the characterised devices sit at vdd - drop_v; a latch whose I*R_L/2 is further off is refused
DROP_TOLERANCE_V = 0.08

# The study's v3 latch (ideal tails of 150 uA at every corner) and its free-run outcomes,
# runs r10_free_v3 and r12_free_v3_cross of the prescaler feasibility study (Q1 and Q2):
# GHz where it oscillated, "dead" where it decayed at high x, "stuck" where it held a static
# state at low x.
STUDY_FREE_RUN = (
    ("tt", 0.05, 0.194), ("tt", 0.1, 0.340), ("tt", 0.3, 0.723), ("tt", 0.7, 1.262),
    ("tt", 1.0, 1.543), ("tt", 1.5, "dead"),
    ("ss", 0.05, 0.205), ("ss", 0.1, 0.332), ("ss", 0.3, 0.680), ("ss", 0.7, 1.180),
    ("ss", 1.0, 1.445), ("ss", 1.5, "dead"),
    ("ff", 0.05, 0.241), ("ff", 0.1, 0.384), ("ff", 0.3, 0.784), ("ff", 0.7, 1.348),
    ("ff", 1.0, "dead"), ("ff", 1.5, "dead"),
    ("ss_cold", 0.1, "stuck"), ("ss_cold", 0.3, 0.584), ("ss_cold", 0.7, 1.113),
    ("ff_hot_lv", 0.1, 0.529), ("ff_hot_lv", 0.3, 0.934), ("ff_hot_lv", 0.7, "dead"),
    ("ss_rbcs", 0.1, 0.514), ("ss_rbcs", 0.3, 0.908), ("ss_rbcs", 0.7, "dead"),
    ("ff_rwcs", 0.1, "stuck"), ("ff_rwcs", 0.3, 0.587), ("ff_rwcs", 0.7, 1.099),
)


class SizingError(ValueError):
    """Targets that cannot be sized, or a figure asked for outside what is characterised."""


class CharacterisationError(SizingError):
    """The device characterisation is missing or garbled."""


@dataclass(frozen=True)
class Targets:
    f_in_min_hz: float = 0.5e9
    f_in_max_hz: float = 3.0e9
    # Lock reaches below 2*f_free at x_min and above it at x_max by these fractions: the
    # study locked 0.40 GHz at x = 0.1 with 2*f_free = 0.68 GHz (tt), and 2.69 GHz at
    # x = 0.7 with 2*f_free = 2.36 GHz (ss).
    lock_below: float = 0.35
    lock_above: float = 0.14
    swing_vpp: float = 0.300
    load_f: float = 20e-15
    budget_ua: float = 400.0
    bias_ua: float = 100.0


@dataclass(frozen=True)
class Sizes:
    w_pair_um: float
    rl_w_um: float
    rl_l_um: float
    latch_ua: float
    # "replica": the tail current holds I*R_L, with latch_ua at worst_corner; "ideal":
    # latch_ua at every corner, as the study's ideal tails
    reference: str = "replica"
    worst_corner: str = "ff"
    k: int | None = None
    x_min: float | None = None
    x_mid: float | None = None
    x_max: float | None = None
    load_f: float = 20e-15
    wiring_f: float = WIRING_F
    devchar: str = str(CHARACTERISATION)
    unmet: tuple = ()

    @property
    def w_unit_um(self) -> float:
        return CLOCK_UNIT_UM

    @property
    def w_clock_um(self) -> float:
        return self.k * CLOCK_UNIT_UM


def study_v3() -> Sizes:
    return Sizes(w_pair_um=8.0, rl_w_um=1.0, rl_l_um=8.0, latch_ua=150.0, reference="ideal",
                 k=6, x_min=0.1, x_mid=0.3, x_max=0.7, wiring_f=0.0)


def corner_of(corner) -> Corner:
    if isinstance(corner, Corner):
        return corner
    if corner not in CORNERS:
        raise SizingError(f"unknown corner {corner!r}: known are {', '.join(CORNERS)}")
    return CORNERS[corner]


def current_ratio(k: float, x: float) -> float:
    """Ic/Icc at clock balance, with each branch splitting its tail by width."""
    if k <= 1:
        raise SizingError(f"k = {k} must exceed 1")
    if x < 0:
        raise SizingError(f"x = {x} is negative")
    return (k * x + 1) / (x + k)


def x_for_ratio(k: float, ratio: float) -> float:
    if not 1 / k <= ratio < k:
        raise SizingError(f"Ic/Icc = {ratio:.3f} is beyond reach of k = {k} "
                          f"({1 / k:.3f} to {k})")
    return (k * ratio - 1) / (k - ratio)


def ratio_check(f_sim: float, f_pred: float) -> bool:
    """f_sim/f_pred within [1/1.4, 1.4]; a point that did not oscillate never passes."""
    for name, value in (("f_sim", f_sim), ("f_pred", f_pred)):
        if not math.isfinite(value) or value < 0:
            raise SizingError(f"{name} = {value} is not a frequency")
    if f_pred == 0:
        raise SizingError("f_pred = 0 is not a prediction")
    if f_sim == 0:
        return False
    return 1 / RATIO_LIMIT <= f_sim / f_pred <= RATIO_LIMIT


def numbers(value, what: str, path) -> list:
    if not isinstance(value, list) or len(value) < 2:
        raise CharacterisationError(f"{path}: {what} is not a list of at least two numbers")
    for v in value:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise CharacterisationError(f"{path}: {what} holds {v!r}, not a number")
    return [float(v) for v in value]


def rising(values: list, what: str, path) -> None:
    if any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
        raise CharacterisationError(f"{path}: {what} is not positive and rising")


@lru_cache(maxsize=8)
def characterisation(path: str = str(CHARACTERISATION)) -> dict:
    """The characterisation, checked: every corner of thalcml.spice, every table whole."""
    path = Path(path)
    data = read_toml(path, CharacterisationError,
                     f"the device characterisation {path} is missing: make it with python -m "
                     "thalcml.devchar")
    drop = data.get("drop_v")
    if isinstance(drop, bool) or not isinstance(drop, (int, float)) or not 0 < drop < 1:
        raise CharacterisationError(f"{path}: drop_v = {drop!r} is not a voltage between 0 "
                                    "and 1 V")
    tables = data.get("corner")
    if not isinstance(tables, dict):
        raise CharacterisationError(f"{path} holds no [corner.*] tables")
    corners = {}
    for name, corner in CORNERS.items():
        table = tables.get(name)
        if not isinstance(table, dict) or "process" not in table:
            raise CharacterisationError(f"{path} has no corner {name}: remake it with "
                                        "python -m thalcml.devchar")
        stated = (table.get("process"), table.get("vdd"), table.get("temp"), table.get("res"),
                  table.get("cap"))
        if stated != (corner.process, corner.vdd, corner.temp, corner.res, corner.cap):
            raise CharacterisationError(f"{path}: corner {name} was characterised at {stated}, "
                                        f"not at {corner.describe()}")
        widths = {}
        for key, device in table.items():
            if not key.startswith("w"):
                continue
            what = f"corner {name}, {key}"
            if not isinstance(device, dict) or device.get("l_um") != L_UM \
                    or device.get("ng") != PAIR_FINGERS or device.get("w_um") != float(key[1:]):
                raise CharacterisationError(f"{path}: {what} is not a w {key[1:]} um, l {L_UM} "
                                            f"um, ng {PAIR_FINGERS} device")
            columns = {k: numbers(device.get(k), f"{what}, {k}", path)
                       for k in ("id_ua",) + MOS_KEYS}
            if len({len(c) for c in columns.values()}) != 1:
                raise CharacterisationError(f"{path}: {what} has lists of unequal length")
            rising(columns["id_ua"], f"{what}, id_ua", path)
            for k in MOS_KEYS[1:]:
                if min(columns[k]) <= 0:
                    raise CharacterisationError(f"{path}: {what}, {k} is not positive "
                                                "throughout")
            widths[float(device["w_um"])] = columns
        if not widths:
            raise CharacterisationError(f"{path}: corner {name} holds no device table")
        rppd = table.get("rppd")
        if not isinstance(rppd, dict) or rppd.get("w_um") != RL_W_UM:
            raise CharacterisationError(f"{path}: corner {name} has no rppd table of w "
                                        f"{RL_W_UM} um")
        lengths = numbers(rppd.get("l_um"), f"corner {name}, rppd l_um", path)
        c_end = numbers(rppd.get("c_end_ff"), f"corner {name}, rppd c_end_ff", path)
        rising(lengths, f"corner {name}, rppd l_um", path)
        if len(c_end) != len(lengths) or min(c_end) <= 0:
            raise CharacterisationError(f"{path}: corner {name}, rppd c_end_ff is not one "
                                        "positive value a length")
        reference = table.get("reference")
        iref = reference.get("iref_ua") if isinstance(reference, dict) else None
        if isinstance(iref, bool) or not isinstance(iref, (int, float)) \
                or not math.isfinite(iref) or iref <= 0:
            raise CharacterisationError(f"{path}: corner {name} has no reference current "
                                        f"(iref_ua = {iref!r}): remake it with python -m "
                                        "thalcml.devchar")
        corners[name] = {"mos": widths, "rppd": (lengths, c_end), "iref_ua": float(iref)}
    lines = data.get("reference")
    if not isinstance(lines, list) or not lines or not all(isinstance(v, str) for v in lines):
        raise CharacterisationError(f"{path} does not list the reference's devices")
    return {"drop_v": float(drop), "corners": corners, "reference": tuple(lines)}


def device(sizes: Sizes, corner: Corner, key: str, id_ua: float) -> float:
    """One figure of a pair device at a drain current, linear in log current between the
    characterised points (gm log-log)."""
    widths = characterisation(sizes.devchar)["corners"][corner.name]["mos"]
    if sizes.w_pair_um not in widths:
        raise SizingError(f"a {sizes.w_pair_um} um pair device is not characterised: widths "
                          f"{', '.join(f'{w:g}' for w in widths)} um")
    table = widths[sizes.w_pair_um]
    currents = table["id_ua"]
    if not currents[0] <= id_ua <= currents[-1]:
        raise SizingError(f"{id_ua:.3g} uA in the {sizes.w_pair_um:g} um device at "
                          f"{corner.name} is outside the characterised {currents[0]:g} to "
                          f"{currents[-1]:g} uA")
    log_i = np.log(currents)
    if key == "gm_us":
        return float(np.exp(np.interp(math.log(id_ua), log_i, np.log(table[key]))))
    return float(np.interp(math.log(id_ua), log_i, table[key]))


def load_ohm(sizes: Sizes, corner) -> float:
    c = corner_of(corner)
    return resistance_ohm(sizes.rl_w_um, sizes.rl_l_um, res=c.res, temp_c=c.temp)


REFERENCES = ("ideal", "replica", "ptat", "constant_gm")
# Kept by the sizing closure: a beta-multiplier holds gm*R_L over the corners, which keeps the
# oscillating range of x in place, and gives ss the current its swing at 3 GHz needs (the
# attempts are in doc/sizing.md).
REFERENCE = "constant_gm"


def closed(targets=None) -> "Sizes":
    """The sizes the bias and the layout are built on: the widths, k, R_L and x range of
    size(), whose equation (4) estimate assumes a replica reference, with the reference the
    closure kept, its current set to latch_ua at its own worst corner."""
    sizes = size(targets or Targets())
    sizes = replace(sizes, reference=REFERENCE)
    return replace(sizes, worst_corner=worst_corner(sizes))


def reference_scale(sizes: Sizes, corner: Corner) -> float:
    """How a reference's current moves with the corner, up to a constant factor.

    replica: a supply-independent voltage across an rppd, I = V/R. ptat: the difference of
    two base-emitter voltages across an rppd, I = (kT/q) ln(N) / R. constant_gm: the bias's
    beta-multiplier as drawn, its current read from the characterisation of its own devices
    with their start-up leg."""
    if sizes.reference == "replica":
        return 1 / load_ohm(sizes, corner)
    if sizes.reference == "ptat":
        return (corner.temp + 273.15) / load_ohm(sizes, corner)
    if sizes.reference == "constant_gm":
        return characterisation(sizes.devchar)["corners"][corner.name]["iref_ua"]
    raise SizingError(f"unknown reference {sizes.reference!r}: {', '.join(REFERENCES)}")


def latch_ua(sizes: Sizes, corner) -> float:
    """The current of one latch at a corner: latch_ua at the reference's worst corner."""
    c = corner_of(corner)
    if sizes.reference == "ideal":
        return sizes.latch_ua
    return sizes.latch_ua * reference_scale(sizes, c) / reference_scale(
        sizes, corner_of(sizes.worst_corner))


def worst_corner(sizes: Sizes, corners=LOCKED) -> str:
    """The corner where the reference gives the most current."""
    if sizes.reference == "ideal":
        return corners[0]
    return max(corners, key=lambda c: reference_scale(sizes, corner_of(c)))


def branches_ua(sizes: Sizes, ratio: float, corner: Corner) -> tuple:
    """(Ic, Icc) at Ic/Icc = ratio; each device of a pair carries half at balance."""
    total = latch_ua(sizes, corner)
    icc = total / (1 + ratio)
    drop = icc * (1 + ratio) * load_ohm(sizes, corner) * 1e-6 / 2
    if abs(drop - characterisation(sizes.devchar)["drop_v"]) > DROP_TOLERANCE_V:
        raise SizingError(f"the output common mode at {corner.name} is vdd - {drop:.3f} V, "
                          f"too far from the characterisation's vdd - "
                          f"{characterisation(sizes.devchar)['drop_v']:g} V: remake the "
                          "characterisation there")
    return total - icc, icc


def load_parts(sizes: Sizes, ratio: float, corner, wiring: bool = True) -> dict:
    """Capacitance at Q in F, part by part, for the differential half circuit: QB in
    antiphase, the pair sources at AC ground, D and DB in quadrature (their coupling adds
    loss, not capacitance)."""
    c = corner_of(corner)
    ic, icc = branches_ua(sizes, ratio, c)
    lengths, c_end = characterisation(sizes.devchar)["corners"][c.name]["rppd"]
    if not lengths[0] <= sizes.rl_l_um <= lengths[-1] or sizes.rl_w_um != RL_W_UM:
        raise SizingError(f"an rppd of w {sizes.rl_w_um:g} um, l {sizes.rl_l_um:g} um is not "
                          f"characterised (w {RL_W_UM:g} um, l {lengths[0]:g} to "
                          f"{lengths[-1]:g} um)")

    def fig(key, id_ua):
        return device(sizes, c, key, id_ua) * 1e-15
    return {
        "load": sizes.load_f,
        "M8 drain (coupling, gate DB)": fig("cdd_ff", ic / 2),
        "M10 drain (regeneration, gate QB in antiphase)":
            fig("cdd_ff", icc / 2) + fig("cdg_ff", icc / 2),
        "M9 gate (regeneration, drain QB in antiphase)":
            fig("cgg_ff", icc / 2) + fig("cgd_ff", icc / 2),
        "next latch's coupling gate": fig("cgg_ff", ic / 2),
        "RL1 end": float(np.interp(sizes.rl_l_um, lengths, c_end)) * 1e-15,
        "wiring": sizes.wiring_f if wiring else 0.0,
    }


def c_load(sizes: Sizes, x: float, corner, wiring: bool = True) -> float:
    return sum(load_parts(sizes, current_ratio(sizes.k, x), corner, wiring).values())


def f_at_ratio(sizes: Sizes, ratio: float, corner, wiring: bool = True) -> float:
    c = sum(load_parts(sizes, ratio, corner, wiring).values())
    return ratio / (2 * math.pi * load_ohm(sizes, corner) * c)


def predict_f_osc(sizes: Sizes, x: float, corner, wiring: bool = True) -> float:
    """Free-run frequency in Hz by equation (4); wiring=False for a schematic run."""
    if sizes.k is None:
        raise SizingError("the sizes have no k yet")
    return f_at_ratio(sizes, current_ratio(sizes.k, x), corner, wiring)


def gm_rl_at_ratio(sizes: Sizes, ratio: float, corner) -> float:
    """gm of one regeneration device at Icc/2, times R_L."""
    c = corner_of(corner)
    _, icc = branches_ua(sizes, ratio, c)
    return device(sizes, c, "gm_us", icc / 2) * 1e-6 * load_ohm(sizes, c)


def gm_rl(sizes: Sizes, x: float, corner) -> float:
    return gm_rl_at_ratio(sizes, current_ratio(sizes.k, x), corner)


def gm_rl_of_latch(sizes: Sizes, corner, latch_ua: float) -> float:
    """gm of one regeneration device at balance, which carries a quarter of LATCH_UA, times
    R_L."""
    c = corner_of(corner)
    return device(sizes, c, "gm_us", latch_ua / 4) * 1e-6 * load_ohm(sizes, c)


def sources_at_ratio(sizes: Sizes, ratio: float, corner) -> tuple:
    """(node a, node b) at balance: the level the clock pairs and tails stand on."""
    c = corner_of(corner)
    ic, icc = branches_ua(sizes, ratio, c)
    shift = characterisation(sizes.devchar)["drop_v"] \
        - latch_ua(sizes, c) * load_ohm(sizes, c) * 5e-7
    return (device(sizes, c, "vs_v", ic / 2) + shift, device(sizes, c, "vs_v", icc / 2) + shift)


def sources_v(sizes: Sizes, x: float, corner) -> tuple:
    return sources_at_ratio(sizes, current_ratio(sizes.k, x), corner)


def source_floor(sizes: Sizes, r_lo: float, r_hi: float, corner) -> float:
    """The lowest pair source over the range: node b at its least Ic/Icc, node a at its
    greatest."""
    return min(sources_at_ratio(sizes, r_lo, corner)[1], sources_at_ratio(sizes, r_hi, corner)[0])


def tails_ua(sizes: Sizes, x: float, corner=None) -> tuple:
    """(Ib1, Ib2) at x, at the worst corner of the current unless one is named."""
    total = latch_ua(sizes, corner or sizes.worst_corner)
    return total * x / (1 + x), total / (1 + x)


def guides(path: str = str(CHARACTERISATION)) -> dict:
    """What the study's v3 shows on this characterisation: the least and the most gm*R_L at
    which it oscillated (each dead point must lie below the first, each stuck point above
    the second), and its lowest pair source level over the locked corners, with the corner."""
    v3 = replace(study_v3(), devchar=str(path))
    points = [(c, x, f, gm_rl(v3, x, c)) for c, x, f in STUDY_FREE_RUN]
    alive = [g for _, _, f, g in points if not isinstance(f, str)]
    least, most = min(alive), max(alive)
    for c, x, f, g in points:
        if (f == "dead" and g >= least) or (f == "stuck" and g <= most):
            raise CharacterisationError(f"{path}: the study's {f} point at {c}, x = {x} has "
                                        f"gm*R_L {g:.2f}, inside the {least:.2f} to "
                                        f"{most:.2f} it oscillated over")
    ends = [current_ratio(v3.k, v3.x_min), current_ratio(v3.k, v3.x_max)]
    floor = min((source_floor(v3, *ends, c), c) for c in LOCKED)
    return {"regen": least, "stick": most, "floor": floor, "points": points}


def check(targets: Targets) -> None:
    for name, value in vars(targets).items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise SizingError(f"target {name} = {value!r} is not a number")
    for name in ("f_in_min_hz", "f_in_max_hz", "swing_vpp", "load_f", "budget_ua"):
        if getattr(targets, name) <= 0:
            raise SizingError(f"target {name} = {getattr(targets, name)} must be positive")
    if targets.f_in_min_hz >= targets.f_in_max_hz:
        raise SizingError(f"the input band {targets.f_in_min_hz:g} to {targets.f_in_max_hz:g} Hz "
                          "is empty")
    if not 0 <= targets.lock_below < 1 or targets.lock_above < 0:
        raise SizingError("lock_below must lie in [0, 1) and lock_above must not be negative")
    if targets.bias_ua < 0:
        raise SizingError(f"the bias share bias_ua = {targets.bias_ua} is negative")
    if targets.budget_ua <= targets.bias_ua:
        raise SizingError(f"the budget of {targets.budget_ua:g} uA leaves nothing for the latches "
                          f"after the bias share of {targets.bias_ua:g} uA")


def free_run_band(targets: Targets) -> tuple:
    """(f_lo, f_hi): free-run output frequencies x_min must reach down to and x_max up to."""
    return (targets.f_in_min_hz / (2 * (1 - targets.lock_below)),
            targets.f_in_max_hz / (2 * (1 + targets.lock_above)))


def ratio_for(sizes: Sizes, f_hz: float, corner: Corner) -> float:
    """Ic/Icc at which equation (4) gives f_hz at a corner, by bisection."""
    lo, hi = 0.1, 3.0
    if not f_at_ratio(sizes, lo, corner) <= f_hz <= f_at_ratio(sizes, hi, corner):
        raise SizingError(f"{f_hz / 1e9:.3f} GHz at {corner.name} needs Ic/Icc outside "
                          f"{lo} to {hi}")
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if f_at_ratio(sizes, mid, corner) < f_hz else (lo, mid)
    return (lo + hi) / 2


def options(targets: Targets, path: str) -> list:
    """Each characterised pair width with the Ic/Icc range that equation (4) needs at the
    locked corners, its gm*R_L at both ends, its pair source level against the study's v3,
    and its margin on the least of the three guides."""
    guide = guides(path)

    # current: the bias's share first, the rest split between the two latches at the
    # reference's worst corner
    latch = (targets.budget_ua - targets.bias_ua) / 2

    # The reference is a replica that holds I*R_L on a supply-independent voltage, with an
    # rppd of the load's kind: the swing then stands still over the corners, and the current
    # goes as 1/R_L, greatest where rppd is least.
    v_r = targets.swing_vpp / SWING_PER_VR

    def least_ohm(l_um):
        return min((resistance_ohm(RL_W_UM, l_um, res=c.res, temp_c=c.temp), c.name)
                   for c in CORNERS.values())
    # the least l, in steps, whose least R_L over the corners carries v_r at the budget
    steps = 10
    while least_ohm(steps * RL_STEP_UM)[0] * latch * 1e-6 < v_r:
        steps += 1
    l_um = round(steps * RL_STEP_UM, 6)
    base = Sizes(w_pair_um=0.0, rl_w_um=RL_W_UM, rl_l_um=l_um, latch_ua=latch,
                 worst_corner=least_ohm(l_um)[1], load_f=targets.load_f, devchar=path)

    f_lo, f_hi = free_run_band(targets)
    rows = []
    for w in sorted(characterisation(path)["corners"]["tt"]["mos"]):
        trial = replace(base, w_pair_um=w)
        r_lo = min(ratio_for(trial, f_lo, CORNERS[c]) for c in LOCKED)
        r_hi = max(ratio_for(trial, f_hi, CORNERS[c]) for c in LOCKED)
        regen = min((gm_rl_at_ratio(trial, r_hi, c), c) for c in LOCKED)
        stick = max((gm_rl_at_ratio(trial, r_lo, c), c) for c in LOCKED)
        room = min((source_floor(trial, r_lo, r_hi, c), c) for c in LOCKED)
        rows.append({"sizes": trial, "r_lo": r_lo, "r_hi": r_hi, "regen": regen,
                     "stick": stick, "room": room,
                     "margin": min(regen[0] / guide["regen"], guide["stick"] / stick[0],
                                   room[0] / guide["floor"][0])})
    return rows


def size(targets: Targets = Targets(), characterisation_path=CHARACTERISATION) -> Sizes:
    check(targets)
    path = str(characterisation_path)
    guide = guides(path)

    # The pair width kept leaves most margin on the least of three guides from the study's
    # v3: regeneration at x_max, no static latch at x_min, and the pair source level that
    # the clock pairs and tails stand on.
    best = max(options(targets, path), key=lambda row: row["margin"])
    sizes, r_lo, r_hi = best["sizes"], best["r_lo"], best["r_hi"]

    # k: the least whole k that keeps the weaker tail at X_FLOOR or more at x_min
    unmet = []
    if r_lo <= X_FLOOR:
        raise SizingError(f"Ic/Icc = {r_lo:.3f} at x_min leaves no k with x_min >= {X_FLOOR}")
    k = max(2, math.ceil((1 - X_FLOOR * r_lo) / (r_lo - X_FLOOR) - 1e-9))
    if k > K_MAX:
        unmet.append(f"k: Ic/Icc = {r_lo:.3f} at x_min needs k = {k}, above {K_MAX}; "
                     f"k = {K_MAX} puts x_min under {X_FLOOR}")
        k = K_MAX
    if r_hi >= k:
        raise SizingError(f"Ic/Icc = {r_hi:.3f} at x_max is beyond k = {k}")
    # x_min rounds down and x_max up, so that the band only widens
    x_min = math.floor(x_for_ratio(k, r_lo) * 100) / 100
    x_max = math.ceil(x_for_ratio(k, r_hi) * 100) / 100
    x_mid = round(x_for_ratio(k, math.sqrt(r_lo * r_hi)), 2)

    regen, stick, room = best["regen"], best["stick"], best["room"]
    if regen[0] < guide["regen"]:
        unmet.append(f"regeneration at x_max: gm*R_L is {regen[0]:.3f} at {regen[1]}, under "
                     f"the {guide['regen']:.3f} at which the study's v3 still oscillated")
    if stick[0] > guide["stick"]:
        unmet.append(f"static latch at x_min: gm*R_L is {stick[0]:.3f} at {stick[1]}, above "
                     f"the {guide['stick']:.3f} at which the study's v3 still oscillated")
    if room[0] < guide["floor"][0]:
        unmet.append(f"headroom: the pair source falls to {room[0]:.3f} V at {room[1]}, under "
                     f"the study's v3 at {guide['floor'][0]:.3f} V ({guide['floor'][1]})")
    return replace(sizes, k=k, x_min=x_min, x_mid=x_mid, x_max=x_max, unmet=tuple(unmet))


DESIGN = ROOT / "design" / "sizes.toml"


def design_sizes(sizes: Sizes) -> str:
    """design/sizes.toml: the kept sizes, which the schematics follow (tests/test_schematics.py)."""
    lines = [f"# generated by {COMMAND}; the sizes the bias and the layout are built on",
             f'reference = "{sizes.reference}"', f'worst_corner = "{sizes.worst_corner}"',
             f"k = {sizes.k}", f"x_min = {sizes.x_min:g}", f"x_max = {sizes.x_max:g}",
             f"w_pair_um = {sizes.w_pair_um:g}", f"pair_fingers = {PAIR_FINGERS}",
             f"w_clock_unit_um = {CLOCK_UNIT_UM:g}", f"l_um = {L_UM:g}",
             f"rl_w_um = {sizes.rl_w_um:g}", f"rl_l_um = {sizes.rl_l_um:g}", "",
             "[latch_ua]"]
    lines += [f"{name} = {latch_ua(sizes, name):.1f}" for name in CORNERS]
    return "\n".join(lines) + "\n"
