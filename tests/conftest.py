"""A failing test stays in as a listed miss: a row `thalcml:miss:TEST` in signoff/pending
marks the test whose id ends in TEST as an expected failure that must fail (strict xfail);
once it passes, the row must be removed."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

import thalcml.__main__ as flow
from thalcml import magic, xschem
from thalcml.files import kit_path
from thalcml.primitives import pair

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"


def listed_misses(path: Path = PENDING) -> dict:
    misses = {}
    for line in path.read_text().splitlines():
        if line.startswith("thalcml:miss:"):
            key, _, reason = line.partition(" ")
            misses[key.removeprefix("thalcml:miss:")] = reason.strip()
    return misses


def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    for item in items:
        for test, reason in misses.items():
            if item.nodeid.endswith(test) or item.name == test:
                item.add_marker(pytest.mark.xfail(reason=f"listed miss: {reason}", strict=True))


@pytest.fixture(scope="session")
def small_pair(tmp_path_factory):
    """(name, GDS, LVS netlist) of a small NMOS pair, laid out by Magic and netlisted by xschem."""
    folder = tmp_path_factory.mktemp("small_pair")
    cell = pair("n", 0.5, 0.13, 2, "id")
    tcl = folder / f"{cell.name}.tcl"
    tcl.write_text(magic.tcl(cell))
    magic.run(cell.name, tcl, folder, folder, folder / "tmp")
    xschem.write_sym(cell, folder / f"{cell.name}.sym")
    xschem.write_sch(cell, folder / f"{cell.name}.sch")
    lvs = xschem.netlist(folder / f"{cell.name}.sch", folder / "lvs.spice", lvs=True)
    return cell.name, folder / f"{cell.name}.gds", lvs


def ngspice_on_stand_ins(deck, folder, stand_ins, header=".param vdd=1.2"):
    """Run a bench deck in FOLDER as signoff would, its cells replaced by stand-in subcircuits
    (with HEADER after the title line); return the finished process."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, rest = Path(deck).read_text().split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{header}\n{stand_ins}\n{rest}")
    shutil.copy(kit_path("libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, PDK="ihp-sg13g2"),
                          stdin=subprocess.DEVNULL)


@pytest.fixture
def kit_with_activ_only(tmp_path, monkeypatch):
    """The kit's layer map replaced by one that holds Activ.drawing alone."""
    from thalcml import gds
    lyp = tmp_path / "nokit.lyp"
    lyp.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                   "<source>1/0</source></properties></layer-properties>")
    monkeypatch.setattr(gds, "kit_path", lambda rel: lyp)
    gds.layer_sources.cache_clear()
    yield
    gds.layer_sources.cache_clear()


def netlisted(folder: Path, patch: Path | None = None) -> Path:
    """build/netlist of a copy of xschem/ in FOLDER, with PATCH applied, netlisted by
    `python -m thalcml schematics`."""
    shutil.copytree(ROOT / "xschem", folder / "xschem")
    if patch is not None:
        subprocess.run(["git", "apply", str(patch)], cwd=folder, check=True)
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(folder)
        mp.setenv("HOME", str(folder / "home"))
        assert flow.main(["schematics"]) == 0
    return folder / "build" / "netlist"
