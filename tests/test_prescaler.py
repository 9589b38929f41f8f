"""The whole prescaler's checks without simulation: picking Vcnt for a steering point, reading
a free-run point, the prediction, the records and their sections, and the operating-point
bench's wiring against the prescaler schematic."""
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from thalcml import commands, prescaler, sizing
from thalcml.reports import eq4
from thalcml.reports import sizing as sizing_report

ROOT = Path(__file__).resolve().parent.parent
TAILS = {"master_m1": 20e-6, "master_m2": 100e-6, "slave_m1": 20e-6, "slave_m2": 100e-6}


def test_vcnt_interpolated_between_sweep_points():
    # by hand: x = 0.3 lies halfway from 0.2 at 0.5 V to 0.4 at 1.0 V, so Vcnt = 0.75 V
    assert prescaler.vcnt_for([0, 0.5, 1.0], [0.1, 0.2, 0.4], 0.3) == \
        (pytest.approx(0.75), True)
    assert prescaler.vcnt_for([0, 0.5, 1.0], [0.1, 0.2, 0.4], 0.1) == (0.0, True)


def test_vcnt_below_reach_is_zero_and_flagged():
    assert prescaler.vcnt_for([0, 0.5, 1.0], [0.12, 0.2, 0.4], 0.1) == (0.0, False)
    # just past the top of the sweep is refused, not clipped
    with pytest.raises(prescaler.PrescalerError, match="beyond"):
        prescaler.vcnt_for([0, 0.5, 1.0], [0.12, 0.2, 0.4], 0.401)


@pytest.mark.parametrize("vcnt,x,message", [
    ([0, 0.5], [0.1, 0.2, 0.4], "one length"),
    ([0, 0.5, 0.5], [0.1, 0.2, 0.4], "does not rise"),
    ([0, 0.5, 1.0], [0.1, 0.3, 0.2], "x falls"),
    ([0, 0.5, 1.0], [0.1, math.nan, 0.4], "finite"),
    ([0.5], [0.1], "one length"),
])
def test_garbled_sweep_refused(vcnt, x, message):
    with pytest.raises(prescaler.PrescalerError, match=message):
        prescaler.vcnt_for(vcnt, x, 0.3)


def test_steering_needs_both_latches_to_agree():
    vcnt = np.array([0.0, 0.6, 1.2])
    tails = {k: np.full(3, v) for k, v in TAILS.items()}
    got_vcnt, x = prescaler.steering_x(vcnt, tails)
    assert x == pytest.approx([0.2] * 3)
    # 2% apart in either direction fails
    for factor in (1.02, 0.98):
        skewed = dict(tails, slave_m1=tails["slave_m1"] * factor)
        with pytest.raises(prescaler.PrescalerError, match="slave"):
            prescaler.steering_x(vcnt, skewed)
    with pytest.raises(prescaler.PrescalerError, match="no current"):
        prescaler.steering_x(vcnt, dict(tails, master_m2=np.array([1e-4, 0.0, 1e-4])))


@pytest.mark.parametrize("factor", [1.05, 0.95])
def test_sample_takes_the_mean_of_the_latches(factor):
    vcnt = np.array([0.0, 0.6, 1.2])
    tails = {k: np.full(3, v) for k, v in TAILS.items()}
    skewed = dict(tails, slave_m1=tails["slave_m1"] * factor)
    _, x = prescaler.steering_x(vcnt, skewed, sample=True)
    assert x == pytest.approx([0.2 * (1 + factor) / 2] * 3)
    # past 15% apart a sample fails too
    skewed = dict(tails, slave_m1=tails["slave_m1"] * (1 + 0.16 * (factor - 1) / 0.05))
    with pytest.raises(prescaler.PrescalerError, match="slave"):
        prescaler.steering_x(vcnt, skewed, sample=True)


