"""The design imports no runner and no report, and the runners no report, each checked in a
fresh interpreter; the commands start from the package's one entry."""
import subprocess
import sys
from pathlib import Path

import pytest

import thalcml.__main__ as entry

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


@pytest.mark.parametrize("verb", ["sizing", "bench", "prescaler", "crossings"])
def test_each_command_starts_from_the_package_entry(verb):
    run = subprocess.run([sys.executable, "-m", "thalcml", verb, "nokit"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stderr.startswith(f"usage: python -m thalcml {verb}"), run.stderr


@pytest.mark.parametrize("module", ["thalcml.bands", "thalcml.budget", "thalcml.devchar",
                                    "thalcml.lockchar", "thalcml.startup"])
def test_a_module_outside_the_circle_keeps_its_own_command(module):
    run = subprocess.run([sys.executable, "-m", module, "nokit"], cwd=ROOT, capture_output=True,
                         text=True)
    assert run.returncode == 2
    assert run.stderr.startswith(f"usage: python -m {module}"), run.stderr


def test_wrong_verb_gives_the_usage_of_every_verb():
    run = subprocess.run([sys.executable, "-m", "thalcml", "nokit"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stderr.startswith("usage: python -m thalcml primitives|layout|netlists|klvs|"
                                 "schematics\n"), run.stderr
    for verb in ("sizing", "bench", "prescaler", "crossings"):
        assert f"\n       python -m thalcml {verb}" in run.stderr


@pytest.mark.parametrize("words,usage", [
    ([], "usage: python -m thalcml primitives"),
    (["primitives", "nokit"], "usage: python -m thalcml primitives"),
    (["sizing", "--record"], "usage: python -m thalcml sizing"),
    (["bench"], "usage: python -m thalcml bench"),
    (["bench", "freerun", "nokit"], "usage: python -m thalcml bench"),
    (["bench", "closure", "--reference", "nokit"], "usage: python -m thalcml bench"),
    (["bench", "eq4", "--corners"], "usage: python -m thalcml bench"),
    (["prescaler", "eq4", "--corners", "nokit"], "usage: python -m thalcml prescaler"),
    (["prescaler", "lock"], "usage: python -m thalcml prescaler"),
    (["crossings"], "usage: python -m thalcml crossings"),
    (["crossings", "run", "nokit"], "usage: python -m thalcml crossings"),
])
def test_wrong_word_gives_exit_2_and_the_usage(words, usage, capsys):
    assert entry.main(words) == 2
    assert capsys.readouterr().err.startswith(usage)
