"""Dice with mismatch calibrated as a die is: each fixed-seed sample of a process calibrated at
1.2 V and 27 C from its own free-run points, the band rule's settings for it, and its lock at
the process's corner and at each crossing of supply and temperature of the process: setting 1
at the lowest grid point, both settings at each handover and setting 3 at the highest, on the
lock bench's deck and judge.

    python -m thalcml.dice PROCESS FIRST LAST [--jobs N]
"""
from __future__ import annotations

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import bands, edgemove, edges, spice
from .files import FlowError

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "dice"
USAGE = "usage: python -m thalcml.dice PROCESS FIRST LAST [--jobs N]"


def conditions(process: str) -> list:
    """The corners a calibrated die of PROCESS meets: the process's corner and its crossings of
    supply and temperature (a crossing of passives against transistors is another die)."""
    return [c for c in spice.CORNERS.values() if c.process == process and edges.in_use(c)]


def runs_of(found: bands.Bands) -> list:
    """[(setting number, Vcnt, input in Hz)]: setting 1 at the lowest grid point, both settings
    at each handover, setting 3 at the highest grid point."""
    v1, v2, v3 = found.settings_v
    h1, h2 = found.handovers_hz
    return [(1, v1, bands.GRID_HZ[0]), (1, v1, h1), (2, v2, h1), (2, v2, h2), (3, v3, h2),
            (3, v3, bands.GRID_HZ[-1])]


@dataclass
class Die:
    process: str
    seed: int
    found: bands.Bands | None = None
    failure: str = ""
    # [(condition, setting number, Vcnt, input in Hz, locked, why a run failed)]
    results: list = field(default_factory=list)

    @property
    def missed(self) -> list:
        return [r for r in self.results if not r[4]]

    def lines(self) -> list:
        if self.failure:
            return [f"seed {self.seed}: no settings, {self.failure}"]
        settings = ", ".join(f"{v:.3f}" for v in self.found.settings_v)
        handovers = ", ".join(f"{h / 1e9:g}" for h in self.found.handovers_hz)
        out = [f"seed {self.seed}: settings {settings} V, handovers {handovers} GHz; "
               f"{len(self.results) - len(self.missed)} of {len(self.results)} runs lock"]
        out += [f"  NOT LOCKED: {name}, setting {n} ({vcnt:.3f} V) at {fin / 1e9:g} GHz"
                + (f" ({why})" if why else "")
                for name, n, vcnt, fin, _, why in self.missed]
        return out


def calibrated(process: str, seed: int, runs: Path) -> Die:
    """The die of SEED with its own settings, or the reason its calibration gives none."""
    try:
        return Die(process, seed, bands.die(process, seed, runs / f"{process}_sample{seed}"))
    except bands.BandError as error:
        return Die(process, seed, failure=str(error))


def lock_run(die: Die, corner: spice.Corner, n: int, vcnt: float, fin: float,
             runs: Path) -> tuple:
    """(condition, setting, Vcnt, input, locked, why): a run that fails its time-zero or step
    check counts as not locked, with its reason."""
    folder = runs / f"{die.process}_sample{die.seed}" / corner.name / f"s{n}_{fin / 1e9:g}"
    try:
        return (corner.name, n, vcnt, fin,
                edgemove.locks(corner, vcnt, fin, folder, seed=die.seed), "")
    except (FlowError, ValueError) as error:
        return corner.name, n, vcnt, fin, False, f"run failed: {error}"


def run(process: str, seeds, jobs: int = 1, runs: Path = RUNS) -> list:
    """The Die of each of SEEDS, calibrated and run at every condition, JOBS runs at once."""
    with ThreadPoolExecutor(jobs) as pool:
        dice = list(pool.map(lambda seed: calibrated(process, seed, runs), seeds))
        jobs_of = [(die, pool.submit(lock_run, die, corner, n, vcnt, fin, runs))
                   for die in dice if not die.failure
                   for corner in conditions(process)
                   for n, vcnt, fin in runs_of(die.found)]
        for die, job in jobs_of:
            die.results.append(job.result())
    return dice


def arguments(argv: list):
    words = list(argv)
    jobs = 1
    if "--jobs" in words:
        at = words.index("--jobs")
        try:
            jobs = int(words[at + 1])
        except (IndexError, ValueError):
            return None
        del words[at:at + 2]
    if len(words) != 3 or words[0] not in bands.PROCESSES or jobs < 1:
        return None
    try:
        first, last = int(words[1]), int(words[2])
    except ValueError:
        return None
    if not 1 <= first <= last:
        return None
    return words[0], first, last, jobs


def main(argv=None) -> int:
    found = arguments(sys.argv[1:] if argv is None else argv)
    if found is None:
        print(USAGE, file=sys.stderr)
        return 2
    process, first, last, jobs = found
    start = time.monotonic()
    try:
        dice = run(process, range(first, last + 1), jobs)
    except (FlowError, ValueError) as error:
        print(f"dice: {error}", file=sys.stderr)
        return 1
    for die in dice:
        print("\n".join(die.lines()))
    calibrated_dice = [d for d in dice if not d.failure]
    holding = [d for d in calibrated_dice if not d.missed]
    names = ", ".join(c.name for c in conditions(process))
    print(f"{process}, seeds {first} to {last}: {len(calibrated_dice)} of {len(dice)} give "
          f"settings, and {len(holding)} of them lock every run at {names} "
          f"({time.monotonic() - start:.0f} s)")
    return 0 if len(holding) == len(dice) else 1


if __name__ == "__main__":
    sys.exit(main())
