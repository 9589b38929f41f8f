"""Which devices the I/Q error and the supply current of the iq bench's mismatch samples come
from: the 30 samples at tt rerun with the mismatch of one group of devices only."""
from __future__ import annotations

import argparse
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

from .bench import commit
from .files import FlowError, write_atomic

NETLIST = Path("build/netlist/prescaler.spice")
RUNS = Path("build/mismatch_share")
REPORT = RUNS / "report.md"
CONFIG = Path("signoff/prescaler.toml")
LIMITS = "signoff/prescaler.limits.toml"
BENCH = "iq"
CORNER = "tt"
SAMPLES = 30
CORES = "4-7"
ERROR_MAX_DEG = 4.0
IDD_MAX_UA = 400.0

# the kit's devices whose models take mm_ok
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil", "cap_cmim")

# (subcircuit, instance) as netlisted, "*" for every kit device of the subcircuit; the group
# "all" keeps the mismatch of every device
GROUPS = {
    "all": None,
    "clock": (("scl_latch", "XM3"), ("scl_latch", "XM4"), ("scl_latch", "XM5"),
              ("scl_latch", "XM6")),
    "pair": (("scl_latch", "XM7"), ("scl_latch", "XM8"), ("scl_latch", "XM9"),
             ("scl_latch", "XM10")),
    "tail": (("scl_latch", "XM1"), ("scl_latch", "XM2")),
    "load": (("scl_latch", "XRL1"), ("scl_latch", "XRL2")),
    "bias": (("bias", "*"),),
    "shift": (("clock_shift", "*"),),
}

FIGURES = ("error_deg", "rising_deg", "falling_deg", "idd_ua", "idd0_err_pct",
           "vgref0_err_pct")
FAILED = "prescaler_iq: "
TIME_ZERO = "at time zero"
LOG_LINE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE_DIR = re.compile(rf"^{CORNER}_sample_(\d+)$")


class ShareError(FlowError):
    """A netlist, group, configuration or run log that cannot be used."""


def statements(text: str) -> list:
    """(subcircuit, first line, last line, words) of each element statement of TEXT, its
    continuation lines (+) joined; the subcircuit is '' at the top level."""
    lines = text.splitlines()
    found = []
    subckt = ""
    for number, line in enumerate(lines):
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        head = words[0].lower()
        if head.startswith("+"):
            if not found:
                raise ShareError(f"line {number + 1}: a continuation without a statement")
            sub, first, _, before = found[-1]
            found[-1] = (sub, first, number, before + line.lstrip()[1:].split())
            continue
        if head == ".subckt":
            if subckt:
                raise ShareError(f"line {number + 1}: .subckt inside {subckt}")
            if len(words) < 2:
                raise ShareError(f"line {number + 1}: .subckt without a name")
            subckt = words[1].lower()
            found.append((subckt, number, number, words))
            continue
        if head == ".ends":
            if not subckt:
                raise ShareError(f"line {number + 1}: .ends outside a subcircuit")
            subckt = ""
        found.append((subckt, number, number, words))
    if subckt:
        raise ShareError(f"the subcircuit {subckt} has no .ends")
    return found


def model(words: list) -> str:
    """The model or subcircuit of an X instance: the last word before the parameters."""
    positional = []
    for word in words[1:]:
        if "=" in word:
            break
        positional.append(word)
    if not positional:
        raise ShareError(f"{words[0]}: no model before the parameters")
    return positional[-1].lower()


def devices(text: str) -> list:
    """(subcircuit, instance, first line, last line, words) of each kit device of TEXT."""
    found = statements(text)
    own = {words[1].lower() for _, _, _, words in found if words[0].lower() == ".subckt"}
    kit = []
    for subckt, first, last, words in found:
        if not words[0].lower().startswith("x"):
            continue
        name = model(words)
        if name in own:
            continue
        if name not in KIT_DEVICES:
            raise ShareError(f"{subckt or 'top level'}/{words[0]}: {name} is neither a "
                             f"subcircuit of the netlist nor one of {', '.join(KIT_DEVICES)}")
        kit.append((subckt, words[0], first, last, words))
    if not kit:
        raise ShareError("the netlist holds no kit device")
    return kit


