"""The lock margin of each band setting beyond its handover: at tt, ss and ff, both settings
next to each handover of design/bands.toml run on the lock bench's deck and judge, on a 0.05 GHz
grid from the handover outward until lock is lost (doc/handover_margin.toml)."""
from __future__ import annotations

import json
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import bands, lockrun, measure, spice
from .edges import is_number
from .files import FlowError, commit, read_toml, write_atomic

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "doc" / "handover_margin.toml"
RUNS = ROOT / "build" / "handover"
NETLIST = ROOT / "build" / "netlist" / "prescaler.spice"
COMMAND = "python -m thalcml.handover"
USAGE = f"usage: {COMMAND} [table]"
CORNERS = lockrun.LOCKED
SIDES = ("lower", "upper")
TARGET = bands.TARGET
STEP_GHZ = 0.05
# 0.8 GHz, past the widest margin the band rule predicts (36% of 1.2 GHz at ff)
STEPS = 16
# the second method: a bisection at 0.01 GHz over the span of the scan, for the first setting
# of tt whose scan gives an edge
FINE_STEP_GHZ = 0.01
FINE_SPAN_GHZ = STEPS * STEP_GHZ
FINE_CORNER = "tt"
WORKERS = 3
DIGITS = 6
# the record holds 6 significant digits
TOLERANCE = 1e-5


class HandoverError(FlowError):
    """A band table, run or record from which no margin can be given."""


def away(side: str) -> int:
    """+1 when frequencies beyond the handover lie above it for the setting on SIDE, else -1."""
    if side == "lower":
        return 1
    if side == "upper":
        return -1
    raise HandoverError(f"side {side!r} is not lower or upper")


def margin(h_ghz: float, f_ghz: float, side: str) -> float:
    """The fraction of the handover frequency H_GHZ by which a setting on SIDE that locks at
    F_GHZ reaches beyond it; negative when F_GHZ lies on the setting's own side."""
    return away(side) * (f_ghz / h_ghz - 1)


def meets(value: float, target: float = TARGET) -> bool:
    return value >= target - 1e-12


@dataclass(frozen=True)
class Scan:
    handover_ghz: float
    side: str
    points: tuple          # (f_ghz, locked) in run order, the handover first
    edge_ghz: float
    margin: float
    limit_reached: bool
    target_point: tuple | None = None

    @property
    def locks_at_handover(self) -> bool:
        return self.points[0][1]

    @property
    def bound(self) -> str:
        """How the true margin stands to the one given: on the grid it lies less than one step
        above it, since the lock edge falls between the grid point given and the next one run;
        at the step limit it is at least the margin given, or at most when the setting never
        locked."""
        if not self.limit_reached:
            return "grid"
        return "at least" if self.locks_at_handover else "at most"

    def verdict(self, target: float = TARGET) -> str:
        """met, missed, or open when the step limit leaves the margin short of TARGET."""
        if not self.locks_at_handover:
            return "missed"
        if meets(self.margin, target):
            return "met"
        if self.target_point is not None:
            return "met" if self.target_point[1] else "missed"
        return "open" if self.limit_reached else "missed"


def scan(locks, h_ghz: float, side: str, step_ghz: float = STEP_GHZ, steps: int = STEPS,
         target: float = TARGET) -> Scan:
    """The scan of LOCKS(f_ghz) for the setting on SIDE of the handover H_GHZ, one step of
    STEP_GHZ at a time up to STEPS steps: beyond the handover until lock is lost when the
    setting locks there, else into its own band until it first locks. When the grid leaves the
    target open (the last locked point short of it, the first unlocked one past it), one run at
    the target frequency decides."""
    sense = away(side)
    at_handover = bool(locks(h_ghz))
    points = [(h_ghz, at_handover)]
    direction = sense if at_handover else -sense
    limit_reached = True
    for n in range(1, steps + 1):
        f = round(h_ghz + direction * n * step_ghz, DIGITS)
        if f <= 0:
            raise HandoverError(f"the scan of the {side} setting from {h_ghz:g} GHz reaches "
                                "no positive frequency")
        locked = bool(locks(f))
        points.append((f, locked))
        if locked != at_handover:
            limit_reached = False
            break

    if at_handover:
        edge = max((f for f, locked in points if locked), key=lambda f: sense * f)
    else:
        edge = points[-1][0]
    found = margin(h_ghz, edge, side)
    target_point = None
    if at_handover and not meets(found, target) and not limit_reached \
            and not meets(target, margin(h_ghz, points[-1][0], side)):
        f = round(h_ghz * (1 + sense * target), DIGITS)
        target_point = (f, bool(locks(f)))
    return Scan(h_ghz, side, tuple(points), edge, found, limit_reached, target_point)


