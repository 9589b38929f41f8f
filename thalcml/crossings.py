"""The crossings outside the locked corners: the primitive benches and the whole prescaler's
freerun, startup and iq benches run there by signoff sim, and their records read back for
doc/crossings.md."""
from __future__ import annotations

import json
import math
import re
import subprocess
import tomllib
from pathlib import Path

from .files import FlowError

CONFIG = "signoff/crossings.toml"
BENCHES = ("pairs", "mirrors", "loads")
CROSSINGS = ("ss_cold", "ff_hot_lv", "ss_rbcs", "ff_rwcs")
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


def toml_row(bench: str, corner: str, verdict: tuple) -> list:
    row, met, value, unit, bound, limit = verdict
    return ["[[row]]", f'bench = "{bench}"', f'corner = "{corner}"', f'row = "{row}"',
            f"met = {str(met).lower()}", f"value = {value:.6g}", f'unit = "{unit}"',
            f'bound = "{bound}"', f"limit = {limit:g}", ""]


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


def prescaler(commit: str) -> str:
    """The whole prescaler's schematic, each bench at the four crossings side by side, a
    signoff sim of its own for each crossing, so that each row is judged there."""
    out = [f"# generated by python -m thalcml crossings prescaler at {commit}", ""]
    for bench in WHOLE_FIGURES:
        procs = {corner: subprocess.Popen(
            ["signoff", "sim", WHOLE_CONFIG, bench, "--schematic", "--corner", corner,
             "--samples", "0", "-j", "1",
             "--out", str(WHOLE_RUNS / f"{bench}-{corner}")],
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
            stdin=subprocess.DEVNULL) for corner in CROSSINGS}
        texts = {corner: proc.communicate()[0] for corner, proc in procs.items()}
        for corner in CROSSINGS:
            if bench in LOGGED:
                folder = WHOLE_RUNS / f"{bench}-{corner}"
                figures, ran = logged(folder / "spec" / bench / corner / "command.log", bench,
                                      corner)
            else:
                figures, ran = summary(texts[corner], bench, corner), "ran"
            print(f"{bench} {corner}: " + ", ".join(f"{k}={v:g}" for k, v in figures.items())
                  + ("" if ran == "ran" else f"; failed: {ran}"), flush=True)
            out += ["[[figures]]", f'bench = "{bench}"', f'corner = "{corner}"']
            out += [f"{name} = {value:.6g}" for name, value in figures.items()]
            if bench in LOGGED:
                out.append(f"verdict = {json.dumps(ran)}")
            out.append("")
            if ran != "ran":
                continue
            for verdict in strict_verdicts(texts[corner], bench, corner):
                show(bench, corner, verdict)
                out += toml_row(bench, corner, verdict)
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
    if not isinstance(rows, list) or not rows or any(
            not isinstance(r, dict) or set(r) != ROW_KEYS for r in rows):
        raise CrossingError(f"{path}: each [[row]] holds {', '.join(sorted(ROW_KEYS))}")
    return rows


def read_primitives(path: Path = PRIMITIVES) -> tuple:
    made, data = load(path)
    return made, checked_rows(path, data.get("row"))


def read_prescaler(path: Path = WHOLE) -> tuple:
    """The run, the figures of each bench and crossing, and the rows judged there."""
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
        if key in figures or key[1] not in CROSSINGS or set(entry) != names:
            raise CrossingError(f"{path}: [[figures]] of {key[0]} at {key[1]} is unknown, "
                                f"repeated or not {', '.join(sorted(names))}")
        if any(isinstance(entry[name], bool) or not isinstance(entry[name], (int, float))
               for name in WHOLE_FIGURES[key[0]]):
            raise CrossingError(f"{path}: a figure of {key[0]} at {key[1]} is not a number")
        if key[0] in LOGGED and not isinstance(entry["verdict"], str):
            raise CrossingError(f"{path}: the verdict of {key[0]} at {key[1]} is not text")
        figures[key] = entry
    for r in rows:
        if (r["bench"], r["corner"]) not in figures:
            raise CrossingError(f"{path}: a row of {r['bench']} at {r['corner']} has no figures")
    for bench in WHOLE_FIGURES:
        for corner in CROSSINGS:
            if (bench, corner) not in figures:
                raise CrossingError(f"{path}: no figures of {bench} at {corner}")
            ran = figures[bench, corner].get("verdict", "ran") == "ran"
            if ran and not any(r["bench"] == bench and r["corner"] == corner for r in rows):
                raise CrossingError(f"{path}: no row of {bench} at {corner}")
    return made, figures, rows
