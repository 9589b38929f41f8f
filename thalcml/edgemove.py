"""How far each lock edge of the prescaler moves from the calibration point of its process
(1.2 V and 27 C with the process's resistor and capacitor skews) to the process's corner and
crossings, over the Vcnt range of the band settings (design/edgemove.toml). Each edge is found
by bisection on the input frequency with the lock bench's run (benches/prescaler_lock.sp) and
the lock judge of thalcml.measure, without mismatch."""
from __future__ import annotations

import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import bands, lockrun, measure, spice
from .edges import (KEYS, PROCESSES, RECORD, VCNT_V, BandError, conditions, factors,  # noqa: F401
                    guard, read)
from .files import FlowError, commit, write_atomic

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "edgemove"
NETLIST = ROOT / "build" / "netlist" / "prescaler.spice"
COMMAND = "python -m thalcml.edgemove"
# a run that fails and a record that cannot be read raise the band rule's error
EdgemoveError = BandError

# the search runs from the center out to these ratios of it, in this many halvings (under 1%
# of the center at the end)
LO_RATIO, HI_RATIO = 0.35, 1.6
STEPS = 7
WORKERS = 6
# centers tried at a condition, as multiples of the calibration's 2·f_free, after the middle
# of the calibration's lock range; the last two find the narrow ranges of the crossings of
# passives near the top of the steering (at ss_rbcs, Vcnt 0.8 V, 1.04 to 1.17 times)
FALLBACK = (1.0, 0.8, 1.25, 0.65, 1.5, 1.1, 0.9)



def start_up_reference(corner: spice.Corner) -> str:
    # A calibration corner has no start-up figures of its own, so its time-zero check reads
    # those of its process's corner: the running state there lies within the 50% bound, the
    # dead one at least 95% off.
    return corner.name if corner.name in spice.CORNERS else corner.process


def locks(corner: spice.Corner, vcnt_v: float, fin_hz: float, run_dir: Path,
          seed=None) -> bool:
    """Whether the run at CORNER and VCNT_V holds lock at FIN_HZ, of mismatch sample SEED if
    given; a run that fails its time-zero or step check fails here."""
    deck = spice.set_params(lockrun.DECK.read_text(), {"fin": fin_hz, "vcnt_v": vcnt_v})
    waves = spice.simulate(deck, run_dir, corner, include=[NETLIST], seed=seed).vectors
    t, _, failures = lockrun.checked(waves, start_up_reference(corner), fin_hz)
    if failures:
        raise EdgemoveError(f"{corner.name}, Vcnt {vcnt_v:g} V, {fin_hz / 1e9:.5g} GHz "
                            f"({run_dir}): {'; '.join(failures)}")
    _, v_q = lockrun.pairs(waves)
    return measure.lock(t, v_q, fin_hz, 0.0, lockrun.window(fin_hz)[0]).locked


def search(corner, vcnt_v: float, inside: float, far: float, folder: Path) -> tuple:
    """(edge in Hz, bounded): the last locked frequency from INSIDE, which locks, towards FAR,
    by bisection; bounded is False when FAR still locks."""
    if locks(corner, vcnt_v, far, folder / "far"):
        return far, False
    outside = far
    for k in range(STEPS):
        middle = math.sqrt(inside * outside)
        if locks(corner, vcnt_v, middle, folder / f"step{k}"):
            inside = middle
        else:
            outside = middle
    return inside, True


def edge(corner, vcnt_v: float, center_hz: float, far_ratio: float, folder: Path) -> tuple:
    """(edge in Hz, bounded) from CENTER_HZ towards FAR_RATIO·CENTER_HZ."""
    return search(corner, vcnt_v, center_hz, center_hz * far_ratio, folder)


def edges(corner, vcnt_v: float, center_hz: float, folder: Path) -> tuple:
    """(lo_hz, hi_hz, lo_bounded, hi_bounded) around CENTER_HZ, which must lock."""
    lo, lo_bounded = edge(corner, vcnt_v, center_hz, LO_RATIO, folder / "lo")
    hi, hi_bounded = edge(corner, vcnt_v, center_hz, HI_RATIO, folder / "hi")
    return lo, hi, lo_bounded, hi_bounded


