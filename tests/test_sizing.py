"""Latch sizing from equation (4): the current ratio, one prediction by hand, the ratio window,
the current budget, refused targets and characterisations, and the characterised reference
against the drawn bias and the whole prescaler."""
import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from thalcml import devchar, prescaler, sizing, spice
from thalcml.reports.sizing import report
from thalcml.sizing import (CHARACTERISATION, CharacterisationError, SizingError, Sizes, Targets,
                            current_ratio, latch_ua, load_ohm, predict_f_osc, ratio_check, size,
                            x_for_ratio)
from thalcml.spice import CORNERS, simulate

ROOT = Path(__file__).resolve().parent.parent
BIAS = ROOT / "build" / "netlist" / "bias.spice"
PRESCALER = ROOT / "build" / "netlist" / "prescaler.spice"


@pytest.mark.parametrize("k", [4, 6])
def test_current_ratio_is_one_at_balance_and_runs_from_one_over_k_to_k(k):
    assert current_ratio(k, 1.0) == 1.0
    assert current_ratio(k, 0.0) == pytest.approx(1 / k)
    assert current_ratio(k, 1e12) == pytest.approx(k)
    ratios = [current_ratio(k, x / 10) for x in range(0, 100)]
    assert all(a < b for a, b in zip(ratios, ratios[1:]))
    assert x_for_ratio(k, current_ratio(k, 0.37)) == pytest.approx(0.37)


def test_prediction_against_a_hand_calculation():
    # w 8 um pairs, 160 uA ideal tails, x = 1, tt, no wiring: each device carries 40 uA, a
    # characterised point. R_L = 260 * 8 / 1.012 + 2 * 35 = 2125.34 Ohm. C_load in fF:
    # 20 load + 5.04152 M8 drain + (5.04152 + 4.254) M10 drain + (9.3907 + 3.65266) M9 gate
    # + 9.3907 next coupling gate + 0.6243 rppd end = 57.3954 fF. Ic/Icc = 1.
    # f = 1 / (2 pi * 2125.34 * 57.3954e-15) = 1.30471 GHz
    sizes = Sizes(w_pair_um=8.0, rl_w_um=1.0, rl_l_um=8.0, latch_ua=160.0, reference="ideal",
                  k=6, x_min=0.1, x_mid=1.0, x_max=1.5, wiring_f=5e-15)
    assert load_ohm(sizes, "tt") == pytest.approx(2125.34, abs=0.01)
    assert predict_f_osc(sizes, 1.0, "tt", wiring=False) == pytest.approx(1.30471e9, rel=1e-5)
    # the wiring allowance adds its 5 fF
    assert predict_f_osc(sizes, 1.0, "tt") == pytest.approx(1.30471e9 * 57.3954 / 62.3954,
                                                            rel=1e-5)


@pytest.mark.parametrize("f_sim,inside", [(1.399, True), (1.401, False), (0.715, True),
                                          (0.713, False), (2.0, False), (0.5, False),
                                          (1.0, True), (0.0, False)])
def test_ratio_window(f_sim, inside):
    assert ratio_check(f_sim * 1e9, 1e9) is inside


def test_a_factor_of_two_fails_both_ways():
    assert not ratio_check(2e9, 1e9)
    assert not ratio_check(1e9, 2e9)
    assert not ratio_check(1.401e9, 1e9)
    assert not ratio_check(1e9, 1.401e9)
    with pytest.raises(SizingError, match="f_sim"):
        ratio_check(math.nan, 1e9)
    with pytest.raises(SizingError, match="f_pred"):
        ratio_check(1e9, 0.0)


def test_budget_met_at_the_worst_corner_of_the_replica_reference():
    # the replica holds I*R_L, so the current is greatest where rppd is least: ff (bcs, -40 C)
    targets = Targets()
    sizes = size(targets)
    assert sizes.worst_corner == "ff"
    assert min(CORNERS, key=lambda c: load_ohm(sizes, c)) == "ff"
    supply = {c: 2 * latch_ua(sizes, c) + targets.bias_ua for c in CORNERS}
    assert supply["ff"] == pytest.approx(targets.budget_ua)
    assert max(supply.values()) <= targets.budget_ua + 1e-9
    assert sizes.k >= 2 and 0 < sizes.x_min < sizes.x_mid < sizes.x_max


@pytest.mark.parametrize("targets,message", [
    (Targets(swing_vpp=-0.3), "swing_vpp"),
    (Targets(budget_ua=90.0, bias_ua=100.0), "bias share"),
    (Targets(budget_ua=100.0, bias_ua=100.0), "bias share"),
    (Targets(f_in_min_hz=3e9, f_in_max_hz=0.5e9), "input band"),
    (Targets(lock_below=1.0), "lock_below"),
])
def test_bad_targets_are_refused(targets, message):
    with pytest.raises(SizingError, match=message):
        size(targets)


