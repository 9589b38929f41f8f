"""One ngspice run of a deck at a corner of the kit, read back from its raw file and log."""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from .files import KIT, FlowError, kit_path, write_atomic

MODELS = "libs.tech/ngspice/models"
RAW = "run.raw"
# a bound on a hung ngspice, far above the few minutes a bench transient is planned to take
TIMEOUT_S = 3600

ERROR_LINE = re.compile(
    r"^\s*error|fatal|ignored|failed!|^\w+\s*=\s*failed|no such (command|vector)|not available"
    r"|aborted|timestep too small|interrupted|can't find|undefined|cannot compute"
    r"|too (few|many)", re.I)
FIGURE_LINE = re.compile(r"^([A-Za-z_][\w.#()\[\]]*)\s*=\s*(\S+)(\s+\w+=\s*\S+)*\s*$")
VECTOR_LINE = re.compile(r"^\s+(\S+)\s+:\s+([^,]+),\s*\w+,\s*(\d+) long", re.M)
THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*(\S+)", re.I | re.M)


class SpiceError(FlowError):
    """An ngspice run failed, or left no result that can be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def __post_init__(self):
        if self.process not in ("tt", "ss", "ff"):
            raise SpiceError(f"corner {self.name}: process {self.process!r} is not tt, ss or ff")
        for what, skew in (("res", self.res), ("cap", self.cap)):
            if skew not in ("typ", "wcs", "bcs"):
                raise SpiceError(f"corner {self.name}: {what} {skew!r} is not typ, wcs or bcs")

    def describe(self) -> str:
        return (f"{self.name}: {self.process}, {self.vdd:g} V, {self.temp:g} C, "
                f"res {self.res}, cap {self.cap}")

    def sample_header(self, seed: int) -> list:
        """The header lines of mismatch sample SEED at this corner, as signoff loads a sample:
        the kit's mismatch section of each library but the diodes', which have none, and the
        sample's seed."""
        out = []
        for line in self.header().splitlines():
            words = line.split()
            if words[0].lower() == ".lib" and not words[2].startswith("dio_"):
                section = f"{words[2]}_mismatch"
                text = Path(words[1]).read_text(errors="replace")
                if not re.search(rf"^\.lib\s+{section}\s*$", text, re.I | re.M):
                    raise SpiceError(f"{words[1]} holds no section {section}")
                line = f".lib {words[1]} {section}"
            out.append(line)
        return out + [f".option seed={seed}"]

    def header(self) -> str:
        models = kit_path(MODELS)
        lines = [
            f".lib {models}/cornerMOSlv.lib mos_{self.process}",
            f".lib {models}/cornerMOShv.lib mos_{self.process}",
            f".lib {models}/cornerRES.lib res_{self.res}",
            f".lib {models}/cornerCAP.lib cap_{self.cap}",
            f".lib {models}/cornerHBT.lib hbt_typ",
            f".lib {models}/cornerDIO.lib dio_{self.process}",
            f".include {models}/sg13g2_bondpad.lib",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
        ]
        return "\n".join(lines) + "\n"


CORNERS = {c.name: c for c in (
    Corner("tt", "tt", 1.2, 27),
    Corner("ss", "ss", 1.08, 125, "wcs", "wcs"),
    Corner("ff", "ff", 1.32, -40, "bcs", "bcs"),
    Corner("ss_cold", "ss", 1.08, -40, "wcs", "wcs"),
    Corner("ff_hot_lv", "ff", 1.08, 125, "bcs", "bcs"),
    Corner("ss_rbcs", "ss", 1.08, 125, "bcs", "bcs"),
    Corner("ff_rwcs", "ff", 1.32, -40, "wcs", "wcs"),
    Corner("tt_hot_lv", "tt", 1.08, 125),
    Corner("tt_hot_hv", "tt", 1.32, 125),
    Corner("tt_cold_lv", "tt", 1.08, -40),
    Corner("tt_cold_hv", "tt", 1.32, -40),
    Corner("ss_hot_hv", "ss", 1.32, 125, "wcs", "wcs"),
    Corner("ss_cold_hv", "ss", 1.32, -40, "wcs", "wcs"),
    Corner("ff_cold_lv", "ff", 1.08, -40, "bcs", "bcs"),
    Corner("ff_hot_hv", "ff", 1.32, 125, "bcs", "bcs"),
)}


