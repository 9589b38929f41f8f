"""The kit's KLayout LVS deck (run_lvs.py, deep mode) on one cell, judged from its own log.

run_lvs.py exits 0 whether or not the netlists match, so the verdict is read from the log
that KLayout writes for the layout: only its "Congratulations! Netlists match." passes.
"""
from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

from .files import FlowError, kit_path

DECK = "libs.tech/klayout/tech/lvs/run_lvs.py"
MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"
# a bound on a hung KLayout, far above the few seconds a primitive cell takes
TIMEOUT_S = 600


class LvsError(FlowError):
    """The deck found a mismatch, or did not finish with a verdict."""


def run(cell: str, gds: Path, netlist: Path, run_dir: Path) -> Path:
    """Compare CELL's GDS with its LVS netlist in RUN_DIR (emptied first); return the log."""
    gds, netlist, run_dir = Path(gds), Path(netlist), Path(run_dir)
    for what, path in (("layout", gds), ("LVS netlist", netlist)):
        if not path.is_file():
            raise LvsError(f"{cell}: the {what} {path} is missing")
    if shutil.which("klayout") is None:
        raise LvsError(f"{cell}: klayout is not on PATH (the deck runs klayout -b)")
    deck = kit_path(DECK)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [sys.executable, str(deck), f"--layout={gds.resolve()}",
           f"--netlist={netlist.resolve()}", f"--run_dir={run_dir.resolve()}",
           f"--topcell={cell}", "--run_mode=deep"]
    try:
        proc = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True,
                              timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise LvsError(f"{cell}: the kit's LVS deck did not finish in {TIMEOUT_S} s") from None
    (run_dir / "run_lvs.out").write_text(proc.stdout + proc.stderr)
    log = run_dir / f"{gds.name.split('.')[0]}.log"
    text = log.read_text() if log.is_file() else ""
    if MISMATCH in text:
        raise LvsError(f"{cell}: the kit's LVS deck reports that the netlists don't match "
                       f"(see {log})")
    if proc.returncode != 0 or MATCH not in text:
        raise LvsError(f"{cell}: the kit's LVS deck gave no verdict (exit {proc.returncode}, "
                       f"see {run_dir / 'run_lvs.out'})")
    return log