def waves(f_hz=1e9, per_cycle=64, stop=None):
    stop = stop or prescaler.KICK_S + 60 / f_hz
    t = np.arange(0, stop, 1 / (f_hz * per_cycle))
    vdiff = np.where(t > prescaler.KICK_S, 0.4 * np.sin(2 * math.pi * f_hz * t), 0.0)
    ck = np.full_like(t, 0.68)
    return t, vdiff, ck, {k: np.full_like(t, v) for k, v in TAILS.items()}


def test_point_read_from_its_waves():
    p = prescaler.read_point(*waves(), vcnt=0.5, run_dir="r")
    assert p.result.oscillates and p.result.f_hz == pytest.approx(1e9, rel=1e-4)
    # x = (20 + 20)/(100 + 100), and each latch carries 120 uA
    assert p.x == pytest.approx(0.2) and p.latch_ua == pytest.approx(120.0)
    assert p.ck_kick_v == pytest.approx(0.68) and p.ck_window_v == pytest.approx(0.68)


def test_point_refuses_a_long_step_or_a_garbled_run():
    assert prescaler.read_point(*waves(per_cycle=48), vcnt=0.5, run_dir="r").result.oscillates
    with pytest.raises(prescaler.PrescalerError, match="48th"):
        prescaler.read_point(*waves(per_cycle=47), vcnt=0.5, run_dir="r")
    t, vdiff, ck, tails = waves()
    with pytest.raises(prescaler.PrescalerError, match="lacks a tail"):
        prescaler.read_point(t, vdiff, ck, {k: v for k, v in tails.items() if k != "slave_m2"},
                             0.5, "r")
    vdiff[100] = math.nan
    with pytest.raises(prescaler.PrescalerError, match="NaN"):
        prescaler.read_point(t, vdiff, ck, tails, 0.5, "r")
    with pytest.raises(prescaler.PrescalerError, match="before the kick"):
        prescaler.read_point(*waves(stop=prescaler.KICK_S * 0.99), vcnt=0.5, run_dir="r")


def test_prediction_is_the_msdff_bench_prediction_at_the_sizing_current():
    sizes = sizing.closed()
    at_sizing = prescaler.predicted_hz(sizes, 0.3, sizing.latch_ua(sizes, "tt"))
    assert at_sizing == pytest.approx(sizing.predict_f_osc(sizes, 0.3, "tt", wiring=False))
    # by hand, equation (4) with the sizing's C_load: Ic/Icc / (2 pi R_L C_load)
    ratio = sizing.current_ratio(sizes.k, 0.3)
    by_hand = ratio / (2 * math.pi * sizing.load_ohm(sizes, "tt")
                       * sizing.c_load(sizes, 0.3, "tt", wiring=False))
    assert at_sizing == pytest.approx(by_hand, rel=1e-9)


def eq4_rows():
    return [prescaler.Eq4Row(x_target=x, reached=x > 0.2, vcnt_v=0.5 * x, x_sweep=x + 0.01,
                             x_run=x, latch_ua=130.0, ic_icc=0.5, f_pred_hz=1e9,
                             f_hz=f, ck_v=0.68, elapsed_s=20.0,
                             run="cmd at commit abc (build/p)")
            for x, f in zip(sizing.BAND_X, (1.2e9, 0.0, 1.5e9))]


def test_eq4_record_round_trip_and_section(tmp_path):
    path = tmp_path / "eq4.toml"
    path.write_text(prescaler.to_toml("row", eq4_rows(), "test"))
    rows = prescaler.read_eq4(path)
    assert rows == eq4_rows()
    section = "\n".join(eq4.prescaler_section(rows))
    assert "| 1.200 | yes | 20 |" in section and "sat at 0.680 V" in section
    # a point that did not oscillate, and one 1.5x fast, are not within
    assert "| did not oscillate | no |" in section and "| 1.500 | no |" in section
    assert "Vcnt = 0" in section and "cmd at commit abc." in section