def bisect(locks, h_ghz: float, side: str, span_ghz: float,
           step_ghz: float = FINE_STEP_GHZ) -> tuple:
    """(edge_ghz, points): the last frequency that LOCKS beyond the handover H_GHZ for the
    setting on SIDE, by bisection on a grid of STEP_GHZ between the handover, which must lock,
    and SPAN_GHZ beyond it, which must not."""
    sense = away(side)
    count = round(span_ghz / step_ghz)
    points = []

    def runs(n):
        f = round(h_ghz + sense * n * step_ghz, DIGITS)
        points.append((f, bool(locks(f))))
        return points[-1][1]

    if not runs(0):
        raise HandoverError(f"the {side} setting does not lock at the handover {h_ghz:g} GHz: "
                            "there is no edge to bisect")
    if runs(count):
        raise HandoverError(f"the {side} setting still locks {span_ghz:g} GHz beyond the "
                            f"handover {h_ghz:g} GHz: there is no edge to bisect")
    inside, outside = 0, count
    while outside - inside > 1:
        middle = (inside + outside) // 2
        if runs(middle):
            inside = middle
        else:
            outside = middle
    return round(h_ghz + sense * inside * step_ghz, DIGITS), tuple(points)


def coarse_interval(found: Scan) -> tuple:
    """(last locked, first unlocked) frequency of a scan beyond its handover."""
    if not found.locks_at_handover or found.limit_reached:
        raise HandoverError(f"the {found.side} setting's scan at {found.handover_ghz:g} GHz "
                            "gives no interval for its edge: it "
                            + ("reached the step limit" if found.locks_at_handover
                               else "does not lock at the handover"))
    return found.edge_ghz, found.points[-1][0]


def inside(fine_ghz: float, found: Scan) -> bool:
    """Whether the edge FINE_GHZ lies in the scan's interval, from its last locked point up to,
    not including, its first unlocked one."""
    last, first = coarse_interval(found)
    h = found.handover_ghz
    return margin(h, last, found.side) - 1e-9 <= margin(h, fine_ghz, found.side) \
        < margin(h, first, found.side) - 1e-9


# the runs

@dataclass(frozen=True)
class Job:
    corner: str
    handover_ghz: float
    side: str
    setting: int
    vcnt_v: float

    @property
    def name(self) -> str:
        return f"{self.corner}_{self.handover_ghz:g}_{self.side}"


def handovers(process: str, path=bands.TABLE) -> list:
    """[(h_ghz, (number, vcnt_v) of the setting below, of the setting above)] of PROCESS."""
    entry = bands.read_entry(process, path)
    v = entry["settings_v"]
    return [(step / 10, (k + 1, v[k]), (k + 2, v[k + 1]))
            for k, step in enumerate(entry["handovers"])]


def jobs(path=bands.TABLE) -> list:
    found = []
    for corner in CORNERS:
        for h, lower, upper in handovers(spice.CORNERS[corner].process, path):
            for side, (number, vcnt_v) in zip(SIDES, (lower, upper)):
                found.append(Job(corner, h, side, number, vcnt_v))
    return found


def header(corner: str, runs: Path) -> Path:
    """The nominal header of CORNER, without mismatch, as a file a lock-type run includes."""
    path = Path(runs).resolve() / f"header_{corner}.spice"
    write_atomic(path, spice.CORNERS[corner].header() + ".option seed=1\n")
    return path