def center(corner, vcnt_v: float, middle_hz: float, cal_center_hz: float, folder: Path) -> tuple:
    """(center in Hz, how it was found): the first of MIDDLE_HZ and the FALLBACK multiples of
    CAL_CENTER_HZ that locks at CORNER."""
    tries = [(middle_hz, "the middle of the calibration's range")]
    tries += [(k * cal_center_hz, f"{k:g} times the calibration's 2 f_free") for k in FALLBACK]
    for n, (fin_hz, how) in enumerate(tries):
        if locks(corner, vcnt_v, fin_hz, folder / f"center{n}"):
            return fin_hz, how
    tried = ", ".join(f"{f / 1e9:.4g}" for f, _ in tries)
    raise EdgemoveError(f"{corner.name} at Vcnt {vcnt_v:g} V locks at none of {tried} GHz "
                        f"({folder})")


def found(corner, vcnt_v: float, center_hz: float, how: str, folder: Path) -> dict:
    lo, hi, lo_bounded, hi_bounded = edges(corner, vcnt_v, center_hz, folder)
    return {"process": corner.process, "condition": corner.name, "vcnt_v": vcnt_v,
            "lo_hz": lo, "hi_hz": hi, "lo_bounded": lo_bounded, "hi_bounded": hi_bounded,
            "center_hz": center_hz, "how": how, "searched_on": []}


def search_on(corner, point: dict, cal_center_hz: float, folder: Path) -> dict:
    """POINT with each edge that is not bounded searched on from its far end to the far end of
    the calibration, where that lies further out.

    A center below the calibration's brings the upper far end in (and one above brings the
    lower far end in), so an edge that still locks there says nothing against a calibration
    edge found further out. Searched on, an edge that is not bounded lies at or beyond the
    calibration's far end."""
    point = dict(point, searched_on=list(point["searched_on"]))
    # a far end within 1 ppm of the calibration's is the same one
    farther = {"lo": lambda far, edge: far < edge * (1 - 1e-6),
               "hi": lambda far, edge: far > edge * (1 + 1e-6)}
    for name, ratio in (("lo", LO_RATIO), ("hi", HI_RATIO)):
        far, edge_hz = cal_center_hz * ratio, point[f"{name}_hz"]
        if point[f"{name}_bounded"] or not farther[name](far, edge_hz):
            continue
        edge_hz, bounded = search(corner, point["vcnt_v"], edge_hz, far, folder / f"{name}_on")
        point.update({f"{name}_hz": edge_hz, f"{name}_bounded": bounded})
        point["searched_on"].append(name)
    return point


def named(corner, vcnt_v: float, error: Exception) -> EdgemoveError:
    text = str(error)
    if text.startswith(corner.name):
        return EdgemoveError(text)
    return EdgemoveError(f"{corner.name} at Vcnt {vcnt_v:g} V: {text}")


def calibration_point(process: str, vcnt_v: float, f_free_hz: float, runs: Path) -> dict:
    """The edges at the calibration corner of PROCESS around its 2·f_free."""
    corner = bands.calibration_corner(process)
    folder = runs / corner.name / f"v{vcnt_v:.2f}"
    try:
        center_hz = 2 * f_free_hz
        if not locks(corner, vcnt_v, center_hz, folder / "center"):
            raise EdgemoveError(f"{corner.name} at Vcnt {vcnt_v:g} V does not lock at 2 f_free "
                                f"= {center_hz / 1e9:.4g} GHz ({folder})")
        return found(corner, vcnt_v, center_hz, "2 f_free", folder)
    except (FlowError, ValueError) as error:
        raise named(corner, vcnt_v, error) from None


def condition_point(corner, cal: dict, runs: Path) -> dict:
    """The edges at CORNER around the middle of the calibration point CAL's range, or the
    first fallback center that locks, searched on to the calibration's far ends."""
    vcnt_v = cal["vcnt_v"]
    folder = runs / corner.name / f"v{vcnt_v:.2f}"
    try:
        middle = math.sqrt(cal["lo_hz"] * cal["hi_hz"])
        center_hz, how = center(corner, vcnt_v, middle, cal["center_hz"], folder)
        return search_on(corner, found(corner, vcnt_v, center_hz, how, folder),
                         cal["center_hz"], folder)
    except (FlowError, ValueError) as error:
        raise named(corner, vcnt_v, error) from None


