"""xschem views of a cell: symbol, schematic of kit devices, and the netlist xschem makes.

The netlist tests run xschem with the kit's xschemrc; where xschem is missing they fail
(CI installs it), never skip.
"""
import shutil

import pytest

from thalcml.cell import Cell, Device, Rect
from thalcml.xschem import XschemError, netlist, symbol_pins, write_sch, write_sym

PORTS = ["DA", "DB", "GA", "GB", "S", "VSS"]


@pytest.fixture
def xschem_home(tmp_path, monkeypatch):
    """xschem on PATH, and an empty HOME as in CI (netlist makes ~/.xschem)."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH: the netlist tests need it (CI installs it)")
    monkeypatch.setenv("HOME", str(tmp_path / "home"))


def pair(ports=PORTS):
    cell = Cell("pairx")
    for name in ports:
        cell.port(name, Rect("m1", 0, 0, 500, 500), "in" if name == "GA" else "inout")
    # unequal sizes, so that a device given the other's attributes is caught
    cell.devices = [
        Device("MA", "sg13_lv_nmos", {"D": "DA", "G": "GA", "S": "S", "B": "VSS"}, 2.0, 0.13, 2),
        Device("MB", "sg13_lv_nmos", {"D": "DB", "G": "GB", "S": "S", "B": "VSS"}, 4.0, 0.2, 4),
    ]
    return cell


def write_pair(folder, cell):
    write_sym(cell, folder / f"{cell.name}.sym")
    write_sch(cell, folder / f"{cell.name}.sch")
    return folder / f"{cell.name}.sch"


@pytest.mark.parametrize("ports", [PORTS, PORTS[::-1]])
def test_netlist_has_ports_in_order_and_devices(tmp_path, xschem_home, ports):
    sch = write_pair(tmp_path, pair(ports))
    spice = netlist(sch, tmp_path / "out" / "pairx.spice")
    lines = spice.read_text().splitlines()
    assert [ln.split()[2:] for ln in lines if ln.startswith(".subckt")] == [ports]
    devices = {ln.split()[0]: ln.split()[1:] for ln in lines if ln.startswith("X")}
    assert devices == {
        "XMA": ["DA", "GA", "S", "VSS", "sg13_lv_nmos", "w=2u", "l=0.13u", "ng=2", "m=1"],
        "XMB": ["DB", "GB", "S", "VSS", "sg13_lv_nmos", "w=4u", "l=0.2u", "ng=4", "m=1"],
    }
    assert ".ends" in lines


def test_hand_schematic_finds_cell_symbol_on_library_path(tmp_path, xschem_home):
    lib, hand = tmp_path / "build_xschem", tmp_path / "hand"
    lib.mkdir()
    hand.mkdir()
    write_pair(lib, pair())
    # a top level drawn by hand: one pairx, each pin labelled top_<pin> and made a port
    text = "v {xschem version=3.4.4 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    text += "C {pairx.sym} 0 0 0 0 {name=x1}\n"
    for i, (pin, (x, y)) in enumerate(symbol_pins(lib / "pairx.sym").items()):
        text += f"C {{devices/lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{i} lab=top_{pin}}}\n"
        text += f"C {{devices/iopin.sym}} -300 {40 * i} 0 0 {{name=p{i} lab=top_{pin}}}\n"
    (hand / "top.sch").write_text(text)
    with pytest.raises(XschemError, match="top: .*pairx.sym"):
        netlist(hand / "top.sch", tmp_path / "top.spice")
    lines = netlist(hand / "top.sch", tmp_path / "top.spice", lib_dirs=[lib]).read_text()
    assert "x1 " + " ".join(f"top_{p}" for p in PORTS) + " pairx" in lines.splitlines()
    assert ".subckt pairx " + " ".join(PORTS) in lines.splitlines()


@pytest.mark.parametrize("damage", ["garbled", "missing", "empty"])
def test_bad_schematic_fails_and_keeps_earlier_netlist(tmp_path, xschem_home, damage):
    sch = write_pair(tmp_path, pair())
    out = netlist(sch, tmp_path / "pairx.spice")
    before = out.read_bytes()
    if damage == "garbled":
        sch.write_text(sch.read_text() + "C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 {name=MC\n")
    elif damage == "missing":
        sch.unlink()
    else:
        sch.write_text("")
    with pytest.raises(XschemError, match="pairx"):
        netlist(sch, out)
    assert out.read_bytes() == before
    assert sorted(p.name for p in tmp_path.iterdir() if p.name.startswith(".")) == []


def test_missing_xschem_fails(tmp_path, monkeypatch):
    sch = write_pair(tmp_path, pair())
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(XschemError, match="pairx: xschem is not on PATH"):
        netlist(sch, tmp_path / "pairx.spice")


def test_bad_device_fails_and_keeps_earlier_schematic(tmp_path):
    sch = write_pair(tmp_path, pair())
    before = sch.read_text()
    cell = pair()
    cell.devices.append(Device("MC", "nokit_nmos", {"D": "DA"}, 1.0, 0.13))
    with pytest.raises(XschemError, match="MC has model 'nokit_nmos'"):
        write_sch(cell, sch)
    cell.devices[-1] = Device("MC", "sg13_lv_nmos", {"D": "DA", "G": "GA", "S": "S"}, 1.0, 0.13)
    with pytest.raises(XschemError, match=r"MC \(sg13_lv_nmos\) has terminals"):
        write_sch(cell, sch)
    assert sch.read_text() == before


def test_netlist_without_pwd(tmp_path, xschem_home, monkeypatch):
    # a shell started with env -i has no PWD, which the kit's xschemrc reads
    monkeypatch.delenv("PWD", raising=False)
    sch = write_pair(tmp_path, pair())
    assert "XMA DA GA S VSS" in netlist(sch, tmp_path / "pairx.spice").read_text()


def test_lvs_netlist_writes_m_cards(tmp_path, xschem_home):
    sch = write_pair(tmp_path, pair())
    lines = netlist(sch, tmp_path / "pairx.lvs.spice", lvs=True).read_text().splitlines()
    devices = sorted(ln.split()[:6] for ln in lines if ln[:1] in "MX")
    assert devices == [["MMA", "DA", "GA", "S", "VSS", "sg13_lv_nmos"],
                       ["MMB", "DB", "GB", "S", "VSS", "sg13_lv_nmos"]]