@dataclass
class Result:
    vectors: dict
    log: str
    measures: dict


def body(deck: str) -> list[str]:
    """The deck's lines with the runner's control lines: one thread, then the raw file written."""
    lines = [line for line in deck.splitlines() if line.strip().lower() != ".end"]
    for value in THREADS.findall(deck):
        if value != "1":
            raise SpiceError(f"the deck sets num_threads={value}: runs are one thread each")
    opens = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    closes = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    tail = ["display", f"write {RAW}", "quit"]
    if not opens and not closes:
        return lines + [".control", "set num_threads=1", "run"] + tail + [".endc"]
    if len(opens) != 1 or len(closes) != 1 or closes[0] < opens[0]:
        raise SpiceError("the deck must hold one .control block at most, opened and closed")
    start, end = opens[0], closes[0]
    # a quit in the deck ends the run before the raw file is written, which then fails
    return (lines[:start + 1] + ["set num_threads=1"] + lines[start + 1:end] + tail
            + lines[end:])


def set_params(text: str, values: dict) -> str:
    """The deck TEXT with each `.param NAME = ...` line of VALUES set to its value."""
    for name, value in values.items():
        line = re.compile(rf"^\.param\s+{name}\s*=.*$", re.MULTILINE | re.IGNORECASE)
        found = len(line.findall(text))
        if found != 1:
            raise SpiceError(f"the deck sets .param {name} {found} times, not once")
        text = line.sub(f".param {name} = {value:.6g}", text)
    return text


def empty(run_dir: Path) -> None:
    """Remove the files of an earlier run; a folder holding folders is not a run folder."""
    if run_dir.exists() and not run_dir.is_dir():
        raise SpiceError(f"the run folder {run_dir} is not a folder")
    run_dir.mkdir(parents=True, exist_ok=True)
    entries = list(run_dir.iterdir())
    folders = [e.name for e in entries if e.is_dir() and not e.is_symlink()]
    if folders:
        raise SpiceError(f"the run folder {run_dir} holds folders ({', '.join(folders)}): "
                         "it is not emptied")
    for entry in entries:
        entry.unlink()


def error_line(log: str, may_fail=()) -> str | None:
    """The first error of LOG, or None; a measure named in MAY_FAIL that finds no value is no
    error, as in signoff's may_fail."""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    # ngspice reports an undecided measure twice: the error and the failed meas line
    undecided = [re.compile(rf"^(error: measure\s+{re.escape(name)}\s.*out of interval"
                            rf"|meas\s+\w+\s+{re.escape(name)}\s.*failed!)$", re.I)
                 for name in may_fail]
    for i, line in enumerate(lines):
        if any(u.search(line) for u in undecided):
            continue
        if ERROR_LINE.search(line):
            # ngspice gives the offending card on the line after a colon
            if line.endswith(":") and i + 1 < len(lines):
                return f"{line} {lines[i + 1]}"
            return line
    return None


def figures(log: str, run_dir: Path) -> dict:
    found = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"ngspice run in {run_dir}: unparsed figure line {line.strip()!r}") \
                from None
        if not math.isfinite(value):
            raise SpiceError(f"ngspice run in {run_dir}: {name} is {text}")
        if name in found:
            raise SpiceError(f"ngspice run in {run_dir}: {name} is printed twice")
        found[name] = value
    return found


def raw_name(name: str, kind: str) -> str:
    # ngspice's raw file names node voltages v(...) and branch currents i(...)
    if "(" in name:
        return name
    if kind.strip() == "voltage":
        return f"v({name})"
    if kind.strip() == "current":
        return f"i({name.removesuffix('#branch')})"
    return name


