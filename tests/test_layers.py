"""The design imports no runner and no report, and the runners no report, each checked in a
fresh interpreter; the commands still start from the modules they are named by."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ("thalcml.sizing", "thalcml.startup", "thalcml.devchar")
RUNNERS = ("thalcml.bench", "thalcml.prescaler", "thalcml.crossings", "thalcml.budget",
           "thalcml.closure", "thalcml.freerun_points", "thalcml.measure", "thalcml.bands")
REPORTS = ("thalcml.commands", "thalcml.reports")


def loaded_by(modules) -> set:
    code = f"import sys, {', '.join(modules)}; print(' '.join(sys.modules))"
    run = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return set(run.stdout.split())


def above(loaded: set, names) -> list:
    return sorted(m for m in loaded for name in names if m == name or m.startswith(name + "."))


def test_design_imports_no_runner_or_report():
    loaded = loaded_by(DESIGN)
    assert set(DESIGN) <= loaded
    assert above(loaded, RUNNERS + REPORTS) == []


def test_runners_import_no_report():
    loaded = loaded_by(RUNNERS)
    assert set(RUNNERS) <= loaded
    assert above(loaded, REPORTS) == []


@pytest.mark.parametrize("module", ["thalcml.sizing", "thalcml.bench", "thalcml.prescaler",
                                    "thalcml.crossings", "thalcml.bands"])
def test_each_command_still_starts_from_its_module(module):
    run = subprocess.run([sys.executable, "-m", module, "nokit"], cwd=ROOT, capture_output=True,
                         text=True)
    assert run.returncode == 2
    assert run.stderr.startswith(f"usage: python -m {module}"), run.stderr
