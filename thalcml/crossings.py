"""The crossings outside the locked corners: the primitive benches and the whole prescaler's
freerun, startup, iq and lock benches run there by signoff sim, and their records read back for
doc/crossings.md."""
from __future__ import annotations

import json
import math
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bands, spice
from .files import FlowError

CONFIG = "signoff/crossings.toml"
BENCHES = ("pairs", "mirrors", "loads")
# the crossings where the shortest bench of every block runs
CROSSINGS = ("ss_cold", "ff_hot_lv", "ss_rbcs", "ff_rwcs")
# the whole prescaler runs at every crossing of thalcml.spice: those four, and the crossings of
# supply and temperature of each process with its own resistor and capacitor skews
WHOLE_CROSSINGS = tuple(name for name in spice.CORNERS if name not in ("tt", "ss", "ff"))
PRIMITIVES = Path("doc/crossings_primitives.toml")
WHOLE_CONFIG = "signoff/prescaler_crossings.toml"
WHOLE = Path("doc/crossings_prescaler.toml")
WHOLE_RUNS = Path("build/signoff/prescaler-crossings")
WHOLE_FIGURES = {
    "freerun": ("osc_points", "fmin_ghz", "fmax_ghz", "span", "idd_max_ua", "idd_spread_pct",
                "ck_drift_mv"),
    "startup": ("idd_ua", "vb1_v", "vb2_v", "vgref_v",
                "expected_idd_ua", "expected_vb1_v", "expected_vb2_v", "expected_vgref_v",
                "idd_err_pct", "vb1_err_pct", "vb2_err_pct", "vgref_err_pct"),
    "iq": ("vcnt_v", "idd0_ua", "vgref0_v", "idd0_err_pct", "vgref0_err_pct", "idd_ua",
           "error_deg"),
}
# The iq bench's command fails a run that misses its time-zero check or its lock, and signoff
# then gives its rows no value. The figures found before the failure and the reason stand in
# the run's own log, so they are read there, with NaN for a figure the run did not reach.
LOGGED = {"iq": "prescaler_iq: "}
LOG_FIGURE = re.compile(r"^(\w+) = (\S+)$")
# the deck's own step measures, a range over the points that may read 'none'
STEP_MEASURES = ("t10", "t20")
# signoff sim's verdict line of a row, e.g.
# row pair_cap_mismatch, met: 0.6433308 % (at most 2) at ss_cold; 8 values from ...
# and with --schematic "row startup_vb1, met on the schematic: 1.59 % (at most 10) at ss_cold";
# a row without a unit reads "row tuning_span, missed on the schematic: 0 (at least 3) at ss_cold"
ROW = re.compile(r"^row (\w+), (met|missed)(?: on the schematic)?: (\S+)(?: (\S+))? "
                 r"\((at most|at least) (\S+)\) at (\w+)")
ROW_KEYS = {"bench", "corner", "row", "met", "value", "unit", "bound", "limit"}
# two signoff sims at once, each one ngspice process at a time
WORKERS = 2

# The lock bench runs at 0.5 GHz, both handovers of the crossing's process and 3 GHz, one
# signoff sim a point, because signoff judges a row once over a sweep and gives it no value
# when one point's run fails.
BANDS = bands.TABLE
LOCK_POINTS = 4
LOCK_FIGURES = ("locked", "vcnt_v", "vcnt2_v", "idd_ua", "idd0_ua", "vgref0_v", "idd0_err_pct",
                "vgref0_err_pct", "period_err_pct", "phase_pp_deg")
LOCK_KEPT = ("locked", "idd_ua", "period_err_pct", "phase_pp_deg")
LOCK_KEYS = {"corner", "fin_ghz", "settings_v", "unlocked", "verdict", *LOCK_KEPT}
LOCK_FAILED = "prescaler_lock: "
NOT_LOCKED = re.compile(r"^Vcnt (\S+) V not locked: (.+)$")
# a lock row's place, e.g. "(at most 400) at ss_rbcs fin=2500000000.0"
LOCK_WHERE = re.compile(r"\) at (\w+) fin=([^\s;]+)")
# the bench prints its settings to 6 digits
SETTING_TOLERANCE_V = 1e-5


