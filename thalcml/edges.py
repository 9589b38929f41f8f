"""The record of how far each lock edge moves from the calibration point of its process to the
process's corner and crossings (design/edgemove.toml, made by python -m thalcml.edgemove), the
calibration corners it starts from, and the guard that the band rule reads from it."""
from __future__ import annotations

import math
from dataclasses import replace
from pathlib import Path

from . import spice
from .files import FlowError, read_generated

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "design" / "edgemove.toml"
COMMAND = "python -m thalcml.edgemove"
PROCESSES = ("tt", "ss", "ff")
CAL_VDD = 1.2
CAL_TEMP = 27
# the steering pair turns over about VREF, 0.48 to 0.55 V at the calibration points
VCNT_V = (0.0, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.8)
KEYS = ("process", "condition", "vcnt_v", "lo_ghz", "hi_ghz", "lo_bounded", "hi_bounded")


class BandError(FlowError):
    """A calibration, characterisation or band table from which no setting can be given."""


def calibration_corner(process: str) -> spice.Corner:
    """The locked corner of PROCESS with its resistor and capacitor skews, at 1.2 V and 27 C."""
    if process not in PROCESSES:
        raise BandError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    return replace(spice.CORNERS[process], name=f"{process}_cal", vdd=CAL_VDD, temp=CAL_TEMP)


def conditions(process: str) -> tuple:
    """The calibration corner of PROCESS, then its corner and crossings; tt's corner is its
    calibration point and is left out."""
    cal = calibration_corner(process)
    return (cal, *(c for c in spice.CORNERS.values() if c.process == process
                   and replace(c, name=cal.name) != cal))


def in_use(corner: spice.Corner) -> bool:
    """Whether a die of the corner's process meets CORNER once calibrated: the process's corner
    and its crossings of supply and temperature keep the process's resistor and capacitor
    skews, while a crossing of passives against transistors is another die."""
    own = spice.CORNERS[corner.process]
    return (corner.res, corner.cap) == (own.res, own.cap)


def is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) \
        and math.isfinite(value)


def checked_point(item, where: str) -> tuple:
    """((process, condition, Vcnt), (lo_hz, hi_hz, lo_bounded, hi_bounded)) of one table."""
    if not isinstance(item, dict) or set(item) != set(KEYS):
        held = ", ".join(sorted(item)) if isinstance(item, dict) else repr(item)
        raise BandError(f"{where}: holds {held}, not {', '.join(KEYS)}")
    process, condition = item["process"], item["condition"]
    if process not in PROCESSES:
        raise BandError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
    names = [c.name for c in conditions(process)]
    if condition not in names:
        raise BandError(f"{where}: condition {condition!r} is not one of "
                            f"{', '.join(names)}")
    for name in ("vcnt_v", "lo_ghz", "hi_ghz"):
        if not is_number(item[name]):
            raise BandError(f"{where}: {name} = {item[name]!r} is not a finite number")
    for name in ("lo_bounded", "hi_bounded"):
        if not isinstance(item[name], bool):
            raise BandError(f"{where}: {name} = {item[name]!r} is not true or false")
    if not 0 <= item["vcnt_v"] <= CAL_VDD:
        raise BandError(f"{where}: vcnt_v = {item['vcnt_v']:g} lies outside 0 to "
                            f"{CAL_VDD:g} V")
    if not 0 < item["lo_ghz"] < item["hi_ghz"]:
        raise BandError(f"{where}: lo_ghz {item['lo_ghz']:g} and hi_ghz "
                            f"{item['hi_ghz']:g} are not rising positive frequencies")
    key = (process, condition, round(float(item["vcnt_v"]), 6))
    return key, (item["lo_ghz"] * 1e9, item["hi_ghz"] * 1e9, item["lo_bounded"],
                 item["hi_bounded"])


def read(path=RECORD) -> dict:
    """{(process, condition, Vcnt): (lo_hz, hi_hz, lo_bounded, hi_bounded)} of the record."""
    path = Path(path)
    data = read_generated(path, COMMAND, BandError,
                          f"the edge record {path} is missing: run {COMMAND}")
    extra = sorted(set(data) - {"point"})
    if extra:
        raise BandError(f"{path} holds {', '.join(extra)} besides its [[point]] tables")
    items = data.get("point", [])
    if not isinstance(items, list):
        raise BandError(f"{path}: point is not a list of tables")
    record = {}
    for n, item in enumerate(items, 1):
        key, value = checked_point(item, f"{path}, point {n}")
        if key in record:
            raise BandError(f"{path}, point {n}: {key[1]} at Vcnt {key[2]:g} V is held "
                                "twice")
        record[key] = value
    return record


def factors(cal: tuple, moved: tuple) -> tuple:
    """(lo_factor, hi_factor) of one condition MOVED against the calibration CAL, each
    (lo_hz, hi_hz, lo_bounded, hi_bounded).

    An edge of the condition that is not bounded lies beyond its far end, so its ratio to a
    bounded calibration edge errs on the guarded side as it stands: a lower edge moves up by
    less, an upper edge comes down by less. An edge of the calibration that is not bounded
    lies beyond its far end too, and then the movement cannot be read: the factor is taken
    against that far end, which a band rule reading the tt characterisation clips at the same
    ratio, and never on the unguarded side of 1.0. Where neither edge is bounded this gives
    1.0, because the condition's search reaches on to the calibration's far end."""
    lo_cal, hi_cal, lo_cal_bounded, hi_cal_bounded = cal
    lo, hi, _, _ = moved
    lo_factor, hi_factor = lo / lo_cal, hi / hi_cal
    if not lo_cal_bounded:
        lo_factor = max(lo_factor, 1.0)
    if not hi_cal_bounded:
        hi_factor = min(hi_factor, 1.0)
    return lo_factor, hi_factor


def guard(process: str, path=RECORD, passives: bool = False) -> list:
    """[(Vcnt, lo_factor, hi_factor)] of PROCESS, rising in Vcnt: at each Vcnt the lower edge
    of the calibration moves up by at most lo_factor and the upper edge comes down by at most
    hi_factor at the process's corner and crossings of supply and temperature (the greatest
    and the least of the conditions' factors), and with PASSIVES at its crossings of passives
    against transistors too."""
    record = read(path)
    if process not in PROCESSES:
        raise BandError(f"{path} has no process {process!r}: it holds "
                        f"{', '.join(PROCESSES)}")
    vcnt = sorted({v for p, _, v in record if p == process})
    if not vcnt:
        raise BandError(f"{path} holds no points of process {process}")
    out = []
    for v in vcnt:
        missing = [c.name for c in conditions(process) if (process, c.name, v) not in record]
        if missing:
            raise BandError(f"{path}: {', '.join(missing)} at Vcnt {v:g} V is missing")
        cal, *moved = (record[(process, c.name, v)] for c in conditions(process))
        pairs = [factors(cal, m) for c, m in zip(conditions(process)[1:], moved)
                 if passives or in_use(c)]
        out.append((v, max(lo for lo, _ in pairs), min(hi for _, hi in pairs)))
    return out