def characterise(processes=PROCESSES, vcnt=VCNT_V, runs: Path = RUNS) -> tuple:
    """(points, failures) of every condition of PROCESSES at each of VCNT, WORKERS runs at
    once; a point that fails leaves its sentence in failures and the others run on."""
    if not NETLIST.is_file():
        raise EdgemoveError(f"{NETLIST} is missing: run make schematics")
    points, failures = [], []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # the calibration of the netlist characterised, not that of the band table, which the
        # band rule makes from this record afterwards
        f_free = {}
        for process, found in zip(processes, pool.map(
                lambda p: bands.calibrate(p, runs / "calibration"), processes)):
            v, _, f = zip(*found)
            f_free[process] = (v, f)
        calibrations = {pool.submit(calibration_point, p, v,
                                    float(np.interp(v, *f_free[p])), runs): p
                        for p in processes for v in vcnt}
        others = []
        for job in as_completed(calibrations):
            try:
                cal = job.result()
            except EdgemoveError as error:
                failures.append(str(error))
                continue
            points.append(cal)
            others += [pool.submit(condition_point, corner, cal, runs)
                       for corner in conditions(calibrations[job])[1:]]
        for job in others:
            try:
                points.append(job.result())
            except EdgemoveError as error:
                failures.append(str(error))
    return points, failures


def order(point: dict) -> tuple:
    names = [c.name for c in conditions(point["process"])]
    return PROCESSES.index(point["process"]), point["vcnt_v"], names.index(point["condition"])


def table(points: list, failures: list, run: str) -> str:
    """design/edgemove.toml: one [[point]] a condition and Vcnt, with its center and any edge
    the search did not reach in the comment above it."""
    out = [f"# generated by {run}",
           "# the lock edges of each process at its calibration point (PROCESS_cal: 1.2 V, 27 C,",
           "# the process's resistor and capacitor skews), its corner and its crossings, each",
           "# found by bisection to under 1% of the center; an edge that is not bounded lies",
           "# beyond the far end of the search (0.35 or 1.6 times the center), which still locked;",
           "# at the corner and crossings such an edge is searched on to the calibration's far end",
           "# when that lies further out; tt's corner is its calibration point and is not run"]
    out += [f"# failed: {failure}" for failure in sorted(failures)]
    out.append("")
    for p in sorted(points, key=order):
        open_edges = [name for name in ("lo", "hi") if not p[f"{name}_bounded"]]
        note = f"; {' and '.join(open_edges)} at the far end, which still locked" \
            if open_edges else ""
        if p["searched_on"]:
            note += f"; {' and '.join(p['searched_on'])} searched on to the calibration's far end"
        out += [f"# {p['condition']}, Vcnt {p['vcnt_v']:g} V: center "
                f"{p['center_hz'] / 1e9:.4g} GHz, {p['how']}{note}",
                "[[point]]",
                f'process = "{p["process"]}"',
                f'condition = "{p["condition"]}"',
                f"vcnt_v = {bands.number(p['vcnt_v'])}",
                f"lo_ghz = {bands.number(p['lo_hz'] / 1e9)}",
                f"hi_ghz = {bands.number(p['hi_hz'] / 1e9)}",
                f"lo_bounded = {str(p['lo_bounded']).lower()}",
                f"hi_bounded = {str(p['hi_bounded']).lower()}",
                ""]
    return "\n".join(out)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print(f"usage: {COMMAND}", file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        points, failures = characterise()
    except (FlowError, ValueError) as error:
        print(f"edgemove: {error}", file=sys.stderr)
        return 1
    write_atomic(RECORD, table(points, failures, f"{COMMAND} at {commit()}"))
    print(RECORD)
    for failure in failures:
        print(f"edgemove: {failure}", file=sys.stderr)
    print(f"{len(points)} points in {time.monotonic() - start:.0f} s")
    if failures:
        return 1
    for process in PROCESSES:
        for v, lo_factor, hi_factor in guard(process):
            print(f"{process} Vcnt {v:g} V: lo x {lo_factor:.4f}, hi x {hi_factor:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
