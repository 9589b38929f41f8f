"""The kit's KLayout LVS deck on a small pair, and the cases it must refuse."""
import pytest

from thalcml import klvs


@pytest.fixture
def built(small_pair):
    return small_pair


def test_pair_matches(built, tmp_path):
    name, gds, lvs = built
    log = klvs.run(name, gds, lvs, tmp_path / "run")
    assert klvs.MATCH in log.read_text()


def test_netlist_without_the_dummies_fails(built, tmp_path):
    name, gds, lvs = built
    cut = tmp_path / "cut.spice"
    cut.write_text("".join(ln for ln in lvs.read_text().splitlines(True)
                           if not ln.startswith("MMD")))
    with pytest.raises(klvs.LvsError, match="don't match"):
        klvs.run(name, gds, cut, tmp_path / "run")


def test_wrong_width_fails(built, tmp_path):
    name, gds, lvs = built
    wide = tmp_path / "wide.spice"
    wide.write_text(lvs.read_text().replace("MMA DA GA S VSS sg13_lv_nmos w=1u",
                                            "MMA DA GA S VSS sg13_lv_nmos w=2u"))
    assert wide.read_text() != lvs.read_text()
    with pytest.raises(klvs.LvsError, match="don't match"):
        klvs.run(name, gds, wide, tmp_path / "run")


def test_garbled_netlist_fails(built, tmp_path):
    name, gds, _ = built
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt\nMMA DA (\n")
    with pytest.raises(klvs.LvsError, match=name):
        klvs.run(name, gds, garbled, tmp_path / "run")


def test_missing_files_fail(built, tmp_path):
    name, gds, lvs = built
    with pytest.raises(klvs.LvsError, match="layout .* is missing"):
        klvs.run(name, tmp_path / "none.gds", lvs, tmp_path / "run")
    with pytest.raises(klvs.LvsError, match="LVS netlist .* is missing"):
        klvs.run(name, gds, tmp_path / "none.spice", tmp_path / "run")


def test_missing_klayout_fails(built, tmp_path, monkeypatch):
    name, gds, lvs = built
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(klvs.LvsError, match="klayout is not on PATH"):
        klvs.run(name, gds, lvs, tmp_path / "run")
