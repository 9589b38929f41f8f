"""idd_err_pct, vb1_err_pct, vb2_err_pct and vgref_err_pct of a startup run, each against the
value that thalcml.startup expects at the run's corner.

signoff runs this after each run of benches/prescaler_startup.sp, from the project's root, with
the run's corner in its environment. A figure missing, printed twice or not a number, or a
corner that thalcml does not know or knows with another supply or temperature, fails the run.
"""
from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thalcml import startup  # noqa: E402

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def measured(log: str) -> dict:
    """Each of startup.FIGURES, read once from the deck's log."""
    values = {}
    for number, line in enumerate(log.splitlines(), 1):
        m = FIGURE.match(line.strip())
        if not m or m.group(1).lower() not in startup.FIGURES:
            continue
        name = m.group(1).lower()
        if name in values:
            raise startup.StartupError(f"line {number}: {name} printed twice")
        try:
            value = float(m.group(2))
        except ValueError:
            raise startup.StartupError(f"line {number}: {name} is {m.group(2)!r}") from None
        if not math.isfinite(value):
            raise startup.StartupError(f"line {number}: {name} is {value}")
        values[name] = value
    missing = [name for name in startup.FIGURES if name not in values]
    if missing:
        raise startup.StartupError(f"the run printed no {', '.join(missing)}")
    return values


def report(log: str, env) -> str:
    name = startup.corner_from_env(env)
    want = startup.expected(name)
    lines = [f"expected_{key} = {value:.6g}" for key, value in want.items()]
    lines += [f"{key} = {value:.6g}"
              for key, value in startup.errors_pct(measured(log), want).items()]
    return "\n".join(lines) + "\n"


def main(env=None) -> int:
    env = os.environ if env is None else env
    folder = env.get("SIGNOFF_DIR")
    if not folder:
        print("prescaler_startup_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        if not log.is_file():
            raise startup.StartupError(f"{log} is missing")
        sys.stdout.write(report(log.read_text(errors="replace"), env))
    except ValueError as e:
        print(f"prescaler_startup_post: {log}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
