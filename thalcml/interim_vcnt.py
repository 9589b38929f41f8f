"""The interim Vcnt of each locked corner, until the band rule gives the settings: the Vcnt at
which the whole prescaler free-runs at half the 2 GHz input of the I/Q bench, read off that
corner's free-run sweep (the freerun bench of signoff/prescaler.toml) by linear interpolation."""
from __future__ import annotations

import math
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, freerun_points, sizing
from .files import KIT, FlowError, write_atomic

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "design" / "interim_vcnt.toml"
COMMAND = "python -m thalcml.interim_vcnt"
CONFIG = "signoff/prescaler.toml"
RUNS = ROOT / "build" / "interim_vcnt"
F_TARGET_GHZ = 1.0
# two signoff sims at once, each one ngspice process (the bench is one run a corner)
WORKERS = 2
# the table holds 6 significant digits, so a value read back is checked to this
TOLERANCE_V = 1e-5


class VcntError(FlowError):
    """A sweep, run or table from which no Vcnt can be read."""


def vcnt_at(vcnt_v: list, f_hz: list, target_hz, corner: str = "the sweep") -> float:
    """The Vcnt at which the sweep reaches TARGET_HZ, interpolated linearly between the two
    adjacent points that bracket it. A point that does not oscillate is passed as f = 0 and
    fails the sweep, as does a sweep whose Vcnt does not rise from point to point. The
    frequency may rise or fall across the bracket."""
    if len(vcnt_v) != len(f_hz):
        raise VcntError(f"{corner}: {len(vcnt_v)} Vcnt values and {len(f_hz)} frequencies")
    if len(vcnt_v) < 2:
        raise VcntError(f"{corner}: {len(vcnt_v)} points, at least 2 are needed")
    try:
        vcnt_v = [float(v) for v in vcnt_v]
        f_hz = [float(f) for f in f_hz]
        target_hz = float(target_hz)
    except (TypeError, ValueError) as e:
        raise VcntError(f"{corner}: a value is not a number ({e})") from None
    if not all(math.isfinite(v) for v in vcnt_v + f_hz + [target_hz]):
        raise VcntError(f"{corner}: a Vcnt, frequency or the target is not finite")
    if target_hz <= 0:
        raise VcntError(f"{corner}: the target {target_hz:g} Hz is not positive")
    for k in range(1, len(vcnt_v)):
        if vcnt_v[k] <= vcnt_v[k - 1]:
            raise VcntError(f"{corner}: Vcnt falls or stays from point {k - 1} "
                            f"({vcnt_v[k - 1]:g} V) to point {k} ({vcnt_v[k]:g} V)")
    for k, (v, f) in enumerate(zip(vcnt_v, f_hz)):
        if f < 0:
            raise VcntError(f"{corner}: point {k} at {v:g} V has a negative frequency {f:g} Hz")
        if f == 0:
            raise VcntError(f"{corner}: point {k} at {v:g} V does not oscillate")

    low, high = min(f_hz), max(f_hz)
    if not low <= target_hz <= high:
        raise VcntError(f"{corner}: {target_hz / 1e9:g} GHz lies outside the sweep's range of "
                        f"{low / 1e9:g} to {high / 1e9:g} GHz over Vcnt {vcnt_v[0]:g} to "
                        f"{vcnt_v[-1]:g} V")

    # Where the frequency is not monotonic over the sweep, the target may be crossed more than
    # once: the first interval from Vcnt = 0 upward that brackets it is taken.
    for k in range(1, len(vcnt_v)):
        f0, f1 = f_hz[k - 1], f_hz[k]
        if f0 == target_hz:
            return vcnt_v[k - 1]
        if min(f0, f1) <= target_hz <= max(f0, f1):
            return vcnt_v[k - 1] + (target_hz - f0) * (vcnt_v[k] - vcnt_v[k - 1]) / (f1 - f0)
    raise VcntError(f"{corner}: no interval brackets {target_hz / 1e9:g} GHz")


def monotonic(values: list) -> bool:
    steps = [b - a for a, b in zip(values, values[1:])]
    return all(s > 0 for s in steps) or all(s < 0 for s in steps)


def sweep_vcnt(corner: str) -> list:
    vdd = sizing.corner_of(corner).vdd
    return [vdd * k / (freerun_points.POINTS - 1) for k in range(freerun_points.POINTS)]


def run_folder(corner: str) -> Path:
    return RUNS / corner


def frequencies(corner: str, folder: Path) -> list:
    """The free-run frequency of each point of the sweep in FOLDER, 0 where it does not
    oscillate."""
    try:
        points = freerun_points.read(folder)
    except freerun_points.PointError as e:
        raise VcntError(f"{corner}: {e}") from None
    return [p.result.f_hz if p.result.oscillates else 0.0 for p in points]


def sweep_run(corner: str) -> str:
    """What signoff sim printed for the corner's freerun bench."""
    try:
        proc = subprocess.run(
            ["signoff", "sim", CONFIG, "freerun", "--schematic", "--corner", corner, "-j", "1",
             "--out", str(run_folder(corner))],
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
            stdin=subprocess.DEVNULL, cwd=ROOT, env={**os.environ, "PDK": KIT})
    except OSError as e:
        raise VcntError(f"signoff sim freerun at {corner} cannot start ({e})") from None
    return proc.stdout


