"""The band rule: three Vcnt settings a die and the two handover frequencies between them,
from the die's free-run frequencies at 1.2 V and 27 C and the lock range of the tt
characterisation, kept in design/bands.toml."""
from __future__ import annotations

import math
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, edges, freerun_points, prescaler, sizing, spice
from .edges import (CAL_TEMP, CAL_VDD, PROCESSES, BandError, calibration_corner,  # noqa: F401
                    is_number)
from .edges import guard as edge_guard
from .files import (FlowError, check_made_from, made_from, read_generated, read_toml,
                    write_atomic)

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "design" / "bands.toml"
LOCKCHAR = ROOT / "design" / "lockchar.toml"
FREERUN_DECK = ROOT / "benches" / "prescaler_freerun.sp"
NETLIST = ROOT / "build" / "netlist" / "prescaler.spice"
SIZES = sizing.DESIGN
RUNS = ROOT / "build" / "bands"
COMMAND = "python -m thalcml.bands"
USAGE = f"usage: {COMMAND} [calibrate PROCESS]"

GRID_HZ = tuple(k * 1e8 for k in range(5, 31))
STEP_V = 1e-3
# Vcnt runs from 0 to vdd, so a setting must lie under the least supply of every corner
VCNT_MAX_V = min(c.vdd for c in spice.CORNERS.values())
TARGET = 0.05
# each factor on 2 f_free is taken at the worst Vcnt within this of a candidate's own: the DC
# steering sweeps of 33 ss dice (seeds 1 to 9 and 17 to 40, at 1.2 V and 27 C, at b6add4a, not
# kept as a record) cross x = 0.3 within 24 mV and x = 0.6 within 45 mV of the Vcnt where that
# of the die without mismatch does (standard deviations 9 and 17 mV)
SPREAD_V = 0.03
# two calibrations at once, each one ngspice process at a time
WORKERS = 2
# the table holds 6 significant digits, so a margin read back is checked to this
TOLERANCE = 1e-4


CAL_CORNERS = {p: calibration_corner(p) for p in PROCESSES}


def free_running(process: str, runs: Path = RUNS, seed=None) -> list:
    """[(Vcnt, f_free)] of the whole prescaler at the calibration corner of PROCESS: the 13
    points of the free-run deck at Vcnt = vdd k/12, what a die gives on its own.

    With SEED the die is that mismatch sample, and a point at which it does not oscillate is
    left out, as a die's calibration leaves it out; without, every point must oscillate."""
    corner = calibration_corner(process)
    if not NETLIST.is_file():
        raise BandError(f"{NETLIST} is missing: run python -m thalcml schematics first")
    if not FREERUN_DECK.is_file():
        raise BandError(f"the free-run deck {FREERUN_DECK} is missing")
    die = process if seed is None else f"{process} sample {seed}"
    folder = Path(runs) / (process if seed is None else f"{process}_sample{seed}")

    # the deck times each point with meas inside its loop, so its printed lines repeat, and a
    # point that does not oscillate leaves its two crossing times undecided
    spice.simulate(FREERUN_DECK.read_text(), folder / "freerun", corner, include=[NETLIST],
                   read_figures=False, seed=seed, may_fail=("t10", "t20"), read_vectors=False)
    try:
        points = freerun_points.read(folder / "freerun")
    except freerun_points.PointError as e:
        raise BandError(f"{die}: {e}") from None

    found = []
    for k, p in enumerate(points):
        vcnt = corner.vdd * k / (freerun_points.POINTS - 1)
        if not p.result.oscillates:
            if seed is None:
                raise BandError(f"{process}: the free-run point at Vcnt = {vcnt:.4g} V does "
                                f"not oscillate ({p.result.reason})")
            continue
        found.append((vcnt, p.result.f_hz))
    if len(found) < 2:
        raise BandError(f"{die}: {len(found)} of the free-run points oscillate")
    return found


