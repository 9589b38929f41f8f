"""Dice with mismatch calibrated as a die is: each fixed-seed sample of a process calibrated at
1.2 V and 27 C from its own free-run points, the band rule's settings for it, and the lock of
its setting 1 at the lowest grid point and of its setting 3 at the highest, at the process's
corner, on the lock bench's deck and judge.

    python -m thalcml.dice PROCESS FIRST LAST [--jobs N]
"""
from __future__ import annotations

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import bands, edgemove, spice
from .files import FlowError

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "dice"
USAGE = "usage: python -m thalcml.dice PROCESS FIRST LAST [--jobs N]"


@dataclass
class Die:
    seed: int
    settings_v: tuple = ()
    low_locked: bool = False
    high_locked: bool = False
    failure: str = ""

    def line(self) -> str:
        if self.failure:
            return f"seed {self.seed}: no settings, {self.failure}"
        settings = ", ".join(f"{v:.3f}" for v in self.settings_v)
        return (f"seed {self.seed}: settings {settings} V; setting 1 at "
                f"{bands.GRID_HZ[0] / 1e9:g} GHz {'locked' if self.low_locked else 'NOT LOCKED'}"
                f", setting 3 at {bands.GRID_HZ[-1] / 1e9:g} GHz "
                f"{'locked' if self.high_locked else 'NOT LOCKED'}")


def run(process: str, seed: int, runs: Path = RUNS) -> Die:
    """The die of SEED: its own settings, and the lock of the two ends of the grid at the
    process's corner. A die whose calibration gives no settings keeps the reason."""
    folder = runs / f"{process}_sample{seed}"
    try:
        found = bands.die(process, seed, folder)
    except bands.BandError as error:
        return Die(seed, failure=str(error))
    corner = spice.CORNERS[process]
    low, *_, high = found.settings_v
    return Die(seed, found.settings_v,
               edgemove.locks(corner, low, bands.GRID_HZ[0], folder / "low", seed=seed),
               edgemove.locks(corner, high, bands.GRID_HZ[-1], folder / "high", seed=seed))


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
        with ThreadPoolExecutor(jobs) as pool:
            dice = list(pool.map(lambda seed: run(process, seed), range(first, last + 1)))
    except (FlowError, ValueError) as error:
        print(f"dice: {error}", file=sys.stderr)
        return 1
    for die in dice:
        print(die.line())
    calibrated = [d for d in dice if not d.failure]
    print(f"{process}, seeds {first} to {last}: {len(calibrated)} of {len(dice)} give settings; "
          f"setting 1 locks {bands.GRID_HZ[0] / 1e9:g} GHz on "
          f"{sum(d.low_locked for d in calibrated)} and setting 3 locks "
          f"{bands.GRID_HZ[-1] / 1e9:g} GHz on {sum(d.high_locked for d in calibrated)} of "
          f"them ({time.monotonic() - start:.0f} s)")
    return 0 if all(d.low_locked and d.high_locked for d in dice) and calibrated == dice else 1


if __name__ == "__main__":
    sys.exit(main())
