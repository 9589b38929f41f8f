"""The closure table's judgement: limits, the worst corner, and results it must refuse."""
import pytest

from thalcml import closure


def row(corner="tt", current=360.0, swing=350.0, **changes):
    values = dict(corner=corner, current_ua=current, swing_mvpp=swing, locks_3ghz=True,
                  x_min_oscillates=True, x_max_oscillates=True, f_x_min_ghz=0.44,
                  f_x_max_ghz=1.69, highest_lock_ghz=3.8, headroom_mv=-30.0,
                  headroom_device="m2_master", run="a run")
    return closure.Row(**(values | changes))


def test_values_on_the_limits_pass():
    assert row(current=400.0, swing=300.0).misses() == []


def test_just_past_each_limit_fails():
    assert row(current=400.5).misses() == ["current 400.5 uA over 400 uA"]
    assert row(swing=299.5).misses() == ["swing 299.5 mVpp under 300 mVpp"]
    assert row(locks_3ghz=False).misses() == ["no lock at 3 GHz at x_max"]
    assert row(x_max_oscillates=False).misses() == ["x_max does not oscillate"]
    assert row(x_min_oscillates=False).misses() == ["x_min does not oscillate"]


def test_a_locked_corner_that_misses_fails_the_closure():
    assert closure.closes([row("tt"), row("ss"), row("ff")])
    assert not closure.closes([row("tt"), row("ss", swing=299.5), row("ff")])
    # a crossing that misses is listed, not failed
    assert closure.closes([row("tt"), row("ss"), row("ff"), row("ff_hot_lv", current=455.0)])


def test_a_missing_run_fails():
    with pytest.raises(closure.ClosureError, match="no closure run at ss"):
        closure.closes([row("tt"), row("ff")])
    with pytest.raises(closure.ClosureError):
        closure.worst([], "current_ua", greatest=True)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_either_order(order):
    rows = [row("tt", 369.1, 394.5), row("ss", 359.4, 359.9), row("ff", 396.0, 424.2)][::order]
    assert closure.worst(rows, "current_ua", greatest=True).corner == "ff"
    assert closure.worst(rows, "swing_mvpp", greatest=False).corner == "ss"


def test_results_round_trip_and_refusals(tmp_path):
    path = tmp_path / "closure.toml"
    rows = [row("tt"), row("ss", swing=299.5)]
    path.write_text(closure.to_toml(rows, "made by a test"))
    assert closure.read(path) == rows
    with pytest.raises(closure.ClosureError, match="is missing"):
        closure.read(tmp_path / "none.toml")
    path.write_text("[[row]]\ncorner = ")
    with pytest.raises(closure.ClosureError, match="not readable"):
        closure.read(path)
    path.write_text(closure.to_toml(rows, "x").replace("swing_mvpp = 299.5\n", ""))
    with pytest.raises(closure.ClosureError, match="row 2"):
        closure.read(path)
    path.write_text(closure.to_toml(rows, "x").replace("swing_mvpp = 299.5", 'swing_mvpp = "low"'))
    with pytest.raises(closure.ClosureError, match="swing_mvpp"):
        closure.read(path)
    path.write_text(closure.to_toml([row("tt"), row("tt")], "x"))
    with pytest.raises(closure.ClosureError, match="given twice"):
        closure.read(path)
