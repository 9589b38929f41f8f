"""The quadrature error between the I and the Q outputs of the divide-by-2, read once the Q pair
holds lock to the input."""
from __future__ import annotations

import math
import numbers
from dataclasses import dataclass

import numpy as np

from . import measure
from .measure import LAST_PERIODS, LOCK_CYCLES

# A pair whose fundamental over the span is below this fraction of its peak-to-peak there has
# no phase to read: the angle of a zero phasor would come back as 0.
LEAST_FUNDAMENTAL = 1e-6


class IQError(measure.MeasureError):
    """The I or the Q waveform is missing or garbled."""


@dataclass(frozen=True)
class IQ:
    locked: bool
    reason: str
    error_deg: float
    rising_deg: float
    falling_deg: float
    phase_rising_deg: float
    phase_falling_deg: float
    dft_phase_deg: float
    lock: measure.Lock


def wrapped(degrees):
    """DEGREES wrapped to (-180, 180]."""
    return 180 - np.mod(180 - np.asarray(degrees, dtype=float), 360)


def waveforms(t, v_i, v_q) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    checked = []
    for name, v in (("I", v_i), ("Q", v_q)):
        try:
            checked.append(measure.waveform(t, v))
        except measure.MeasureError as error:
            raise IQError(f"the {name} pair: {error}") from None
    return checked[0][0], checked[0][1], checked[1][1]


def span(t: np.ndarray, start, end) -> tuple[float, float]:
    start = measure.number("start", start)
    end = measure.number("end", end)
    if end <= start:
        raise IQError(f"the span ends before it starts ({start:g} s to {end:g} s)")
    if start < t[0] or end > t[-1]:
        raise IQError(f"the span {start:g} s to {end:g} s lies before the waveform or after it "
                      f"({t[0]:g} s to {t[-1]:g} s)")
    return start, end


def edge_phases(t, v_i, v_q, period, start, end, rising: bool) -> np.ndarray:
    """The phase in degrees of the output PERIOD, wrapped to (-180, 180], by which each
    crossing of zero of V_Q lags the crossing of V_I in the same direction before it.

    Crossings are interpolated linearly. Each crossing of V_I in [START, END) is paired with
    the next crossing of V_Q after it, and a pair counts when that one also lies before END.
    """
    t, v_i, v_q = waveforms(t, v_i, v_q)
    period = measure.number("period", period)
    if period <= 0:
        raise IQError(f"the period must be positive, not {period:g}")
    start, end = span(t, start, end)
    sign = 1.0 if rising else -1.0

    def crossings(v):
        found = measure.rising_crossings(t, sign * v, 0.0)
        return found[(found >= start) & (found < end)]

    edges_i = crossings(v_i)
    edges_q = crossings(v_q)
    after = np.searchsorted(edges_q, edges_i, side="right")
    paired = after < edges_q.size
    lags = edges_q[after[paired]] - edges_i[paired]
    return wrapped(360 * lags / period)


def mean_phase(phases: np.ndarray) -> float:
    """The mean of PHASES taken about the first of them, so that pairs either side of 180
    degrees, which wrap to opposite ends, do not average to 0."""
    return float(wrapped(phases[0] + np.mean(wrapped(phases - phases[0]))))


def dft_phase_deg(t, v_i, v_q, start, end, cycles: int = LAST_PERIODS) -> float:
    """The phase in degrees, wrapped to (-180, 180], by which the fundamental of V_Q lags that
    of V_I, from one bin of a DFT over the span START to END, which holds CYCLES output cycles.

    The samples are weighted by the trapezoid rule, because the time steps of a transient run
    are not uniform. The span ends are interpolated."""
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise IQError(f"cycles must be a whole number of at least 1, not {cycles!r}")
    t, v_i, v_q = waveforms(t, v_i, v_q)
    start, end = span(t, start, end)
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    steps = np.diff(times)
    phasor = np.exp(-2j * np.pi * cycles * (times - start) / (end - start))

    def fundamental(name, v):
        values = np.interp(times, t, v)
        product = values * phasor
        bin_value = np.sum(steps * (product[1:] + product[:-1]) / 2)
        swing = float(np.ptp(values))
        if swing == 0 or not abs(bin_value) * 2 / (end - start) > LEAST_FUNDAMENTAL * swing:
            raise IQError(f"the {name} pair has no fundamental at {cycles / (end - start):g} Hz "
                          f"between {start:g} s and {end:g} s")
        return bin_value

    lag = np.angle(fundamental("I", v_i) * np.conj(fundamental("Q", v_q)))
    return float(wrapped(np.degrees(lag)))


def iq(t, v_i, v_q, fin_hz, t_input0, window_start) -> IQ:
    """The I/Q error of a divide-by-2 whose outputs V_I and V_Q (differential) run on the time
    axis T, with its input at FIN_HZ rising through zero at T_INPUT0.

    The lock test of measure.lock on V_Q comes first, over the 48 output cycles after
    WINDOW_START. When it fails the error is NaN, because a free-running divider is in
    quadrature by itself. Otherwise each direction reads the mean of |phase - 90| over its last
    16 pairs of edge_phases in the window, and the error is the worse of the two. The phase by
    the DFT is over the last 16 output cycles of the window.
    """
    t, v_i, v_q = waveforms(t, v_i, v_q)
    lock = measure.lock(t, v_q, fin_hz, t_input0, window_start)
    if not lock.locked:
        nan = math.nan
        return IQ(False, lock.reason, nan, nan, nan, nan, nan, nan, lock)

    # the window of measure.lock
    period = 2 / float(fin_hz)
    start = float(window_start)
    end = min(start + LOCK_CYCLES * period, float(t[-1]))

    # edges
    errors = {}
    phases = {}
    for direction, rising in (("rising", True), ("falling", False)):
        pairs = edge_phases(t, v_i, v_q, period, start, end, rising)
        if pairs.size < LAST_PERIODS:
            raise IQError(f"{pairs.size} {direction} I/Q pairs in the window, {LAST_PERIODS} "
                          f"needed")
        last = pairs[-LAST_PERIODS:]
        errors[direction] = float(np.mean(np.abs(last - 90)))
        phases[direction] = mean_phase(last)

    # fundamental
    dft = dft_phase_deg(t, v_i, v_q, end - LAST_PERIODS * period, end)

    rising_deg, falling_deg = errors["rising"], errors["falling"]
    reason = (f"rising edges {rising_deg:.2f} and falling edges {falling_deg:.2f} degrees off "
              f"quadrature over the last {LAST_PERIODS} cycles")
    return IQ(True, reason, max(rising_deg, falling_deg), rising_deg, falling_deg,
              phases["rising"], phases["falling"], dft, lock)