def vectors(log: str, run_dir: Path) -> dict:
    try:
        raw = RawRead(run_dir / RAW, dialect="ngspice", verbose=False)
        waves = {n.lower(): np.asarray(raw.get_wave(n)) for n in raw.get_trace_names()}
    except Exception as error:
        raise SpiceError(f"ngspice run in {run_dir}: the raw file cannot be read ({error})") \
            from None
    lengths = {raw_name(name.lower(), kind): int(n) for name, kind, n in VECTOR_LINE.findall(log)}
    if not lengths:
        raise SpiceError(f"ngspice run in {run_dir}: no vector list in the log")

    # scalars left in the plot are dropped, because the raw file pads them with zeros
    full = max(lengths.values())
    for name, n in lengths.items():
        if n == full:
            continue
        if name not in waves:
            raise SpiceError(f"ngspice run in {run_dir}: the short vector {name} is not placed "
                             "in the raw file")
        del waves[name]
    for name, wave in waves.items():
        if not np.all(np.isfinite(wave)):
            raise SpiceError(f"ngspice run in {run_dir}: the vector {name} is not finite")
    return waves


def simulate(deck: str, run_dir, corner: Corner, include=(), read_figures=True, seed=None,
             may_fail=(), read_vectors=True) -> Result:
    """Run DECK at CORNER in RUN_DIR (emptied first), with the files of INCLUDE; with SEED, as
    that mismatch sample of the kit's models.

    The runner writes the title line, so a title the deck brings must be a comment. Vectors are
    those of the plot current at the end of the run.
    """
    if seed is None:
        return simulate_under(f"thalcml run at {corner.describe()}",
                              [corner.header().rstrip("\n"), ".option seed=1"], deck, run_dir,
                              include, read_figures, may_fail, read_vectors)
    return simulate_under(f"thalcml run at {corner.describe()}, sample {seed}",
                          corner.sample_header(seed), deck, run_dir, include, read_figures,
                          may_fail, read_vectors)


def simulate_under(title: str, header: list, deck: str, run_dir, include=(),
                   read_figures=True, may_fail=(), read_vectors=True) -> Result:
    """Run DECK in RUN_DIR (emptied first) under the HEADER lines (models, temperature, supply
    and seed), with the files of INCLUDE; a signoff command brings its own header. Without
    READ_FIGURES the printed lines are not read as figures and the result holds none: for a
    deck that measures inside a loop and leaves its results in raw files of its own. A measure
    named in MAY_FAIL may find no value. Without READ_VECTORS the result holds no vectors: the
    raw file of the last plot holds every node of the circuit, and spicelib takes gigabytes to
    read it."""
    run_dir = Path(run_dir).resolve()
    includes = [Path(p).resolve() for p in include]
    for path in includes:
        if not path.is_file():
            raise SpiceError(f"the include file {path} is missing")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    lines = [f"* {title}", *header]
    lines += [f".include {path}" for path in includes]
    lines += body(deck) + [".end"]
    spiceinit = kit_path("libs.tech/ngspice/.spiceinit")

    empty(run_dir)
    write_atomic(run_dir / "run.sp", "\n".join(lines) + "\n")
    shutil.copy(spiceinit, run_dir / ".spiceinit")
    log_path = run_dir / "run.log"
    try:
        with open(log_path, "w") as out:
            proc = subprocess.run([ngspice, "-b", "run.sp"], cwd=run_dir, stdout=out,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  env=dict(os.environ, PDK=KIT), timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice run in {run_dir} did not finish in {TIMEOUT_S} s") from None
    log = log_path.read_text(errors="replace")

    line = error_line(log, may_fail)
    if line is not None:
        raise SpiceError(f"ngspice run in {run_dir} failed: {line}")
    if proc.returncode != 0:
        raise SpiceError(f"ngspice run in {run_dir} exited {proc.returncode} (see {log_path})")
    if not (run_dir / RAW).is_file():
        raise SpiceError(f"ngspice run in {run_dir} wrote no raw file {RAW}")
    return Result(vectors(log, run_dir) if read_vectors else {}, log,
                  figures(log, run_dir) if read_figures else {})