@pytest.mark.parametrize("edit,message", [
    (lambda t: t.replace("f_hz = 0\n", ""), "no more"),
    (lambda t: t.replace("f_hz = 0\n", "f_hz = 0\nextra = 1\n"), "no more"),
    (lambda t: t.replace("f_hz = 0\n", 'f_hz = "fast"\n'), "f_hz"),
    (lambda t: t.replace("f_hz = 0\n", "f_hz = nan\n"), "f_hz"),
    (lambda t: t.replace("x_target = 0.7", "x_target = 0.8"), "band settings"),
    (lambda t: t.replace("[[row]]", "[row", 1), "not readable"),
    (lambda t: "# nothing\n", "no \\[\\[row\\]\\]"),
])
def test_garbled_eq4_record_refused(tmp_path, edit, message):
    path = tmp_path / "eq4.toml"
    path.write_text(edit(prescaler.to_toml("row", eq4_rows(), "test")))
    with pytest.raises(prescaler.PrescalerError, match=message):
        prescaler.read_eq4(path)
    with pytest.raises(prescaler.PrescalerError,
                       match="missing: run python -m thalcml prescaler eq4 --record"):
        prescaler.read_eq4(tmp_path / "none.toml")


def test_section_replaces_its_old_self():
    head = "# Equation (4)\n\nMS-DFF table\n"
    first = eq4.with_section(head, [eq4.HEADING, "", "old"])
    assert first == head + "\n" + eq4.HEADING + "\n\nold\n"
    second = eq4.with_section(first, [eq4.HEADING, "", "new"])
    assert second == head + "\n" + eq4.HEADING + "\n\nnew\n"


def op(end="x_min", circuit="prescaler", clock="rest", corner="ss", **devices):
    figures = {d: 50.0 for d in prescaler.DEVICES}
    figures.update(devices)
    return prescaler.Op(corner, end, circuit, clock, math.nan if circuit != "prescaler" else 0.0,
                        0.12, 130.0, 0.7, **figures, run="cmd at commit abc (build/o)")


def test_least_device_in_both_orders():
    assert op(m2_master=-108.0, m4_slave=-59.0).least() == (-108.0, "m2_master")
    assert op(m2_master=-59.0, m4_slave=-108.0).least() == (-108.0, "m4_slave")
    # a tie goes to the first in the table's order
    assert op(m2_master=-59.0, m4_slave=-59.0).least() == (-59.0, "m2_master")


def ops(corner="ss"):
    return [op(end, circuit, clock, corner)
            for end in ("x_min", "x_max")
            for circuit, clock in (("prescaler", "rest"), ("prescaler", "phase"),
                                   ("closure bench", "phase"))]


def test_headroom_record_round_trip_and_section(tmp_path):
    path = tmp_path / "headroom.toml"
    items = ops("tt") + ops("ss")
    items[1] = replace(items[1], m6_slave=-97.0)
    path.write_text(prescaler.to_toml("op", items, "test"))
    read = prescaler.read_headroom(path)
    assert [o.corner for o in read] == [o.corner for o in items]
    assert math.isnan(read[2].vcnt_v) and read[1].m6_slave == -97.0
    text = "\n".join(sizing_report.headroom_tables(read))
    # ss first, then tt
    assert text.index("### ss") < text.index("### tt")
    assert "| -97 (m6 slave) |" in text


@pytest.mark.parametrize("edit,message", [
    (lambda items: items[:-1], "lacks"),
    (lambda items: items[:-1] + [items[0]], "twice"),
    (lambda items: items[:-1] + [replace(items[-1], clock="rest")], "not an operating point"),
    (lambda items: [replace(items[0], corner="hot")] + items[1:], "not an operating point"),
])
def test_garbled_headroom_record_refused(tmp_path, edit, message):
    path = tmp_path / "headroom.toml"
    path.write_text(prescaler.to_toml("op", edit(ops()), "test"))
    with pytest.raises(prescaler.PrescalerError, match=message):
        prescaler.read_headroom(path)


def test_headroom_record_with_a_missing_figure_refused(tmp_path):
    path = tmp_path / "headroom.toml"
    path.write_text(prescaler.to_toml("op", ops(), "test").replace("m3_slave = 50\n", "", 1))
    with pytest.raises(prescaler.PrescalerError, match="op 1"):
        prescaler.read_headroom(path)