class CrossingError(FlowError):
    """A crossing run that gave no verdict, or a results file that cannot be read."""


def verdicts(output: str, bench: str, corner: str) -> list:
    """(row, met, value, unit, bound, limit) of each row signoff sim judged in one run."""
    found = []
    for line in output.splitlines():
        m = ROW.match(line.strip())
        if m and m.group(7) == corner:
            found.append((m.group(1), m.group(2) == "met", float(m.group(3)), m.group(4) or "",
                          m.group(5), float(m.group(6))))
    if not found:
        raise CrossingError(f"signoff sim {bench} at {corner} judged no row: "
                            f"{output.strip().splitlines()[-1:] or ['no output']}")
    return found


def strict_verdicts(output: str, bench: str, corner: str) -> list:
    """As verdicts, where each line of signoff sim that starts with 'row ' must be a verdict at
    the corner, so a row that was not measured fails the run."""
    for line in output.splitlines():
        line = line.strip()
        m = ROW.match(line)
        if line.startswith("row ") and (not m or m.group(7) != corner):
            raise CrossingError(f"signoff sim {bench} at {corner}: no verdict at {corner} in "
                                f"{line!r}")
    return verdicts(output, bench, corner)


def summary(output: str, bench: str, corner: str) -> dict:
    """The bench's figures from signoff sim's summary line, e.g. 'freerun ss_cold: t10=none,
    osc_points=9, fmin_ghz=0.42645, ...'; each of WHOLE_FIGURES[bench] is a number there."""
    head = f"{bench} {corner}: "
    lines = [line.strip() for line in output.splitlines() if line.strip().startswith(head)]
    if len(lines) != 1:
        raise CrossingError(f"signoff sim {bench} at {corner} printed {len(lines)} summary lines")
    figures = {}
    for pair in lines[0].removeprefix(head).split(", "):
        name, equals, value = pair.partition("=")
        if not equals or not re.fullmatch(r"\w+", name) or name in figures:
            raise CrossingError(f"signoff sim {bench} at {corner}: {pair!r} in the summary line")
        if name in STEP_MEASURES:
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            raise CrossingError(f"signoff sim {bench} at {corner}: {name} is {value!r}") from None
        if not math.isfinite(figures[name]):
            raise CrossingError(f"signoff sim {bench} at {corner}: {name} is {value}")
    missing = [name for name in WHOLE_FIGURES[bench] if name not in figures]
    if missing:
        raise CrossingError(f"signoff sim {bench} at {corner} printed no {', '.join(missing)}")
    return {name: figures[name] for name in WHOLE_FIGURES[bench]}


def logged(path: Path, bench: str, corner: str) -> tuple:
    """The figures of WHOLE_FIGURES[bench] in one run's command log, and its verdict: the
    reason the run failed, or 'ran'."""
    if not path.is_file():
        raise CrossingError(f"{bench} at {corner}: the command log {path} is missing")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()
             if line.strip() and not line.startswith("SIGNOFF_")]
    figures = {}
    for line in lines:
        m = LOG_FIGURE.match(line)
        if not m or m.group(1) not in WHOLE_FIGURES[bench]:
            continue
        if m.group(1) in figures:
            raise CrossingError(f"{bench} at {corner}: {m.group(1)} printed twice in {path}")
        try:
            figures[m.group(1)] = float(m.group(2))
        except ValueError:
            raise CrossingError(f"{bench} at {corner}: {m.group(1)} is {m.group(2)!r} in "
                                f"{path}") from None
    if not lines:
        raise CrossingError(f"{bench} at {corner}: the command log {path} is empty")
    verdict = lines[-1].removeprefix(LOGGED[bench]) if lines[-1].startswith(LOGGED[bench]) \
        else "ran"
    if verdict == "ran" and len(figures) != len(WHOLE_FIGURES[bench]):
        raise CrossingError(f"{bench} at {corner} ran but printed no "
                            f"{', '.join(n for n in WHOLE_FIGURES[bench] if n not in figures)}")
    return {name: figures.get(name, math.nan) for name in WHOLE_FIGURES[bench]}, verdict


