"""Seconds a step of a lock-type transient on the whole prescaler, the RC factor of a primitive
cell's extraction, and the compute budget of CI recomputed from them."""
from __future__ import annotations

import math
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bands, bench, measure, spice
from .files import FlowError, write_atomic

LOCK_DECK = Path("benches/budget_lock.sp")
IQ_DECK = Path("benches/prescaler_lock.sp")
PAIR_DECK = Path("benches/budget_pair.sp")
NETLIST = Path("build/netlist/prescaler.spice")
PAIR_CELL = "pair_cc_n_w1_l013_nf4"
PAIR_NETLIST = Path(f"build/netlist/{PAIR_CELL}.spice")
PAIR_EXTRACTED = Path(f"build/signoff/primitives/netlists/{PAIR_CELL}.spice")
RUNS = Path("build/budget")

FIN_HZ = 2e9
STEPS_PER_CYCLE = bench.LOCK_STEPS_PER_CYCLE
LOCK_CYCLES = bench.PULL_IN + bench.SETTLE + bench.WINDOW
# VB1, VB2 and the supply current of the prescaler are within 1% of their final values 67 ns
# after time zero at tt (a run without input at a 20 ps step), so the input starts at 70 ns
SETTLE_S = 70e-9
PAIR_CYCLES = 1440
KLU_AGREEMENT = 0.001

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.I)
USAGE_LINE = re.compile(r"^(Transient analysis time|Total analysis time \(seconds\)"
                        r"|Accepted timepoints|Rejected timepoints|Transient iterations"
                        r"|Circuit Equations)\s*=\s*(\S+)\s*$", re.M)
USAGE_NAMES = {"Transient analysis time": "analysis_s",
               "Total analysis time (seconds)": "total_s",
               "Accepted timepoints": "accepted", "Rejected timepoints": "rejected",
               "Transient iterations": "iterations", "Circuit Equations": "equations"}


class BudgetError(spice.SpiceError):
    """A netlist that cannot be split, or a timing run that cannot be read."""


def spice_number(text: str) -> float:
    """A SPICE value such as 6u, 1.67u, 24e-6 or 2meg; a trailing unit name is not accepted."""
    found = NUMBER.match(text.strip())
    if not found:
        raise BudgetError(f"{text!r} is not a SPICE number")
    value = float(found.group(1))
    return value * SCALE[found.group(2).lower()] if found.group(2) else value


def split_fingers(text: str) -> str:
    """The netlist TEXT with each instance of ng = N > 1 replaced by N instances of ng = 1 and
    w/N, named NAME_f1 to NAME_fN, as an extraction gives the fingers of a device."""
    lines = text.splitlines()
    names = {line.split()[0].lower() for line in lines if line.strip() and line[0] not in "*.+"}
    out = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        params = [w for w in words if "=" in w]
        keys = [w.split("=", 1)[0].lower() for w in params]
        if not words or line[0] in "*." or "ng" not in keys:
            if line.startswith("+") and out and out[-1] is None:
                raise BudgetError(f"line {number}: a continuation of a split instance")
            out.append(line)
            continue
        if line[0] == "+" or keys.count("ng") != 1 or keys.count("w") != 1:
            raise BudgetError(f"line {number}: unparsed instance {line.strip()!r}: one w= and "
                              "one ng= on the instance line are needed")
        if {"ad", "as", "pd", "ps"} & set(keys):
            raise BudgetError(f"line {number}: {words[0]} carries diffusion areas, which a "
                              "split would leave wrong")
        values = {k: w.split("=", 1)[1] for k, w in zip(keys, params)}
        if not re.fullmatch(r"\d+", values["ng"]) or int(values["ng"]) < 1:
            raise BudgetError(f"line {number}: ng={values['ng']} is not a whole number of "
                              "fingers")
        fingers = int(values["ng"])
        width = spice_number(values["w"])
        if not width > 0:
            raise BudgetError(f"line {number}: w={values['w']} is not positive")
        if fingers == 1:
            out.append(line)
            continue
        if line.lstrip() != line:
            raise BudgetError(f"line {number}: an instance line must not be indented")
        for k in range(1, fingers + 1):
            name = f"{words[0]}_f{k}"
            if name.lower() in names:
                raise BudgetError(f"line {number}: the finger name {name} is taken")
            finger = [name] + [
                f"w={width / fingers * 1e6:.6g}u" if w.lower().startswith("w=")
                else "ng=1" if w.lower().startswith("ng=") else w
                for w in words[1:]]
            out.append(" ".join(finger))
        out.append(None)
    return "\n".join(line for line in out if line is not None) + "\n"


