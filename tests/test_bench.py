"""The free-run bench's set-up and read-out, without simulation: kick time, sweep, deck,
tail size, summary, the settled-bias check and the closure's bias allowance."""
import math
from pathlib import Path

import pytest

from thalcml import bench, closure, measure, prescaler

ROOT = Path(__file__).resolve().parent.parent


def test_kick_comes_after_eight_time_constants_of_the_clock_network():
    # by hand: 5 kOhm on 0.6 pF plus 0.05 pF of gates is 3.25 ns; 10 ns ramp + 8 x 3.25 ns
    # = 36 ns, already on the nanosecond
    tau = 5e3 * (0.6e-12 + 0.05e-12)
    assert tau == pytest.approx(3.25e-9)
    assert bench.kick_time_s() == pytest.approx(36e-9)
    assert bench.kick_time_s() >= bench.RAMP_S + bench.SETTLE_TAU * tau


def test_sweep_is_even_in_log_x():
    xs = bench.sweep(0.1, 1.6, 5)
    assert xs[0] == pytest.approx(0.1) and xs[-1] == pytest.approx(1.6)
    assert [b / a for a, b in zip(xs, xs[1:])] == pytest.approx([2.0] * 4)
    assert len(bench.sweep(0.1, 1.75)) == 13


@pytest.mark.parametrize("x_min,x_max,points", [(0.0, 1.0, 13), (1.0, 0.5, 13), (0.1, 1.0, 1)])
def test_bad_sweep_refused(x_min, x_max, points):
    with pytest.raises(bench.BenchError):
        bench.sweep(x_min, x_max, points)


def test_deck_window_and_step_follow_the_prediction():
    deck = bench.deck_for(0.3, 150e-6, 0.73, bench.Tail(24, 0.5, 12), 1e9)
    params = dict(w.split("=") for w in deck.splitlines()[1].split()[1:])
    # 60 cycles of a point 1.4x slower than predicted, 48 steps a cycle of one 1.4x faster
    assert float(params["tstop"]) == pytest.approx(36e-9 + 60 * 1.4 / 1e9)
    assert float(params["tstep"]) == pytest.approx(1 / (1.4e9 * 48))
    assert params["wtail"] == "24u" and params["ngtail"] == "12"
    assert deck.splitlines()[0].startswith("*")


def test_deck_refuses_a_missing_prediction_or_deck(monkeypatch, tmp_path):
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.deck_for(0.3, 150e-6, 0.73, bench.Tail(24, 0.5, 12), 0.0)
    monkeypatch.setattr(bench, "DECK", tmp_path / "none.sp")
    with pytest.raises(bench.BenchError, match="none.sp is missing"):
        bench.deck_for(0.3, 150e-6, 0.73, bench.Tail(24, 0.5, 12), 1e9)


def test_tail_read_from_the_latch_netlist(tmp_path):
    netlist = tmp_path / "latch.spice"
    netlist.write_text(".subckt scl_latch D\nXM1 t1 VB1 VSS VSS sg13_lv_nmos w=24u l=0.5u "
                       "ng=12 m=1\n.ends\n")
    assert bench.tail_of(netlist) == bench.Tail(24.0, 0.5, 12)
    netlist.write_text("XM1 t1 VB1 VSS VSS sg13_lv_nmos w=24u ng=12\n")
    with pytest.raises(bench.BenchError, match="cannot read the size of M1"):
        bench.tail_of(netlist)
    netlist.write_text("XM2 t2 VB2 VSS VSS sg13_lv_nmos w=24u l=0.5u ng=12\n")
    with pytest.raises(bench.BenchError, match="holds no tail M1"):
        bench.tail_of(netlist)
    with pytest.raises(bench.BenchError, match="is missing"):
        bench.tail_of(tmp_path / "none.spice")