def judged(waves: dict, corner: str, fin_hz: float) -> tuple:
    """(locked, reason) of one run by the lock bench's judge, on Q against QB; a run that fails
    its time-zero or step check cannot be judged."""
    t, _, failures = lockrun.checked(waves, corner, fin_hz)
    if failures:
        raise HandoverError("; ".join(failures))
    _, v_q = lockrun.pairs(waves)
    result = measure.lock(t, v_q, fin_hz, 0.0, lockrun.window(fin_hz)[0])
    return result.locked, result.reason


PRINT = threading.Lock()


class Runner:
    """The lock test of one job's setting at a frequency in GHz, one run folder a frequency,
    keeping the judge's reason of each run."""

    def __init__(self, job: Job, folder: Path, header_path: Path):
        corner = spice.CORNERS[job.corner]
        self.job, self.reasons = job, {}
        self.env = {"SIGNOFF_CORNER": corner.name, "SIGNOFF_PROCESS": corner.process,
                    "SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_TEMP": f"{corner.temp:g}",
                    "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header_path),
                    "SIGNOFF_NETLIST": str(NETLIST)}

    def __call__(self, f_ghz: float) -> bool:
        where = f"{self.job.name} at {f_ghz:g} GHz"
        try:
            waves = lockrun.simulate(self.env, f_ghz * 1e9, self.job.vcnt_v, f"f{f_ghz:g}")
            locked, reason = judged(waves, self.job.corner, f_ghz * 1e9)
        except (FlowError, ValueError) as error:
            raise HandoverError(f"{where}: {error}") from None
        self.reasons[f_ghz] = reason
        with PRINT:
            print(f"{where}, Vcnt {self.job.vcnt_v:g} V: {reason}", flush=True)
        return locked


def run_scan(job: Job, runs: Path, header_path: Path) -> tuple:
    runner = Runner(job, Path(runs) / job.name, header_path)
    return scan(runner, job.handover_ghz, job.side), runner.reasons


def run_fine(job: Job, runs: Path, header_path: Path) -> tuple:
    runner = Runner(job, Path(runs) / f"fine_{job.name}", header_path)
    edge, points = bisect(runner, job.handover_ghz, job.side, FINE_SPAN_GHZ)
    return edge, points, runner.reasons


def fine_choice(found: list) -> Job:
    """The first job of FINE_CORNER whose scan locks at the handover and loses lock beyond it."""
    for job, result, _ in found:
        if job.corner == FINE_CORNER and result.locks_at_handover and not result.limit_reached:
            return job
    raise HandoverError(f"no scan at {FINE_CORNER} gives an edge for the bisection")


def characterise(path=bands.TABLE, runs: Path = RUNS) -> tuple:
    """([(job, scan, reasons)], (job, edge, points, reasons)): the scans of every job, WORKERS
    at once, then the bisection of fine_choice."""
    if not NETLIST.is_file():
        raise HandoverError(f"{NETLIST} is missing: run make schematics")
    todo = jobs(path)
    headers = {corner: header(corner, runs) for corner in CORNERS}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        scans = [pool.submit(run_scan, job, runs, headers[job.corner]) for job in todo]
        found = [(job, *future.result()) for job, future in zip(todo, scans)]
    fine_job = fine_choice(found)
    edge, points, reasons = run_fine(fine_job, runs, headers[fine_job.corner])
    return found, (fine_job, edge, points, reasons)


# the record

def strings(values) -> str:
    return "[" + ", ".join(json.dumps(v) for v in values) + "]"


def numbers(values) -> str:
    return "[" + ", ".join(f"{v:g}" for v in values) + "]"


def flags(values) -> str:
    return "[" + ", ".join(str(bool(v)).lower() for v in values) + "]"


def job_lines(job: Job) -> list:
    return [f'corner = "{job.corner}"', f"handover_ghz = {job.handover_ghz:g}",
            f'side = "{job.side}"', f"setting = {job.setting}", f"vcnt_v = {job.vcnt_v:g}"]


def point_lines(points, reasons: dict) -> list:
    return [f"fin_ghz = {numbers(f for f, _ in points)}",
            f"locked = {flags(locked for _, locked in points)}",
            f"reasons = {strings(reasons.get(f, '') for f, _ in points)}"]


