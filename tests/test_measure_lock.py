"""The lock criterion of the divide-by-2 on synthetic waveforms."""
import math

import numpy as np
import pytest

from thalcml.measure import (DRIFT_LIMIT_DEG_PER_CYCLE, MeasureError, cycle_swing, lock,
                             window_crossings)

FIN = 1.2e9
T_OUT = 2 / FIN
T_INPUT0 = 0.13e-9
CYCLES = 60
# the window holds crossings FIRST to FIRST + 47
FIRST = 8


def divider(phases, swing=0.4, square=False, points=96, fin=FIN):
    """An output whose k-th rising crossing of zero lies at T_INPUT0 + (k + phase/360) * 2/fin,
    with one cycle of sine, or of a squared-up sine, between each crossing and the next, of
    SWING peak to peak (one value, or one a cycle). Each cycle holds a whole period, which keeps
    the mean at zero."""
    edges = T_INPUT0 + (np.arange(len(phases)) + np.asarray(phases) / 360) * 2 / fin
    j = np.arange(points)
    shape = np.sin(2 * np.pi * j / points)
    if square:
        shape = np.tanh(4 * shape) / np.tanh(4)
    t = [start + (end - start) * j / points for start, end in zip(edges[:-1], edges[1:])]
    v = [s / 2 * shape for s in np.broadcast_to(swing, len(edges) - 1)]
    return np.concatenate(t + [[edges[-1]]]), np.concatenate(v + [[0.0]]), edges


def judge(window_phases, fin=FIN, **options):
    """The lock test of an output whose phase in the window is WINDOW_PHASES (48 values), held
    at its first and last value before and after. The window starts a quarter period before
    the crossing FIRST."""
    phases = np.pad(np.asarray(window_phases, dtype=float), (FIRST, CYCLES - FIRST - 48),
                    mode="edge")
    t, v, edges = divider(phases, fin=fin, **options)
    return lock(t, v, fin, T_INPUT0, edges[FIRST] - 2 / fin / 4)


def even(shape):
    """SHAPE (48 values) folded to be even about the middle of the window, so that the line
    fitted to it is flat and only the test under study sees it."""
    shape = np.asarray(shape, dtype=float)
    return (shape + shape[::-1]) / 2


@pytest.mark.parametrize("square", [False, True])
def test_locked_divider(square):
    result = judge(np.full(48, 37.0), square=square)
    assert result.locked and result.reason == "locked"
    assert result.period_err_pct < 1e-9 and result.sum_err_pct < 1e-9
    assert result.phase_pp_deg < 1e-6 and abs(result.slope_deg_per_cycle) < 1e-8
    assert result.swing_v == pytest.approx(0.4)


def test_locked_sine_on_a_uniform_grid():
    # an offset, and input feedthrough at fin, on a grid that does not fall on the crossings
    t = np.arange(0, 110 * T_OUT, T_OUT / 96.3)
    v = (0.03 + 0.2 * np.sin(2 * np.pi * (t - T_INPUT0) / T_OUT - 1.1)
         + 0.01 * np.sin(2 * np.pi * FIN * (t - T_INPUT0)))
    result = lock(t, v, FIN, T_INPUT0, 40 * T_OUT)
    assert result.locked, result.reason
    assert result.period_err_pct < 0.01 and result.phase_pp_deg < 0.05


def test_review_case_one_slip_inside_the_window():
    # the phase ramps through 360 degrees over cycles 18 to 21 of the window, before the last
    # 16 periods, which are therefore each right and sum right
    ramp = np.clip((np.arange(48) - 18) / 4, 0, 1) * 360
    result = judge(ramp)
    assert not result.locked
    assert result.period_err_pct < 1e-6 and result.sum_err_pct < 1e-6
    assert result.reason.startswith("slip") and result.phase_pp_deg == pytest.approx(360)


@pytest.mark.parametrize("step, cycles", [(360.0, 1), (-360.0, 2), (180.0, 1), (-180.0, 1)])
def test_sudden_slip(step, cycles):
    # +360 in one cycle is a missed output cycle, which unwrapping the wrapped phase would not
    # see, -360 over two cycles an extra one, and 180 a missed or an extra input cycle
    result = judge(np.clip((np.arange(48) - 19) / cycles, 0, 1) * step)
    assert not result.locked and result.reason.startswith("slip"), result.reason
    assert result.phase_pp_deg == pytest.approx(abs(step))