def keep_only(text: str, group) -> str:
    """TEXT with mm_ok=0 appended to every kit device outside GROUP, a tuple of (subcircuit,
    instance) with "*" for every device of a subcircuit, or None for every device."""
    kit = devices(text)
    for subckt, name, first, _, words in kit:
        if any(w.lower().startswith("mm_ok=") for w in words):
            raise ShareError(f"{subckt}/{name} (line {first + 1}) already carries mm_ok")
    if group is None:
        return text
    keys = {(s.lower(), n.lower()) for s, n in group}
    found = {(s, n.lower()) for s, n, _, _, _ in kit} | {(s, "*") for s, _, _, _, _ in kit}
    missing = [f"{s}/{n}" for s, n in group if (s.lower(), n.lower()) not in found]
    if missing:
        raise ShareError(f"no kit device {', '.join(missing)} in the netlist")
    lines = text.splitlines()
    for subckt, name, _, last, _ in kit:
        if (subckt, name.lower()) in keys or (subckt, "*") in keys:
            continue
        lines[last] = lines[last].rstrip() + " mm_ok=0"
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def iq_bench(config: Path = CONFIG) -> dict:
    if not config.is_file():
        raise ShareError(f"{config} is missing")
    benches = [b for b in tomllib.loads(config.read_text()).get("bench", [])
               if b.get("name") == BENCH]
    if len(benches) != 1:
        raise ShareError(f"{config} holds {len(benches)} benches named {BENCH}")
    return benches[0]


def toml_value(value) -> str:
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list) and all(isinstance(v, str) for v in value):
        return "[" + ", ".join(json.dumps(v) for v in value) + "]"
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return repr(value)
    raise ShareError(f"the {BENCH} bench holds {value!r}, which this writer does not copy")


def configuration(group: str, netlist: Path, bench: dict, run: str) -> str:
    out = [f"# generated by python -m thalcml.mismatch_share at {run}: the {BENCH} bench of "
           f"{CONFIG} on a copy of the netlist where only the devices of the group {group} "
           "keep their mismatch",
           f"include = {json.dumps(LIMITS)}", "",
           "[[cell]]", 'name = "prescaler"', 'layout = ""', f"schematic = {json.dumps(str(netlist))}",
           'parasitics = "rc"', "", "[[bench]]"]
    out += [f"{key} = {toml_value(value)}" for key, value in bench.items()]
    return "\n".join(out) + "\n"