def calibrate(process: str, runs: Path = RUNS) -> list:
    """[(Vcnt, x, f_free)] of the die of PROCESS without mismatch at its calibration corner:
    the free-run points, with x from the DC steering sweep at rest."""
    sweep_v, sweep_x = prescaler.steering(calibration_corner(process),
                                          Path(runs) / process / "steering")
    return [(vcnt, float(np.interp(vcnt, sweep_v, sweep_x)), f_hz)
            for vcnt, f_hz in free_running(process, runs)]


@dataclass(frozen=True)
class LockPoint:
    x: float
    lo_ratio: float
    hi_ratio: float


def lockchar_points(items, where: str) -> list:
    if not isinstance(items, list) or len(items) < 2:
        raise BandError(f"{where} holds fewer than 2 [[point]] tables")
    points = []
    for n, item in enumerate(items, 1):
        keys = {"x", "lo_ratio", "hi_ratio"}
        if not isinstance(item, dict) or set(item) != keys:
            held = ", ".join(sorted(item)) if isinstance(item, dict) else repr(item)
            raise BandError(f"{where}, point {n}: holds {held}, not hi_ratio, lo_ratio, x")
        for name in sorted(keys):
            value = item[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise BandError(f"{where}, point {n}: {name} = {value!r} is not a finite "
                                "number")
        point = LockPoint(float(item["x"]), float(item["lo_ratio"]), float(item["hi_ratio"]))
        if not point.x > 0:
            raise BandError(f"{where}, point {n}: x = {point.x:g} is not positive")
        if not 0 < point.lo_ratio < 1 < point.hi_ratio:
            raise BandError(f"{where}, point {n}: lo_ratio {point.lo_ratio:g} and hi_ratio "
                            f"{point.hi_ratio:g} do not bracket 1 (0 < lo < 1 < hi)")
        if points and point.x <= points[-1].x:
            raise BandError(f"{where}, point {n}: x = {point.x:g} does not rise from "
                            f"{points[-1].x:g}")
        points.append(point)
    return points


def read_lockchar(path=LOCKCHAR) -> list:
    """The [[point]] tables of the tt lock characterisation: at steering x the setting locks
    from lo_ratio 2 f_free to hi_ratio 2 f_free."""
    path = Path(path)
    if not path.is_file():
        raise BandError(f"the tt lock characterisation {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise BandError(f"{path} is not readable TOML ({e})") from None
    extra = sorted(set(data) - {"point"})
    if extra:
        raise BandError(f"{path} holds {', '.join(extra)} besides its [[point]] tables")
    return lockchar_points(data.get("point"), str(path))


def ratios(lockchar: list, x) -> tuple:
    """(lo_ratio, hi_ratio) at X, linear in x between the characterised points and held at the
    end values beyond them."""
    xs = [p.x for p in lockchar]
    return (np.interp(x, xs, [p.lo_ratio for p in lockchar]),
            np.interp(x, xs, [p.hi_ratio for p in lockchar]))


@dataclass(frozen=True)
class Bands:
    settings_v: tuple      # three, rising
    handovers_hz: tuple    # two grid points
    edges_hz: tuple        # (lower, upper) of the frequencies each setting serves
    ranges_hz: tuple       # (lo, hi) of the predicted lock range of each setting
    margins: tuple         # (below, above) beyond each edge, as a fraction of its frequency
    target: float

    @property
    def least(self) -> float:
        return min(min(pair) for pair in self.margins)

    def shortfall(self) -> list:
        """(setting, edge in Hz, margin) of each edge whose margin is below the target."""
        return [(n, edge, m) for n, (edges, pair) in enumerate(zip(self.edges_hz, self.margins), 1)
                for edge, m in zip(edges, pair) if m < self.target]


def columns(rows, process: str, what: str, least: int, needs: str, width: int = 3) -> tuple:
    """The WIDTH columns of ROWS, each row WIDTH finite numbers, at least LEAST rows;
    BandError naming PROCESS and WHAT otherwise."""
    words = {2: "two", 3: "three"}[width]
    try:
        rows = [tuple(float(value) for value in row) for row in rows]
    except (TypeError, ValueError) as e:
        raise BandError(f"{process}: a {what} point is not {words} numbers ({e})") from None
    if len(rows) < least or any(len(row) != width for row in rows):
        raise BandError(f"{process}: the {what} needs {needs}")
    found = tuple(np.array(column) for column in zip(*rows))
    if not all(np.all(np.isfinite(column)) for column in found):
        raise BandError(f"{process}: a {what} point is not finite")
    return found


def checked_freerun(freerun, process: str, width: int = 3) -> tuple:
    """The columns of the calibration points FREERUN, (Vcnt, x, f_free) or with WIDTH 2
    (Vcnt, f_free), Vcnt rising and the others positive."""
    needs = "(Vcnt, x, f_free)" if width == 3 else "(Vcnt, f_free)"
    found = columns(freerun, process, "calibration", 2, f"at least 2 points of {needs}", width)
    if np.any(np.diff(found[0]) <= 0):
        raise BandError(f"{process}: the calibration's Vcnt does not rise from point to point")
    if any(np.any(column <= 0) for column in found[1:]):
        raise BandError(f"{process}: a calibration point has an "
                        f"{'x or f_free' if width == 3 else 'f_free'} that is not positive")
    return found


def worst(values, pick, count: int) -> np.ndarray:
    """PICK (np.maximum or np.minimum) of VALUES over each window of 2 SPREAD_V / STEP_V + 1
    steps, for the COUNT windows that VALUES holds."""
    width = values.size - count + 1
    out = values[:count].copy()
    for k in range(1, width):
        out = pick(out, values[k:k + count])
    return out


def checked_grid(grid_hz) -> np.ndarray:
    grid = np.asarray(grid_hz, dtype=float)
    if grid.ndim != 1 or grid.size < 4 or not np.all(np.isfinite(grid)) \
            or np.any(grid <= 0) or np.any(np.diff(grid) <= 0):
        raise BandError("the grid must hold at least 4 rising, positive frequencies")
    return grid


def own_margins(lo, hi, lower: float, upper: float) -> np.ndarray:
    """The lesser of a setting's margins below LOWER and above UPPER."""
    return np.minimum(1 - lo / lower, hi / upper - 1)


def best_order(s1, s2, s3) -> tuple:
    """(v1, v2, v3) indices, v1 < v2 < v3, whose own margins, sorted, are greatest in order."""
    n = s2.size
    # best of setting 1 below each index and of setting 3 above it
    p1 = np.full(n, -np.inf)
    p1[1:] = np.maximum.accumulate(s1)[:-1]
    q3 = np.full(n, -np.inf)
    q3[:-1] = np.maximum.accumulate(s3[::-1])[::-1][1:]
    ordered = np.sort(np.stack([p1, s2, q3]), axis=0)
    v2 = int(np.lexsort((ordered[2], ordered[1], ordered[0]))[-1])
    v1 = int(np.argmax(s1[:v2]))
    v3 = v2 + 1 + int(np.argmax(s3[v2 + 1:]))
    return v1, v2, v3


def shortfalls(choice: Bands) -> str:
    gaps = []
    for n, ((lower, upper), (lo, hi)) in enumerate(zip(choice.edges_hz, choice.ranges_hz), 1):
        if lo > lower:
            gaps.append(f"setting {n} locks only from {lo / 1e9:.3f} GHz, above its edge "
                        f"{lower / 1e9:g} GHz ({lower / 1e9:g} to {lo / 1e9:.3f} GHz)")
        if hi < upper:
            gaps.append(f"setting {n} locks only up to {hi / 1e9:.3f} GHz, below its edge "
                        f"{upper / 1e9:g} GHz ({hi / 1e9:.3f} to {upper / 1e9:g} GHz)")
    return "; ".join(gaps)


def checked_guard(guard, process: str) -> tuple:
    """(vcnt, lo_factor, hi_factor) arrays of GUARD [(Vcnt, lo_factor, hi_factor)], rising in
    Vcnt: how far the lower edge of a setting moves up and the upper edge comes down from the
    calibration to the worst of the process's corner and crossings, as factors on each."""
    vcnt, lo_f, hi_f = columns(guard, process, "guard", 1,
                               "at least one point of (Vcnt, lo_factor, hi_factor)")
    order = np.argsort(vcnt, kind="stable")
    vcnt, lo_f, hi_f = vcnt[order], lo_f[order], hi_f[order]
    if np.any(np.diff(vcnt) <= 0):
        raise BandError(f"{process}: the guard holds one Vcnt twice")
    if np.any(lo_f <= 0) or np.any(hi_f <= 0):
        raise BandError(f"{process}: a guard factor is not positive")
    return vcnt, lo_f, hi_f


def rule(freerun, lockchar, grid_hz=GRID_HZ, margin=TARGET, process="the die",
         guard=None, reference=None) -> Bands:
    """The three settings and two handovers of a die from its calibration points FREERUN
    [(Vcnt, x, f_free)] and the tt lock characterisation LOCKCHAR.

    Each candidate Vcnt, in 1 mV steps over the calibration up to VCNT_MAX_V, locks from
    lo_ratio 2 f_free to hi_ratio 2 f_free, with f_free and x linear in Vcnt between the
    calibration points and the ratios linear in x, held at the end values beyond the
    characterised x. Every pair of handovers inside the grid is tried, and for each the three
    rising settings whose own margins, sorted, are greatest in order; the pair with the
    greatest least margin wins. The margins counted are those beyond both handovers and beyond
    the grid's two ends, because a setting 1 that just reaches 0.5 GHz has none left at its
    lower edge. The target MARGIN changes no choice, since the best least margin reaches it
    whenever any choice does: it is kept for the shortfall.

    GUARD [(Vcnt, lo_factor, hi_factor)], from the characterisation of how far the edges move
    between the calibration and the process's corner and crossings, scales each predicted
    edge, linear in Vcnt between its points and held beyond them, so that the margins counted
    are those left at the worst of them. Without it the factors are 1.

    With REFERENCE, the calibration points [(Vcnt, x, f_free)] of the die of the same process
    without mismatch, FREERUN holds [(Vcnt, f_free)] alone, what a die with mismatch gives of
    itself, and x is the reference's at each Vcnt, the schematic's. Below the die's lowest
    point that oscillates, where such a die holds its state as a static latch, f_free is the
    reference's scaled to the die's own at that point.

    Mismatch moves a die's steering along Vcnt by some tens of millivolts from that of the
    reference, whose x and guard the rule reads, so each factor on 2 f_free is taken at the
    worst Vcnt within SPREAD_V of the candidate: the greatest for the lower edge, the least for
    the upper."""
    found = checked_freerun(freerun, process, 3 if reference is None else 2)
    vcnt, f = found[0], found[-1]
    if reference is not None:
        ref_v, ref_x, ref_f = checked_freerun(reference, f"{process}'s reference")
        below = ref_v < vcnt[0] - STEP_V / 2
        if below.any():
            scale = f[0] / np.interp(vcnt[0], ref_v, ref_f)
            vcnt = np.concatenate((ref_v[below], vcnt))
            f = np.concatenate((ref_f[below] * scale, f))
    grid = checked_grid(grid_hz)
    lowest, highest = float(grid[0]), float(grid[-1])

    top = min(vcnt[-1], VCNT_MAX_V)
    if not top > vcnt[0]:
        raise BandError(f"{process}: no calibration point lies under {VCNT_MAX_V:g} V but "
                        f"{vcnt[0]:g} V")
    count = int(round((top - vcnt[0]) / STEP_V)) + 1
    candidates = np.round(np.linspace(vcnt[0], top, count), 6)
    f_free = np.interp(candidates, vcnt, f)
    # the factors on 2 f_free, each at the worst Vcnt within SPREAD_V of the candidate
    reach = int(round(SPREAD_V / STEP_V))
    span = np.round(candidates[0] + STEP_V * np.arange(-reach, count + reach), 6)
    x_at = np.interp(span, *((vcnt, found[1]) if reference is None else (ref_v, ref_x)))
    lo_k, hi_k = ratios(lockchar, x_at)
    if guard is not None:
        guard_v, lo_f, hi_f = checked_guard(guard, process)
        lo_k = lo_k * np.interp(span, guard_v, lo_f)
        hi_k = hi_k * np.interp(span, guard_v, hi_f)
    lo = worst(lo_k, np.maximum, candidates.size) * 2 * f_free
    hi = worst(hi_k, np.minimum, candidates.size) * 2 * f_free

    # the ranges move continuously with Vcnt, so together they span one interval
    uncovered = []
    if lo.min() > lowest:
        uncovered.append(f"{lowest / 1e9:g} to {lo.min() / 1e9:.3f} GHz")
    if hi.max() < highest:
        uncovered.append(f"{hi.max() / 1e9:.3f} to {highest / 1e9:g} GHz")
    if uncovered:
        raise BandError(f"{process}: no Vcnt from {vcnt[0]:g} to {top:g} V locks "
                        f"{' or '.join(uncovered)}")

    best, best_key = None, None
    for i in range(1, grid.size - 2):
        for j in range(i + 1, grid.size - 1):
            h1, h2 = float(grid[i]), float(grid[j])
            edges = ((lowest, h1), (h1, h2), (h2, highest))
            own = [own_margins(lo, hi, *pair) for pair in edges]
            picks = best_order(*own)
            key = sorted(float(m[k]) for m, k in zip(own, picks))
            if best_key is None or key > best_key:
                best_key, best = key, (picks, edges)

    picks, edges = best
    ranges = tuple((float(lo[k]), float(hi[k])) for k in picks)
    choice = Bands(
        settings_v=tuple(float(candidates[k]) for k in picks),
        handovers_hz=(edges[1][0], edges[1][1]),
        edges_hz=edges,
        ranges_hz=ranges,
        margins=tuple((1 - r_lo / lower, r_hi / upper - 1)
                      for (lower, upper), (r_lo, r_hi) in zip(edges, ranges)),
        target=margin)
    if choice.least < 0:
        raise BandError(f"{process}: three settings cannot cover {lowest / 1e9:g} to "
                        f"{highest / 1e9:g} GHz with both settings locking at each handover; "
                        f"the best choice leaves {shortfalls(choice)}")
    return choice


def number(value: float) -> str:
    return repr(float(f"{value:.6g}"))


def pairs(values, scale: float = 1.0) -> str:
    return "[" + ", ".join(f"[{number(a / scale)}, {number(b / scale)}]" for a, b in values) + "]"


def table(results: dict, run: str, digests: dict) -> str:
    """The TOML text of design/bands.toml from {process: (calibration points, Bands)} and the
    DIGESTS of the sizes and netlist the calibrations ran on."""
    lines = [f"# generated by {COMMAND} at {run}",
             *(f'{name} = "{digest}"' for name, digest in digests.items()),
             "# Vcnt settings of each process from its free-run calibration at 1.2 V and 27 C and",
             "# the tt lock characterisation; margins are the fraction of frequency by which each",
             "# setting's predicted lock range reaches beyond the lower and upper edge it serves",
             ""]
    for process, (freerun, bands) in results.items():
        corner = calibration_corner(process)
        lines.append(f"[{process}]")
        short = bands.shortfall()
        if short:
            lines.append(f"# the least margin {bands.least:.2%} is short of the target "
                         f"{bands.target:.0%}")
        lines += [
            f'calibration = "{corner.describe()}"',
            f"settings_v = [{', '.join(number(v) for v in bands.settings_v)}]",
            f"handovers_ghz = [{', '.join(number(h / 1e9) for h in bands.handovers_hz)}]",
            f"ranges_ghz = {pairs(bands.ranges_hz, 1e9)}",
            f"margins = {pairs(bands.margins)}",
            f"target = {number(bands.target)}",
            "points = ["]
        lines += [f"  {{vcnt_v = {number(v)}, x = {number(x)}, f_ghz = {number(f / 1e9)}}},"
                  for v, x, f in freerun]
        lines += ["]", ""]
    return "\n".join(lines)


def grid_index(f_ghz: float) -> int | None:
    """The index of F_GHZ on the 0.1 GHz grid, or None off it."""
    k = round(f_ghz * 10)
    return k if abs(f_ghz * 10 - k) < 1e-6 else None


def read_entry(process: str, path) -> dict:
    path = Path(path)
    data = read_generated(path, COMMAND, BandError,
                          f"the band table {path} is missing: run {COMMAND}")
    entry = data.get(process)
    if not isinstance(entry, dict):
        held = [name for name, value in data.items() if isinstance(value, dict)]
        raise BandError(f"{path} has no process {process}: it holds "
                        f"{', '.join(held) or 'no process'}")
    where = f"{path}, process {process}"

    keys = {"calibration", "settings_v", "handovers_ghz", "ranges_ghz", "margins", "target",
            "points"}
    if set(entry) != keys:
        raise BandError(f"{where}: holds {', '.join(sorted(entry))}, not "
                        f"{', '.join(sorted(keys))}")
    settings_v, handovers = entry["settings_v"], entry["handovers_ghz"]
    if not (isinstance(settings_v, list) and len(settings_v) == 3
            and all(is_number(v) for v in settings_v)):
        raise BandError(f"{where}: settings_v is not three numbers")
    if not (all(0 <= v <= CAL_VDD for v in settings_v)
            and settings_v[0] < settings_v[1] < settings_v[2]):
        raise BandError(f"{where}: settings_v {settings_v} do not rise within 0 to "
                        f"{CAL_VDD:g} V")
    if not (isinstance(handovers, list) and len(handovers) == 2
            and all(is_number(h) for h in handovers)):
        raise BandError(f"{where}: handovers_ghz is not two numbers")
    steps = [grid_index(h) for h in handovers]
    lowest, highest = round(GRID_HZ[0] / 1e8), round(GRID_HZ[-1] / 1e8)
    if None in steps or not lowest < steps[0] < steps[1] < highest:
        raise BandError(f"{where}: handovers_ghz {handovers} are not two rising grid points "
                        f"inside {lowest / 10:g} to {highest / 10:g} GHz")

    edges = ((lowest / 10, steps[0] / 10), (steps[0] / 10, steps[1] / 10),
             (steps[1] / 10, highest / 10))
    for name in ("ranges_ghz", "margins"):
        value = entry[name]
        if not (isinstance(value, list) and len(value) == 3
                and all(isinstance(p, list) and len(p) == 2 and all(is_number(v) for v in p)
                        for p in value)):
            raise BandError(f"{where}: {name} is not three pairs of numbers")
    for n, ((lower, upper), (lo, hi), (below, above)) in enumerate(
            zip(edges, entry["ranges_ghz"], entry["margins"]), 1):
        if not lo <= lower < upper <= hi:
            raise BandError(f"{where}: setting {n} locks {lo:g} to {hi:g} GHz, which does not "
                            f"hold the {lower:g} to {upper:g} GHz it serves")
        if abs(below - (1 - lo / lower)) > TOLERANCE or abs(above - (hi / upper - 1)) > TOLERANCE:
            raise BandError(f"{where}: the margins of setting {n} do not follow from its range")
    return {"settings_v": [float(v) for v in settings_v],
            "handovers": [steps[0], steps[1]],
            "points": entry["points"]}


def free_run(process: str, path=TABLE) -> list:
    """[(Vcnt, x, f_free in Hz)], the calibration points of PROCESS as the table holds them."""
    points = read_entry(process, path)["points"]
    if not (isinstance(points, list) and all(
            isinstance(p, dict) and set(p) == {"vcnt_v", "x", "f_ghz"}
            and all(is_number(v) for v in p.values()) for p in points)):
        raise BandError(f"{path}, process {process}: points is not a list of vcnt_v, x and "
                        "f_ghz numbers")
    vcnt, x, f = checked_freerun([(p["vcnt_v"], p["x"], p["f_ghz"] * 1e9) for p in points],
                                 process)
    return [(float(a), float(b), float(c)) for a, b, c in zip(vcnt, x, f)]


def check_table(path=TABLE, sizes=SIZES, netlist=NETLIST) -> None:
    """BandError unless the table at PATH names the digests of the sizes file SIZES and the
    built prescaler netlist NETLIST, so that a table made before a change of sizes fails."""
    path = Path(path)
    data = read_toml(path, BandError, f"the band table {path} is missing: run {COMMAND}")
    check_made_from(path, data, sizes, netlist, COMMAND, BandError)


def settings(process: str, fin_hz: float, path=TABLE) -> list:
    """The Vcnt of the setting that serves FIN_HZ at PROCESS; at a handover both adjacent
    settings, lower first."""
    if not is_number(fin_hz):
        raise BandError(f"the input frequency {fin_hz!r} is not a finite number")
    step = grid_index(fin_hz / 1e9)
    lowest, highest = round(GRID_HZ[0] / 1e8), round(GRID_HZ[-1] / 1e8)
    if step is None:
        raise BandError(f"{fin_hz / 1e9:g} GHz is not a point of the 0.1 GHz grid")
    if not lowest <= step <= highest:
        raise BandError(f"{fin_hz / 1e9:g} GHz lies outside {lowest / 10:g} to "
                        f"{highest / 10:g} GHz")
    entry = read_entry(process, path)
    v, (h1, h2) = entry["settings_v"], entry["handovers"]
    if step < h1:
        return [v[0]]
    if step == h1:
        return [v[0], v[1]]
    if step < h2:
        return [v[1]]
    if step == h2:
        return [v[1], v[2]]
    return [v[2]]


def die(process: str, seed: int, runs: Path = RUNS, path=TABLE) -> Bands:
    """The settings and handovers that the band rule gives mismatch sample SEED of PROCESS
    from its own free-run points alone, as a real die gives them, with the lock
    characterisation, the guard of the process and the calibration points of the die without
    mismatch in the band table at PATH as the reference."""
    check_table(path)
    return rule(free_running(process, runs, seed=seed), read_lockchar(LOCKCHAR),
                process=f"{process} sample {seed}", guard=edge_guard(process),
                reference=free_run(process, path))


def calibrated(process: str) -> tuple:
    start = time.monotonic()
    points = calibrate(process)
    return points, time.monotonic() - start


def show(process: str, points: list, elapsed_s: float) -> None:
    print(f"{process}: calibrated at {calibration_corner(process).describe()} in "
          f"{elapsed_s:.0f} s", flush=True)
    for v, x, f in points:
        print(f"  Vcnt {v:.3f} V: x {x:.4f}, f_free {f / 1e9:.4f} GHz", flush=True)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and not (len(argv) == 2 and argv[0] == "calibrate" and argv[1] in PROCESSES):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        if argv:
            show(argv[1], *calibrated(argv[1]))
            return 0
        lockchar = read_lockchar(LOCKCHAR)
        # the guard of the conditions a die meets once calibrated; a crossing of passives
        # against transistors is another die, judged by its own lock runs (doc/crossings.md)
        guards = {process: edge_guard(process) for process in PROCESSES}
        digests = made_from(SIZES, NETLIST, BandError)
        with ThreadPoolExecutor(WORKERS) as pool:
            found = dict(zip(PROCESSES, pool.map(calibrated, PROCESSES)))
        if made_from(SIZES, NETLIST, BandError) != digests:
            raise BandError(f"{SIZES} or {NETLIST} changed during the calibrations: run "
                            f"{COMMAND} again")
        results = {}
        for process, (points, elapsed_s) in found.items():
            show(process, points, elapsed_s)
            results[process] = (points, rule(points, lockchar, process=process,
                                             guard=guards[process]))
        text = table(results, bench.commit(), digests)
    except FlowError as e:
        print(f"bands: {e}", file=sys.stderr)
        return 1
    write_atomic(TABLE, text)
    print(text)
    for process, (_, bands) in results.items():
        for n, edge, m in bands.shortfall():
            print(f"bands: {process} setting {n} reaches {m:.2%} beyond {edge / 1e9:g} GHz, "
                  f"short of the target {bands.target:.0%}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