def sweeps(corners) -> dict:
    """The freerun bench of the whole prescaler's schematic at each corner, by signoff sim,
    WORKERS corners at once; the frequencies of each corner's sweep."""
    corners = list(corners)
    unknown = [c for c in corners if c not in sizing.LOCKED]
    if not corners or unknown or len(set(corners)) != len(corners):
        raise VcntError(f"corners {', '.join(corners) or 'none'}: each must be one of "
                        f"{', '.join(sizing.LOCKED)}, once")

    # a run folder left from an earlier sweep must not be read as this one
    for corner in corners:
        shutil.rmtree(run_folder(corner), ignore_errors=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        texts = dict(zip(corners, pool.map(sweep_run, corners)))

    found = {}
    for corner in corners:
        lines = [line for line in texts[corner].splitlines()
                 if line.strip().startswith(f"freerun {corner}: ")]
        if len(lines) != 1:
            tail = texts[corner].strip().splitlines()[-3:] or ["no output"]
            raise VcntError(f"signoff sim freerun at {corner} printed no figures: "
                            + " | ".join(tail))
        print(lines[0].strip(), flush=True)
        found[corner] = frequencies(corner, run_folder(corner) / "spec" / "freerun" / corner)
    return found


def number(value: float) -> str:
    """VALUE to 6 significant digits, always written as a TOML float."""
    return repr(float(f"{value:.6g}"))


def corner_table(corner: str, f_hz: list, target_hz: float) -> list:
    vcnt_v = sweep_vcnt(corner)
    at = vcnt_at(vcnt_v, f_hz, target_hz, corner)
    lines = [f"[{corner}]"]
    if not monotonic(f_hz):
        lines.append(f"# the frequency is not monotonic over the sweep: the first interval from "
                     f"0 V that brackets {target_hz / 1e9:g} GHz is taken")
    lines += [f"vdd = {number(sizing.corner_of(corner).vdd)}",
              f"f_target_ghz = {number(target_hz / 1e9)}",
              f"vcnt_v = {number(at)}",
              "points = ["]
    lines += [f"  {{vcnt_v = {number(v)}, f_ghz = {number(f / 1e9)}}},"
              for v, f in zip(vcnt_v, f_hz)]
    return lines + ["]", ""]


def table(corners) -> str:
    """The TOML text of the table: for each corner, the 13 points of its free-run sweep and the
    Vcnt at the target of 1 GHz."""
    found = sweeps(corners)
    lines = [f"# generated by {COMMAND} at {bench.commit()}",
             f"# Vcnt of each corner at which the whole prescaler free-runs at "
             f"{F_TARGET_GHZ:g} GHz, interpolated",
             "# between the two points of its free-run sweep that bracket it",
             ""]
    for corner in found:
        lines += corner_table(corner, found[corner], F_TARGET_GHZ * 1e9)
    return "\n".join(lines)


def vcnt(corner: str, path=TABLE) -> float:
    """The corner's Vcnt from the table, checked against its own sweep."""
    path = Path(path)
    if not path.is_file():
        raise VcntError(f"{path} is missing: run {COMMAND}")
    text = path.read_text()
    if not text.startswith(f"# generated by {COMMAND} at "):
        raise VcntError(f"{path} does not open with the run that made it")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise VcntError(f"{path} is not readable TOML ({e})") from None
    entry = data.get(corner)
    if not isinstance(entry, dict):
        raise VcntError(f"{path} has no corner {corner}: it holds "
                        f"{', '.join(data) or 'no corner'}")

    keys = {"vdd", "f_target_ghz", "vcnt_v", "points"}
    if set(entry) != keys:
        raise VcntError(f"{path}: corner {corner} holds {', '.join(sorted(entry))}, not "
                        f"{', '.join(sorted(keys))}")
    numbers = [entry["vdd"], entry["f_target_ghz"], entry["vcnt_v"]]
    points = entry["points"]
    if not isinstance(points, list) or any(
            not isinstance(p, dict) or set(p) != {"vcnt_v", "f_ghz"} for p in points):
        raise VcntError(f"{path}: each point of corner {corner} holds vcnt_v and f_ghz")
    numbers += [p["vcnt_v"] for p in points] + [p["f_ghz"] for p in points]
    if any(isinstance(n, bool) or not isinstance(n, (int, float)) for n in numbers):
        raise VcntError(f"{path}: a value of corner {corner} is not a number")
    if corner not in sizing.LOCKED or entry["vdd"] != sizing.corner_of(corner).vdd:
        raise VcntError(f"{path}: corner {corner} was swept at vdd = {entry['vdd']} V, not at a "
                        f"locked corner's supply")
    if entry["f_target_ghz"] != F_TARGET_GHZ:
        raise VcntError(f"{path}: corner {corner} targets {entry['f_target_ghz']} GHz, not "
                        f"{F_TARGET_GHZ:g} GHz")
    if len(points) != freerun_points.POINTS:
        raise VcntError(f"{path}: corner {corner} has {len(points)} points, "
                        f"{freerun_points.POINTS} expected")
    expected = sweep_vcnt(corner)
    if any(abs(p["vcnt_v"] - v) > TOLERANCE_V for p, v in zip(points, expected)):
        raise VcntError(f"{path}: the points of corner {corner} do not lie at vdd k/12")

    again = vcnt_at([p["vcnt_v"] for p in points], [p["f_ghz"] * 1e9 for p in points],
                    F_TARGET_GHZ * 1e9, corner)
    if not abs(again - entry["vcnt_v"]) <= TOLERANCE_V:
        raise VcntError(f"{path}: corner {corner} gives vcnt_v = {entry['vcnt_v']} V, but its "
                        f"points give {again:.6g} V")
    return float(entry["vcnt_v"])


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print(f"usage: {COMMAND}", file=sys.stderr)
        return 2
    try:
        text = table(sizing.LOCKED)
    except (VcntError, sizing.SizingError) as e:
        print(f"interim_vcnt: {e}", file=sys.stderr)
        return 1
    write_atomic(TABLE, text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