def point(x, f_hz, idd=250.0, vck=0.73):
    result = measure.FreeRun(f_hz > 0, f_hz, 0.3 if f_hz > 0 else 0.0, "made up")
    return bench.Point("tt", x, 1e9, result, vck, vck, idd, "nowhere")


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_least_and_greatest_in_either_order(order):
    points = [point(0.1, 0.4e9, 240.0), point(0.5, 1.6e9, 262.0), point(0.3, 0.8e9, 251.0)]
    found = bench.summary(points[::order])
    assert found["fmin_ghz"] == pytest.approx(0.4) and found["fmax_ghz"] == pytest.approx(1.6)
    assert found["span"] == pytest.approx(4.0) and found["idd_max_ua"] == 262.0
    assert found["osc_points"] == 3


def test_summary_span_is_zero_when_a_point_dies():
    found = bench.summary([point(0.1, 0.4e9), point(1.7, 0.0)])
    assert found["span"] == 0.0 and found["osc_points"] == 1
    assert math.isclose(found["fmax_ghz"], 0.4)


def test_kick_before_the_bias_settled_is_caught():
    # 1% of 0.73 V is 7.3 mV
    assert bench.unsettled([point(0.1, 1e9, vck=0.73 - 0.0072)]) == []
    assert len(bench.unsettled([point(0.1, 1e9, vck=0.73 - 0.0074)])) == 1
    assert len(bench.unsettled([point(0.1, 1e9, vck=0.73 + 0.0074)])) == 1


def spread_op(corner, vcnt, supply, latch=100.0):
    return prescaler.Spread(corner, vcnt, 0.3, latch, latch, supply, 0.5, run="r")


@pytest.mark.parametrize("order", [1, -1])
def test_bias_allowance_is_the_greatest_over_vcnt_in_either_order(order):
    spread = [spread_op("tt", 0.0, 233.0), spread_op("tt", 1.2, 241.5),
              spread_op("ss", 0.0, 260.0)][::order]
    assert bench.bias_allowance_ua(spread, "tt") == pytest.approx(41.5)
    assert bench.bias_allowance_ua(spread, "ss") == pytest.approx(60.0)


def test_bias_allowance_of_a_missing_corner_fails():
    with pytest.raises(closure.ClosureError, match="no operating point at ff"):
        bench.bias_allowance_ua([spread_op("tt", 0.0, 233.0)], "ff")


def test_bias_allowance_of_a_garbled_record_fails(tmp_path):
    # the supply current under both latches, and a supply current that is not a number
    with pytest.raises(closure.ClosureError, match="at tt the spread record gives the bias"):
        bench.bias_allowance_ua([spread_op("tt", 0.0, 233.0), spread_op("tt", 0.6, 190.0)],
                                "tt")
    with pytest.raises(closure.ClosureError, match="at tt"):
        bench.bias_allowance_ua([spread_op("tt", 0.0, math.nan)], "tt")
    path = tmp_path / "spread_prescaler.toml"
    text = (ROOT / prescaler.SPREAD_RECORD).read_text()
    path.write_text(text.replace("supply_ua = 326.475", 'supply_ua = "326.475"'))
    with pytest.raises(prescaler.PrescalerError, match="supply_ua = '326.475' is not a float"):
        prescaler.read_spread(path)


def test_bias_allowance_at_tt_by_hand():
    # doc/spread_prescaler.toml at tt: 326.475 - 2 * 144.690 = 37.095 uA at Vcnt = 0,
    # 331.881 - 2 * 144.742 = 42.397 at vdd/2 and 333.761 - 2 * 145.095 = 43.571 at vdd
    spread = prescaler.read_spread(ROOT / prescaler.SPREAD_RECORD)
    assert bench.bias_allowance_ua(spread, "tt") == pytest.approx(43.571, abs=1e-3)


def test_closure_refuses_a_corner_missing_from_the_spread_before_running():
    spread = [spread_op("tt", 0.0, 233.0)]
    with pytest.raises(closure.ClosureError, match="no operating point at ss"):
        bench.closure_rows(None, None, ["tt", "ss"], "r", spread)
