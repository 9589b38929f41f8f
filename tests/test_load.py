"""rppd load strips: geometry against the Rppd rules, bad input, schematic, the EXTBlock step
and the kit's LVS deck on a built strip."""
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from thalcml import extblock, klvs, magic, ringcheck, rules as R, xschem
from thalcml.cell import LayoutError
from thalcml.files import FlowError
from thalcml.primitives import load, pair
from thalcml.primitives.load import HEAD, SPACE, holds_rppd, load_name

FAULT = Path(__file__).parent / "faults" / "delete_ring_segment.py"


def shapes(cell, layer):
    return [r for r in cell.shapes if r.layer == layer]


def test_names_encode_every_parameter():
    assert load_name(1.0, 8.0) == "load_w1_l8_s1"
    assert load_name(1.0, 8.0, 1, "parallel") == "load_w1_l8_s1"
    assert load_name(0.5, 7.0, 2, "series") == "load_w05_l7_s2"
    assert load_name(1.0, 8.0, 2, "parallel") == "load_w1_l8_p2"
    assert load_name(1.0, 8.0, 1, matched_pair=True) == "load_pair_w1_l8_s1"
    assert load(1.0, 8.0, 3, "parallel", True).name == "load_pair_w1_l8_p3"


def test_bodies_heads_and_contacts_by_the_rppd_rules():
    c = load(1.0, 4.0, 2)
    bodies = sorted(shapes(c, "rppd"), key=lambda r: r.x0_nm)
    assert [(b.w_nm, b.h_nm) for b in bodies] == [(1000, 4000)] * 2
    assert bodies[1].x0_nm - bodies[0].x1_nm == SPACE == R.SAL_C + R.SAL_D == 400
    assert HEAD == 200 + 160 + 70
    for b in bodies:
        heads = [r for r in shapes(c, "poly") if r.x0_nm == b.x0_nm]
        assert sorted((h.y0_nm, h.y1_nm) for h in heads) == [(-HEAD, 0), (4000, 4000 + HEAD)]
        cuts = [r for r in shapes(c, "pc") if b.x0_nm <= r.x0_nm < b.x1_nm]
        # three contacts a head in a 1 um head: 3 * 160 + 2 * 180 <= 1000 - 2 * 70
        assert len(cuts) == 6
        for r in cuts:
            # Rppd.c: exactly 200 nm from the SalBlock, whose edge is the body's end
            assert min(abs(r.y0_nm - b.y1_nm), abs(b.y0_nm - r.y1_nm)) == R.RPPD_C
            assert r.x0_nm - b.x0_nm >= R.CNT_D and b.x1_nm - r.x1_nm >= R.CNT_D
            assert any(m.x0_nm <= r.x0_nm and r.x1_nm <= m.x1_nm
                       and r.y0_nm - m.y0_nm >= R.M1_C1 and m.y1_nm - r.y1_nm >= R.M1_C1
                       for m in shapes(c, "m1"))


def test_narrowest_strip_holds_one_contact_a_head():
    c = load(0.5, 7.0)
    assert len(shapes(c, "pc")) == 2
    # the Metal1 pad is as wide as the head, for M1.d
    pads = [m for m in shapes(c, "m1") if m.w_nm == 500]
    assert len(pads) == 2 and all(m.w_nm * m.h_nm >= R.M1_D_NM2 for m in pads)


def test_ports_and_devices():
    single = load(1.0, 8.0)
    assert [p.name for p in single.ports] == ["P", "M", "VSS"]
    assert all(p.rect.layer == "m1" for p in single.ports)
    assert [(d.name, d.model, d.w_um, d.l_um, d.nets) for d in single.devices] == [
        ("R1", "rppd", 1.0, 8.0, {"P": "P", "M": "M", "B": "VSS"})]
    series = load(1.0, 4.0, 3)
    assert [(d.nets["P"], d.nets["M"]) for d in series.devices] == [
        ("P", "J1"), ("J2", "J1"), ("J2", "M")]
    assert [(d.nets["P"], d.nets["M"]) for d in load(1.0, 8.0, 2, "parallel").devices] == [
        ("P", "M"), ("P", "M")]
    pair_load = load(1.0, 8.0, matched_pair=True)
    assert [p.name for p in pair_load.ports] == ["VDD", "Q", "QB", "VSS"]
    assert [(d.name, d.nets["P"], d.nets["M"]) for d in pair_load.devices] == [
        ("RA1", "VDD", "Q"), ("RB1", "VDD", "QB")]