def adler(n, coupling=0.44, slip_every=147):
    """Output phase in degrees of an injection-locked divider just outside its lock range, N
    output cycles from the middle of a bottleneck.

    psi, the input phase against the output's second harmonic, follows Adler's equation
    dpsi/dm = detune - coupling * sin(psi) over input cycles m, with detune just above the
    coupling so that psi slips 2 pi every SLIP_EVERY input cycles. Its solution through the
    bottleneck is tan(psi/2) = (coupling + omega * tan(omega * m / 2)) / detune, taken branch
    by branch. The output moves half of psi, so one slip is 180 output degrees, one input
    cycle."""
    omega = 2 * np.pi / slip_every
    detune = math.hypot(omega, coupling)
    m = 2 * np.asarray(n, dtype=float)
    half = omega * m / 2
    psi = 2 * np.arctan((coupling + omega * np.tan(half)) / detune)
    psi += 2 * np.pi * np.floor(half / np.pi + 0.5)
    return np.degrees(psi) / 2


def test_review_case_slipping_every_147_input_cycles_between_slips():
    # fin = 1.6235 GHz with the window centred on the bottleneck between two slips. A coupling
    # of 0.44 rad an input cycle makes the phase move 8.8 degrees over the window, -4.4 to +4.4
    # about its mean. The test reads the last 16 periods within 0.1% each and their sum
    # 0.055% off, the phase 8.8 degrees peak to peak, and a slope of 0.152 degrees a cycle
    # between the thirds of the window (0.156 from a line fitted to the whole window), so only
    # the drift test fails
    result = judge(adler(np.arange(48) - 23.5), fin=1.6235e9)
    assert not result.locked and result.reason.startswith("drift"), result.reason
    assert result.period_err_pct < 0.1 and result.sum_err_pct < 0.06
    assert result.phase_pp_deg == pytest.approx(8.8, abs=0.05)
    assert result.slope_deg_per_cycle == pytest.approx(0.152, abs=0.002)


def test_review_case_slipping_every_147_input_cycles_across_a_slip():
    # the same divider with a slip at the 16th cycle of the window. As in the review run, the
    # last 16 periods pass, each within 0.1% and their sum 0.057% off, while the phase moves
    # through the 180 degrees of the slip and the bottleneck on either side
    result = judge(adler(np.arange(48) - 16 + 147 / 4), fin=1.6235e9)
    assert not result.locked and result.reason.startswith("slip"), result.reason
    assert result.period_err_pct < 0.1 and result.sum_err_pct < 0.06
    assert result.phase_pp_deg > 180


@pytest.mark.parametrize("sign", [1, -1])
def test_slow_drift(sign):
    # 0.05% off 2/fin: each period and the sum of 16 are 0.05% off, and the phase moves 8.5
    # degrees over the window, all within their limits, but it drifts 0.18 degrees a cycle
    result = judge(sign * 0.0005 * 360 * np.arange(48))
    assert not result.locked and result.reason.startswith("drift"), result.reason
    assert result.period_err_pct == pytest.approx(0.05) and result.sum_err_pct < 0.1
    assert result.phase_pp_deg < 20
    assert result.slope_deg_per_cycle == pytest.approx(sign * 0.18)