def lock_fins(corner: str, table=None) -> tuple:
    """The input frequencies of the lock bench at CORNER, in Hz: the lowest grid point, the two
    handovers of the band table for the corner's process, and the highest grid point."""
    if corner not in spice.CORNERS:
        raise CrossingError(f"there is no corner {corner}")
    try:
        entry = bands.read_entry(spice.CORNERS[corner].process, table or BANDS)
    except bands.BandError as e:
        raise CrossingError(f"lock at {corner}: {e}") from None
    low, high = entry["handovers"]
    return bands.GRID_HZ[0], low * 1e8, high * 1e8, bands.GRID_HZ[-1]


def lock_settings(corner: str, fin_hz: float, table=None) -> list:
    try:
        return bands.settings(spice.CORNERS[corner].process, fin_hz, table or BANDS)
    except bands.BandError as e:
        raise CrossingError(f"lock at {corner}: {e}") from None


def lock_point(path: Path, corner: str, fin_hz: float, table=None) -> dict:
    """The figures of one lock run from its command log: the settings run, locked, the supply
    current, period error and phase spread, the reason of each setting that did not lock, and
    the verdict, the reason the run failed or 'ran'. A run that failed keeps what it printed,
    with NaN for the rest; one that ran must have printed each figure its lock state gives, at
    the settings that the band table gives the point."""
    where = f"lock at {corner}, {fin_hz / 1e9:g} GHz"
    if not path.is_file():
        raise CrossingError(f"{where}: the command log {path} is missing")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()
             if line.strip() and not line.startswith("SIGNOFF_")]
    if not lines:
        raise CrossingError(f"{where}: the command log {path} is empty")
    verdict = "ran"
    if lines[-1].startswith(LOCK_FAILED):
        verdict = lines.pop().removeprefix(LOCK_FAILED)

    figures, unlocked = {}, []
    for line in lines:
        figure, reason = LOG_FIGURE.match(line), NOT_LOCKED.match(line)
        if figure and figure.group(1) in LOCK_FIGURES:
            name, text = figure.groups()
            if name in figures:
                raise CrossingError(f"{where}: {name} printed twice in {path}")
            try:
                figures[name] = float(text)
            except ValueError:
                raise CrossingError(f"{where}: {name} is {text!r} in {path}") from None
        elif reason:
            try:
                unlocked.append((float(reason.group(1)), reason.group(2)))
            except ValueError:
                raise CrossingError(f"{where}: {line!r} in {path} names no Vcnt") from None
        else:
            raise CrossingError(f"{where}: {line!r} in {path} is neither a figure nor a reason")
    settings = [figures[name] for name in ("vcnt_v", "vcnt2_v") if name in figures]

    if verdict == "ran":
        locked = figures.get("locked")
        needed = ["locked", "vcnt_v", "idd_ua"]
        if locked == 1:
            needed += ["period_err_pct", "phase_pp_deg"]
        missing = [name for name in needed if name not in figures]
        if missing:
            raise CrossingError(f"{where} ran but printed no {', '.join(missing)}")
        if not all(math.isfinite(value) for value in figures.values()):
            raise CrossingError(f"{where}: a figure in {path} is not finite")
        if locked not in (0, 1):
            raise CrossingError(f"{where}: locked is {locked:g}, neither 0 nor 1")
        want = lock_settings(corner, fin_hz, table)
        if len(settings) != len(want) or any(abs(a - b) > SETTING_TOLERANCE_V
                                             for a, b in zip(settings, want)):
            raise CrossingError(f"{where} ran Vcnt {settings} V where the band table gives "
                                f"{want} V")
        if any(not any(abs(v - s) <= SETTING_TOLERANCE_V for s in settings)
               for v, _ in unlocked):
            raise CrossingError(f"{where}: {path} gives a reason for a Vcnt it did not run")
        if (locked == 1) == bool(unlocked):
            raise CrossingError(f"{where}: locked is {locked:g}, with {len(unlocked)} settings "
                                "not locked")
    return {"fin_ghz": fin_hz / 1e9, "settings_v": settings,
            **{name: figures.get(name, math.nan) for name in LOCK_KEPT},
            "unlocked": "; ".join(f"Vcnt {v:g} V: {reason}" for v, reason in unlocked),
            "verdict": verdict}


