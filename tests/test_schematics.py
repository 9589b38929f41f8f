"""The SCL latch and the MS-DFF as drawn in xschem/: their netlists against the
architecture's tables, and one latch at its operating point in ngspice."""
import re
import shutil
from pathlib import Path

import pytest

import thalcml.__main__ as flow
from thalcml import sizing
from thalcml.spice import CORNERS, simulate

ROOT = Path(__file__).resolve().parent.parent
LATCH_PORTS = ["D", "DB", "CK", "CKB", "Q", "QB", "VB1", "VB2", "VDD", "VSS"]
MSDFF_PORTS = ["CK", "CKB", "I", "IB", "Q", "QB", "VB1", "VB2", "VDD", "VSS"]
SHIFT_PORTS = ["CLK", "CLKB", "CK", "CKB", "CB", "VDD", "VSS"]
PRESCALER_PORTS = ["CLK", "CLKB", "VCNT", "I", "IB", "Q", "QB", "VDD", "VSS"]

# device -> (drain, gate, source, w, l, ng), the kit nmos pin order d g s b; the sizes are
# those of thalcml.sizing (k unit fingers in M3/M6, one in M4/M5, four fingers in each pair)
SIZES = sizing.closed()
CLOCK = (f"{SIZES.w_clock_um:g}u", "0.13u", f"{SIZES.k}")
UNIT = (f"{SIZES.w_unit_um:g}u", "0.13u", "1")
PAIR = (f"{SIZES.w_pair_um:g}u", "0.13u", "4")
NMOS = {
    "M1": ("t1", "VB1", "VSS", "24u", "0.5u", "12"),
    "M2": ("t2", "VB2", "VSS", "24u", "0.5u", "12"),
    "M3": ("a", "CK", "t1") + CLOCK,
    "M4": ("b", "CKB", "t1") + UNIT,
    "M5": ("a", "CK", "t2") + UNIT,
    "M6": ("b", "CKB", "t2") + CLOCK,
    "M7": ("QB", "D", "a") + PAIR,
    "M8": ("Q", "DB", "a") + PAIR,
    "M9": ("QB", "Q", "b") + PAIR,
    "M10": ("Q", "QB", "b") + PAIR,
}
LOADS = {"RL1": "Q", "RL2": "QB"}

# latch pin -> net, in the master and in the slave
MASTER = dict(zip(LATCH_PORTS, ["QB", "Q", "CK", "CKB", "I", "IB", "VB1", "VB2", "VDD", "VSS"]))
SLAVE = dict(zip(LATCH_PORTS, ["I", "IB", "CKB", "CK", "Q", "QB", "VB1", "VB2", "VDD", "VSS"]))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A copy of xschem/ netlisted by `python -m thalcml schematics`, as in the build."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH: the schematic tests need it (CI installs it)")
    folder = tmp_path_factory.mktemp("schematics")
    shutil.copytree(ROOT / "xschem", folder / "xschem")
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(folder)
        mp.setenv("HOME", str(folder / "home"))
        assert flow.main(["schematics"]) == 0
    return folder


def subcircuits(path):
    """Subcircuit name -> (ports, {instance: [nets and model, then parameters]})."""
    text = re.sub(r"\n\+", " ", path.read_text())
    found = {}
    for m in re.finditer(r"^\.subckt (\S+) (.*?)\n(.*?)^\.ends", text, re.M | re.S | re.I):
        lines = [ln.split() for ln in m.group(3).splitlines() if ln.strip() and ln[0] not in "*."]
        found[m.group(1)] = (m.group(2).split(), {ln[0]: ln[1:] for ln in lines})
    return found


def test_ports_in_interface_order(built):
    netlist = built / "build" / "netlist"
    assert subcircuits(netlist / "scl_latch.spice")["scl_latch"][0] == LATCH_PORTS
    assert subcircuits(netlist / "msdff.spice")["msdff"][0] == MSDFF_PORTS
    assert subcircuits(netlist / "clock_shift.spice")["clock_shift"][0] == SHIFT_PORTS
    assert subcircuits(netlist / "prescaler.spice")["prescaler"][0] == PRESCALER_PORTS


def test_latch_devices_sizes_and_connections(built):
    _, devices = subcircuits(built / "build" / "netlist" / "scl_latch.spice")["scl_latch"]
    assert sorted(devices) == sorted(f"X{n}" for n in list(NMOS) + list(LOADS))
    for name, (drain, gate, source, w, l, ng) in NMOS.items():
        assert devices[f"X{name}"] == [drain, gate, source, "VSS", "sg13_lv_nmos", f"w={w}",
                                       f"l={l}", f"ng={ng}", "m=1"], name
    for name, net in LOADS.items():
        assert devices[f"X{name}"] == ["VDD", net, "VSS", "rppd", "w=1u", f"l={SIZES.rl_l_um:g}u", "m=1",
                                          "b=0"]
    # k = W3/W4 = W6/W5
    width = {n: float(devices[f"X{n}"][5].removeprefix("w=").rstrip("u")) for n in NMOS}
    assert width["M3"] / width["M4"] == width["M6"] / width["M5"] == SIZES.k