def record(found: list, fine: tuple, run: str) -> str:
    """The text of doc/handover_margin.toml from the results of characterise."""
    out = [f"# generated by {run}",
           "# each band setting of design/bands.toml from its handover outward at the corner's",
           "# own supply and temperature without mismatch, on the lock bench's deck and judge;",
           "# margin is the fraction of the handover frequency locked beyond it (negative: the",
           "# setting first locks that far inside its own band); with bound 'grid' the true",
           "# margin lies less than one step above it, as the edge falls before the next point",
           "# run; [fine] bisects at 0.01 GHz from the handover to",
           f"# {FINE_SPAN_GHZ:g} GHz beyond it for the first setting of {FINE_CORNER} whose "
           "scan gives an edge",
           f"target = {TARGET:g}", f"step_ghz = {STEP_GHZ:g}", f"steps = {STEPS}", ""]
    for job, result, reasons in found:
        out += ["[[scan]]", *job_lines(job), *point_lines(result.points, reasons),
                f"edge_ghz = {result.edge_ghz:g}", f"margin = {result.margin:.6g}",
                f'bound = "{result.bound}"',
                f"limit_reached = {str(result.limit_reached).lower()}"]
        if result.target_point is not None:
            f, locked = result.target_point
            out += [f"target_fin_ghz = {f:g}", f"target_locked = {str(locked).lower()}",
                    f"target_reason = {json.dumps(reasons.get(f, ''))}"]
        out += [f'verdict = "{result.verdict()}"', ""]

    job, edge, points, reasons = fine
    coarse = next(result for j, result, _ in found if j == job)
    out += ["[fine]", *job_lines(job), f"step_ghz = {FINE_STEP_GHZ:g}",
            *point_lines(points, reasons), f"edge_ghz = {edge:g}",
            f"coarse_ghz = {numbers(coarse_interval(coarse))}",
            f"inside = {str(inside(edge, coarse)).lower()}", ""]
    return "\n".join(out)


def garbled(where: str, what: str):
    return HandoverError(f"{where}: {what}")


def read_job(item, where: str, known: dict) -> Job:
    for name, kind in (("corner", str), ("side", str), ("setting", int)):
        if not isinstance(item.get(name), kind) or isinstance(item.get(name), bool):
            raise garbled(where, f"{name} is {item.get(name)!r}")
    for name in ("handover_ghz", "vcnt_v"):
        if not is_number(item.get(name)):
            raise garbled(where, f"{name} is {item.get(name)!r}, not a number")
    job = Job(item["corner"], float(item["handover_ghz"]), item["side"], item["setting"],
              float(item["vcnt_v"]))
    if job.name not in known:
        raise garbled(where, f"{job.name} is no handover and side of the band table")
    want = known[job.name]
    if (job.setting, round(job.vcnt_v, DIGITS)) != (want.setting, round(want.vcnt_v, DIGITS)):
        raise garbled(where, f"setting {job.setting} at {job.vcnt_v:g} V, where the band table "
                             f"gives setting {want.setting} at {want.vcnt_v:g} V")
    return job


def read_points(item, where: str) -> dict:
    fins, locked, reasons = (item.get(name) for name in ("fin_ghz", "locked", "reasons"))
    if not (isinstance(fins, list) and fins and all(is_number(f) for f in fins)):
        raise garbled(where, "fin_ghz is not a list of numbers")
    if not (isinstance(locked, list) and len(locked) == len(fins)
            and all(isinstance(v, bool) for v in locked)):
        raise garbled(where, "locked is not one true or false a frequency")
    if not (isinstance(reasons, list) and len(reasons) == len(fins)
            and all(isinstance(r, str) for r in reasons)):
        raise garbled(where, "reasons is not one string a frequency")
    if len(set(fins)) != len(fins):
        raise garbled(where, "a frequency is run twice")
    return dict(zip((float(f) for f in fins), locked))


def replay(points: dict, where: str):
    """A lock test that answers from the recorded POINTS and fails on any other frequency."""
    def locks(f_ghz):
        if f_ghz not in points:
            raise garbled(where, f"the search runs {f_ghz:g} GHz, which is not recorded")
        return points[f_ghz]
    return locks