def test_a_missing_characterisation_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="devchar.toml is missing"):
        size(characterisation_path=tmp_path / "devchar.toml")


@pytest.mark.parametrize("garble,message", [
    (lambda t: t[:len(t) // 2] + "\nvs_v = [0.5,\n", "not readable TOML"),
    (lambda t: t.replace("cgg_ff = [", 'cgg_ff = ["x", ', 1), "not a number"),
    (lambda t: t.replace("[corner.ss]", "[corner.sx]"), "no corner ss"),
    (lambda t: t.replace("cdd_ff = [", "cdd_ff = [5.0, ", 1), "unequal length"),
    (lambda t: t.replace("temp = 125", "temp = 25", 1), "characterised at"),
    (lambda t: t.replace("iref_ua = ", "iref_ua = -", 1), "corner tt has no reference current"),
    (lambda t: t.replace("[corner.ss.reference]", "[corner.ss.other]"),
     "corner ss has no reference current"),
    (lambda t: re.sub(r"(\[corner\.ff\.reference\]\n)iref_ua = \S+\n", r"\1", t),
     "corner ff has no reference current"),
    (lambda t: re.sub(r"(\[corner\.ss_cold\.reference\]\niref_ua = )(\S+)", r'\1"\2"', t),
     "corner ss_cold has no reference current"),
    (lambda t: re.sub(r"^reference = .*$", "", t, flags=re.M), "does not list the reference"),
])
def test_a_garbled_characterisation_fails(tmp_path, garble, message):
    path = tmp_path / "devchar.toml"
    path.write_text(garble(CHARACTERISATION.read_text()))
    with pytest.raises(CharacterisationError, match=message):
        size(characterisation_path=path)


def test_the_study_outcomes_must_stay_apart(tmp_path):
    # gm 10% higher at ff lifts the study's dead point at ff, x = 1.0, from gm*R_L 1.17 to
    # 1.29, above the least at which it oscillated (1.24 at tt, x = 1.0)
    text = CHARACTERISATION.read_text()
    head, rest = text.split("[corner.ff.w8]", 1)
    block, tail = rest.split("[corner.ff.rppd]", 1)
    line = re.search(r"^gm_us = \[(.*)\]$", block, re.M)
    scaled = ", ".join(f"{1.1 * float(v):.6g}" for v in line.group(1).split(","))
    block = block.replace(line.group(0), f"gm_us = [{scaled}]")
    path = tmp_path / "devchar.toml"
    path.write_text(f"{head}[corner.ff.w8]{block}[corner.ff.rppd]{tail}")
    with pytest.raises(CharacterisationError, match="dead point at ff, x = 1.0"):
        size(characterisation_path=path)


def test_the_committed_deck_is_the_generators():
    assert (CHARACTERISATION.parent / "devchar.sp").read_text() == devchar.deck()


def test_simulated_rows_come_only_from_the_results_file(tmp_path):
    targets = Targets()
    sizes = size(targets)
    empty = report(sizes, targets, tmp_path / "none.toml")
    simulated = empty.split("## Simulated", 1)[1].split("## Closure", 1)[0]
    assert simulated.count("not run") == 3 and "| yes |" not in simulated

    f_pred = predict_f_osc(sizes, sizing.BAND_X[1], "tt", wiring=False)
    results = tmp_path / "freerun_results.toml"
    results.write_text(f'[[point]]\nnetlist = "schematic"\ncorner = "tt"\nx = {sizing.BAND_X[1]}\n'
                       f'f_hz = {2.1 * f_pred}\nrun = "r1"\n')
    simulated = report(sizes, targets, results).split("## Simulated", 1)[1].split("## Closure", 1)[0]
    assert simulated.count("not run") == 2 and "| 2.100 | no | r1 |" in simulated

    results.write_text('[[point]]\nnetlist = "schematic"\ncorner = "tt"\nx = 0.5\n')
    with pytest.raises(SizingError, match="point 1"):
        report(sizes, targets, results)
    point = '[[point]]\nnetlist = "schematic"\ncorner = "tt"\nx = 0.5\nf_hz = 5e8\nrun = "r2"\n'
    results.write_text(point + point)
    with pytest.raises(SizingError, match="point 2.*twice"):
        report(sizes, targets, results)


def test_unknown_width_is_refused():
    sizes = replace(size(), w_pair_um=5.0)
    with pytest.raises(SizingError, match="not characterised"):
        predict_f_osc(sizes, sizes.x_mid, "tt")


def test_design_file_holds_the_kept_sizes():
    # design/sizes.toml is generated by python -m thalcml sizing; the schematics follow it
    assert sizing.DESIGN.read_text() == sizing.design_sizes(sizing.closed())


def test_gm_rl_of_a_latch_against_a_hand_calculation():
    # the kept sizes at tt: R_L = 260 * 10.9 / 1.012 + 2 * 35 = 2870.395 Ohm. At 120 uA a
    # latch each device at balance carries 30 uA, where the characterised w 6 um device has
    # gm 452.652 uS: gm*R_L = 1.29929. At 180 uA (45 uA) gm lies log-log between 452.652 uS
    # at 30 uA and 734.105 uS at 60 uA: 452.652 * 1.5 ** 0.697584 = 600.624 uS, times R_L
    # 1.72403.
    sizes = sizing.closed()
    assert (sizes.w_pair_um, sizes.rl_l_um) == (6.0, 10.9)
    assert load_ohm(sizes, "tt") == pytest.approx(2870.395, abs=0.01)
    assert sizing.gm_rl_of_latch(sizes, "tt", 120.0) == pytest.approx(1.29929, rel=1e-4)
    assert sizing.gm_rl_of_latch(sizes, "tt", 180.0) == pytest.approx(1.72403, rel=1e-4)
    with pytest.raises(SizingError, match="outside"):
        sizing.gm_rl_of_latch(sizes, "tt", 10.0)


def test_the_committed_reference_deck_is_the_generators():
    assert (CHARACTERISATION.parent / "reference.sp").read_text() == devchar.reference_deck()


# nets of the beta-multiplier, its cascode and its start-up leg; a device that carries current
# out of one of them belongs to the reference, one whose gate alone sits there (a mirror) does
# not
REFERENCE_NETS = {"pref", "VGREF", "sref", "su", "n2d", "s0", "s1", "vc", "vm"}


def reference_mismatches(netlist: str, characterised) -> list:
    """What differs between the reference in the bias subcircuit of NETLIST and the
    CHARACTERISED instance lines."""
    text = re.sub(r"\n\+", " ", netlist)
    m = re.search(r"^\.subckt bias .*?\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        return ["no .subckt bias"]
    drawn = {}
    for line in m.group(1).splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        carrying = words[1:4:2] if words[5].startswith("sg13_") else words[1:3]
        if REFERENCE_NETS & set(carrying):
            drawn[words[0]] = words
    found = {line.split()[0]: line.split() for line in characterised}
    out = [f"{name} is drawn but not characterised" for name in drawn if name not in found]
    out += [f"{name} is characterised but not drawn" for name in found if name not in drawn]
    out += [f"{name}: drawn {' '.join(drawn[name])}, characterised {' '.join(found[name])}"
            for name in found if name in drawn and drawn[name] != found[name]]
    return out


def test_the_characterised_reference_is_the_drawn_one():
    if not BIAS.is_file():
        pytest.fail(f"{BIAS} is missing: make schematics")
    lines = sizing.characterisation()["reference"]
    assert lines == devchar.REFERENCE
    assert reference_mismatches(BIAS.read_text(), lines) == []


def test_a_redrawn_reference_is_caught():
    netlist = BIAS.read_text()
    longer = netlist.replace("XMN1 VGREF VGREF s1 VSS sg13_lv_nmos w=10.8u l=0.6u",
                             "XMN1 VGREF VGREF s1 VSS sg13_lv_nmos w=10.8u l=0.5u")
    assert longer != netlist
    assert [m.split(":")[0] for m in reference_mismatches(longer, devchar.REFERENCE)] == ["XMN1"]
    added = netlist.replace(".ends", "XMS4 su VSS VDD VDD sg13_lv_pmos w=0.15u l=5u ng=1 m=1\n"
                            ".ends", 1)
    assert reference_mismatches(added, devchar.REFERENCE) == [
        "XMS4 is drawn but not characterised"]
    assert reference_mismatches(netlist, devchar.REFERENCE[1:]) == [
        "XMP2 is drawn but not characterised"]


def test_latch_current_follows_the_reference_by_hand():
    # design/devchar/devchar.toml: MP1 carries 2.3774 uA at tt, 2.46504 at ss and 2.29067 at
    # ff, so ss is the worst corner and holds 150 uA; ff 150 * 2.29067 / 2.46504 = 139.389,
    # tt 150 * 2.3774 / 2.46504 = 144.667, ss_cold 150 * 2.04525 / 2.46504 = 124.455
    sizes = sizing.closed()
    assert sizes.worst_corner == "ss"
    assert latch_ua(sizes, "ss") == pytest.approx(150.0)
    assert latch_ua(sizes, "ff") == pytest.approx(139.389, abs=0.001)
    assert latch_ua(sizes, "tt") == pytest.approx(144.667, abs=0.001)
    assert latch_ua(sizes, "ss_cold") == pytest.approx(124.455, abs=0.001)


@pytest.mark.parametrize("ss_ua,ff_ua,worst", [(2.5, 2.4, "ss"), (2.4, 2.5, "ff")])
def test_worst_corner_of_the_reference_in_either_order(tmp_path, ss_ua, ff_ua, worst):
    text = CHARACTERISATION.read_text()
    for name, value in (("ss", ss_ua), ("ff", ff_ua)):
        text = re.sub(rf"(\[corner\.{name}\.reference\]\niref_ua = )\S+", rf"\g<1>{value}", text)
    path = tmp_path / "devchar.toml"
    path.write_text(text)
    sizes = replace(sizing.closed(), devchar=str(path))
    assert sizing.worst_corner(sizes) == worst
    sizes = replace(sizes, worst_corner=worst)
    other = "ff" if worst == "ss" else "ss"
    assert latch_ua(sizes, other) == pytest.approx(150.0 * 2.4 / 2.5)


PRESCALER_OP = """* the whole prescaler at rest, Vcnt at 0 V
vdd vdd 0 {vdd}
vcnt vcnt 0 0
vclk clk 0 {vdd - 0.2}
vclkb clkb 0 {vdd - 0.2}
xdut clk clkb vcnt i ib q qb vdd 0 prescaler
.control
op
let iref_ua = @n.xdut.xbias.xmp1.nsg13_lv_pmos[ids] * 1e6
let latch_ua = 1e6 * (@n.xdut.xdff.xmaster.xm1.nsg13_lv_nmos[ids] + @n.xdut.xdff.xmaster.xm2.nsg13_lv_nmos[ids])
print iref_ua latch_ua
.endc
"""


def test_reference_against_the_whole_prescaler_at_ss(tmp_path):
    # the same devices inside the whole prescaler draw what the characterisation gives, and
    # the latch current they set lies within 3% of the sizing's (146.9 uA against 150 in
    # doc/spread_prescaler.toml, python -m thalcml.prescaler spread --record at 8d055e1)
    if not PRESCALER.is_file():
        pytest.fail(f"{PRESCALER} is missing: make schematics")
    found = simulate(PRESCALER_OP, tmp_path, CORNERS["ss"], include=[PRESCALER]).measures
    iref = sizing.characterisation()["corners"]["ss"]["iref_ua"]
    assert found["iref_ua"] == pytest.approx(iref, rel=0.005)
    assert found["latch_ua"] == pytest.approx(latch_ua(sizing.closed(), "ss"), rel=0.03)


def test_latch_current_against_the_spread_record():
    # the whole prescaler at rest at every corner and Vcnt setting (doc/spread_prescaler.toml,
    # python -m thalcml.prescaler spread --record at 8d055e1) draws within 5% of the sizing's
    # latch current; the least is ss_rbcs at Vcnt = 0, 179.1 uA against 185.7 (3.6% under)
    sizes = sizing.closed()
    items = prescaler.read_spread(ROOT / prescaler.SPREAD_RECORD)
    assert {item.corner for item in items} == set(CORNERS)
    for item in items:
        want = latch_ua(sizes, item.corner)
        for got in (item.latch_ua_master, item.latch_ua_slave):
            assert got == pytest.approx(want, rel=0.05), (item.corner, item.vcnt_v, got, want)


@pytest.mark.parametrize("iref", [None, 0.0, 0.05])
def test_a_reference_that_did_not_start_fails(tmp_path, monkeypatch, iref):
    # the device deck reads back as characterised, the reference's deck prints IREF
    corner = CORNERS["ss"]
    devices = devchar.characterise(corner, tmp_path / "good")
    measures = {} if iref is None else {"iref_ua": iref}

    def fake(deck, run_dir, corner, **kwargs):
        if "xref" in deck:
            return spice.Result({}, "", measures)
        return simulate(deck, run_dir, corner, **kwargs)
    monkeypatch.setattr(devchar, "simulate", fake)
    with pytest.raises(spice.SpiceError, match="did not start"):
        devchar.characterise(corner, tmp_path / "bad")
    assert devices[-2] == "iref_ua = 2.46504"