def test_msdff_holds_two_latches_wired_as_master_and_slave(built):
    found = subcircuits(built / "build" / "netlist" / "msdff.spice")
    _, instances = found["msdff"]
    assert {n: v[-1] for n, v in instances.items()} == {"xmaster": "scl_latch",
                                                        "xslave": "scl_latch"}
    assert instances["xmaster"][:-1] == [MASTER[p] for p in LATCH_PORTS]
    assert instances["xslave"][:-1] == [SLAVE[p] for p in LATCH_PORTS]
    assert not any("=" in word for v in instances.values() for word in v)
    # the symbol's format drops an m= attribute, so the drawing itself is read for it
    drawn = re.findall(r"^C \{scl_latch\.sym\} [^{]*\{([^}]*)\}",
                       (built / "xschem" / "msdff.sch").read_text(), re.M)
    assert len(drawn) == 2 and not any(re.search(r"\bm\s*=", a) for a in drawn), drawn
    # the latch travels with the flip-flop, so a deck needs msdff.spice alone
    assert found["scl_latch"][0] == LATCH_PORTS


@pytest.mark.parametrize("damage", ["garbled", "missing"])
def test_bad_schematic_fails_and_keeps_earlier_netlists(built, tmp_path, monkeypatch, capsys,
                                                        damage):
    shutil.copytree(built / "xschem", tmp_path / "xschem")
    shutil.copytree(built / "build" / "netlist", tmp_path / "build" / "netlist")
    before = {p.name: p.read_bytes() for p in (tmp_path / "build" / "netlist").iterdir()}
    latch = tmp_path / "xschem" / "scl_latch.sch"
    if damage == "garbled":
        latch.write_text(latch.read_text() + "C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 {name=M11\n")
    else:
        latch.unlink()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    assert flow.main(["schematics"]) == 1
    assert "scl_latch" in capsys.readouterr().err
    after = {p.name: p.read_bytes() for p in (tmp_path / "build" / "netlist").iterdir()}
    assert after == before


def operating_point(built, run_dir):
    """One latch at tt, its clock and data held, its tails mirrored from 70 and 80 uA."""
    netlist = built / "build" / "netlist" / "scl_latch.spice"
    _, devices = subcircuits(netlist)["scl_latch"]
    tail = " ".join(devices["XM1"][4:])
    deck = f"""* latch operating point
vdd vdd 0 {{vdd}}
vrl vdd vdd_latch 0
vd d 0 {{vdd-0.16+0.1}}
vdb db 0 {{vdd-0.16-0.1}}
vck ck 0 {{0.73+0.1}}
vckb ckb 0 {{0.73-0.1}}
ib1 vdd vb1 70u
ib2 vdd vb2 80u
xd1 vb1 vb1 0 0 {tail}
xd2 vb2 vb2 0 0 {tail}
x1 d db ck ckb q qb vb1 vb2 vdd_latch 0 scl_latch
.control
op
let irl_ua = i(vrl)*1e6
let t1 = v(x1.t1)
let t2 = v(x1.t2)
let a = v(x1.a)
let b = v(x1.b)
let q = v(q)
let qb = v(qb)
print irl_ua t1 t2 a b q qb
.endc
"""
    figures = simulate(deck, run_dir, CORNERS["tt"], include=[netlist]).measures
    assert sorted(figures) == ["a", "b", "irl_ua", "q", "qb", "t1", "t2"], figures
    print(", ".join(f"{k} = {v:.4g}" for k, v in figures.items()))
    return figures


@pytest.fixture(scope="module")
def op(built, tmp_path_factory):
    return operating_point(built, tmp_path_factory.mktemp("latch_op"))


def test_latch_tail_nodes_at_operating_point(op):
    assert op["t1"] >= 0.15 and op["t2"] >= 0.15


def test_latch_current_at_operating_point(op):
    # the two tails copy 70 + 80 uA from diodes of their own size
    assert op["irl_ua"] == pytest.approx(150, rel=0.05)


def test_prescaler_instances_and_named_bias_nets(built):
    _, devices = subcircuits(built / "build" / "netlist" / "prescaler.spice")["prescaler"]
    assert devices == {
        "xshift": ["CLK", "CLKB", "CK", "CKB", "VCK", "VDD", "VSS", "clock_shift"],
        "xdff": ["CK", "CKB", "I", "IB", "Q", "QB", "VB1", "VB2", "VDD", "VSS", "msdff"],
        "xbias": ["VCNT", "VCK", "VB1", "VB2", "VGREF", "VDD", "VSS", "bias"],
    }