def same(a, b) -> bool:
    return abs(a - b) <= TOLERANCE * max(1.0, abs(b))


SCAN_KEYS = {"corner", "handover_ghz", "side", "setting", "vcnt_v", "fin_ghz", "locked",
             "reasons", "edge_ghz", "margin", "bound", "limit_reached", "verdict"}
TARGET_KEYS = {"target_fin_ghz", "target_locked", "target_reason"}
FINE_KEYS = {"corner", "handover_ghz", "side", "setting", "vcnt_v", "step_ghz", "fin_ghz",
             "locked", "reasons", "edge_ghz", "coarse_ghz", "inside"}


def read_scan(item, where: str, known: dict) -> tuple:
    if not isinstance(item, dict):
        raise garbled(where, "is not a table")
    keys = set(item)
    if keys != SCAN_KEYS and keys != SCAN_KEYS | TARGET_KEYS:
        raise garbled(where, f"holds {', '.join(sorted(keys))}, not {', '.join(sorted(SCAN_KEYS))}"
                             f" (and {', '.join(sorted(TARGET_KEYS))} or none of them)")
    job = read_job(item, where, known)
    points = read_points(item, where)
    if TARGET_KEYS <= keys:
        if not is_number(item["target_fin_ghz"]) or not isinstance(item["target_locked"], bool):
            raise garbled(where, "the target point is not a frequency and true or false")
        points[float(item["target_fin_ghz"])] = item["target_locked"]
    found = scan(replay(points, where), job.handover_ghz, job.side)
    run = list(points)
    wanted = [f for f, _ in found.points] + ([found.target_point[0]] if found.target_point else [])
    if run != wanted:
        raise garbled(where, f"runs {numbers(run)} GHz, where the scan runs {numbers(wanted)}")
    for name, value in (("edge_ghz", found.edge_ghz), ("margin", found.margin)):
        if not is_number(item[name]) or not same(item[name], value):
            raise garbled(where, f"{name} = {item[name]!r}, where the runs give {value:.6g}")
    for name, value in (("bound", found.bound), ("limit_reached", found.limit_reached),
                        ("verdict", found.verdict())):
        if item[name] != value:
            raise garbled(where, f"{name} = {item[name]!r}, where the runs give {value!r}")
    return job, found


def read_fine(item, where: str, known: dict, scans: dict) -> dict:
    if not isinstance(item, dict) or set(item) != FINE_KEYS:
        held = ", ".join(sorted(item)) if isinstance(item, dict) else repr(item)
        raise garbled(where, f"holds {held}, not {', '.join(sorted(FINE_KEYS))}")
    job = read_job(item, where, known)
    if job.corner != FINE_CORNER:
        raise garbled(where, f"the bisection runs at {job.corner}, not {FINE_CORNER}")
    if item["step_ghz"] != FINE_STEP_GHZ:
        raise garbled(where, f"step_ghz = {item['step_ghz']!r}, not {FINE_STEP_GHZ:g}")
    points = read_points(item, where)
    edge, run = bisect(replay(points, where), job.handover_ghz, job.side, FINE_SPAN_GHZ)
    if [f for f, _ in run] != list(points):
        raise garbled(where, "the runs are not those of the bisection")
    if not is_number(item["edge_ghz"]) or not same(item["edge_ghz"], edge):
        raise garbled(where, f"edge_ghz = {item['edge_ghz']!r}, where the runs give {edge:g}")
    coarse = scans[job.name]
    try:
        interval = coarse_interval(coarse)
    except HandoverError as error:
        raise garbled(where, str(error)) from None
    given = item["coarse_ghz"]
    if not (isinstance(given, list) and len(given) == 2 and all(is_number(f) for f in given)
            and all(same(a, b) for a, b in zip(given, interval))):
        raise garbled(where, f"coarse_ghz = {given!r}, where the scan gives {numbers(interval)}")
    if item["inside"] is not inside(edge, coarse):
        raise garbled(where, f"inside = {item['inside']!r} does not follow from the edges")
    return item


