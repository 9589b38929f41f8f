"""Further mismatch draws of the prescaler's iq bench at tt, each at a seed of its own
(`.option seed=N`), outside signoff: the bench's command once for each seed, as signoff runs it
for one sample, and a summary of the set."""
from __future__ import annotations

import math
import os
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .files import KIT, FlowError, read_toml, write_atomic
from .resistor_mismatch import mismatch_header
from .spice import CORNERS

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "prescaler.toml"
LIMITS = ROOT / "signoff" / "prescaler.limits.toml"
BENCH = "iq"
ROW = "iq_error"
CORNER = "tt"
NETLIST = ROOT / "build" / "netlist" / "prescaler.spice"
RUNS = ROOT / "build" / "draws"
USAGE = "usage: python -m thalcml.draws FIRST LAST [--jobs N] [--netlist PATH] [--out DIR]"

# the figures of a run that gives a value, in the order the command prints them
FIGURES = ("vcnt_v", "idd0_ua", "vgref0_v", "idd0_err_pct", "vgref0_err_pct", "idd_ua",
           "rising_deg", "falling_deg", "dft_phase_deg", "error_deg")
FAILURE = "prescaler_iq: "


class DrawsError(FlowError):
    """A configuration, command output or set of draws that cannot be read."""


@dataclass
class Sample:
    seed: int
    figures: dict
    # why the sample gives no value: the command's failure line or an unread output
    failure: str | None = None


def bench_command(config: Path = CONFIG) -> str:
    tables = read_toml(config, DrawsError, f"{config} is missing")
    benches = [b for b in tables.get("bench", []) if b.get("name") == BENCH]
    if len(benches) != 1 or not isinstance(benches[0].get("command"), str):
        raise DrawsError(f"{config} holds no single {BENCH} bench with a command")
    return benches[0]["command"]


def limit_deg(limits: Path = LIMITS) -> float:
    tables = read_toml(limits, DrawsError, f"{limits} is missing")
    rows = [r for r in tables.get("spec", []) if r.get("name") == ROW]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise DrawsError(f"{limits} holds no single row {ROW} with a max")
    return float(rows[0]["max"])


def header(seed: int) -> str:
    """The header of sample SEED as signoff writes it at tt: the kit's mismatch sections."""
    return "\n".join([f"* {CORNER} sample {seed}"] + mismatch_header(seed)) + "\n"


