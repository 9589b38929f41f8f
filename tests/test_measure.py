"""The free-run criterion and the tuning span on synthetic waveforms."""
import math

import numpy as np
import pytest

from thalcml.measure import FreeRun, MeasureError, freerun, span


def cycles(periods, swings, points=200):
    """A sine built cycle by cycle, each with its own period and peak-to-peak swing. Each cycle
    starts rising through zero and holds a whole period, which keeps the mean at zero."""
    t, v, start = [], [], 0.0
    for period, swing in zip(periods, swings):
        j = np.arange(points)
        t.append(start + period * j / points)
        v.append(swing / 2 * np.sin(2 * np.pi * j / points))
        start += period
    return np.concatenate(t + [[start]]), np.concatenate(v + [[0.0]])


def steady(n, period=1e-9, swing=0.4):
    return cycles([period] * n, [swing] * n)


def test_sustained_sine_counts():
    t = np.linspace(0, 30e-9, 6001)
    point = freerun(t, 0.2 * np.sin(2 * np.pi * 1e9 * t + 0.3))
    assert point.oscillates, point.reason
    assert point.f_hz == pytest.approx(1e9, rel=1e-3)
    assert point.swing_v == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("swing, counts", [(0.099, False), (0.101, True)])
def test_least_swing(swing, counts):
    point = freerun(*steady(30, swing=swing))
    assert point.oscillates is counts, point.reason
    assert (point.f_hz > 0) is counts


@pytest.mark.parametrize("ratio, counts", [
    (0.8, False), (0.945, False), (0.955, True), (1.045, True), (1.055, False)])
def test_swing_against_the_cycles_before(ratio, counts):
    # RATIO is the swing of each 10 cycles over the 10 before: below 1 decays, above 1 grows
    swings = [0.4 * ratio ** (k / 10) for k in range(30)]
    point = freerun(*cycles([1e-9] * 30, swings))
    assert point.oscillates is counts, point.reason
    if not counts:
        assert point.f_hz == 0.0 and "apart" in point.reason


@pytest.mark.parametrize("step, counts", [(1.011, False), (1.009, True)])
@pytest.mark.parametrize("slower_first", [True, False])
def test_frequency_step_between_the_windows(step, counts, slower_first):
    first, last = (step * 1e-9, 1e-9) if slower_first else (1e-9, step * 1e-9)
    point = freerun(*cycles([first] * 20 + [last] * 10, [0.4] * 30))
    assert point.oscillates is counts, point.reason


@pytest.mark.parametrize("step, counts", [(1.011, False), (1.009, True)])
def test_alternating_periods(step, counts):
    point = freerun(*cycles([1e-9, step * 1e-9] * 15, [0.4] * 30))
    assert point.oscillates is counts, point.reason
    if counts:
        assert point.f_hz == pytest.approx(1 / ((1 + step) / 2 * 1e-9), rel=1e-4)


def test_fewer_than_21_crossings():
    # a waveform starting on a crossing shows it only from its second cycle on
    assert freerun(*steady(21)).oscillates
    point = freerun(*steady(20))
    assert not point.oscillates and point.f_hz == 0.0
    assert point.reason == "20 rising crossings of the mean, 21 needed"


def test_review_case_decaying_ringing_is_not_a_frequency():
    # x = 1000, kicked: 173 mV decaying to about 5 pV over 60 cycles, crossings every 0.518 ns
    ratio = (5e-12 / 0.173) ** (1 / 59)
    point = freerun(*cycles([0.518e-9] * 60, [0.173 * ratio ** k for k in range(60)]))
    assert not point.oscillates and point.f_hz == 0.0
    assert point.reason.startswith("swing") and "below 100 mVpp" in point.reason
    assert span([freerun(*steady(30)), point]) == 0.0


def test_review_case_as_a_smooth_decay():
    t = np.linspace(0, 60 * 0.518e-9, 12001)
    tau = 0.518e-9 / math.log(0.173 / 5e-12) * 59
    point = freerun(t, 0.0865 * np.exp(-t / tau) * np.sin(2 * np.pi * t / 0.518e-9))
    assert not point.oscillates and point.f_hz == 0.0


def test_no_kick_is_not_oscillating():
    t = np.linspace(0, 60e-9, 6001)
    noise = np.random.default_rng(1).normal(0, 1.5e-14, t.size)
    point = freerun(t, noise)
    assert not point.oscillates and point.f_hz == 0.0
    assert not freerun(t, np.zeros_like(t)).oscillates


@pytest.mark.parametrize("t, v, error", [
    ([], [], "empty"),
    (np.linspace(0, 1e-8, 11), [], "empty"),
    (np.linspace(0, 1e-8, 11), np.zeros(10), "11 points"),
    (np.linspace(0, 1e-8, 11), np.r_[np.zeros(5), np.nan, np.zeros(5)], "NaN"),
    (np.r_[np.linspace(0, 1e-8, 10), np.nan], np.zeros(11), "NaN"),
    (np.linspace(0, 1e-8, 11), np.r_[np.zeros(10), np.inf], "NaN"),
    (np.r_[0, 1e-9, 1e-9, 2e-9], np.zeros(4), "does not increase"),
    (np.r_[0, 2e-9, 1e-9, 3e-9], np.zeros(4), "does not increase"),
    (np.zeros((2, 5)), np.zeros((2, 5)), "vectors"),
])
def test_garbled_waveform_fails(t, v, error):
    with pytest.raises(MeasureError, match=error):
        freerun(t, v)


def test_garbled_cycle_count_fails():
    with pytest.raises(MeasureError, match="cycles"):
        freerun(*steady(30), cycles=0)


def oscillating(ghz):
    return FreeRun(True, ghz * 1e9, 0.4, "sustained")


def test_span_picks_fmax_and_fmin_in_both_orders():
    points = [oscillating(f) for f in (0.3, 1.2, 0.7)]
    assert span(points) == pytest.approx(4.0)
    assert span(points[::-1]) == pytest.approx(4.0)
    assert span([oscillating(1.0)]) == 1.0


def test_span_is_zero_when_a_point_does_not_oscillate():
    dead = FreeRun(False, 0.0, 0.0, "0 rising crossings of the mean, 21 needed")
    points = [oscillating(f) for f in (0.3, 1.2, 0.7)]
    assert span([dead] + points) == 0.0
    assert span(points + [dead]) == 0.0
    assert span([]) == 0.0


def test_span_refuses_an_oscillating_point_without_frequency():
    with pytest.raises(MeasureError, match="no frequency"):
        span([oscillating(1.0), FreeRun(True, 0.0, 0.4, "garbled")])
