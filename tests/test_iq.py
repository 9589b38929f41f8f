"""The I/Q error of the divide-by-2 on synthetic waveforms at fin = 2 GHz."""
import math

import numpy as np
import pytest

from thalcml.iq import IQError, dft_phase_deg, edge_phases, iq
from thalcml.measure import MeasureError

FIN = 2e9
T_IN = 1 / FIN
T_OUT = 2 / FIN
# 48 input cycles of settling, then the window of 48 output cycles
WINDOW_START = 48 * T_IN
STOP = WINDOW_START + 50 * T_OUT
LIMIT_DEG = 4.0


def grid(uneven=False, step=T_IN / 48):
    """Times from 0 to STOP, STEP apart or, when UNEVEN, at random steps of 0.3 to 1 STEP."""
    if not uneven:
        return np.linspace(0, STOP, int(round(STOP / step)) + 1)
    steps = np.random.default_rng(11).uniform(0.3, 1.0, int(2 * STOP / step))
    t = np.concatenate(([0.0], np.cumsum(steps * step)))
    return np.r_[t[t < STOP], STOP]


def output(t, delay_deg=0.0, offset_deg=0.0, square=False, f_hz=FIN / 2, swing=0.4):
    """A differential output of SWING peak to peak at F_HZ whose rising crossings of zero lie
    DELAY_DEG + OFFSET_DEG after the input's, and falling ones DELAY_DEG - OFFSET_DEG after
    the middle of each cycle, as a sine or a squared-up sine moved off zero."""
    def shape(theta):
        return np.tanh(4 * np.sin(theta)) / np.tanh(4) if square else np.sin(theta)

    theta = 2 * np.pi * f_hz * t - np.radians(delay_deg)
    return swing / 2 * (shape(theta) - shape(np.radians(offset_deg)))


def judge(t, phase_deg=90.0, offset_deg=0.0, square=False, f_hz=FIN / 2):
    """The I/Q error of an I on the input grid and a Q lagging it by PHASE_DEG, its rising
    edges OFFSET_DEG later still and its falling edges as much earlier."""
    v_i = output(t, square=square, f_hz=f_hz)
    v_q = output(t, phase_deg, offset_deg, square=square, f_hz=f_hz)
    return iq(t, v_i, v_q, FIN, 0.0, WINDOW_START)


def agrees_with_the_edges(result):
    edges = (result.phase_rising_deg + result.phase_falling_deg) / 2
    return abs(result.dft_phase_deg - edges) < 0.1


@pytest.mark.parametrize("square", [False, True])
@pytest.mark.parametrize("uneven", [False, True])
def test_clean_quadrature(square, uneven):
    result = judge(grid(uneven), square=square)
    assert result.locked and result.lock.locked, result.reason
    assert result.rising_deg < 0.05 and result.falling_deg < 0.05
    assert result.error_deg < 0.05
    assert result.phase_rising_deg == pytest.approx(90, abs=0.05)
    assert result.phase_falling_deg == pytest.approx(90, abs=0.05)
    assert result.dft_phase_deg == pytest.approx(90, abs=0.05)
    assert agrees_with_the_edges(result)