def environment(seed: int, folder: Path, netlist: Path) -> dict:
    corner = CORNERS[CORNER]
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    return env | {"PDK": KIT, "SIGNOFF_CORNER": corner.name, "SIGNOFF_PROCESS": corner.process,
                  "SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_TEMP": f"{corner.temp:g}",
                  "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                  "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_SEED": str(seed)}


def read(seed: int, output: str, status: int) -> Sample:
    """The sample of SEED from the command's OUTPUT and exit STATUS. A last line starting with
    the failure prefix makes a sample without a value; any other line must be one figure."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    failure = lines.pop() if lines and lines[-1].startswith(FAILURE) else None
    figures = {}
    for line in lines:
        name, equals, text = (part.strip() for part in line.partition("="))
        try:
            value = float(text) if equals and name in FIGURES else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DrawsError(f"seed {seed}: unparsed line {line!r}")
        if name in figures:
            raise DrawsError(f"seed {seed}: {name} is printed twice")
        figures[name] = value

    if failure is not None:
        if status == 0:
            raise DrawsError(f"seed {seed}: the command exits 0 after the failure {failure!r}")
        return Sample(seed, figures, failure)
    if status != 0:
        raise DrawsError(f"seed {seed}: the command exits {status} without a failure line")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise DrawsError(f"seed {seed}: the output holds no {', '.join(missing)}")
    return Sample(seed, figures)


def run_seed(seed: int, netlist: Path, runs: Path, command: str) -> Sample:
    """Run COMMAND for SEED in RUNS/seed_SEED from the project's root, as signoff runs a
    bench's command, with its output in command.log. An output that cannot be read makes a
    sample without a value, its reason naming the seed."""
    folder = (runs / f"seed_{seed}").resolve()
    write_atomic(folder / "header.spice", header(seed))
    proc = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT,
                          env=environment(seed, folder, netlist.resolve()),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    write_atomic(folder / "command.log", proc.stdout + proc.stderr)
    try:
        return read(seed, proc.stdout, proc.returncode)
    except DrawsError as error:
        return Sample(seed, {}, f"output not read: {error}")


def line(sample: Sample) -> str:
    figures = ", ".join(f"{name} = {value:.6g}" for name, value in sample.figures.items())
    text = f"seed {sample.seed}: {figures or 'no figures'}"
    return text if sample.failure is None else f"{text}; no value, {sample.failure}"


def summary(samples: list, limit: float) -> tuple:
    """(lines, fails) of the set: a sample without a value fails it, and the figures are those
    of the samples giving a value."""
    valued = [s for s in samples if s.failure is None]
    failing = [s for s in samples if s.failure is not None]
    out = [f"samples run: {len(samples)}", f"samples giving a value: {len(valued)}",
           f"samples failing: {len(failing)}"]
    out += [f"  seed {s.seed}: {s.failure}" for s in failing]

    if valued:
        errors = [s.figures["error_deg"] for s in valued]
        worst = max(valued, key=lambda s: s.figures["error_deg"])
        most = max(valued, key=lambda s: s.figures["idd_ua"])
        greatest = max(valued, key=lambda s: s.figures["idd0_err_pct"])
        above = sum(error > limit for error in errors)
        sigma = (f"{statistics.stdev(errors):.6g} deg" if len(errors) > 1
                 else "not given for one value")
        out += [f"error_deg above {limit:g} deg: {above} of {len(valued)}",
                f"worst error_deg: {worst.figures['error_deg']:.6g} deg at seed {worst.seed}",
                f"error_deg mean {statistics.fmean(errors):.6g} deg, sigma {sigma}",
                f"idd_ua most {most.figures['idd_ua']:.6g} uA at seed {most.seed}, mean "
                f"{statistics.fmean(s.figures['idd_ua'] for s in valued):.6g} uA",
                f"idd0_err_pct greatest {greatest.figures['idd0_err_pct']:.6g}% at seed "
                f"{greatest.seed}"]

    if failing or not samples:
        out.append(f"the set fails: {len(failing)} of {len(samples)} samples give no value")
    else:
        out.append(f"all {len(samples)} samples give a value; not a sign-off")
    return out, bool(failing) or not samples


def arguments(argv: list) -> tuple | None:
    """(first, last, jobs, netlist, runs), or None for words that do not fit the usage."""
    options = {"--jobs": "1", "--netlist": str(NETLIST), "--out": str(RUNS)}
    words, seeds = list(argv), []
    while words:
        word = words.pop(0)
        if word in options and words:
            options[word] = words.pop(0)
        elif word.startswith("-"):
            return None
        else:
            seeds.append(word)
    try:
        first, last, jobs = (int(w) for w in seeds + [options["--jobs"]])
    except ValueError:
        return None
    if not 1 <= first <= last or jobs < 1:
        return None
    return first, last, jobs, Path(options["--netlist"]), Path(options["--out"])


def main(argv=None) -> int:
    found = arguments(sys.argv[1:] if argv is None else argv)
    if found is None:
        print(USAGE, file=sys.stderr)
        return 2
    first, last, jobs, netlist, runs = found
    try:
        if not netlist.is_file():
            raise DrawsError(f"{netlist} is missing: run make schematics")
        command, limit = bench_command(), limit_deg()
        samples = []
        with ThreadPoolExecutor(jobs) as pool:
            seeds = range(first, last + 1)
            for sample in pool.map(lambda s: run_seed(s, netlist, runs, command), seeds):
                print(line(sample), flush=True)
                samples.append(sample)
    except (FlowError, OSError) as error:
        print(f"draws: {error}", file=sys.stderr)
        return 1
    text, fails = summary(samples, limit)
    print("\n".join(text))
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
