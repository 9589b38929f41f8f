"""The area plan on the drawn prescaler netlist and on small netlists written here: groups
against direct generator calls, the MIM and rhigh areas by hand, the placement factors, and the
netlists it must refuse."""
import pytest

from thalcml import areaplan
from thalcml.areaplan import AreaPlanError, Group
from thalcml.primitives import load, mirror, pair


@pytest.fixture(scope="module")
def netlist():
    path = areaplan.NETLIST
    if not path.is_file():
        pytest.fail(f"{path} is missing: make schematics writes it")
    return path.read_text()


@pytest.fixture(scope="module")
def today(netlist):
    return areaplan.plan(netlist, "prescaler.spice")


def row_of(p, block, group):
    found = [r for r in p.rows if r.block == block and r.group == group]
    assert len(found) == 1, f"{block}/{group}: {len(found)} rows"
    return found[0]


def changed(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


# groups against their generators

def test_coupling_pair_is_the_direct_pair_call(netlist, today):
    # M7 and M8 are drawn w=6u (total) in 4 fingers: 1.5 um a finger
    assert "XM7 QB D a VSS sg13_lv_nmos w=6u l=0.13u ng=4 m=1" in netlist
    r = row_of(today, "scl_latch", "coupling pair")
    assert r.devices == ("M7", "M8")
    assert r.call == 'pair("n", 1.5, 0.13, 4, style="cc")'
    assert r.area_um2 == pair("n", 1.5, 0.13, 4, style="cc").area_um2
    assert r.note == ""


def test_tails_are_the_direct_mirror_call(today):
    r = row_of(today, "scl_latch", "tails")
    assert r.area_um2 == mirror("n", 2, 0.5, ratios=[1], units=6).area_um2


def test_one_finger_devices_enter_a_mirror_at_half_width(today):
    # MPF, MPD and MPV are one 1 um finger each: a unit of two 0.5 um fingers; with MP2 and MP1 at
    # one unit each, two branches would be odd, so each takes two units
    r = row_of(today, "bias", "reference mirror")
    assert r.devices == ("MPF", "MPD", "MPV", "MP2", "MP1", "MPZ", "MPT")
    assert r.call.startswith('mirror("p", 0.5, 1, ratios=[1, 1, 1, 1, 1, 5], units=2)')
    assert r.note == "gate width 22 um for 19 um drawn"


def test_bias_groups_share_one_ring_of_each_kind(today):
    bias = [r for r in today.rows if r.block == "bias"]
    rings = [r for r in bias if r.kind == "ring"]
    assert [r.group for r in rings] == ["one ptap ring", "one ntap ring"]
    ptap, ntap = rings
    # MZ keeps its own ring, in an NWell on its source
    own = [r for r in bias if "NWell on its source" in r.note]
    assert [r.devices for r in own] == [("MZ",)] and own[0].call == 'row("p", 3, 1.8, 1)'
    bias = [r for r in bias if r not in own]
    n_cores = sum(r.area_um2 for r in bias if r.kind != "ring"
                  and ('("n"' in r.call or r.call.startswith("load(")))
    p_cores = sum(r.area_um2 for r in bias if r.kind != "ring" and '("p"' in r.call)
    # R2 (rhigh) and R3 (rsil) have no ring
    unringed = [r for r in bias if r.kind in ("rhigh", "rsil")]
    assert [r.devices for r in unringed] == [("R3",), ("R2",)]
    assert ptap.call == f"ring around a square of {n_cores:.1f} um2"
    assert ntap.call == f"ring around a square of {p_cores:.1f} um2"
    assert today.block_um2("bias") == pytest.approx(
        n_cores + p_cores + ptap.area_um2 + ntap.area_um2 + own[0].area_um2
        + sum(r.area_um2 for r in unringed))


def test_core_is_the_cell_less_its_ring():
    for kind, net in (("ptap", "VSS"), ("ntap", "VDD")):
        cell = areaplan.ring(areaplan.square(7000), kind, net)
        assert areaplan.core_um2(cell, kind) == pytest.approx(49.0)
    # a ptap ring grows a core by its 400 nm margin, 300 nm tap and 30 nm pSD a side; an
    # ntap ring by the margin, the tap and 240 nm of NWell
    assert areaplan.ring_growth_nm("ptap") == 2 * (400 + 300 + 30)
    assert areaplan.ring_growth_nm("ntap") == 2 * (400 + 300 + 240)


def test_core_of_an_atom_row_is_its_drawing():
    core = areaplan.Cell("core")
    core.place(areaplan.D.mos_row("n", 1, 0.13, ["S", "G", "G", "S"],
                                  ["S", "S", "D", "S", "S"]).cell, 0, 0)
    x0, y0, x1, y1 = core.bbox_nm()
    ringed = areaplan.ring(core, "ptap", "VSS")
    assert areaplan.core_um2(ringed, "ptap") == pytest.approx((x1 - x0) * (y1 - y0) / 1e6)


def test_latches_count_twice(today):
    assert today.counts["scl_latch"] == 2 and today.counts["bias"] == 1
    assert today.device_um2 == pytest.approx(2 * today.block_um2("scl_latch")
                                             + today.block_um2("bias")
                                             + today.block_um2("clock_shift"))


# areas from rule geometry, by hand

def test_mim_area_by_hand(today):
    # 22 um square with Metal5 0.6 um past it on each side: 23.2 um square
    mims = [r for r in today.rows if r.kind == "mim"]
    assert [r.devices for r in mims] == [("C1",), ("C2",)]
    for r in mims:
        assert r.area_um2 == pytest.approx(538.24, abs=1e-9)
    assert today.mim_um2 == pytest.approx(1076.48, abs=1e-9)


def test_rhigh_area_by_hand(today):
    # 0.5 um x 60 um body, 0.43 um heads, 0.18 um of implant past the poly:
    # (0.5 + 0.36) x (60 + 0.86 + 0.36)
    r = row_of(today, "clock_shift", "clock bias resistor")
    assert r.area_um2 == pytest.approx(0.86 * 61.22, abs=1e-9)


def test_rsil_area_by_hand(today):
    # 0.5 um x 200 um body, 0.35 um heads, 0.18 um of EXTBlock past the poly:
    # (0.5 + 0.36) x (200 + 0.7 + 0.36)
    r = row_of(today, "bias", "reference resistor, rsil")
    assert r.area_um2 == pytest.approx(0.86 * 201.06, abs=1e-9)


@pytest.mark.parametrize("w_nm,l_nm,fails", [
    (75_000, 75_000, False), (75_000, 75_005, True),      # MIM.g, 5625 um2
    (1_140, 10_000, False), (1_135, 10_000, True)])       # MIM.a, 1.14 um
def test_mim_limits(w_nm, l_nm, fails):
    if fails:
        with pytest.raises(areaplan.LayoutError, match="MIM"):
            areaplan.mim_um2(w_nm, l_nm)
    else:
        areaplan.mim_um2(w_nm, l_nm)


@pytest.mark.parametrize("w_nm,l_nm,rule", [(495, 10_000, "Rhi.a"), (500, 495, "Rhi.f")])
def test_rhigh_under_its_rules_fails(w_nm, l_nm, rule):
    with pytest.raises(areaplan.LayoutError, match=rule):
        areaplan.rhigh_um2(w_nm, l_nm)
    areaplan.rhigh_um2(500, 10_000)


@pytest.mark.parametrize("w_nm,l_nm,rule", [(495, 10_000, "Rsil.a"), (500, 495, "Rsil.f")])
def test_rsil_under_its_rules_fails(w_nm, l_nm, rule):
    with pytest.raises(areaplan.LayoutError, match=rule):
        areaplan.rsil_um2(w_nm, l_nm)
    areaplan.rsil_um2(500, 500)


# the factors, on a made-up two-group netlist

TINY = """* two groups
.subckt tiny A B VDD VSS
XR1 VDD A VSS rppd w=1u l=8u m=1 b=0
XR2 VDD B VSS rppd w=1u l=8u m=1 b=0
XC1 A B cap_cmim w={side}e-6 l={side}e-6 m=1
.ends
"""
TINY_PLAN = {"tiny": (Group("loads", "load", ("R1", "R2")), Group("capacitor", "mim", ("C1",)))}


def tiny(side):
    return areaplan.plan(TINY.format(side=side), "tiny.spice", groups=TINY_PLAN, top="tiny",
                         shared=())


def test_load_pair_of_the_made_up_netlist():
    assert load(1, 8, matched_pair=True).area_um2 == pytest.approx(39.8352, abs=1e-9)


@pytest.mark.parametrize("side,beside,over", [
    # MIM 10 um: 11.2 x 11.2 = 125.44 um2, more than 1.6 x 39.8352 = 63.73632, so over the
    # circuit the MIM alone sets the block
    (10, 1.6 * (39.8352 + 125.44), 125.44),
    # MIM 3 um: 4.2 x 4.2 = 17.64 um2, less than 63.73632, so the rest sets it
    (3, 1.6 * (39.8352 + 17.64), 63.73632)])
def test_factor_1_6_by_hand(side, beside, over):
    p = tiny(side)
    assert p.device_um2 == pytest.approx(beside / 1.6, abs=1e-9)
    assert p.beside_um2(1.6) == pytest.approx(beside, abs=1e-9)
    assert p.over_um2(1.6) == pytest.approx(over, abs=1e-9)


def test_factor_1_3_by_hand():
    p = tiny(10)
    assert p.beside_um2(1.3) == pytest.approx(1.3 * 165.2752, abs=1e-9)
    assert p.over_um2(1.3) == pytest.approx(125.44, abs=1e-9)


# netlists that must fail

def test_missing_subcircuit_fails_naming_it(netlist):
    start = netlist.index(".subckt bias ")
    end = netlist.index(".ends", start) + len(".ends")
    with pytest.raises(AreaPlanError, match="the subcircuit bias is missing"):
        areaplan.plan(netlist[:start] + netlist[end:])


def test_device_line_without_w_fails_naming_it(netlist):
    text = changed(netlist, "XM7 QB D a VSS sg13_lv_nmos w=6u ", "XM7 QB D a VSS sg13_lv_nmos ")
    with pytest.raises(AreaPlanError, match=r"line \d+: scl_latch/XM7: no w= on the "
                                            "sg13_lv_nmos line"):
        areaplan.plan(text)


@pytest.mark.parametrize("old,new,words", [
    ("w=6u l=0.13u ng=4", "w=6x l=0.13u ng=4", "w=6x is not a SPICE number"),
    ("w=6u l=0.13u ng=4", "w=0u l=0.13u ng=4", "w=0u is not positive"),
    ("w=6u l=0.13u ng=4", "w=6u l=0.13u ng=two", "ng=two is not a whole number"),
    ("w=6u l=0.13u ng=4", "w=6u l=0.13u", "no ng="),
    ("w=6u l=0.13u ng=4 m=1", "w=6u l=0.13u ng=4 m=2", "m=2"),
])
def test_garbled_parameters_fail_naming_the_device(netlist, old, new, words):
    line = "XM7 QB D a VSS sg13_lv_nmos " + old
    text = changed(netlist, line, "XM7 QB D a VSS sg13_lv_nmos " + new)
    with pytest.raises(AreaPlanError, match=f"scl_latch/XM7: .*{words}"):
        areaplan.plan(text)


def test_bent_resistor_fails(netlist):
    text = changed(netlist, "XR3 VDD CB VSS rhigh w=0.5u l=60u m=1 b=0",
                   "XR3 VDD CB VSS rhigh w=0.5u l=60u m=1 b=1")
    with pytest.raises(AreaPlanError, match="clock_shift/XR3: b=1"):
        areaplan.plan(text)


def test_unknown_model_fails(netlist):
    text = changed(netlist, "XM7 QB D a VSS sg13_lv_nmos", "XM7 QB D a VSS nomodel")
    with pytest.raises(AreaPlanError, match="scl_latch/XM7: unknown model nomodel"):
        areaplan.plan(text)


def test_ideal_element_fails(netlist):
    text = changed(netlist, "XM7 QB D a VSS", "R9 QB D 1k\nXM7 QB D a VSS")
    with pytest.raises(AreaPlanError, match="unparsed in scl_latch: 'R9 QB D 1k'"):
        areaplan.plan(text)


def test_device_in_no_group_fails_naming_it(netlist):
    text = changed(netlist, "XM7 QB D a VSS", "XM11 QB D a VSS sg13_lv_nmos w=1u l=0.13u ng=1 "
                                              "m=1\nXM7 QB D a VSS")
    with pytest.raises(AreaPlanError, match="scl_latch/M11 in no group"):
        areaplan.plan(text)


def test_grouped_device_missing_fails_naming_it(netlist):
    text = changed(netlist, "XM10 Q QB b VSS sg13_lv_nmos w=6u l=0.13u ng=4 m=1\n", "")
    with pytest.raises(AreaPlanError, match="scl_latch has no M10"):
        areaplan.plan(text)


@pytest.mark.parametrize("line", ["XM8 Q DB a VSS sg13_lv_nmos w=6u l=0.13u ng=4 m=1",
                                  "XM7 QB D a VSS sg13_lv_nmos w=6u l=0.13u ng=4 m=1"])
def test_unequal_pair_fails_in_either_order(netlist, line):
    text = changed(netlist, line, line.replace("w=6u", "w=7u"))
    with pytest.raises(AreaPlanError, match=r"coupling pair: M7 \(w [67] um, ng 4\) and M8 "
                                            r"\(w [67] um, ng 4\) are unequal"):
        areaplan.plan(text)


def test_mixed_lengths_in_a_mirror_fail(netlist):
    text = changed(netlist, "XM2 t2 VB2 VSS VSS sg13_lv_nmos w=24u l=0.5u",
                   "XM2 t2 VB2 VSS VSS sg13_lv_nmos w=24u l=0.6u")
    with pytest.raises(AreaPlanError, match="tails .M1, M2.: unequal lengths 0.5, 0.6 um"):
        areaplan.plan(text)


def test_rppd_under_its_rule_fails_naming_the_group(netlist):
    text = changed(netlist, "XR1 CK CB VSS rppd w=0.5u", "XR1 CK CB VSS rppd w=0.45u")
    text = changed(text, "XR2 CKB CB VSS rppd w=0.5u", "XR2 CKB CB VSS rppd w=0.45u")
    with pytest.raises(AreaPlanError, match="clock_shift/clock bias resistors .R1, R2.: .*Rppd.a"):
        areaplan.plan(text)


def test_continuation_line_is_joined(netlist):
    text = changed(netlist, "XM7 QB D a VSS sg13_lv_nmos w=6u l=0.13u ng=4 m=1",
                   "XM7 QB D a VSS sg13_lv_nmos\n+ w=6u l=0.13u\n+ ng=4 m=1")
    assert areaplan.plan(text).device_um2 == areaplan.plan(netlist).device_um2


def test_subcircuit_without_ends_fails(netlist):
    text = netlist[:netlist.rindex(".ends")]
    with pytest.raises(AreaPlanError, match="the subcircuit scl_latch has no .ends"):
        areaplan.plan(text)


# the command

def test_command_prints_the_table_and_totals(capsys, today):
    assert areaplan.main([str(areaplan.NETLIST)]) == 0
    out = capsys.readouterr().out
    assert '| scl_latch | coupling pair | M7 M8 | pair("n", 1.5, 0.13, 4, style="cc") |' in out
    assert f"| devices | | {today.device_um2:.1f} |" in out
    assert (f"| MIM over the circuit | {today.over_um2(1.3):.0f} | "
            f"{today.over_um2(1.6):.0f} |") in out


def test_command_on_a_missing_netlist_fails(tmp_path, capsys):
    assert areaplan.main([str(tmp_path / "none.spice")]) == 1
    assert "none.spice is missing" in capsys.readouterr().err


def test_command_with_two_netlists_gives_the_usage(capsys):
    assert areaplan.main(["a.spice", "b.spice"]) == 2
    assert capsys.readouterr().err.startswith(areaplan.USAGE)