@dataclass
class Timing:
    name: str
    accepted: int
    rejected: int
    iterations: int
    equations: int
    analysis_s: float
    total_s: float
    period_s: float
    locked: bool
    run_dir: str
    crossings: np.ndarray
    process_cpu_s: float = math.nan

    @property
    def ms_per_step(self) -> float:
        """CPU time of the process a step, its set-up included, because every run pays it."""
        if not self.process_cpu_s > 0:
            raise BudgetError(f"the run in {self.run_dir} has no CPU time of its process")
        return self.process_cpu_s / self.accepted * 1e3


def usage(log: str) -> dict:
    """The figures of ngspice's rusage in LOG; each must be there once."""
    found = {}
    for label, value in USAGE_LINE.findall(log):
        name = USAGE_NAMES[label]
        if name in found:
            raise BudgetError(f"the log prints {label!r} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BudgetError(f"the log prints {label} = {value!r}") from None
    missing = sorted(set(USAGE_NAMES.values()) - set(found))
    if missing:
        raise BudgetError(f"the log has no rusage figure {', '.join(missing)}")
    if not found["accepted"] > 0 or not found["analysis_s"] > 0:
        raise BudgetError(f"the run took {found['accepted']:g} steps in {found['analysis_s']:g} s")
    return found


def with_params(deck: Path, klu: bool = False, **params) -> str:
    if not deck.is_file():
        raise BudgetError(f"the deck {deck} is missing")
    title, rest = deck.read_text().split("\n", 1)
    line = ".param " + " ".join(f"{name}={value:.6g}" for name, value in params.items())
    return f"{title}\n{line}\n" + (".option klu\n" if klu else "") + rest


def simulate(deck: str, run_dir: Path, netlist: Path) -> tuple:
    """(result, CPU seconds of the ngspice process) of one run at tt.

    ngspice's own analysis times are elapsed times, equal to CPU time only on a core of its own,
    so the CPU time of the process is read as well. It holds only while no other child of this
    process runs at the same time."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = spice.simulate(deck, run_dir, spice.CORNERS["tt"], include=[netlist])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return run, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def timing(name: str, run: spice.Result, run_dir: Path, period_s: float, locked: bool,
           crossings: np.ndarray) -> Timing:
    found = usage(run.log)
    points = run.measures.get("points")
    if points != found["accepted"]:
        raise BudgetError(f"the run in {run_dir} saved {points} points but accepted "
                          f"{found['accepted']:g}")
    return Timing(name, int(found["accepted"]), int(found["rejected"]),
                  int(found["iterations"]), int(found["equations"]), found["analysis_s"],
                  found["total_s"], period_s, locked, str(run_dir), crossings)


def lock_run(netlist: Path, run_dir: Path, klu: bool = False, fin_hz: float = FIN_HZ) -> Timing:
    """One lock-type transient of the whole prescaler at tt: the bias settles for SETTLE_S,
    then the lock bench's 144 input cycles at FIN_HZ with a step of T_in/48 at most."""
    if not netlist.is_file():
        raise BudgetError(f"{netlist} is missing: run make schematics first")
    tstart = SETTLE_S
    deck = with_params(LOCK_DECK, klu, fin=fin_hz, tstart=tstart,
                       tpull=tstart + bench.PULL_IN / fin_hz,
                       tstop=tstart + LOCK_CYCLES / fin_hz,
                       tstep=1 / (fin_hz * STEPS_PER_CYCLE))
    run, process_s = simulate(deck, Path(run_dir), netlist)
    if klu and "KLU" not in run.log:
        raise BudgetError(f"the run in {run_dir} did not use KLU")
    w = run.vectors
    window_start = tstart + (bench.PULL_IN + bench.SETTLE) / fin_hz
    q = w["v(q)"] - w["v(qb)"]
    result = measure.lock(w["time"], q, fin_hz, tstart, window_start)
    crossings = measure.rising_crossings(w["time"], q, 0.0)
    crossings = crossings[crossings >= window_start]
    if crossings.size < 2:
        raise BudgetError(f"the run in {run_dir} has no output period in its window")
    period = float((crossings[-1] - crossings[0]) / (crossings.size - 1))
    found = timing(netlist.stem, run, Path(run_dir), period, result.locked, crossings)
    found.process_cpu_s = process_s
    return found


def iq_run(netlist: Path, run_dir: Path) -> Timing:
    """One run of the iq bench's deck at tt, from the operating point at the Vcnt of
    design/bands.toml at 2 GHz, with the step counts printed."""
    if not netlist.is_file():
        raise BudgetError(f"{netlist} is missing: run make schematics first")
    if not IQ_DECK.is_file():
        raise BudgetError(f"the deck {IQ_DECK} is missing")
    deck = spice.set_params(IQ_DECK.read_text(), {"fin": FIN_HZ,
                                                  "vcnt_v": bands.settings("tt", FIN_HZ)[0]})
    lines = deck.splitlines()
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise BudgetError(f"the deck {IQ_DECK} has {len(ends)} .endc lines, not one")
    lines[ends[0]:ends[0]] = ["let points = length(time)", "print points",
                              "rusage time traniter tranpoints accept rejected trantime "
                              "equations"]
    run, process_s = simulate("\n".join(lines) + "\n", Path(run_dir), netlist)
    w = run.vectors
    window_start = (bench.PULL_IN + bench.SETTLE) / FIN_HZ
    q = w["v(q)"] - w["v(qb)"]
    result = measure.lock(w["time"], q, FIN_HZ, 0.0, window_start)
    crossings = measure.rising_crossings(w["time"], q, 0.0)
    crossings = crossings[crossings >= window_start]
    if crossings.size < 2:
        raise BudgetError(f"the run in {run_dir} has no output period in its window")
    period = float((crossings[-1] - crossings[0]) / (crossings.size - 1))
    found = timing("iq", run, Path(run_dir), period, result.locked, crossings)
    found.process_cpu_s = process_s
    return found


def pair_run(netlist: Path, run_dir: Path, fin_hz: float = FIN_HZ) -> Timing:
    """PAIR_CYCLES of a 2 GHz differential drive on the gates of PAIR_CELL at tt, T/48 at most."""
    if not netlist.is_file():
        raise BudgetError(f"{netlist} is missing")
    deck = with_params(PAIR_DECK, fin=fin_hz, tstop=PAIR_CYCLES / fin_hz,
                       tstep=1 / (fin_hz * STEPS_PER_CYCLE))
    run, process_s = simulate(deck, Path(run_dir), netlist)
    w = run.vectors
    d = w["v(da)"] - w["v(db)"]
    crossings = measure.rising_crossings(w["time"], d, 0.0)
    if crossings.size < 33:
        raise BudgetError(f"the run in {run_dir} has {crossings.size} output crossings")
    period = float(np.mean(np.diff(crossings[-33:])))
    found = timing(netlist.stem, run, Path(run_dir), period, False, crossings)
    found.process_cpu_s = process_s
    return found


# The runs of CI. A lock-type run takes the settling of the bias plus 144 input cycles at
# T_in/48. The two handover points are grid points, taken at the middle of the grid.
LOCK_GRID_HZ = [0.5e9 + 0.1e9 * k for k in range(26)]
LOCK_TYPE_HZ = {
    "lock": LOCK_GRID_HZ + [1.75e9] * 2,
    "iq": [2e9],
    "swing": [3e9],
    "lockwide": [0.2e9, 0.3e9, 0.4e9, 3.5e9, 4e9, 4.5e9, 5e9],
    "sens": [0.5e9 * k for k in range(1, 7)] * 4,
}
MISMATCH_SAMPLES = 30
CORNER_COUNT = 3
# tt free-running frequencies of the recorded sweep span 0.44 to 1.13 GHz; the free-run bench
# gives each point 60 cycles at 1.4x its predicted period and a step of T/(1.4 x 48)
FREERUN_HZ = list(np.geomspace(0.44e9, 1.13e9, bench.POINTS))
# Jitter and startup have no bench yet. They keep the 3 CPU-minutes planned for their 6 runs
# at 3.45 ms a step, which is 8.7k steps a run.
OTHER_STEPS = 8700
REST_MIN = 5.0
CORES = 2
LIMIT_MIN = 60.0


def lock_steps(fin_hz: float, settle_s: float = SETTLE_S, window: int = bench.WINDOW) -> int:
    cycles = bench.PULL_IN + bench.SETTLE + window
    return round(settle_s * fin_hz * STEPS_PER_CYCLE) + cycles * STEPS_PER_CYCLE


def freerun_steps(f_hz: float, settle_s: float = SETTLE_S) -> int:
    per_cycle = bench.MARGIN * STEPS_PER_CYCLE
    return round(settle_s * f_hz * per_cycle + bench.CYCLES * bench.MARGIN * per_cycle)


@dataclass
class Row:
    name: str
    per_corner: str
    runs: int
    steps: int

    def cpu_min(self, ms_per_step: float) -> float:
        return self.steps * ms_per_step / 60e3


def rows(settle_s: float = SETTLE_S, stretch_window: int = bench.WINDOW,
         sens_steps: int = 4, lock_settle_s: float | None = None) -> list:
    """The rows of the budget table, with their steps over every corner.
    STRETCH_WINDOW (input cycles) and SENS_STEPS are the lever on the stretch benches, and
    LOCK_SETTLE_S, when given, the settling of the lock-type runs alone (0 for runs from the
    operating point)."""
    lock_settle_s = settle_s if lock_settle_s is None else lock_settle_s
    lock_type = []
    for name, grid in LOCK_TYPE_HZ.items():
        if name == "sens":
            grid = [0.5e9 * k for k in range(1, 7)] * sens_steps
        window = stretch_window if name in ("lockwide", "sens") else bench.WINDOW
        lock_type += [lock_steps(f, lock_settle_s, window) for f in grid]
    freerun = sum(freerun_steps(f, settle_s) for f in FREERUN_HZ)
    return [
        Row("lock 26 + 2 handover, iq 1, swing 1, lockwide 7, sens "
            f"{6 * sens_steps}", str(len(lock_type)), CORNER_COUNT * len(lock_type),
            CORNER_COUNT * sum(lock_type)),
        Row("iq mismatch samples at tt", "—", MISMATCH_SAMPLES,
            MISMATCH_SAMPLES * lock_steps(2e9, lock_settle_s)),
        Row(f"freerun, {bench.POINTS} points of {bench.CYCLES} output cycles",
            "1", CORNER_COUNT, CORNER_COUNT * freerun),
        Row("M7 fault (freerun again)", "1", CORNER_COUNT, CORNER_COUNT * freerun),
        Row("jitter, startup", "2", 2 * CORNER_COUNT, 2 * CORNER_COUNT * OTHER_STEPS),
    ]


def minutes(table: list, ms_per_step: float) -> tuple:
    """(CPU-minutes of the transients, minutes of CI on CORES cores with the rest of CI)."""
    cpu = sum(r.cpu_min(ms_per_step) for r in table)
    return cpu, cpu / CORES + REST_MIN


def closes(table: list, ms_per_step: float) -> bool:
    return minutes(table, ms_per_step)[1] <= LIMIT_MIN


def agreement(a: Timing, b: Timing) -> float:
    """The largest shift of an output crossing between two runs of the same window, over the
    output period; runs with different crossing counts do not agree."""
    if a.crossings.size != b.crossings.size or a.crossings.size < 2:
        raise BudgetError(f"{a.run_dir} and {b.run_dir} have {a.crossings.size} and "
                          f"{b.crossings.size} output crossings in the window")
    return float(np.max(np.abs(a.crossings - b.crossings)) / a.period_s)


def table_text(table: list, costs: dict) -> str:
    """A Markdown table of TABLE with a CPU-minutes column for each ms a step in COSTS."""
    head = "| runs | a corner | all | steps (k) | " + " | ".join(
        f"CPU-minutes, {name}" for name in costs) + " |"
    out = [head, "|" + "---|" * (4 + len(costs))]
    for r in table:
        out.append(f"| {r.name} | {r.per_corner} | {r.runs} | {r.steps / 1e3:.0f} | "
                   + " | ".join(f"{r.cpu_min(ms):.1f}" for ms in costs.values()) + " |")
    totals = [minutes(table, ms) for ms in costs.values()]
    out.append(f"| total | | {sum(r.runs for r in table)} | "
               f"{sum(r.steps for r in table) / 1e3:.0f} | "
               + " | ".join(f"{cpu:.0f}" for cpu, _ in totals) + " |")
    out.append(f"| minutes on {CORES} cores, with {REST_MIN:g} for the rest of CI | | | | "
               + " | ".join(f"{wall:.0f}" for _, wall in totals) + " |")
    out.append(f"| closes within {LIMIT_MIN:g} minutes | | | | "
               + " | ".join("yes" if wall <= LIMIT_MIN else "no" for _, wall in totals) + " |")
    return "\n".join(out) + "\n"


def print_timing(t: Timing) -> None:
    print(f"{t.name}: {t.accepted} steps ({t.rejected} rejected, {t.iterations} iterations, "
          f"{t.equations} equations), {t.analysis_s:.2f} s of analysis, "
          f"{t.process_cpu_s:.2f} s CPU of the process, {t.ms_per_step:.3f} ms a step, "
          f"output period {t.period_s * 1e12:.3f} ps"
          + (", locked" if t.locked else "") + f" ({t.run_dir})")


USAGE = """usage: python -m thalcml.budget lock | iq | pair | table MS_PLAIN MS_EXTRACTED
  lock   the whole prescaler at tt, 2 GHz: plain, fingers split, split with .option klu
  iq     one run of the iq bench's deck at tt, from the operating point
  pair   the pair test cell: schematic, fingers split, extracted (run signoff pex first)
  table  the budget table at the given ms a step, as planned and with the levers"""


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv or argv[0] not in ("lock", "iq", "pair", "table"):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        if argv[0] == "table":
            if len(argv) != 3:
                print(USAGE, file=sys.stderr)
                return 2
            costs = {"schematic": spice_number(argv[1]), "extracted": spice_number(argv[2])}
            print("as planned:\n" + table_text(rows(), costs))
            print("lock-type runs from the operating point:\n"
                  + table_text(rows(lock_settle_s=0.0), costs))
            print("and lockwide and sens on a 24-output-cycle window, sens in 3 bisection "
                  "steps:\n" + table_text(rows(lock_settle_s=0.0, stretch_window=48,
                                                 sens_steps=3), costs))
            print("lockwide and sens on a 24-output-cycle window, sens in 3 bisection steps:\n"
                  + table_text(rows(stretch_window=48, sens_steps=3), costs))
            print("as above, with no step of the bias settling counted:\n"
                  + table_text(rows(settle_s=0.0, stretch_window=48, sens_steps=3), costs))
            return 0
        RUNS.mkdir(parents=True, exist_ok=True)
        if argv[0] == "iq":
            print_timing(iq_run(NETLIST, RUNS / "iq"))
        elif argv[0] == "lock":
            split = RUNS / "prescaler_split.spice"
            write_atomic(split, split_fingers(NETLIST.read_text()))
            found = [lock_run(NETLIST, RUNS / "lock_plain"),
                     lock_run(split, RUNS / "lock_split"),
                     lock_run(split, RUNS / "lock_split_klu", klu=True)]
            for t in found:
                print_timing(t)
            default, klu = found[1], found[2]
            print(f"split: {found[1].ms_per_step / found[0].ms_per_step:.3f} x the plain "
                  "netlist a step")
            shift = agreement(default, klu)
            print(f"klu: {klu.ms_per_step / default.ms_per_step:.3f} x the time, output period "
                  f"{(klu.period_s / default.period_s - 1) * 100:+.5f}% and crossings at most "
                  f"{shift * 100:.5f}% of it from the default solver's, "
                  + ("within" if shift <= KLU_AGREEMENT else "outside")
                  + f" {KLU_AGREEMENT:.1%}")
        else:
            if not PAIR_NETLIST.is_file():
                raise BudgetError(f"{PAIR_NETLIST} is missing: run make netlists first")
            split = RUNS / f"{PAIR_CELL}_split.spice"
            write_atomic(split, split_fingers(PAIR_NETLIST.read_text()))
            found = [pair_run(PAIR_NETLIST, RUNS / "pair_plain"),
                     pair_run(split, RUNS / "pair_split"),
                     pair_run(PAIR_EXTRACTED, RUNS / "pair_rc")]
            for t in found:
                print_timing(t)
            plain, split_run, rc = found
            print(f"RC factor: {rc.ms_per_step / split_run.ms_per_step:.3f} a step and "
                  f"{rc.accepted / split_run.accepted:.3f} in steps against the split "
                  f"schematic, {rc.ms_per_step / plain.ms_per_step:.3f} a step against the "
                  "plain one")
    except (FlowError, measure.MeasureError, OSError) as e:
        print(f"budget {argv[0]}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
