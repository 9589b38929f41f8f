"""The closure table of the prescaler's sizing: one row a corner or crossing, judged together."""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from .files import read_toml

CURRENT_MAX_UA = 400.0
SWING_MIN_MVPP = 300.0
LOCK_FIN_HZ = 3.0e9
# the locked corners, whose rows bind; a crossing that misses is listed, not failed
LOCKED = ("tt", "ss", "ff")


class ClosureError(ValueError):
    """A closure results file that is missing, garbled or short of a run."""


@dataclass
class Row:
    corner: str
    current_ua: float          # both latches as simulated, plus the bias's own current
    swing_mvpp: float          # lesser of the I and Q pairs at 3 GHz input, 200 mVpp, x_max
    locks_3ghz: bool           # at x_max
    x_min_oscillates: bool
    x_max_oscillates: bool
    f_x_min_ghz: float         # free-run output frequency at x_min, 0 if it does not oscillate
    f_x_max_ghz: float
    highest_lock_ghz: float    # the highest input of the grid that locks at x_max, 0 if none
    headroom_mv: float         # least V_DS - V_DSAT over M1 to M6 of both latches
    headroom_device: str
    run: str

    def misses(self) -> list:
        found = []
        if not self.current_ua <= CURRENT_MAX_UA:
            found.append(f"current {self.current_ua:.1f} uA over {CURRENT_MAX_UA:g} uA")
        if not self.swing_mvpp >= SWING_MIN_MVPP:
            found.append(f"swing {self.swing_mvpp:.1f} mVpp under {SWING_MIN_MVPP:g} mVpp")
        if not self.locks_3ghz:
            found.append("no lock at 3 GHz at x_max")
        if not self.x_min_oscillates:
            found.append("x_min does not oscillate")
        if not self.x_max_oscillates:
            found.append("x_max does not oscillate")
        return found


def worst(rows: list, key: str, greatest: bool) -> Row:
    """The row with the greatest (or least) value of one figure; the first such on a tie."""
    if not rows:
        raise ClosureError("no rows to pick a worst from")
    pick = max if greatest else min
    return pick(rows, key=lambda row: getattr(row, key))


def closes(rows: list) -> bool:
    """The binding rows close when every locked corner is present and misses nothing."""
    names = [row.corner for row in rows]
    missing = [c for c in LOCKED if c not in names]
    if missing:
        raise ClosureError(f"no closure run at {', '.join(missing)}")
    return all(not row.misses() for row in rows if row.corner in LOCKED)


def to_toml(rows: list, header: str) -> str:
    out = [f"# {header}", ""]
    for row in rows:
        out.append("[[row]]")
        for name, value in asdict(row).items():
            if isinstance(value, bool):
                out.append(f"{name} = {str(value).lower()}")
            elif isinstance(value, str):
                out.append(f'{name} = "{value}"')
            else:
                out.append(f"{name} = {value:.6g}")
        out.append("")
    return "\n".join(out)


def read(path) -> list:
    path = Path(path)
    data = read_toml(path, ClosureError,
                     f"{path} is missing: run python -m thalcml bench closure --record")
    rows = data.get("row")
    if not isinstance(rows, list) or not rows:
        raise ClosureError(f"{path} holds no [[row]]")
    names = {f.name: f.type for f in fields(Row)}
    found = []
    for n, item in enumerate(rows, 1):
        if not isinstance(item, dict) or set(item) != set(names):
            raise ClosureError(f"{path}, row {n}: a row holds {', '.join(names)}, no more")
        for name, value in item.items():
            kind = names[name]
            ok = (isinstance(value, bool) if kind == "bool" else
                  isinstance(value, str) if kind == "str" else
                  isinstance(value, (int, float)) and not isinstance(value, bool)
                  and math.isfinite(value))
            if not ok:
                raise ClosureError(f"{path}, row {n}: {name} = {value!r} is not a {kind}")
        if any(row.corner == item["corner"] for row in found):
            raise ClosureError(f"{path}, row {n}: {item['corner']} is given twice")
        found.append(Row(**item))
    return found


def table(rows: list) -> list:
    out = ["| corner | current (µA) | swing at 3 GHz (mVpp) | locks 3 GHz at x_max | "
           "x_min osc. | x_max osc. | highest lock at x_max (GHz) | least V_DS − V_DSAT "
           "(mV) | misses | run |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        misses = "; ".join(row.misses()) or "none"
        out.append(f"| {row.corner} | {row.current_ua:.1f} | {row.swing_mvpp:.1f} | "
                   f"{'yes' if row.locks_3ghz else 'no'} | "
                   f"{'yes' if row.x_min_oscillates else 'no'} | "
                   f"{'yes' if row.x_max_oscillates else 'no'} | {row.highest_lock_ghz:.1f} | "
                   f"{row.headroom_mv:.0f} ({row.headroom_device}) | {misses} | {row.run} |")
    return out