def lock_verdicts(output: str, corner: str, fin_hz: float) -> list:
    """As strict_verdicts for one lock point, where each row must be judged at FIN_HZ."""
    found = strict_verdicts(output, "lock", corner)
    for line in output.splitlines():
        if not line.strip().startswith("row "):
            continue
        m = LOCK_WHERE.search(line)
        try:
            at = float(m.group(2)) if m and m.group(1) == corner else math.nan
        except ValueError:
            at = math.nan
        if not at == fin_hz:
            raise CrossingError(f"signoff sim lock at {corner}: no verdict at fin = "
                                f"{fin_hz:g} Hz in {line.strip()!r}")
    return found


def toml_row(bench: str, corner: str, verdict: tuple, fin_hz: float | None = None) -> list:
    row, met, value, unit, bound, limit = verdict
    at = [] if fin_hz is None else [f"fin_ghz = {fin_hz / 1e9:g}"]
    return ["[[row]]", f'bench = "{bench}"', f'corner = "{corner}"', *at, f'row = "{row}"',
            f"met = {str(met).lower()}", f"value = {value:.6g}", f'unit = "{unit}"',
            f'bound = "{bound}"', f"limit = {limit:g}", ""]


def toml_lock(corner: str, point: dict) -> list:
    settings = ", ".join(f"{v:.6g}" for v in point["settings_v"])
    return (["[[lock]]", f'corner = "{corner}"', f"fin_ghz = {point['fin_ghz']:g}",
             f"settings_v = [{settings}]"]
            + [f"{name} = {point[name]:.6g}" for name in LOCK_KEPT]
            + [f"unlocked = {json.dumps(point['unlocked'])}",
               f"verdict = {json.dumps(point['verdict'])}", ""])


def show(bench: str, corner: str, verdict: tuple) -> None:
    row, met, value, unit, bound, limit = verdict
    print(f"{bench} {corner}: {row} {'met' if met else 'missed'} "
          f"{value:g}{' ' + unit if unit else ''} ({bound} {limit:g})", flush=True)


def run(commit: str) -> str:
    out = [f"# generated by python -m thalcml crossings run at {commit}", ""]
    for bench in BENCHES:
        for corner in CROSSINGS:
            proc = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner],
                                  capture_output=True, text=True, stdin=subprocess.DEVNULL)
            for verdict in verdicts(proc.stdout + proc.stderr, bench, corner):
                show(bench, corner, verdict)
                out += toml_row(bench, corner, verdict)
    return "\n".join(out)


def run_folder(bench: str, corner: str, fin_hz: float | None = None) -> Path:
    name = f"{bench}-{corner}" if fin_hz is None else f"{bench}-{corner}-{fin_hz / 1e9:g}"
    return WHOLE_RUNS / name


def command(bench: str, corner: str, fin_hz: float | None = None) -> list:
    at = [] if fin_hz is None else ["--at", f"fin={fin_hz:g}"]
    return ["signoff", "sim", WHOLE_CONFIG, bench, "--schematic", "--corner", corner,
            "--samples", "0", "-j", "1", *at, "--out", str(run_folder(bench, corner, fin_hz))]


def output(args: list) -> str:
    proc = subprocess.Popen(args, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            stdin=subprocess.DEVNULL)
    return proc.communicate()[0]