def test_a_pair_mirrors_about_its_centre():
    c = load(1.0, 4.0, 2, matched_pair=True)
    x0, _, x1, _ = c.bbox_nm()
    centre = x0 + x1
    for layer in ("rppd", "poly", "pc", "m1"):
        boxes = {(r.x0_nm, r.y0_nm, r.x1_nm, r.y1_nm) for r in shapes(c, layer)}
        assert boxes == {(centre - b[2], b[1], centre - b[0], b[3]) for b in boxes}, layer
    q = next(p.rect for p in c.ports if p.name == "Q")
    qb = next(p.rect for p in c.ports if p.name == "QB")
    assert (q.w_nm, q.h_nm, q.y0_nm) == (qb.w_nm, qb.h_nm, qb.y0_nm)


# Each parameter just past its rule fails, naming it; the value on the rule passes.
@pytest.mark.parametrize("kw,words", [
    (dict(w_um=0.495), "Rppd.a"),
    (dict(l_um=0.495), "Rppd.e"),
    (dict(w_um=1.0012), "grid"),
    (dict(l_um=8.0012), "grid"),
    (dict(segments=0), "segments = 0"),
    (dict(segments=1.5), "segments = 1.5"),
    (dict(segments=True), "segments = True"),
    (dict(connection="nokit"), "unknown connection 'nokit'"),
    (dict(connection="nokit", segments=1), "unknown connection 'nokit'"),
])
def test_bad_input_names_the_rule(kw, words):
    with pytest.raises(LayoutError, match=words.replace(".", r"\.")):
        load(**(dict(w_um=1.0, l_um=8.0) | kw))


def test_values_on_the_rule_pass():
    assert load(0.5, 0.5).area_um2 > 0
    assert (R.RPPD_A, R.RPPD_E) == (500, 500)


def test_schematic_netlists_for_simulation_and_for_the_kit_deck(tmp_path):
    c = load(1.0, 4.0, 2)
    xschem.write_sym(c, tmp_path / f"{c.name}.sym")
    xschem.write_sch(c, tmp_path / f"{c.name}.sch")
    sim = xschem.netlist(tmp_path / f"{c.name}.sch", tmp_path / "sim.spice")
    lvs = xschem.netlist(tmp_path / f"{c.name}.sch", tmp_path / "lvs.spice", lvs=True)
    sim_lines = [ln.split() for ln in sim.read_text().splitlines() if ln[:1] in (".", "X")]
    assert sim_lines[0] == [".subckt", c.name, "P", "M", "VSS"]
    assert sim_lines[1] == ["XR1", "P", "J1", "VSS", "rppd", "w=1u", "l=4u", "m=1", "b=0"]
    assert sim_lines[2] == ["XR2", "M", "J1", "VSS", "rppd", "w=1u", "l=4u", "m=1", "b=0"]
    # the kit deck reads a number as the value, never an expression
    text = lvs.read_text()
    assert "RR1 P J1 1097.668 $SUB=VSS $[rppd] w=1u l=4u b=0 m=1" in text
    assert "expr" not in text


def test_schematic_refuses_an_rppd_without_its_body(tmp_path):
    c = load(1.0, 8.0)
    c.devices[0] = replace(c.devices[0], nets={"P": "P", "M": "M"})
    with pytest.raises(xschem.XschemError, match=r"R1 \(rppd\) has terminals \['M', 'P'\], "
                                                  r"the symbol needs \['B', 'M', 'P'\]"):
        xschem.write_sch(c, tmp_path / f"{c.name}.sch")
    assert not (tmp_path / f"{c.name}.sch").exists()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("load")
    cell = load(1.0, 4.0, 2)
    tcl = folder / f"{cell.name}.tcl"
    tcl.write_text(magic.tcl(cell))
    magic.run(cell.name, tcl, folder, folder, folder / "tmp", amend=extblock.add)
    xschem.write_sym(cell, folder / f"{cell.name}.sym")
    xschem.write_sch(cell, folder / f"{cell.name}.sch")
    lvs = xschem.netlist(folder / f"{cell.name}.sch", folder / "lvs.spice", lvs=True)
    return cell, folder / f"{cell.name}.gds", lvs