@pytest.mark.parametrize("error, passes", [(3.9, True), (4.1, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_error_just_past_the_limit(error, passes, sign):
    result = judge(grid(), 90 + sign * error)
    assert result.locked, result.reason
    assert result.error_deg == pytest.approx(error, abs=0.01)
    assert (result.error_deg <= LIMIT_DEG) is passes
    assert result.phase_rising_deg == pytest.approx(90 + sign * error, abs=0.01)
    assert agrees_with_the_edges(result)


@pytest.mark.parametrize("square", [False, True])
@pytest.mark.parametrize("rising, falling", [(1.3, -0.6), (-0.6, 1.3)])
def test_worse_of_rising_and_falling_in_both_orders(rising, falling, square):
    # An offset on Q moves its rising and falling edges in opposite senses, a delay in the
    # same. On the squared-up sine the offset puts the crossings on the bend of the edge, where
    # linear interpolation at T_IN/48 reads each edge up to 0.021 degrees further off.
    tolerance = 0.025 if square else 0.01
    result = judge(grid(), 90 + (rising + falling) / 2, (rising - falling) / 2, square)
    assert result.locked, result.reason
    assert result.rising_deg == pytest.approx(abs(rising), abs=tolerance)
    assert result.falling_deg == pytest.approx(abs(falling), abs=tolerance)
    assert result.phase_rising_deg == pytest.approx(90 + rising, abs=tolerance)
    assert result.phase_falling_deg == pytest.approx(90 + falling, abs=tolerance)
    worse = result.rising_deg if abs(rising) > abs(falling) else result.falling_deg
    assert result.error_deg == worse == pytest.approx(1.3, abs=tolerance)
    assert result.dft_phase_deg == pytest.approx(90 + (rising + falling) / 2, abs=0.01)
    assert agrees_with_the_edges(result)


def test_free_running_pair_in_quadrature_is_not_read():
    # both pairs run at 0.93 GHz in quadrature, unlocked from the 2 GHz input
    result = judge(grid(), f_hz=0.93e9)
    assert not result.locked and not result.lock.locked
    assert result.reason == result.lock.reason
    assert result.reason.startswith("an output period"), result.reason
    assert math.isnan(result.error_deg)
    assert math.isnan(result.rising_deg) and math.isnan(result.falling_deg)
    assert math.isnan(result.dft_phase_deg)


def test_q_leading_i_reads_180():
    result = judge(grid(), -90.0)
    assert result.locked, result.reason
    assert result.error_deg == pytest.approx(180, abs=0.01)
    assert result.phase_rising_deg == pytest.approx(-90, abs=0.01)
    assert result.phase_falling_deg == pytest.approx(-90, abs=0.01)
    assert result.dft_phase_deg == pytest.approx(-90, abs=0.01)


@pytest.mark.parametrize("start_deg", [90.0, 92.0])
@pytest.mark.parametrize("delay_ps", [2.5, -2.5, 13.9, -7.0])
def test_known_delay_on_q(start_deg, delay_ps):
    # a delay of Q on an uneven time axis moves its phase by 360 delay / T_OUT, later for a
    # positive delay
    shift = 360 * delay_ps * 1e-12 / T_OUT
    result = judge(grid(uneven=True), start_deg + shift)
    assert result.locked, result.reason
    assert result.phase_rising_deg == pytest.approx(start_deg + shift, abs=0.01)
    assert result.phase_falling_deg == pytest.approx(start_deg + shift, abs=0.01)
    assert result.error_deg == pytest.approx(abs(start_deg - 90 + shift), abs=0.01)
    assert agrees_with_the_edges(result)


@pytest.mark.parametrize("uneven", [False, True])
@pytest.mark.parametrize("square", [False, True])
def test_five_degrees_late_reads_95_by_both_methods(uneven, square):
    # a factor of 2 would read 100, a halved one 92.5, and a swapped sense 85 or -95
    result = judge(grid(uneven), 95.0, square=square)
    assert result.phase_rising_deg == pytest.approx(95, abs=0.01)
    assert result.phase_falling_deg == pytest.approx(95, abs=0.01)
    assert result.dft_phase_deg == pytest.approx(95, abs=0.01)
    assert result.error_deg == pytest.approx(5, abs=0.01)


def test_edge_phases_of_each_direction():
    t = grid()
    v_i = output(t)
    v_q = output(t, 91.3)
    start = WINDOW_START - T_OUT / 8
    for rising in (True, False):
        phases = edge_phases(t, v_i, v_q, T_OUT, start, start + 48 * T_OUT, rising)
        assert phases.size == 48
        assert np.allclose(phases, 91.3, atol=0.01)


def test_dft_span_of_other_than_16_cycles():
    t = grid()
    v_i = output(t)
    v_q = output(t, 97.0)
    assert dft_phase_deg(t, v_i, v_q, 30e-9, 40e-9, cycles=10) == pytest.approx(97, abs=0.01)


def test_dead_i_pair_fails():
    # Q holds lock, I sits at 0.2 V: there is nothing to pair
    t = grid()
    with pytest.raises(IQError, match="0 rising I/Q pairs in the window, 16 needed"):
        iq(t, np.full(t.size, 0.2), output(t, 90.0), FIN, 0.0, WINDOW_START)


def test_dft_of_a_dead_pair_fails():
    t = grid()
    with pytest.raises(IQError, match="the I pair has no fundamental"):
        dft_phase_deg(t, np.full(t.size, 0.2), output(t, 90.0), 40e-9, 56e-9)


def test_i_at_half_the_rate_fails():
    # 24 pairs each way, but no fundamental of I at the output frequency
    t = grid()
    with pytest.raises(IQError, match="the I pair has no fundamental at 1e[+]09 Hz"):
        iq(t, output(t, f_hz=FIN / 4), output(t, 90.0), FIN, 0.0, WINDOW_START)


def test_i_at_a_third_of_the_rate_fails():
    # 16 I crossings in the window, the last without a Q crossing after it in the window
    t = grid()
    with pytest.raises(IQError, match="15 rising I/Q pairs in the window, 16 needed"):
        iq(t, output(t, f_hz=FIN / 6), output(t, 90.0), FIN, 0.0, WINDOW_START)


def garbled(case):
    t = grid()
    v_i, v_q = output(t), output(t, 90.0)
    if case == "empty":
        return [], [], []
    if case == "nan in i":
        v_i[3000] = math.nan
    if case == "nan in q":
        v_q[3000] = math.nan
    if case == "short i":
        v_i = v_i[:-1]
    if case == "short q":
        v_q = v_q[:-1]
    if case == "backwards":
        t = t.copy()
        t[3000], t[3001] = t[3001], t[3000]
    return t, v_i, v_q


@pytest.mark.parametrize("case, error", [
    ("empty", "the I pair: the waveform is empty"),
    ("nan in i", "the I pair: the waveform holds NaN"),
    ("nan in q", "the Q pair: the waveform holds NaN"),
    ("short i", r"the I pair: time has \d+ points and voltage \d+"),
    ("short q", r"the Q pair: time has \d+ points and voltage \d+"),
    ("backwards", "the I pair: time does not increase at point 3001"),
])
def test_garbled_waveform_fails(case, error):
    t, v_i, v_q = garbled(case)
    with pytest.raises(IQError, match=error):
        iq(t, v_i, v_q, FIN, 0.0, WINDOW_START)


@pytest.mark.parametrize("fin, start, error", [
    (0.0, WINDOW_START, "fin_hz must be positive"),
    (-FIN, WINDOW_START, "fin_hz must be positive"),
    (math.nan, WINDOW_START, "fin_hz must be finite"),
    (None, WINDOW_START, "fin_hz must be a number"),
    (FIN, WINDOW_START + 3 * T_OUT, "the waveform holds 47.000 output cycles"),
    (FIN, -1e-9, "before the waveform"),
])
def test_garbled_timing_fails(fin, start, error):
    t = grid()
    with pytest.raises(MeasureError, match=error):
        iq(t, output(t), output(t, 90.0), fin, 0.0, start)


@pytest.mark.parametrize("period, start, end, error", [
    (0.0, 30e-9, 40e-9, "the period must be positive"),
    (T_OUT, 40e-9, 30e-9, "the span ends before it starts"),
    (T_OUT, 30e-9, 2 * STOP, "after it"),
    (T_OUT, None, 40e-9, "start must be a number"),
])
def test_garbled_span_fails(period, start, end, error):
    t = grid()
    with pytest.raises(MeasureError, match=error):
        edge_phases(t, output(t), output(t, 90.0), period, start, end, True)


@pytest.mark.parametrize("cycles", [0, 2.5, True])
def test_dft_of_no_whole_cycles_fails(cycles):
    t = grid()
    with pytest.raises(IQError, match="cycles must be a whole number"):
        dft_phase_deg(t, output(t), output(t, 90.0), 40e-9, 56e-9, cycles=cycles)
