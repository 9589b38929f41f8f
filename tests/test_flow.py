"""The writers and the flow steps on one small cell; bad input loses nothing already built."""
import tomllib
from pathlib import Path

import pytest

import thalcml.__main__ as flow
from thalcml import magic, testcells, xschem
from thalcml.cell import LayoutError
from thalcml.files import FlowError
from thalcml.primitives import pair

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def small():
    return pair("n", 0.5, 0.13, 2, "id")


def test_tcl_reads_as_a_floorplan(small):
    text = magic.tcl(small, "a test")
    lines = text.splitlines()
    assert lines[0].startswith("# pair_id_n_w05_l013_nf2: Magic Tcl")
    assert f"load {small.name} -silent" in lines
    paints = [ln for ln in lines if ln.startswith("box ") and "; paint " in ln]
    assert len(paints) == len(small.shapes)
    comments = [ln for ln in lines if ln.startswith("# place") or ln.startswith("# route")]
    first_route = next(i for i, c in enumerate(comments) if c.startswith("# route"))
    assert all(c.startswith("# place") for c in comments[:first_route])
    labels = [ln.split()[6] for ln in lines if "; label " in ln]
    assert labels == ["DA", "DB", "S", "GA", "GB", "VSS"]


def test_magic_writes_mag_and_gds(small, tmp_path):
    tcl = tmp_path / "tcl" / f"{small.name}.tcl"
    tcl.parent.mkdir()
    tcl.write_text(magic.tcl(small))
    magic.run(small.name, tcl, tmp_path / "mag", tmp_path / "gds", tmp_path / "tmp")
    mag = (tmp_path / "mag" / f"{small.name}.mag").read_text()
    for port in ("DA", "DB", "S", "GA", "GB", "VSS"):
        assert f" {port}\n" in mag or f" {port} " in mag
    assert (tmp_path / "gds" / f"{small.name}.gds").stat().st_size > 1000


def test_magic_failure_keeps_the_earlier_gds(small, tmp_path):
    gds = tmp_path / "gds" / f"{small.name}.gds"
    gds.parent.mkdir()
    gds.write_bytes(b"earlier")
    tcl = tmp_path / f"{small.name}.tcl"
    tcl.write_text(magic.tcl(small).replace("paint ndiff", "paint nokitdiff", 1))
    with pytest.raises(FlowError, match="magic failed"):
        magic.run(small.name, tcl, tmp_path / "mag", tmp_path / "gds", tmp_path / "tmp")
    assert gds.read_bytes() == b"earlier"
    with pytest.raises(FlowError, match="missing"):
        magic.run(small.name, tmp_path / "none.tcl", tmp_path / "mag", tmp_path / "gds",
                  tmp_path / "tmp")


def test_pair_schematic_netlists_as_drawn(small, tmp_path):
    xschem.write_sym(small, tmp_path / f"{small.name}.sym")
    xschem.write_sch(small, tmp_path / f"{small.name}.sch")
    out = xschem.netlist(tmp_path / f"{small.name}.sch", tmp_path / "n.spice")
    lines = [ln.split() for ln in out.read_text().splitlines() if ln[:1] in (".", "X")]
    assert lines[0] == [".subckt", small.name, "DA", "DB", "S", "GA", "GB", "VSS"]
    assert lines[1] == ["XMA", "DA", "GA", "S", "VSS", "sg13_lv_nmos", "w=1u", "l=0.13u",
                        "ng=2", "m=1"]
    assert lines[2][:6] == ["XMB", "DB", "GB", "S", "VSS", "sg13_lv_nmos"]
    assert lines[3] == ["XMD", "S", "S", "S", "VSS", "sg13_lv_nmos", "w=1u", "l=0.13u",
                        "ng=2", "m=1"]


def test_pmos_pair_through_magic_and_xschem(tmp_path):
    c = pair("p", 0.5, 0.13, 2, "id")
    text = magic.tcl(c, "a test")
    assert [ln.split()[6] for ln in text.splitlines() if "; label " in ln] == \
        ["DA", "DB", "S", "GA", "GB", "VDD"]
    assert "port use power" in text.splitlines()[-2]
    tcl = tmp_path / f"{c.name}.tcl"
    tcl.write_text(text)
    magic.run(c.name, tcl, tmp_path / "mag", tmp_path / "gds", tmp_path / "tmp")
    # Magic keeps the PMOS diffusion and the ntap ring in the NWell as drawn
    mag = (tmp_path / "mag" / f"{c.name}.mag").read_text()
    sections = {ln for ln in mag.splitlines() if ln.startswith("<< ")}
    assert {"<< nwell >>", "<< pmos >>", "<< pdiff >>", "<< ntapdiff >>"} <= sections
    assert not sections & {"<< nmos >>", "<< ndiff >>", "<< ptapdiff >>"}
    xschem.write_sym(c, tmp_path / f"{c.name}.sym")
    xschem.write_sch(c, tmp_path / f"{c.name}.sch")
    out = xschem.netlist(tmp_path / f"{c.name}.sch", tmp_path / "p.spice")
    lines = [ln.split() for ln in out.read_text().splitlines() if ln[:1] in (".", "X")]
    assert lines[0] == [".subckt", c.name, "DA", "DB", "S", "GA", "GB", "VDD"]
    assert lines[1] == ["XMA", "DA", "GA", "S", "VDD", "sg13_lv_pmos", "w=1u", "l=0.13u",
                        "ng=2", "m=1"]
    assert lines[3] == ["XMD", "S", "S", "S", "VDD", "sg13_lv_pmos", "w=1u", "l=0.13u",
                        "ng=2", "m=1"]


def test_bad_cell_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    earlier = tmp_path / "build" / "area.tsv"
    earlier.parent.mkdir()
    earlier.write_text("earlier\n")
    monkeypatch.setattr(testcells, "PAIRS", testcells.PAIRS + [dict(mos_type="n", w_um=0.2)])
    with pytest.raises(LayoutError, match="w per finger = 0.2 um"):
        flow.primitives()
    assert earlier.read_text() == "earlier\n"
    assert sorted(p.name for p in (tmp_path / "build").iterdir()) == ["area.tsv"]
    assert flow.main(["primitives"]) == 1


def test_unknown_verb(capsys):
    assert flow.main(["nokit"]) == 2


def test_signoff_lists_the_generated_cells():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert config["library"]["cells"] == [c.name for c in testcells.cells()]


def test_unknown_magic_layer_refused(small):
    from thalcml.cell import Rect
    small.add("a layer of no kit", Rect("nokitdiff", 0, 0, 100, 100))
    with pytest.raises(FlowError, match="nokitdiff is no layer"):
        magic.tcl(small)