def regions(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    return {name: db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()
            for name, spec in (("GatPoly", (5, 0)), ("PolyRes", (128, 0)), ("pSD", (14, 0)),
                               ("SalBlock", (28, 0)), ("EXTBlock", (111, 0)), ("Cont", (6, 0)))}


def enclosed_by(inner, outer, nm):
    return (inner.sized(nm) - outer).is_empty()


def test_built_strip_meets_the_rppd_rules(built):
    cell, gds, _ = built
    r = regions(gds)
    assert r["PolyRes"].count() == 2
    resistor = r["GatPoly"].interacting(r["PolyRes"]) + r["PolyRes"]
    assert enclosed_by(resistor, r["pSD"], R.RPPD_B)
    assert enclosed_by(resistor, r["EXTBlock"], R.RPPD_D)
    assert not enclosed_by(resistor, r["EXTBlock"], R.RPPD_D + 5)
    assert enclosed_by(r["PolyRes"], r["SalBlock"], 0)
    # Rppd.c: every contact on the heads exactly 200 nm from the SalBlock
    heads = r["Cont"].interacting(r["GatPoly"])
    assert heads.count() == 12
    assert (heads & r["SalBlock"].sized(R.RPPD_C)).is_empty()
    assert heads.interacting(r["SalBlock"].sized(R.RPPD_C + 5)).count() == 12


def test_kit_lvs_deck_matches_a_series_strip(built, tmp_path):
    cell, gds, lvs = built
    assert klvs.MATCH in klvs.run(cell.name, gds, lvs, tmp_path / "run").read_text()


def test_kit_lvs_deck_refuses_a_wrong_length(built, tmp_path):
    cell, gds, lvs = built
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(lvs.read_text().replace("w=1u l=4u", "w=1u l=3.5u", 1))
    assert wrong.read_text() != lvs.read_text()
    with pytest.raises(klvs.LvsError, match="don't match"):
        klvs.run(cell.name, gds, wrong, tmp_path / "run")


def test_kit_lvs_deck_refuses_a_strip_without_extblock(built, tmp_path):
    cell, gds, lvs = built
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layout.layer(111, 0)).clear()
    bare = tmp_path / f"{cell.name}.gds"
    layout.write(str(bare))
    with pytest.raises(klvs.LvsError, match="don't match"):
        klvs.run(cell.name, bare, lvs, tmp_path / "run")


def test_extblock_refuses_a_gds_without_rppd_and_keeps_it(small_pair, tmp_path):
    assert not holds_rppd(pair("n", 0.5, 0.13, 2, "id")) and holds_rppd(load())
    name, built_gds, _ = small_pair
    gds = tmp_path / f"{name}.gds"
    gds.write_bytes(built_gds.read_bytes())
    before = gds.read_bytes()
    with pytest.raises(FlowError, match="holds no rppd body"):
        extblock.add(gds)
    assert gds.read_bytes() == before
    assert sorted(p.name for p in tmp_path.iterdir() if p.name.startswith(".")) == []


def test_a_failed_extblock_step_keeps_the_earlier_gds(tmp_path):
    c = pair("n", 0.5, 0.13, 2, "id")
    tcl = tmp_path / f"{c.name}.tcl"
    tcl.write_text(magic.tcl(c))
    (tmp_path / "gds").mkdir()
    earlier = tmp_path / "gds" / f"{c.name}.gds"
    earlier.write_bytes(b"earlier")
    with pytest.raises(FlowError, match="holds no rppd body"):
        magic.run(c.name, tcl, tmp_path / "mag", tmp_path / "gds", tmp_path / "tmp",
                  amend=extblock.add)
    assert earlier.read_bytes() == b"earlier"


def test_extblock_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(FlowError, match="no such file"):
        extblock.add(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds")
    with pytest.raises(FlowError, match="not a GDS"):
        extblock.add(garbled)
    assert extblock.main([str(garbled)]) == 1
    assert extblock.main([]) == 2


def test_extblock_twice_changes_nothing(built, tmp_path):
    _, gds, _ = built
    copy = tmp_path / "copy.gds"
    copy.write_bytes(gds.read_bytes())
    first = regions(copy)["EXTBlock"]
    assert extblock.add(copy) == 2
    assert (regions(copy)["EXTBlock"] ^ first).is_empty()


def test_ring_check_judges_the_ring_of_a_load(built, tmp_path):
    # The guard-ring check looks for MOS gates and refuses a cell without them, so a load
    # cell whose ring has lost a side passes every check the flow runs on it.
    _, gds, _ = built
    cut = tmp_path / "cut.gds"
    cut.write_bytes(gds.read_bytes())
    subprocess.run([sys.executable, str(FAULT), str(cut), "left"], check=True)
    assert any("open on the left side" in f for f in ringcheck.check(cut))
