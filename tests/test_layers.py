"""The package in layers: the imports among its modules, at module level and inside functions,
hold no circle and never reach a higher layer, and the commands start from the package's one
entry."""
import ast
import subprocess
import sys
from pathlib import Path

import pytest

import thalcml.__main__ as entry

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "thalcml"
# lowest first: a module may import its own layer and those below it
LAYERS = (
    ("base", ("thalcml", "thalcml.files", "thalcml.rules", "thalcml.cell", "thalcml.devices",
              "thalcml.primitives", "thalcml.primitives.ring", "thalcml.primitives.load",
              "thalcml.primitives.pair", "thalcml.primitives.mirror", "thalcml.testcells",
              "thalcml.gds", "thalcml.spice", "thalcml.magic", "thalcml.xschem",
              "thalcml.extblock", "thalcml.klvs")),
    ("design", ("thalcml.sizing", "thalcml.startup", "thalcml.devchar", "thalcml.redesign",
               "thalcml.edges",
                "thalcml.areaplan")),
    ("measures", ("thalcml.measure", "thalcml.iq", "thalcml.freerun_points",
                  "thalcml.closure")),
    ("runners", ("thalcml.bench", "thalcml.prescaler", "thalcml.lockrun", "thalcml.bands",
                 "thalcml.lockchar", "thalcml.edgemove", "thalcml.crossings", "thalcml.budget",
                 "thalcml.mismatch_share", "thalcml.resistor_mismatch", "thalcml.ringcheck",
                 "thalcml.rulecheck", "thalcml.handover", "thalcml.slipping",
                 "thalcml.allowance",
                 "thalcml.areas", "thalcml.draws", "thalcml.dice")),
    ("reports", ("thalcml.reports", "thalcml.reports.sizing", "thalcml.reports.eq4",
                 "thalcml.reports.crossings")),
    ("commands", ("thalcml.commands",)),
    ("entry", ("thalcml.__main__",)),
)


def modules_of(folder: Path, package: str) -> dict:
    """Each module of PACKAGE, whose source is FOLDER, by name, with its path; a package is
    named by its __init__.py."""
    found = {}
    for path in sorted(folder.rglob("*.py")):
        parts = list(path.relative_to(folder).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join([package] + parts)] = path
    return found


def imports_of(name: str, path: Path, known) -> set:
    """The modules of KNOWN that module NAME imports anywhere in its source, relative or
    absolute; a name imported from a package counts as its module where it is one."""
    here = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
    try:
        tree = ast.parse(path.read_text(), str(path))
    except SyntaxError as error:
        raise ValueError(f"{path}, line {error.lineno}: not Python ({error.msg})") from None
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            origin = node.module or ""
            if node.level:
                if node.level > len(here):
                    raise ValueError(f"{path}, line {node.lineno}: the relative import "
                                     f"reaches above the package")
                base = here[:len(here) - node.level + 1]
                origin = ".".join(base + ([node.module] if node.module else []))
            targets = [f"{origin}.{alias.name}" if f"{origin}.{alias.name}" in known
                       else origin for alias in node.names]
        else:
            continue
        for target in targets:
            # import a.b.c of which only a.b is a module of ours
            while target and target not in known:
                target = target.rpartition(".")[0]
            if target and target != name:
                found.add(target)
    return found


def import_graph(folder: Path, package: str) -> dict:
    modules = modules_of(folder, package)
    return {name: imports_of(name, path, modules) for name, path in modules.items()}


def no_circle(folder: Path, package: str) -> None:
    found = circle(import_graph(folder, package))
    assert found == [], "import circle: " + " -> ".join(found)