def prepare(group: str, run: str, source: Path = NETLIST, runs: Path = RUNS) -> Path:
    """The netlist copy and signoff configuration of GROUP, validated; the configuration's
    path."""
    if group not in GROUPS:
        raise ShareError(f"unknown group {group}: one of {', '.join(GROUPS)}")
    if not source.is_file():
        raise ShareError(f"{source} is missing: run make schematics")
    folder = runs / group
    netlist = folder / "prescaler.spice"
    write_atomic(netlist, keep_only(source.read_text(), GROUPS[group]))
    config = folder / "signoff.toml"
    write_atomic(config, configuration(group, netlist, iq_bench(), run))
    proc = subprocess.run(["signoff", "validate", str(config)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    if proc.returncode != 0 or "valid" not in proc.stdout:
        raise ShareError(f"signoff validate {config}: "
                         f"{(proc.stdout + proc.stderr).strip() or 'no output'}")
    return config


def simulate(group: str, config: Path, jobs: int, runs: Path = RUNS) -> Path:
    out = runs / group / "out"
    command = ["taskset", "-c", CORES, "signoff", "sim", str(config), BENCH, "--schematic",
               "--samples", str(SAMPLES), "--corner", CORNER, "-j", str(jobs), "--out", str(out)]
    proc = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    write_atomic(runs / group / "sim.log", " ".join(command) + "\n" + proc.stdout + proc.stderr)
    return out


def read_log(path: Path) -> dict:
    """The figures of one run's command log, NaN where a failed run did not reach one, with
    'failed' (the reason, or '') and 'time_zero' (whether the time-zero check failed)."""
    if not path.is_file():
        raise ShareError(f"the command log {path} is missing")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()
             if line.strip()]
    if not lines:
        raise ShareError(f"the command log {path} is empty")
    reason = lines.pop()[len(FAILED):] if lines[-1].startswith(FAILED) else ""
    figures = {}
    for line in lines:
        m = LOG_LINE.match(line)
        if not m:
            raise ShareError(f"{path}: unparsed line {line!r}")
        if m.group(1) in figures:
            raise ShareError(f"{path}: {m.group(1)} printed twice")
        try:
            figures[m.group(1)] = float(m.group(2))
        except ValueError:
            raise ShareError(f"{path}: {m.group(1)} is {m.group(2)!r}") from None
        if not math.isfinite(figures[m.group(1)]):
            raise ShareError(f"{path}: {m.group(1)} is {m.group(2)}")
    missing = [name for name in FIGURES if name not in figures]
    if missing and not reason:
        raise ShareError(f"{path}: the run passed but printed no {', '.join(missing)}")
    found = {name: figures.get(name, math.nan) for name in FIGURES}
    found["failed"] = reason
    found["time_zero"] = TIME_ZERO in reason
    return found


def read_samples(out: Path) -> list:
    """The figures of samples 1 to 30 under OUT, in order."""
    folder = out / "spec" / BENCH
    if not folder.is_dir():
        raise ShareError(f"{folder} is missing: the run left no {BENCH} runs")
    numbers = sorted(int(m.group(1)) for m in (SAMPLE_DIR.match(p.name) for p in folder.iterdir())
                     if m)
    if numbers != list(range(1, SAMPLES + 1)):
        raise ShareError(f"{folder} holds {len(numbers)} samples at {CORNER}, "
                         f"not samples 1 to {SAMPLES}")
    return [read_log(folder / f"{CORNER}_sample_{n}" / "command.log") for n in numbers]


def summary(samples: list) -> dict:
    """The spread of one group's samples; a sample without an error or a current counts as
    above the limit, since it cannot be shown to hold it."""
    if len(samples) != SAMPLES:
        raise ShareError(f"{len(samples)} samples, not {SAMPLES}")
    errors = [s["error_deg"] for s in samples]
    idds = [s["idd_ua"] for s in samples]
    known_errors = [e for e in errors if not math.isnan(e)]
    known_idds = [i for i in idds if not math.isnan(i)]
    if len(known_errors) < 2 or len(known_idds) < 2:
        raise ShareError("fewer than two samples give an error and a supply current")
    worst = max(range(SAMPLES), key=lambda k: -math.inf if math.isnan(errors[k]) else errors[k])
    idd_mean = statistics.fmean(known_idds)
    return {
        "above": sum(1 for e in errors if math.isnan(e) or e > ERROR_MAX_DEG),
        "worst_deg": errors[worst],
        "worst_sample": worst + 1,
        "error_mean": statistics.fmean(known_errors),
        "error_sigma": statistics.stdev(known_errors),
        "idd_mean": idd_mean,
        "idd_sigma_pct": 100 * statistics.stdev(known_idds) / idd_mean,
        "idd_least": min(known_idds),
        "idd_most": max(known_idds),
        "idd_above": sum(1 for i in idds if math.isnan(i) or i > IDD_MAX_UA),
        "time_zero": sum(1 for s in samples if s["time_zero"]),
        "other_failures": sum(1 for s in samples if s["failed"] and not s["time_zero"]),
        "without_figure": sum(1 for e, i in zip(errors, idds) if math.isnan(e) or math.isnan(i)),
    }


HEAD = ("| group | above 4° | worst error (sample) | mean error | σ error | mean supply current "
        "| σ supply current | least | most | above 400 µA | time-zero fails | other fails |")
RULE = "|---|---|---|---|---|---|---|---|---|---|---|---|"


def row(group: str, s: dict) -> str:
    return (f"| {group} | {s['above']} | {s['worst_deg']:.2f}° ({s['worst_sample']}) "
            f"| {s['error_mean']:.2f}° | {s['error_sigma']:.2f}° | {s['idd_mean']:.1f} µA "
            f"| {s['idd_sigma_pct']:.2f}% | {s['idd_least']:.1f} µA | {s['idd_most']:.1f} µA "
            f"| {s['idd_above']} | {s['time_zero']} | {s['other_failures']} |")


def report(summaries: dict, run: str) -> str:
    out = [f"Generated by python -m thalcml.mismatch_share at {run}. Each row is the iq bench "
           f"over its {SAMPLES} fixed-seed mismatch samples at {CORNER} (signoff sim --schematic) "
           "with the mismatch of the group's devices only, mm_ok=0 on every other kit device. "
           "σ is the sample standard deviation, that of the supply current in % of its mean.",
           "", HEAD, RULE]
    out += [row(group, s) for group, s in summaries.items()]
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m thalcml.mismatch_share")
    parser.add_argument("groups", nargs="*", default=list(GROUPS),
                        help=f"groups to run, of {', '.join(GROUPS)} (default every group)")
    parser.add_argument("-j", "--jobs", type=int, default=2,
                        help="ngspice runs at once, on cores " + CORES)
    parser.add_argument("--read", action="store_true",
                        help="read the runs already in build/mismatch_share, run nothing")
    args = parser.parse_args(argv)
    run = commit()
    summaries = {}
    try:
        unknown = [g for g in args.groups if g not in GROUPS]
        if unknown:
            raise ShareError(f"unknown group {', '.join(unknown)}: one of {', '.join(GROUPS)}")
        for group in args.groups:
            if not args.read:
                simulate(group, prepare(group, run), args.jobs)
            summaries[group] = summary(read_samples(RUNS / group / "out"))
            print(row(group, summaries[group]), flush=True)
        write_atomic(REPORT, report(summaries, run))
    except (FlowError, OSError) as e:
        print(f"mismatch_share: {e}", file=sys.stderr)
        return 1
    print(REPORT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