def read(path=RECORD, table=bands.TABLE) -> dict:
    """The run, scans and fine check of the record at PATH, each checked against the band table
    and replayed from its own runs; a record that does not hold together fails."""
    path = Path(path)
    data = read_toml(path, HandoverError, f"the record {path} is missing: run {COMMAND}")
    first = path.read_text(errors="replace").splitlines()[0]
    if not first.startswith(f"# generated by {COMMAND} at "):
        raise HandoverError(f"{path} does not open with the run that made it")
    keys = {"target", "step_ghz", "steps", "scan", "fine"}
    if set(data) != keys:
        raise HandoverError(f"{path} holds {', '.join(sorted(data))}, not "
                            f"{', '.join(sorted(keys))}")
    for name, want in (("target", TARGET), ("step_ghz", STEP_GHZ), ("steps", STEPS)):
        if data[name] != want:
            raise HandoverError(f"{path}: {name} = {data[name]!r}, not {want:g}")
    known = {job.name: job for job in jobs(table)}
    if not isinstance(data["scan"], list):
        raise HandoverError(f"{path}: scan is not a list of [[scan]] tables")
    scans = {}
    for n, item in enumerate(data["scan"], 1):
        job, found = read_scan(item, f"{path}, scan {n}", known)
        if job.name in scans:
            raise HandoverError(f"{path}, scan {n}: {job.name} is scanned twice")
        scans[job.name] = found
    missing = [name for name in known if name not in scans]
    if missing:
        raise HandoverError(f"{path}: no scan of {', '.join(missing)}")
    fine = read_fine(data["fine"], f"{path}, fine", known, scans)
    return {"run": first.removeprefix("# generated by "), "jobs": known, "scans": scans,
            "fine": fine}


def percent(value: float, bound: str) -> str:
    sign = {"grid": "", "at least": "≥ ", "at most": "≤ "}[bound]
    return f"{sign}{value * 100:+.1f}%".replace("-", "−")


def edge_text(found: Scan) -> str:
    if found.locks_at_handover:
        return f"{found.edge_ghz:.2f}"
    if found.limit_reached:
        return f"none to {found.edge_ghz:.2f}"
    return f"first locks at {found.edge_ghz:.2f}"


def markdown(read_back: dict) -> str:
    """The table of doc/prescaler.md from a record read back."""
    lines = ["| corner | handover (GHz) | lower setting (V) | its far edge (GHz) | margin "
             "| upper setting (V) | its far edge (GHz) | margin | 5% on both sides |",
             "|---|---|---|---|---|---|---|---|---|"]
    jobs_, scans = read_back["jobs"], read_back["scans"]
    names = list(jobs_)
    for lower_name, upper_name in zip(names[::2], names[1::2]):
        cells = [jobs_[lower_name].corner, f"{jobs_[lower_name].handover_ghz:g}"]
        verdicts = []
        for name in (lower_name, upper_name):
            job, found = jobs_[name], scans[name]
            cells += [f"{job.setting}: {job.vcnt_v:.3f}", edge_text(found),
                      percent(found.margin, found.bound)]
            verdicts.append(found.verdict())
        if verdicts == ["met", "met"]:
            cells.append("met")
        else:
            cells.append("; ".join(f"{side} {v}" for side, v in zip(SIDES, verdicts)
                                   if v != "met"))
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["table"]:
        try:
            print(markdown(read()))
        except (FlowError, ValueError) as error:
            print(f"handover: {error}", file=sys.stderr)
            return 1
        return 0
    if argv:
        print(USAGE, file=sys.stderr)
        return 2
    run = f"{COMMAND} at {commit()}"
    try:
        found, fine = characterise()
        text = record(found, fine, run)
    except (FlowError, ValueError) as error:
        print(f"handover: {error}", file=sys.stderr)
        return 1
    write_atomic(RECORD, text)
    print(RECORD)
    for job, result, _ in found:
        print(f"{job.name}: edge {result.edge_ghz:g} GHz, margin "
              f"{percent(result.margin, result.bound)}, {result.verdict()}")
    job, edge, _, _ = fine
    coarse = next(result for j, result, _ in found if j == job)
    if not inside(edge, coarse):
        print(f"handover: the bisection's edge {edge:g} GHz of {job.name} lies outside the "
              f"scan's {numbers(coarse_interval(coarse))} GHz", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
