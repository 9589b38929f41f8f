"""The mirror arrays: interleaving read back from the drawn cell, schematic, and bad input."""
import importlib
from fractions import Fraction

import pytest

from thalcml import testcells
from thalcml.cell import LayoutError
from thalcml.primitives import mirror
from thalcml.primitives.mirror import unit_order


def drain_regions(cell):
    """Net -> x centres of the drain regions it owns, read from the Metal1 straps that sit on
    the diffusion and the Metal2 track each one lands on through its Via1."""
    diff = next(r for r in cell.shapes if r.layer in ("ndiff", "pdiff"))
    straps = [r for r in cell.shapes if r.layer == "m1" and r.y0_nm < diff.y1_nm
              and r.y1_nm > diff.y0_nm and diff.x0_nm <= r.x0_nm and r.x1_nm <= diff.x1_nm]
    vias = [r for r in cell.shapes if r.layer == "via1"]
    owner = {}
    for port in cell.ports:
        track = port.rect
        for s in straps:
            landed = [v for v in vias if s.x0_nm <= v.x0_nm and v.x1_nm <= s.x1_nm
                      and s.y0_nm <= v.y0_nm and v.y1_nm <= s.y1_nm
                      and track.y0_nm <= v.y0_nm and v.y1_nm <= track.y1_nm]
            if landed:
                owner.setdefault(port.name, []).append((s.x0_nm + s.x1_nm) // 2)
    return owner, Fraction(diff.x0_nm + diff.x1_nm, 2)


@pytest.mark.parametrize("params", testcells.MIRRORS)
def test_every_branch_centroid_is_the_strip_centre(params):
    cell = mirror(**params)
    owner, centre = drain_regions(cell)
    ratios = [1] + params["ratios"]
    branches = ["G"] + [f"D{k}" for k in range(1, len(ratios))]
    # every unit owns one drain region: the reference's units, and N times as many per output
    for net, n in zip(branches, ratios):
        assert len(owner[net]) == n * params["units"], net
        assert Fraction(sum(owner[net]), len(owner[net])) == centre, net


def test_unit_orders():
    r, a, b = 0, 1, 2
    # 1:1:2 with two reference units: B R A B B A R B
    assert unit_order([2, 2, 4]) == [b, r, a, b, b, a, r, b]
    assert unit_order([2, 4]) == [a, r, a, a, r, a]
    # an odd branch takes the centre
    assert unit_order([1, 4]) == [a, a, r, a, a]
    assert unit_order([3, 6]) == [a, r, a, a, r, a, a, r, a]


def test_an_unbalanced_order_is_found(monkeypatch):
    # the centroid reading on a row drawn R R A A B B B B: every centroid is off the centre
    module = importlib.import_module("thalcml.primitives.mirror")
    monkeypatch.setattr(module, "unit_order", lambda counts: [0, 0, 1, 1, 2, 2, 2, 2])
    owner, centre = drain_regions(mirror("n", 1.0, 0.5, [1, 2], units=2))
    assert [len(owner[net]) for net in ("G", "D1", "D2")] == [2, 2, 4]
    assert all(Fraction(sum(owner[net]), len(owner[net])) != centre
               for net in ("G", "D1", "D2"))


def test_mirror_devices_and_ports():
    c = mirror("n", 1.0, 0.5, [1, 2], units=2)
    assert c.name == "mirror_n_w1_l05_u2_r1_1_2"
    assert [p.name for p in c.ports] == ["D1", "D2", "G", "S", "VSS"]
    assert all(p.rect.layer in ("m1", "m2") for p in c.ports)
    assert [(d.name, d.w_um, d.ng, d.m, d.nets) for d in c.devices] == [
        ("MR", 4.0, 4, 1, {"D": "G", "G": "G", "S": "S", "B": "VSS"}),
        ("M1", 4.0, 4, 1, {"D": "D1", "G": "G", "S": "S", "B": "VSS"}),
        ("M2", 8.0, 8, 1, {"D": "D2", "G": "G", "S": "S", "B": "VSS"}),
        ("MD", 2.0, 2, 1, {"D": "S", "G": "S", "S": "S", "B": "VSS"})]
    p = mirror("p", 0.5, 1.0, [2], units=2, dummies=0)
    assert p.name == "mirror_p_w05_l1_u2_r1_2_d0"
    assert [pt.name for pt in p.ports] == ["D1", "G", "S", "VDD"]
    assert [(d.name, d.model, d.w_um, d.ng) for d in p.devices] == [
        ("MR", "sg13_lv_pmos", 2.0, 4), ("M1", "sg13_lv_pmos", 4.0, 8)]
    assert mirror("n", 1.0, 1.0, [4], units=1, dummies=2).devices[-1].ng == 4


# Each parameter just past its rule fails, naming what is wrong.
@pytest.mark.parametrize("kw,words", [
    (dict(ratios=[]), "at least one output: ratios is empty"),
    (dict(ratios=[0]), "ratio of output 1 = 0 is under 1"),
    (dict(ratios=[2, -1]), "ratio of output 2 = -1 is under 1"),
    (dict(ratios=[1.5]), "ratio of output 1 = 1.5 is not a whole number"),
    (dict(ratios=[2, "3"]), "ratio of output 2 = '3' is not a whole number"),
    (dict(ratios=[True]), "ratio of output 1 = True is not a whole number"),
    (dict(ratios="12"), "ratios = '12' is not a list of output ratios"),
    (dict(ratios=3), "ratios = 3 is not a list of output ratios"),
    (dict(units=0), "units = 0 is under 1"),
    (dict(units=1.5), "units = 1.5 is not a whole number"),
    (dict(dummies=-1), "dummies = -1 is under 0"),
    (dict(units=1, ratios=[1]), "R and output 1 have odd unit counts"),
    (dict(units=1, ratios=[2, 3]), "R and output 2 have odd unit counts"),
    (dict(w_um=0.295), "w per finger = 0.295 um is under 0.3 um"),
    (dict(w_um=1.0012), "grid"),
    (dict(l_um=0.125), "l = 0.125 um is under Gat.a1"),
    (dict(mos_type="p", l_um=0.125), "l = 0.125 um is under Gat.a2"),
    (dict(mos_type="nokit"), "unknown device type 'nokit'"),
])
def test_bad_input_names_what_is_wrong(kw, words):
    args = dict(mos_type="n", w_um=1.0, l_um=0.5, ratios=[1, 2], units=2) | kw
    with pytest.raises(LayoutError, match=words.replace(".", r"\.").replace("(", r"\(")):
        mirror(**args)


def test_values_on_the_rule_pass():
    assert mirror("n", 0.30, 0.13, [1], units=2).area_um2 > 0
    assert mirror("p", 0.30, 0.13, [2], units=1, dummies=0).area_um2 > 0
    assert mirror("n", 1.0, 0.5, [2.0], units=1).name == "mirror_n_w1_l05_u1_r1_2"
