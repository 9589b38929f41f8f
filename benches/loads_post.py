from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thalcml import testcells  # noqa: E402
from thalcml.primitives.load import corner, load_name, resistance_ohm  # noqa: E402

FIGURE = re.compile(r"^r_ohm\s*=\s*(\S+)\s*$")
LABEL = re.compile(r"^load_\w+( Q| QB)?$")


class BenchError(ValueError):
    """A run log that does not give every strip exactly one resistance."""


def strips() -> dict:
    """Strip label -> the load's parameters, for every load test cell."""
    found = {}
    for params in testcells.LOADS:
        name = load_name(**params)
        ends = [" Q", " QB"] if params.get("matched_pair") else [""]
        for end in ends:
            found[name + end] = {k: v for k, v in params.items() if k != "matched_pair"}
    return found


def measured(log: str, expected) -> dict:
    """Strip label -> r_ohm, read from the deck's log."""
    values, label = {}, None
    for number, line in enumerate(log.splitlines(), 1):
        text = line.strip()
        if LABEL.match(text):
            if text not in expected:
                raise BenchError(f"line {number}: the run measured {text!r}, which is no "
                                 "strip of a load test cell")
            label = text
            continue
        if not text.startswith("r_ohm"):
            continue
        m = FIGURE.match(text)
        if not m:
            raise BenchError(f"line {number}: cannot read {text!r}")
        if label is None:
            raise BenchError(f"line {number}: r_ohm before any strip's name")
        if label in values:
            raise BenchError(f"line {number}: {label} measured twice")
        try:
            value = float(m.group(1))
        except ValueError:
            raise BenchError(f"line {number}: r_ohm of {label} is {m.group(1)!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"line {number}: r_ohm of {label} is {value}, not a resistance")
        values[label] = value
        label = None
    missing = [s for s in expected if s not in values]
    if missing:
        raise BenchError(f"no r_ohm for {', '.join(missing)}")
    return values


def report(log: str, env) -> str:
    res, temp_c = corner(env)
    expected = strips()
    lines = []
    for label, r_ohm in measured(log, expected).items():
        predicted = resistance_ohm(**expected[label], res=res, temp_c=temp_c)
        lines += [label, f"r_pred_ohm = {predicted:.6g}",
                  f"r_err_pct = {100 * abs(r_ohm / predicted - 1):.6g}"]
    return "\n".join(lines) + "\n"


def main(env=None) -> int:
    env = os.environ if env is None else env
    folder = env.get("SIGNOFF_DIR")
    if not folder:
        print("loads_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        if not log.is_file():
            raise BenchError(f"{log} is missing")
        sys.stdout.write(report(log.read_text(errors="replace"), env))
    except ValueError as e:
        print(f"loads_post: {log}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