def circle(graph: dict) -> list:
    """One circle of imports as [a, b, ..., a], or [] when the graph holds none."""
    state, trail = {}, []

    def visit(name):
        state[name] = "open"
        trail.append(name)
        for target in sorted(graph.get(name, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        trail.pop()
        state[name] = "closed"
        return []

    for name in sorted(graph):
        if name not in state:
            found = visit(name)
            if found:
                return found
    return []


def rank_of(layers) -> dict:
    return {name: rank for rank, (_, names) in enumerate(layers) for name in names}


def unplaced(graph: dict, layers) -> list:
    return sorted(set(graph) - set(rank_of(layers)))


def upward(graph: dict, layers) -> list:
    """(module, its layer, imported module, its layer) of each import of a higher layer."""
    rank = rank_of(layers)
    return sorted((name, layers[rank[name]][0], target, layers[rank[target]][0])
                  for name, targets in graph.items() for target in targets
                  if name in rank and target in rank and rank[target] > rank[name])


# the package

def test_package_holds_no_import_circle():
    no_circle(PACKAGE, "thalcml")


def test_every_module_is_in_one_layer():
    graph = import_graph(PACKAGE, "thalcml")
    placed = [name for _, names in LAYERS for name in names]
    assert unplaced(graph, LAYERS) == [], "in no layer: " + ", ".join(unplaced(graph, LAYERS))
    assert sorted(n for n in set(placed) if placed.count(n) > 1) == []
    assert sorted(set(placed) - set(graph)) == []


def test_no_module_imports_one_of_a_higher_layer():
    found = upward(import_graph(PACKAGE, "thalcml"), LAYERS)
    assert found == [], "\n".join(f"{a} ({la}) imports {b} ({lb})" for a, la, b, lb in found)


@pytest.mark.parametrize("rank", range(len(LAYERS) - 1), ids=[n for n, _ in LAYERS[:-1]])
def test_a_layer_loads_nothing_above_it(rank):
    # the same rule on what an interpreter loads, which also catches an import the source
    # does not spell out
    names = LAYERS[rank][1]
    code = f"import sys, {', '.join(names)}; print(' '.join(sys.modules))"
    run = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    above = {name for _, layer in LAYERS[rank + 1:] for name in layer}
    assert sorted(set(run.stdout.split()) & above) == []


# the checker, on small packages written here

def package(folder: Path, sources: dict) -> Path:
    for name, text in sources.items():
        path = folder / "pkg" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder / "pkg"


def test_two_module_circle_is_found(tmp_path):
    folder = package(tmp_path, {"__init__.py": "", "a.py": "from . import b\n",
                                "b.py": "import pkg.a\n"})
    graph = import_graph(folder, "pkg")
    assert graph == {"pkg": set(), "pkg.a": {"pkg.b"}, "pkg.b": {"pkg.a"}}
    assert circle(graph) == ["pkg.a", "pkg.b", "pkg.a"]
    with pytest.raises(AssertionError, match=r"import circle: pkg\.a -> pkg\.b -> pkg\.a"):
        no_circle(folder, "pkg")


def test_three_module_circle_through_a_main_block_is_found(tmp_path):
    # the shape the package had: a library module whose __main__ block imports the commands
    folder = package(tmp_path, {
        "__init__.py": "",
        "commands.py": "from . import report\n",
        "report.py": "def write():\n    from .runner import rows\n    return rows()\n",
        "runner.py": "def rows():\n    return []\n\n\n"
                     "if __name__ == \"__main__\":\n    from .commands import main\n"})
    graph = import_graph(folder, "pkg")
    assert graph["pkg.runner"] == {"pkg.commands"}
    assert circle(graph) == ["pkg.commands", "pkg.report", "pkg.runner", "pkg.commands"]
    with pytest.raises(AssertionError, match=r"import circle: pkg\.commands -> pkg\.report -> "
                                             r"pkg\.runner -> pkg\.commands"):
        no_circle(folder, "pkg")


def test_no_circle_where_the_imports_run_one_way(tmp_path):
    folder = package(tmp_path, {"__init__.py": "", "a.py": "from .b import f\nimport os\n",
                                "b.py": "def f():\n    return 1\n", "sub/__init__.py": "",
                                "sub/c.py": "from .. import a\nfrom ..b import f\n"})
    graph = import_graph(folder, "pkg")
    assert graph["pkg.a"] == {"pkg.b"}
    assert graph["pkg.sub.c"] == {"pkg.a", "pkg.b"}
    assert circle(graph) == []
    no_circle(folder, "pkg")


def test_function_level_import_counts(tmp_path):
    folder = package(tmp_path, {"__init__.py": "", "a.py": "import json\n",
                                "b.py": "def main():\n    from .a import x\n    return x\n",
                                "c.py": "class C:\n    def f(self):\n"
                                        "        import pkg.b\n"})
    graph = import_graph(folder, "pkg")
    assert graph["pkg.b"] == {"pkg.a"}
    assert graph["pkg.c"] == {"pkg.b"}
    graph["pkg.a"] = {"pkg.c"}
    assert circle(graph) == ["pkg.a", "pkg.c", "pkg.b", "pkg.a"]


def test_upward_import_is_found_in_both_orders(tmp_path):
    folder = package(tmp_path, {"__init__.py": "", "low.py": "from . import high\n",
                                "high.py": ""})
    layers = (("base", ("pkg", "pkg.low")), ("top", ("pkg.high",)))
    graph = import_graph(folder, "pkg")
    assert upward(graph, layers) == [("pkg.low", "base", "pkg.high", "top")]
    swapped = (("base", ("pkg", "pkg.high")), ("top", ("pkg.low",)))
    assert upward(graph, swapped) == []


def test_module_in_no_layer_is_named(tmp_path):
    folder = package(tmp_path, {"__init__.py": "", "a.py": "", "stray.py": "from . import a\n"})
    graph = import_graph(folder, "pkg")
    assert unplaced(graph, (("base", ("pkg", "pkg.a")),)) == ["pkg.stray"]
    assert unplaced(graph, (("base", ("pkg", "pkg.a", "pkg.stray")),)) == []


def test_garbled_module_is_refused_by_name(tmp_path):
    folder = package(tmp_path, {"__init__.py": "", "a.py": "from . import b\n",
                                "b.py": "def rows(:\n    return []\n"})
    with pytest.raises(ValueError, match=r"pkg/b\.py, line 1: not Python"):
        no_circle(folder, "pkg")


def test_relative_import_above_the_package_is_refused(tmp_path):
    folder = package(tmp_path, {"__init__.py": "", "a.py": "from .. import b\n"})
    with pytest.raises(ValueError, match="above the package"):
        import_graph(folder, "pkg")


# the entry

@pytest.mark.parametrize("verb", ["sizing", "bench", "prescaler", "crossings"])
def test_each_command_starts_from_the_package_entry(verb):
    run = subprocess.run([sys.executable, "-m", "thalcml", verb, "nokit"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stderr.startswith(f"usage: python -m thalcml {verb}"), run.stderr


@pytest.mark.parametrize("module", ["thalcml.bands", "thalcml.budget", "thalcml.devchar",
                                    "thalcml.draws", "thalcml.edgemove", "thalcml.lockchar",
                                    "thalcml.startup"])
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
