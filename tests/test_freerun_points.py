import numpy as np
import pytest

from thalcml import freerun_points as fp

F_HZ = 1e9


def waves(f_hz=F_HZ, step_s=None, amplitude=0.2, idd_ua=300.0, stop_s=250e-9):
    step_s = step_s or 1 / (f_hz * 64)
    t = np.arange(0, stop_s, step_s)
    vdiff = np.where(t > fp.KICK_S, amplitude * np.sin(2 * np.pi * f_hz * t), 0.0)
    ck = 0.70 + 0.01 * np.exp(-t / 5e-9)
    idd = np.full_like(t, -idd_ua * 1e-6)
    return t, vdiff, ck, idd


def test_sustained_point_reads_its_frequency_current_and_clock_level():
    p = fp.point(*waves())
    assert p.result.oscillates
    assert p.result.f_hz == pytest.approx(F_HZ, rel=1e-4)
    assert p.idd_ua == pytest.approx(300.0)
    # 0.70 + 10 mV exp(-150 ns / 5 ns) at the kick
    assert p.ck_kick_v == pytest.approx(0.70, abs=1e-6)
    assert p.ck_window_v == pytest.approx(0.70, abs=1e-6)


def test_step_just_past_a_48th_of_the_period_fails():
    assert fp.point(*waves(step_s=1 / (F_HZ * 48))).result.oscillates
    with pytest.raises(fp.PointError, match="48th of the period"):
        fp.point(*waves(step_s=1.01 / (F_HZ * 48)))


def test_run_ending_before_the_kick_fails():
    with pytest.raises(fp.PointError, match="before the kick"):
        fp.point(*waves(stop_s=140e-9))


def test_garbled_wave_fails():
    t, vdiff, ck, idd = waves()
    vdiff[100] = np.nan
    with pytest.raises(fp.PointError, match="NaN"):
        fp.point(t, vdiff, ck, idd)
    with pytest.raises(fp.PointError, match="points"):
        fp.point(t, vdiff[:-1], ck, idd)


def sweep(currents, frequencies=None):
    frequencies = frequencies or [F_HZ * (1 + k / 4) for k in range(fp.POINTS)]
    return [fp.point(*waves(f, idd_ua=i)) for f, i in zip(frequencies, currents)]


def test_figures_pick_the_worst_current_in_both_orders():
    currents = [300.0] * fp.POINTS
    currents[2], currents[9] = 310.0, 290.0
    for order in (currents, currents[::-1]):
        found = fp.figures(sweep(order))
        assert found["idd_max_ua"] == pytest.approx(310.0)
        assert found["idd_spread_pct"] == pytest.approx(100 * (310 / 290 - 1))


def test_figures_span_and_band_in_both_orders():
    frequencies = [F_HZ * (1 + k / 4) for k in range(fp.POINTS)]
    for order in (frequencies, frequencies[::-1]):
        found = fp.figures(sweep([300.0] * fp.POINTS, order))
        assert found["osc_points"] == fp.POINTS
        assert found["fmin_ghz"] == pytest.approx(1.0, rel=1e-4)
        assert found["fmax_ghz"] == pytest.approx(4.0, rel=1e-4)
        assert found["span"] == pytest.approx(4.0, rel=1e-4)


def test_a_dead_point_gives_span_zero():
    points = sweep([300.0] * fp.POINTS)
    points[5] = fp.point(*waves(amplitude=0.0))
    found = fp.figures(points)
    assert found["osc_points"] == fp.POINTS - 1
    assert found["span"] == 0.0


def test_figures_need_every_point():
    with pytest.raises(fp.PointError, match="12 points"):
        fp.figures(sweep([300.0] * fp.POINTS)[:-1])


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(fp.PointError, match="freerun_0.raw is missing"):
        fp.read(tmp_path)
    (tmp_path / "freerun_0.raw").write_text("Title: not a raw file\n")
    with pytest.raises(fp.PointError, match="cannot be read|lacks time"):
        fp.read(tmp_path)