def prescaler(commit: str, table=None) -> str:
    """The whole prescaler's schematic at each crossing, a signoff sim of its own for each
    bench and crossing, and for the lock bench each point, so that each row is judged there;
    WORKERS of them at a time."""
    fins = {corner: lock_fins(corner, table) for corner in WHOLE_CROSSINGS}
    jobs = [(bench, corner, None) for bench in WHOLE_FIGURES for corner in WHOLE_CROSSINGS]
    jobs += [("lock", corner, fin_hz) for corner in WHOLE_CROSSINGS
             for fin_hz in fins[corner]]
    with ThreadPoolExecutor(WORKERS) as pool:
        texts = dict(zip(jobs, pool.map(output, [command(*job) for job in jobs])))

    out = [f"# generated by python -m thalcml crossings prescaler at {commit}", ""]
    for bench in WHOLE_FIGURES:
        for corner in WHOLE_CROSSINGS:
            text = texts[bench, corner, None]
            if bench in LOGGED:
                log = run_folder(bench, corner) / "spec" / bench / corner / "command.log"
                figures, ran = logged(log, bench, corner)
            else:
                figures, ran = summary(text, bench, corner), "ran"
            print(f"{bench} {corner}: " + ", ".join(f"{k}={v:g}" for k, v in figures.items())
                  + ("" if ran == "ran" else f"; failed: {ran}"), flush=True)
            out += ["[[figures]]", f'bench = "{bench}"', f'corner = "{corner}"']
            out += [f"{name} = {value:.6g}" for name, value in figures.items()]
            if bench in LOGGED:
                out.append(f"verdict = {json.dumps(ran)}")
            out.append("")
            if ran != "ran":
                continue
            for verdict in strict_verdicts(text, bench, corner):
                show(bench, corner, verdict)
                out += toml_row(bench, corner, verdict)

    for corner in WHOLE_CROSSINGS:
        for fin_hz in fins[corner]:
            folder = run_folder("lock", corner, fin_hz)
            logs = sorted((folder / "spec" / "lock").glob("*/command.log"))
            if len(logs) != 1:
                raise CrossingError(f"lock at {corner}, {fin_hz / 1e9:g} GHz left {len(logs)} "
                                    f"command logs in {folder}, not 1")
            point = lock_point(logs[0], corner, fin_hz, table)
            print(f"lock {corner} {fin_hz / 1e9:g} GHz: Vcnt {point['settings_v']}, "
                  + ", ".join(f"{name}={point[name]:g}" for name in LOCK_KEPT)
                  + (f"; {point['unlocked']}" if point["unlocked"] else "")
                  + ("" if point["verdict"] == "ran" else f"; failed: {point['verdict']}"),
                  flush=True)
            out += toml_lock(corner, point)
            if point["verdict"] != "ran":
                continue
            for verdict in lock_verdicts(texts["lock", corner, fin_hz], corner, fin_hz):
                show("lock", corner, verdict)
                out += toml_row("lock", corner, verdict, fin_hz)
    return "\n".join(out)


def load(path: Path) -> tuple:
    """The run named on the first line of a generated file, and its TOML."""
    if not path.is_file():
        raise CrossingError(f"{path} is missing: run make crossings")
    text = path.read_text()
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise CrossingError(f"{path} is not readable TOML ({e})") from None
    first = (text.splitlines() or [""])[0]
    if not first.startswith("# generated by "):
        raise CrossingError(f"{path} does not open with the run that made it")
    return first.removeprefix("# generated by "), data


def checked_rows(path: Path, rows) -> list:
    """The [[row]] tables, each holding ROW_KEYS, and a lock row also fin_ghz."""
    if not isinstance(rows, list) or not rows or any(
            not isinstance(r, dict) or set(r) != ROW_KEYS | (
                {"fin_ghz"} if r.get("bench") == "lock" else set()) for r in rows):
        raise CrossingError(f"{path}: each [[row]] holds {', '.join(sorted(ROW_KEYS))}, and "
                            "a lock row fin_ghz")
    return rows