def spreads(supply=None):
    """Three operating points at each corner, 120 uA in each latch and 360 uA from VDD unless
    SUPPLY maps (corner, fraction of vdd) to another."""
    supply = supply or {}
    return [prescaler.Spread(corner, vdd * fraction, 0.1 + fraction, 120.0, 120.0,
                             supply.get((corner, fraction), 360.0), 0.5,
                             run="cmd at commit abc (build/s)")
            for corner, vdd in ((c.name, c.vdd) for c in prescaler.spice.CORNERS.values())
            for fraction, _ in prescaler.SPREAD_SETTINGS]


def test_spread_record_round_trip_and_section(tmp_path):
    path = tmp_path / "spread.toml"
    path.write_text(prescaler.to_toml("op", spreads(), "test"))
    read = prescaler.read_spread(path)
    assert read == spreads()
    sizes = sizing.closed()
    text = "\n".join(sizing_report.spread_table(list(reversed(read)), sizes))
    # by hand at tt, Vcnt = vdd/2: 120 uA over the sizing's 144.667 uA is 0.829, I*R_L is
    # 120 uA * 2870.4 Ohm = 344 mV, and gm at 30 uA of the characterised w 6 um device is
    # 452.652 uS, times 2870.4 Ohm 1.299
    row = "| tt | 0.6 | 0.600 | 120.0 | 120.0 | 144.7 | 0.829 | 360.0 | 2.870 | 344 | 1.299 |"
    assert row in text
    # corners in the order of thalcml.spice, each by rising Vcnt
    assert text.index("| tt | 0 |") < text.index("| tt | 0.6 |") < text.index("| ss | 0 |")
    assert text.index("| ss | 1.08 |") < text.index("| ff | 0 |")
    assert "one run: cmd at commit abc." in text


@pytest.mark.parametrize("low,high", [(("ss", 0.0), ("ff", 1.0)), (("ff", 1.0), ("ss", 0.0))])
def test_spread_section_names_the_least_and_most_supply_both_ways(low, high):
    items = spreads({low: 300.0, high: 420.0})
    text = "\n".join(sizing_report.spread_table(items, sizing.closed()))
    where = {("ss", 0.0): "ss at Vcnt = 0 V", ("ff", 1.0): "ff at Vcnt = 1.32 V"}
    assert f"from 300.0 µA ({where[low]}) to 420.0 µA ({where[high]})" in text


@pytest.mark.parametrize("edit,message", [
    (lambda items: items[:-1], "lacks ff_hot_hv at Vcnt = 1·vdd"),
    (lambda items: items[:-1] + [items[0]], "twice"),
    (lambda items: [replace(items[0], corner="hot")] + items[1:], "not a corner"),
    (lambda items: [replace(items[1], vcnt_v=0.61)] + items[1:], "not a setting"),
    (lambda items: [replace(items[0], supply_ua=-360.0)] + items[1:], "supply_ua"),
    (lambda items: [replace(items[0], latch_ua_slave=0.0)] + items[1:], "latch_ua_slave"),
    (lambda items: [replace(items[0], x=math.nan)] + items[1:], "x = nan"),
    (lambda items: [replace(items[0], vref_v=0.0)] + items[1:], "vref_v = 0 is not positive"),
])
def test_garbled_spread_record_refused(tmp_path, edit, message):
    path = tmp_path / "spread.toml"
    path.write_text(prescaler.to_toml("op", edit(spreads()), "test"))
    with pytest.raises(prescaler.PrescalerError, match=message):
        prescaler.read_spread(path)


