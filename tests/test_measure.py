"""The free-run criterion and the tuning span on synthetic waveforms."""
import math

import numpy as np
import pytest

from thalcml.measure import FreeRun, MeasureError, cycle_swing, cycle_swings, freerun, span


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


@pytest.mark.parametrize("count", [0, -1, np.int64(0), True, 10.0, "10", None])
def test_garbled_cycle_count_fails(count):
    with pytest.raises(MeasureError, match="cycles"):
        freerun(*steady(30), cycles=count)


@pytest.mark.parametrize("count", [10, np.int64(10), np.int32(10), np.uint8(10)])
def test_any_integral_cycle_count_is_taken(count):
    point = freerun(*steady(30), cycles=count)
    assert point.oscillates and point.f_hz == pytest.approx(1e9), point.reason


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


def run_of_60_ns(stop_s=None, held_v=0.0, ghz=1.0):
    t = np.linspace(0, 60e-9, 12001)
    v = 0.2 * np.sin(2 * np.pi * ghz * 1e9 * t)
    if stop_s is not None:
        v[t >= stop_s] = held_v
    return t, v


@pytest.mark.parametrize("stop_s, held_v", [(40e-9, 0.2), (30e-9, 0.0)])
def test_oscillation_that_stops_before_the_end_of_the_run(stop_s, held_v):
    point = freerun(*run_of_60_ns(stop_s, held_v))
    assert not point.oscillates and point.f_hz == 0.0
    assert point.reason.startswith("stopped"), point.reason
    assert freerun(*run_of_60_ns()).oscillates


@pytest.mark.parametrize("stop_s, held_v", [(40e-9, 0.2), (30e-9, 0.0)])
def test_span_is_zero_when_a_point_stops_before_the_end(stop_s, held_v):
    points = [freerun(*run_of_60_ns(ghz=1.0)), freerun(*run_of_60_ns(ghz=2.0))]
    assert span(points + [freerun(*run_of_60_ns(ghz=1.0))]) == pytest.approx(2.0, rel=1e-3)
    assert span(points + [freerun(*run_of_60_ns(stop_s, held_v))]) == 0.0


def test_swing_collapsing_in_the_last_3_cycles():
    point = freerun(*cycles([1e-9] * 60, [0.4] * 57 + [0.02] * 3))
    assert not point.oscillates and point.f_hz == 0.0
    assert point.swing_v == pytest.approx(0.02)
    assert point.reason == "swing 20 mVpp over the last 10 cycles, below 100 mVpp"


def test_stuck_output_then_a_clean_sine():
    # 30 ns stuck at +0.25 V moves the mean of the whole run to 0.125 V, above the sine's peak
    t = np.linspace(0, 60e-9, 12001)
    v = np.where(t < 30e-9, 0.25, 0.1 * np.sin(2 * np.pi * 1e9 * (t - 30e-9)))
    point = freerun(t, v)
    assert point.oscillates, point.reason
    assert point.f_hz == pytest.approx(1e9, rel=1e-4)
    assert point.swing_v == pytest.approx(0.2, rel=1e-3)


def test_kick_far_beyond_the_swing():
    # as the bench's x_max point at tt: the kick drives the output to -0.51 V for 0.6 ns, and
    # the oscillation then holds 174 mVpp, wholly above the midpoint of the run's extremes
    t = np.linspace(0, 53e-9, 10601)
    v = np.where(t < 0.6e-9, -0.51, 0.087 * np.sin(2 * np.pi * 1.68e9 * (t - 0.6e-9)))
    point = freerun(t, v)
    assert point.oscillates, point.reason
    assert point.f_hz == pytest.approx(1.68e9, rel=1e-4)
    assert point.swing_v == pytest.approx(0.174, rel=1e-3)


def held_after(t, v, gap):
    """T, V followed by a quarter cycle rising to the peak and held there, so that the last
    rising crossing lies GAP periods of 1 ns before the end."""
    tail = t[-1] + np.linspace(0, gap * 1e-9, 401)[1:]
    rise = 0.2 * np.sin(2 * np.pi * np.minimum(tail - t[-1], 0.25e-9) / 1e-9)
    return np.r_[t, tail], np.r_[v, rise]


@pytest.mark.parametrize("gap, counts", [(0.99, True), (1.01, False)])
def test_last_crossing_within_one_period_of_the_end(gap, counts):
    point = freerun(*held_after(*steady(30), gap))
    assert point.oscillates is counts, point.reason
    if not counts:
        assert point.reason == ("stopped: 1.01 ns from the last rising crossing to the end of "
                                "the run, more than the longest period (1 ns)")


@pytest.mark.parametrize("at", [20, 29])
def test_least_cycle_among_the_last_10(at):
    # one cycle at 99 mVpp, the first or the last of the judged ones; the run goes on for half
    # a cycle, so that the crossing that closes the last of them is not its last point
    swings = [0.4] * 30
    swings[at] = 0.099
    point = freerun(*held_after(*cycles([1e-9] * 30, swings), 0.5))
    assert not point.oscillates and point.swing_v == pytest.approx(0.099)
    assert point.reason.startswith("swing 99 mVpp")


def test_cycle_swing_picks_the_least_cycle_in_both_orders():
    for swings in ([0.3, 0.2, 0.4], [0.4, 0.2, 0.3]):
        t, v = cycles([1e-9] * 3, swings)
        edges = np.array([0.0, 1e-9, 2e-9, 3e-9])
        assert cycle_swings(t, v, edges) == pytest.approx(swings)
        assert cycle_swing(t, v, edges) == pytest.approx(0.2)


def test_cycle_swing_ignores_a_spike_outside_the_least_cycle():
    t, v = cycles([1e-9] * 3, [0.04] * 3)
    v[250] = 0.1
    edges = np.array([0.0, 1e-9, 2e-9, 3e-9])
    assert cycle_swings(t, v, edges) == pytest.approx([0.04, 0.12, 0.04])
    assert cycle_swing(t, v, edges) == pytest.approx(0.04)


def test_cycle_swing_of_no_whole_cycle_is_zero():
    t, v = steady(3)
    assert cycle_swing(t, v, [1e-9]) == 0.0 and cycle_swings(t, v, []).size == 0


@pytest.mark.parametrize("edges, error", [
    ([2e-9, 1e-9], "increase"),
    ([1e-9, 1e-9], "increase"),
    ([1e-9, np.nan], "finite"),
    ([-1e-9, 1e-9], "outside"),
    ([1e-9, 4e-9], "outside"),
    ([[1e-9, 2e-9]], "vector"),
    (["soon", 2e-9], "numbers"),
])
def test_garbled_crossings_fail(edges, error):
    with pytest.raises(MeasureError, match=error):
        cycle_swing(*steady(3), edges)