def is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def checked_lock(path: Path, entries) -> dict:
    """The [[lock]] tables by crossing, LOCK_POINTS of each at rising fin."""
    found = {corner: [] for corner in WHOLE_CROSSINGS}
    for entry in entries if isinstance(entries, list) else [entries]:
        if not isinstance(entry, dict) or set(entry) != LOCK_KEYS \
                or entry["corner"] not in WHOLE_CROSSINGS:
            raise CrossingError(f"{path}: a [[lock]] entry is not a table of a crossing "
                                f"holding {', '.join(sorted(LOCK_KEYS))}")
        where = f"{path}: [[lock]] at {entry['corner']}, {entry['fin_ghz']!r} GHz"
        settings = entry["settings_v"]
        if not all(is_number(entry[name]) for name in ("fin_ghz", *LOCK_KEPT)) \
                or not isinstance(settings, list) or len(settings) > 2 \
                or not all(is_number(v) for v in settings):
            raise CrossingError(f"{where}: a figure or a setting is not a number")
        if not isinstance(entry["unlocked"], str) or not isinstance(entry["verdict"], str):
            raise CrossingError(f"{where}: unlocked and verdict are not text")
        if entry["verdict"] == "ran" and (not settings or entry["locked"] not in (0, 1)
                                          or not math.isfinite(entry["idd_ua"])):
            raise CrossingError(f"{where}: a run that ran gives no setting, lock state or "
                                "supply current")
        found[entry["corner"]].append(entry)
    for corner, points in found.items():
        fins = [p["fin_ghz"] for p in points]
        if len(fins) != LOCK_POINTS or fins != sorted(set(fins)):
            raise CrossingError(f"{path}: the lock points at {corner} are {fins} GHz, not "
                                f"{LOCK_POINTS} rising")
    return found


def read_primitives(path: Path = PRIMITIVES) -> tuple:
    made, data = load(path)
    return made, checked_rows(path, data.get("row"))


def read_prescaler(path: Path = WHOLE) -> tuple:
    """The run, the figures of each bench and crossing, and the rows judged there; the lock
    bench's figures are the list of its points at each crossing."""
    made, data = load(path)
    rows = checked_rows(path, data.get("row"))
    figures = {}
    for entry in data.get("figures", []):
        if not isinstance(entry, dict):
            raise CrossingError(f"{path}: a [[figures]] entry is not a table")
        key = (entry.get("bench"), entry.get("corner"))
        names = set(WHOLE_FIGURES.get(key[0], ())) | {"bench", "corner"}
        if key[0] in LOGGED:
            names.add("verdict")
        if key in figures or key[0] not in WHOLE_FIGURES \
                or key[1] not in WHOLE_CROSSINGS \
                or set(entry) != names:
            raise CrossingError(f"{path}: [[figures]] of {key[0]} at {key[1]} is unknown, "
                                f"repeated or not {', '.join(sorted(names))}")
        if any(isinstance(entry[name], bool) or not isinstance(entry[name], (int, float))
               for name in WHOLE_FIGURES[key[0]]):
            raise CrossingError(f"{path}: a figure of {key[0]} at {key[1]} is not a number")
        if key[0] in LOGGED and not isinstance(entry["verdict"], str):
            raise CrossingError(f"{path}: the verdict of {key[0]} at {key[1]} is not text")
        figures[key] = entry
    for corner, points in checked_lock(path, data.get("lock", [])).items():
        figures["lock", corner] = points
    for r in rows:
        if (r["bench"], r["corner"]) not in figures:
            raise CrossingError(f"{path}: a row of {r['bench']} at {r['corner']} has no figures")
        if r["bench"] == "lock" and r["fin_ghz"] not in [p["fin_ghz"] for p in
                                                           figures["lock", r["corner"]]]:
            raise CrossingError(f"{path}: a lock row at {r['corner']}, {r['fin_ghz']!r} GHz has "
                                "no figures")
    for bench in WHOLE_FIGURES:
        for corner in WHOLE_CROSSINGS:
            if (bench, corner) not in figures:
                raise CrossingError(f"{path}: no figures of {bench} at {corner}")
            ran = figures[bench, corner].get("verdict", "ran") == "ran"
            if ran and not any(r["bench"] == bench and r["corner"] == corner for r in rows):
                raise CrossingError(f"{path}: no row of {bench} at {corner}")
    for corner in WHOLE_CROSSINGS:
        for point in figures["lock", corner]:
            if point["verdict"] == "ran" and not any(
                    r["bench"] == "lock" and r["corner"] == corner
                    and r["fin_ghz"] == point["fin_ghz"] for r in rows):
                raise CrossingError(f"{path}: no lock row at {corner}, {point['fin_ghz']:g} GHz")
    return made, figures, rows