@pytest.mark.parametrize("edit,message", [
    (lambda t: t.replace("supply_ua = 360\n", "", 1), "no more"),
    (lambda t: t.replace("supply_ua = 360\n", "supply_ua = 360\nextra = 1\n", 1), "no more"),
    (lambda t: t.replace("supply_ua = 360\n", 'supply_ua = "high"\n', 1), "supply_ua"),
    (lambda t: t.replace("[[op]]", "[op", 1), "not readable"),
    (lambda t: "# nothing\n", "no \\[\\[op\\]\\]"),
])
def test_unreadable_or_missing_spread_record_refused(tmp_path, edit, message):
    path = tmp_path / "spread.toml"
    path.write_text(edit(prescaler.to_toml("op", spreads(), "test")))
    with pytest.raises(prescaler.PrescalerError, match=message):
        prescaler.read_spread(path)
    with pytest.raises(prescaler.PrescalerError,
                       match="missing: run python -m thalcml prescaler spread --record"):
        prescaler.read_spread(tmp_path / "none.toml")


def subckt_lines(text: str, name: str) -> list:
    found = re.search(rf"^\.subckt {name} (.*?)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    assert found, f"no .subckt {name}"
    lines = [line.split() for line in found.group(2).splitlines()
             if line.strip() and line[0] not in "*."]
    return [found.group(1).split()] + lines


def test_operating_point_bench_is_wired_as_the_prescaler():
    netlist = ROOT / prescaler.NETLIST
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: make schematics runs before the tests")
    drawn = subckt_lines(netlist.read_text(), "prescaler")
    bench_top = subckt_lines((ROOT / prescaler.HEADROOM_DECK).read_text(), "prescaler_phase")
    # the two series sources out, the level shift's outputs back on the gate nets
    kept = [[{"CKS": "CK", "CKBS": "CKB"}.get(w, w) for w in words]
            for words in bench_top if words[0] not in ("vph", "vphb")]
    assert [w.upper() for w in kept[0]] == [w.upper() for w in drawn[0]]
    assert sorted(kept[1:]) == sorted(drawn[1:])
    assert ["vph", "CK", "CKS", "{dv}"] in bench_top
    assert ["vphb", "CKB", "CKBS", "{-dv}"] in bench_top


def test_committed_sections_are_the_generators():
    text = (ROOT / eq4.REPORT).read_text()
    section = "\n".join(eq4.prescaler_section(prescaler.read_eq4(ROOT / prescaler.EQ4_RECORD)))
    assert text.endswith(section.rstrip("\n") + "\n")
    report = (ROOT / sizing_report.REPORT).read_text()
    assert "\n".join(sizing_report.headroom_section()).strip() in report


def test_committed_spread_section_is_the_generators():
    record = ROOT / prescaler.SPREAD_RECORD
    if not record.is_file():
        pytest.fail(f"{record} is missing: run python -m thalcml prescaler spread --record")
    first = record.read_text().split("\n", 1)[0]
    # a record keeps the command line that made it, thalcml.prescaler before the commands moved
    # to python -m thalcml
    assert re.fullmatch(r"# generated by python -m thalcml[. ]prescaler spread --record at "
                        r"commit [0-9a-f]{7,}", first)
    section = "\n".join(sizing_report.spread_table(prescaler.read_spread(record),
                                                 sizing.closed()))
    assert section.strip() in (ROOT / sizing_report.REPORT).read_text()
    assert "\n".join(sizing_report.spread_section(sizing.closed())) == section


def test_missing_deck_and_bad_command_refused(tmp_path, monkeypatch):
    with pytest.raises(prescaler.PrescalerError, match="missing"):
        prescaler.with_values(tmp_path / "none.sp", vcnt=0.0)
    with pytest.raises(prescaler.PrescalerError, match="not positive"):
        prescaler.point(None, 0.0, 0.0, tmp_path)
    assert commands.prescaler_main(["eq4", "--corners"]) == 2
    assert commands.prescaler_main(["headroom", "--corners", "hot"]) == 2
    assert commands.prescaler_main(["lock"]) == 2
    assert commands.prescaler_main(["spread", "--corners", "tt", "--record"]) == 2
    assert commands.prescaler_main(["spread", "--corners", "tt,hot"]) == 2