@pytest.mark.parametrize("ratio, locked", [(1.02, False), (0.98, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_drift_just_past_the_limit(ratio, locked, sign):
    slope = sign * ratio * DRIFT_LIMIT_DEG_PER_CYCLE
    result = judge(slope * np.arange(48))
    assert result.locked is locked, result.reason
    assert result.slope_deg_per_cycle == pytest.approx(slope)


@pytest.mark.parametrize("swing, locked", [(0.099, False), (0.101, True)])
def test_least_swing(swing, locked):
    result = judge(np.zeros(48), swing=swing)
    assert result.locked is locked, result.reason
    assert result.swing_v == pytest.approx(swing)
    if not locked:
        assert result.reason == "swing 99 mVpp in the window, below 100 mVpp"


def displaced(moves):
    """A phase of zero with the crossings of MOVES, window index to percent of the period,
    moved, each mirrored about the middle of the window."""
    phases = np.zeros(48)
    for k, percent in moves.items():
        phases[k] = phases[47 - k] = percent * 3.6
    return phases


@pytest.mark.parametrize("moves, worst, locked", [
    ({36: 1.1}, 1.1, False),
    ({36: -1.1}, 1.1, False),
    ({36: 0.9}, 0.9, True),
    ({33: 1.1, 40: -0.9}, 1.1, False),
    ({33: -0.9, 40: 1.1}, 1.1, False),
    ({33: 0.5, 40: -0.9}, 0.9, True),
    ({33: -0.9, 40: 0.5}, 0.9, True),
])
def test_one_period_off(moves, worst, locked):
    # a crossing moved by p% of the period makes the period before it p% long and the one
    # after it p% short, and leaves the sum alone
    result = judge(displaced(moves))
    assert result.locked is locked, result.reason
    assert result.period_err_pct == pytest.approx(worst)
    assert result.sum_err_pct < 1e-6
    if not locked:
        assert result.reason.startswith("an output period")


def test_a_period_before_the_last_16_is_not_judged():
    result = judge(displaced({25: 2.0}))
    assert result.locked, result.reason


@pytest.mark.parametrize("sum_percent, locked", [(0.11, False), (0.09, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_sum_of_the_last_16(sum_percent, locked, sign):
    # the phase ramps by the sum's error over the last 16 periods and, mirrored, over the
    # first 16, so each period is only that much off and the fitted line stays flat
    rise = sign * sum_percent / 100 * 16 * 360
    result = judge(even(np.clip((np.arange(48) - 31) / 16, 0, 1) * rise * 2))
    assert result.locked is locked, result.reason
    assert result.sum_err_pct == pytest.approx(sum_percent)
    assert result.period_err_pct == pytest.approx(sum_percent)
    if not locked:
        assert result.reason.startswith("the last 16 output periods sum")


@pytest.mark.parametrize("spread, locked", [(10.1, False), (9.9, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_phase_wander_about_its_mean(spread, locked, sign):
    # a bump in the middle of the window, scaled so that its farthest point lies SPREAD from
    # the window mean, above it or below it
    bump = np.exp(-((np.arange(48) - 23.5) / 4) ** 2 / 2)
    bump -= bump.mean()
    result = judge(sign * spread / np.abs(bump).max() * bump)
    assert result.locked is locked, result.reason
    if not locked:
        assert result.reason.startswith("slip")


def test_phase_near_180_degrees_is_unwrapped():
    # the crossings sit 1 degree either side of 180, so that the phase wrapped to (-180, 180]
    # jumps between 179 and -179
    wobble = np.tile([1.0, -1.0, -1.0, 1.0], 12)
    result = judge(180 + wobble)
    assert result.locked, result.reason
    assert result.phase_pp_deg == pytest.approx(2.0)
    assert abs(result.slope_deg_per_cycle) < 1e-9


def test_divide_by_3_is_not_locked():
    t, v, edges = divider(np.zeros(CYCLES), fin=FIN * 2 / 3)
    result = lock(t, v, FIN, T_INPUT0, edges[FIRST])
    assert not result.locked and result.reason.startswith("an output period")
    assert result.period_err_pct == pytest.approx(50)


@pytest.mark.parametrize("ratio, reason", [
    (3.0, "16 rising crossings in the window, 17 needed"),
    (48 / 17 * 0.999, "an output period")])
def test_seventeen_crossings_are_needed(ratio, reason):
    # an output at fin / (2 * RATIO) puts 48 / RATIO crossings in the window
    t, v, edges = divider(np.zeros(CYCLES), fin=FIN / ratio)
    result = lock(t, v, FIN, T_INPUT0, edges[2] - T_OUT / 4)
    assert not result.locked and result.reason.startswith(reason), result.reason


def test_feedthrough_that_turns_the_output_back_is_not_lock():
    # input feedthrough at fin of 150 mV peak, against 200 mV peak at fin/2, turns the output
    # back through its mean on each edge, so the window holds two rising crossings an output
    # cycle: this reads as not locked, although the output keeps the input's phase
    theta = 2 * np.pi * np.arange(0, CYCLES, 1 / 96)
    v = 0.2 * np.sin(theta) - 0.15 * np.sin(2 * theta)
    result = lock(T_INPUT0 + theta / (2 * np.pi) * T_OUT, v, FIN, T_INPUT0, FIRST * T_OUT)
    assert not result.locked


@pytest.mark.parametrize("v", [np.zeros(5761), np.full(5761, 0.3)])
def test_dead_output_is_not_locked(v):
    t = np.linspace(0, CYCLES * T_OUT, v.size)
    result = lock(t, v, FIN, T_INPUT0, FIRST * T_OUT)
    assert not result.locked
    assert result.reason == "0 rising crossings in the window, 17 needed"
    assert math.isinf(result.period_err_pct) and math.isinf(result.sum_err_pct)
    assert math.isinf(result.phase_pp_deg) and math.isinf(result.slope_deg_per_cycle)


@pytest.mark.parametrize("short", [0.0, 0.0005])
def test_window_of_48_cycles_ending_with_the_waveform(short):
    # a stop time written to 6 digits can fall short of the window by a hair
    t, v, edges = divider(np.zeros(CYCLES))
    start = edges[FIRST] - T_OUT / 4
    end = start + (48 - short) * T_OUT
    t_cut = np.r_[t[t < end], end]
    assert lock(t_cut, np.interp(t_cut, t, v), FIN, T_INPUT0, start).locked


@pytest.mark.parametrize("short, held", [(0.1, "47.900"), (0.0015, "47.998")])
def test_window_of_fewer_than_48_cycles_fails(short, held):
    t, v, edges = divider(np.zeros(CYCLES))
    start = edges[FIRST] - T_OUT / 4
    end = start + (48 - short) * T_OUT
    t_cut = np.r_[t[t < end], end]
    with pytest.raises(MeasureError, match=f"{held} output cycles after the window start, 48"):
        lock(t_cut, np.interp(t_cut, t, v), FIN, T_INPUT0, start)


def test_window_start_before_the_waveform_fails():
    t, v, edges = divider(np.zeros(CYCLES))
    with pytest.raises(MeasureError, match="before the waveform"):
        lock(t, v, FIN, T_INPUT0, t[0] - T_OUT)


def test_too_coarse_a_waveform_fails():
    t, v, edges = divider(np.zeros(CYCLES), points=10)
    assert lock(t, v, FIN, T_INPUT0, edges[FIRST] - T_OUT / 4).locked
    t, v, edges = divider(np.zeros(CYCLES), points=6)
    with pytest.raises(MeasureError, match="the window holds 288 points, too few"):
        lock(t, v, FIN, T_INPUT0, edges[FIRST] - T_OUT / 4)


@pytest.mark.parametrize("t, v, error", [
    (None, None, "vectors"),
    ([], [], "empty"),
    (np.linspace(0, 1e-7, 11), [], "empty"),
    (np.linspace(0, 1e-7, 11), np.zeros(10), "11 points"),
    (np.linspace(0, 1e-7, 11), np.r_[np.zeros(5), np.nan, np.zeros(5)], "NaN"),
    (np.r_[np.linspace(0, 1e-7, 10), np.nan], np.zeros(11), "NaN"),
    (np.r_[0, 1e-8, 1e-8, 2e-7], np.zeros(4), "does not increase"),
    (np.r_[0, 2e-8, 1e-8, 3e-7], np.zeros(4), "does not increase"),
])
def test_garbled_waveform_fails(t, v, error):
    with pytest.raises(MeasureError, match=error):
        lock(t, v, FIN, T_INPUT0, 0.0)


@pytest.mark.parametrize("fin, t_input0, start, error", [
    (0.0, T_INPUT0, 0.0, "fin_hz must be positive"),
    (-FIN, T_INPUT0, 0.0, "fin_hz must be positive"),
    (math.nan, T_INPUT0, 0.0, "fin_hz must be finite"),
    (None, T_INPUT0, 0.0, "fin_hz must be a number"),
    (FIN, math.inf, 0.0, "t_input0 must be finite"),
    (FIN, T_INPUT0, "soon", "window_start must be a number"),
])
def test_garbled_timing_fails(fin, t_input0, start, error):
    t, v, edges = divider(np.zeros(CYCLES))
    with pytest.raises(MeasureError, match=error):
        lock(t, v, fin, t_input0, start)


def window_of(edges, before=0.25):
    """The window that starts BEFORE of an output period ahead of the crossing FIRST."""
    return edges[FIRST] - before * T_OUT


@pytest.mark.parametrize("stuck_from, held_v, crossings", [
    (FIRST + 16 + 0.25, 0.2, 17),
    (FIRST + 28 - 0.25, -0.2, 28)])
def test_output_that_stops_toggling_in_the_window(stuck_from, held_v, crossings):
    # stuck high after 17 rising crossings in the window, or low for its last 20 cycles: the
    # last 16 periods found are each right and sum right
    t, v, edges = divider(np.zeros(CYCLES))
    v[t >= T_INPUT0 + stuck_from * T_OUT] = held_v
    start = window_of(edges)
    result = lock(t, v, FIN, T_INPUT0, start)
    assert not result.locked
    assert result.reason.startswith("the output stops toggling"), result.reason
    assert result.period_err_pct < 1e-6 and result.sum_err_pct < 1e-6
    found = window_crossings(t, v, start, start + 48 * T_OUT)
    assert found.size == crossings


@pytest.mark.parametrize("gap, locked", [(0.99, True), (1.01, False)])
def test_last_crossing_within_one_period_of_the_window_end(gap, locked):
    # the output rises through the crossing FIRST + 47 to its peak and stays there, and the
    # window ends GAP output periods after that crossing
    t, v, edges = divider(np.zeros(CYCLES))
    v[t >= edges[FIRST + 47] + T_OUT / 4] = 0.2
    start = edges[FIRST + 47] + gap * T_OUT - 48 * T_OUT
    result = lock(t, v, FIN, T_INPUT0, start)
    assert result.locked is locked, result.reason
    if not locked:
        assert result.reason == ("the output stops toggling: its last rising crossing lies "
                                 "1.010 output periods before the end of the window, more "
                                 "than 1")


@pytest.mark.parametrize("gap, locked", [(0.99, True), (1.01, False)])
def test_first_crossing_within_one_period_of_the_window_start(gap, locked):
    # the output sits at its trough until a quarter period before the crossing FIRST, and the
    # window starts GAP output periods before that crossing
    t, v, edges = divider(np.zeros(CYCLES))
    v[t < edges[FIRST] - T_OUT / 4] = -0.2
    result = lock(t, v, FIN, T_INPUT0, edges[FIRST] - gap * T_OUT)
    assert result.locked is locked, result.reason
    if not locked:
        assert result.reason == ("the output starts toggling late: its first rising crossing "
                                 "lies 1.010 output periods after the start of the window, "
                                 "more than 1")


def window_swings(last16_v, before_v=0.4):
    """One swing a cycle: BEFORE_V up to the last 16 cycles of the window, LAST16_V from
    there on."""
    swings = np.full(CYCLES - 1, before_v)
    swings[FIRST + 32:] = last16_v
    return swings


@pytest.mark.parametrize("last16_v, locked", [(0.099, False), (0.020, False), (0.101, True)])
def test_swing_falling_in_the_last_16_cycles(last16_v, locked):
    result = judge(np.zeros(48), swing=window_swings(last16_v))
    assert result.locked is locked, result.reason
    assert result.swing_v == pytest.approx(last16_v)
    if not locked:
        assert result.reason.startswith(f"swing {last16_v * 1e3:.3g} mVpp")


@pytest.mark.parametrize("at", [FIRST, FIRST + 46])
def test_least_cycle_of_the_window_in_both_orders(at):
    # one cycle at 99 mVpp, the first or the last whole cycle of the window
    swings = np.full(CYCLES - 1, 0.4)
    swings[at] = 0.099
    result = judge(np.zeros(48), swing=swings)
    assert not result.locked and result.swing_v == pytest.approx(0.099)


def test_one_sample_spiking_is_not_swing():
    # a 40 mVpp output with one sample at its peak in the middle of the window lifted to 100 mV
    t, v, edges = divider(np.zeros(CYCLES), swing=0.04)
    spike = int(np.searchsorted(t, edges[FIRST + 24] + T_OUT / 4))
    v[spike] = 0.1
    result = lock(t, v, FIN, T_INPUT0, window_of(edges))
    assert not result.locked, result.reason
    assert result.swing_v == pytest.approx(0.04)
    assert result.reason == "swing 40 mVpp in the window, below 100 mVpp"


@pytest.mark.parametrize("square", [False, True])
@pytest.mark.parametrize("sign", [1, -1])
def test_dc_ramp_across_the_window(square, sign):
    t, v, edges = divider(np.zeros(CYCLES), square=square)
    start = window_of(edges)
    v = v + sign * 2e-3 * (t - start) / (48 * T_OUT)
    result = lock(t, v, FIN, T_INPUT0, start)
    assert result.locked, result.reason
    assert abs(result.slope_deg_per_cycle) < 1e-4


@pytest.mark.parametrize("shift", range(16))
def test_phase_ripple_of_16_cycles_at_any_alignment(shift):
    # +-1 degree with a 16-cycle period, started SHIFT cycles out of step with the window
    ripple = np.sin(2 * np.pi * (np.arange(48) + shift) / 16)
    result = judge(ripple)
    assert result.locked, result.reason
    assert abs(result.slope_deg_per_cycle) < 1e-9


@pytest.mark.parametrize("shift", [0.0, 0.25, 0.5])
def test_phase_ripple_of_16_cycles_at_a_fraction_of_a_cycle(shift):
    ripple = np.sin(2 * np.pi * (np.arange(48) + 4 + shift) / 16)
    result = judge(ripple)
    assert result.locked, result.reason
    assert abs(result.slope_deg_per_cycle) < 1e-9


def test_ripple_on_a_drift_just_past_the_limit():
    drift = 1.02 * DRIFT_LIMIT_DEG_PER_CYCLE * np.arange(48)
    for shift in range(0, 16, 4):
        ripple = np.sin(2 * np.pi * (np.arange(48) + shift) / 16)
        result = judge(drift + ripple)
        assert not result.locked and result.reason.startswith("drift"), result.reason


def test_slipping_every_700_input_cycles_between_slips():
    # the review's divider at 0.44 rad an input cycle, with the window centred on the
    # bottleneck between two slips 700 input cycles apart: the phase moves about
    # omega^2 / (2 coupling) rad an input cycle there, and the test reads 0.0053 degrees an
    # output cycle, 0.25 degrees peak to peak
    result = judge(adler(np.arange(48) - 23.5, slip_every=700))
    assert not result.locked and result.reason.startswith("drift"), result.reason


@pytest.mark.parametrize("edges, error", [
    ([2e-9, 1e-9], "increase"),
    ([1e-9, np.inf], "finite"),
    ([-1.0, 1e-9], "outside"),
])
def test_garbled_crossings_fail(edges, error):
    t, v, _ = divider(np.zeros(CYCLES))
    with pytest.raises(MeasureError, match=error):
        cycle_swing(t, v, edges)


@pytest.mark.parametrize("start, end, error", [
    (None, 1e-8, "start must be a number"),
    (1e-8, math.nan, "end must be finite"),
    (2e-8, 1e-8, "ends before it starts"),
    (-1.0, 1e-8, "before the waveform"),
])
def test_garbled_crossing_window_fails(start, end, error):
    t, v, _ = divider(np.zeros(CYCLES))
    with pytest.raises(MeasureError, match=error):
        window_crossings(t, v, start, end)


class Run:
    def __init__(self, vectors):
        self.vectors = vectors


@pytest.mark.parametrize("falling", ["q", "i"])
def test_lock_point_swing_is_the_least_cycle_of_either_pair(falling, monkeypatch, tmp_path):
    # a locked output whose swing still falls from 330 to 280 mVpp through the window reads
    # 280, not the window's max - min of 330; the other pair holds 300
    from thalcml import bench, spice
    fin = 2e9
    tstart = bench.kick_time_s()
    window_start = tstart + (bench.PULL_IN + bench.SETTLE) / fin
    t = np.arange(0, tstart + (bench.PULL_IN + bench.SETTLE + bench.WINDOW) / fin + 1e-15,
                  1 / (fin * bench.LOCK_STEPS_PER_CYCLE))
    fall = 0.33 - 0.05 * np.clip((t - window_start) / (bench.WINDOW / fin), 0, 1)
    theta = np.pi * fin * (t - tstart)
    swings = {"q": np.where(falling == "q", fall, 0.3), "i": np.where(falling == "i", fall, 0.3)}
    waves = {"time": t, "i(vdd)": np.full(t.size, -300e-6),
             "v(q)": swings["q"] / 4 * np.sin(theta), "v(qb)": -swings["q"] / 4 * np.sin(theta),
             "v(i)": -swings["i"] / 4 * np.cos(theta), "v(ib)": swings["i"] / 4 * np.cos(theta)}
    netlist = tmp_path / "msdff.spice"
    netlist.write_text("* stand-in\n")
    monkeypatch.setattr(bench, "NETLIST", netlist)
    monkeypatch.setattr(spice, "simulate", lambda *args, **options: Run(waves))
    point = bench.lock_point(spice.CORNERS["tt"], 1.0, 150e-6, 0.73, bench.Tail(24, 0.5, 12),
                             fin, tmp_path)
    assert point.result.locked, point.result.reason
    assert point.swing_v == pytest.approx(0.28, abs=0.002)
    least = point.swing_q_v if falling == "q" else point.swing_i_v
    other = point.swing_i_v if falling == "q" else point.swing_q_v
    assert least == pytest.approx(0.28, abs=0.002) and other == pytest.approx(0.3, abs=1e-3)
    assert np.ptp(waves[f"v({falling})"] - waves[f"v({falling}b)"]) == pytest.approx(0.33, abs=2e-3)
