"""Figures read from simulated waveforms: whether a free-running point sustains oscillation, the
tuning span over a sweep, and whether the divider holds lock to its input."""
from __future__ import annotations

import math
import numbers
from dataclasses import dataclass

import numpy as np

MIN_SWING_V = 0.100
SWING_DRIFT = 0.05
PERIOD_SPREAD = 0.01
# A run that ends on a crossing shows it only when rounding puts its last point above the
# level, so a gap of one period to within rounding still lies within one period.
GAP_ROUNDING = 1e-9


class MeasureError(ValueError):
    """A waveform is missing or garbled."""


@dataclass(frozen=True)
class FreeRun:
    oscillates: bool
    f_hz: float
    swing_v: float
    reason: str


def waveform(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError(f"time and voltage must be vectors, not of shapes {t.shape}, {v.shape}")
    if t.size == 0 or v.size == 0:
        raise MeasureError("the waveform is empty")
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points and voltage {v.size}")
    if t.size < 2:
        raise MeasureError("the waveform has a single point")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds NaN or infinite values")
    steps = np.diff(t)
    if np.any(steps <= 0):
        at = int(np.argmax(steps <= 0))
        raise MeasureError(f"time does not increase at point {at + 1} ({t[at]:g} s to "
                           f"{t[at + 1]:g} s)")
    return t, v


def number(name: str, value) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} must be finite, not {value!r}")
    return value


def rising_crossings(t: np.ndarray, v: np.ndarray, level) -> np.ndarray:
    """Times where V rises through LEVEL (one value, or one at each point), interpolated."""
    s = v - level
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i])


def mean_level(t: np.ndarray, v: np.ndarray, start: float, end: float) -> float:
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.interp(times, t, v)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (end - start))


def cycle_swings(t, v, crossings) -> np.ndarray:
    """The peak-to-peak of V over each cycle between consecutive CROSSINGS."""
    t, v = waveform(t, v)
    try:
        crossings = np.asarray(crossings, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"the crossings must be numbers, not {crossings!r}") from None
    if crossings.ndim != 1:
        raise MeasureError(f"the crossings must be a vector, not of shape {crossings.shape}")
    if not np.all(np.isfinite(crossings)):
        raise MeasureError("the crossings must be finite")
    if np.any(np.diff(crossings) <= 0):
        raise MeasureError("the crossings do not increase")
    if crossings.size and (crossings[0] < t[0] or crossings[-1] > t[-1]):
        raise MeasureError(f"a crossing lies outside the waveform ({t[0]:g} s to {t[-1]:g} s)")
    first = np.searchsorted(t, crossings[:-1], side="left")
    last = np.searchsorted(t, crossings[1:], side="right")
    return np.array([np.ptp(v[a:b]) if b > a else 0.0 for a, b in zip(first, last)])


def cycle_swing(t, v, crossings) -> float:
    """The least peak-to-peak of V over one cycle between consecutive CROSSINGS, or 0.0 when
    they hold no whole cycle."""
    swings = cycle_swings(t, v, crossings)
    return float(swings.min()) if swings.size else 0.0


def freerun(t, v_diff, cycles: int = 10) -> FreeRun:
    """Whether V_DIFF sustains oscillation over its last 2 x CYCLES periods, and its frequency.

    Periods run between rising crossings of the time-weighted mean of the judged cycles,
    interpolated linearly; the mean of the run or of its last third, whichever V_DIFF crosses
    more often, places them first. The periods agree when the longest is within 1% of the
    shortest. The swing of CYCLES cycles is the least peak-to-peak of one of them. The last
    rising crossing must lie within the longest judged period of the end of the run.
    """
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise MeasureError(f"cycles must be a whole number of at least 1, not {cycles!r}")
    cycles = int(cycles)
    t, v = waveform(t, v_diff)
    needed = 2 * cycles + 1

    # level of the judged cycles
    third = t[-1] - (t[-1] - t[0]) / 3
    crossings = max((rising_crossings(t, v, mean_level(t, v, start, t[-1]))
                     for start in (third, t[0])), key=len)
    if crossings.size >= 2:
        judged = crossings[-needed:]
        crossings = rising_crossings(t, v, mean_level(t, v, judged[0], judged[-1]))

    # two windows of CYCLES periods each, the last one ending at the last crossing
    if crossings.size < needed:
        return FreeRun(False, 0.0, 0.0, f"{crossings.size} rising crossings of the mean, "
                                        f"{needed} needed")
    edges = crossings[-needed:]
    periods = np.diff(edges)
    swings = cycle_swings(t, v, edges)
    last = float(swings[cycles:].min())
    before = float(swings[:cycles].min())
    spread = float(periods.max() / periods.min() - 1)
    drift = abs(last - before) / before if before > 0 else math.inf
    gap = float(t[-1] - edges[-1])
    longest = float(periods.max())

    if gap > longest * (1 + GAP_ROUNDING):
        reason = (f"stopped: {gap * 1e9:.3g} ns from the last rising crossing to the end of "
                  f"the run, more than the longest period ({longest * 1e9:.3g} ns)")
    elif last < MIN_SWING_V:
        reason = (f"swing {last * 1e3:.3g} mVpp over the last {cycles} cycles, below "
                  f"{MIN_SWING_V * 1e3:.0f} mVpp")
    elif drift > SWING_DRIFT:
        reason = (f"swing {last * 1e3:.1f} mVpp over the last {cycles} cycles against "
                  f"{before * 1e3:.1f} mVpp before, {drift:.1%} apart")
    elif spread > PERIOD_SPREAD:
        reason = f"the last {2 * cycles} periods are {spread:.2%} apart"
    else:
        f_hz = cycles / float(edges[-1] - edges[cycles])
        return FreeRun(True, f_hz, last, f"sustained, {last * 1e3:.1f} mVpp, periods "
                                         f"{spread:.2%} apart")
    return FreeRun(False, 0.0, last, reason)


def span(points: list[FreeRun]) -> float:
    """fmax/fmin over POINTS; 0.0 when the list is empty or any point does not oscillate."""
    if not points or not all(p.oscillates for p in points):
        return 0.0
    frequencies = [p.f_hz for p in points]
    if not all(math.isfinite(f) and f > 0 for f in frequencies):
        raise MeasureError(f"an oscillating point has no frequency: {frequencies}")
    return max(frequencies) / min(frequencies)


LOCK_CYCLES = 48
LAST_PERIODS = 16
PERIOD_ERROR = 0.01
SUM_ERROR = 0.001
PHASE_SPREAD_DEG = 10.0
# The lock bench on the MS-DFF schematic at tt (lock_point, 139 uA, commit ca7232d) reads at
# most 4.3e-5 degrees a cycle on a settled locked run (x = 1.75, fin = 3.037 GHz: -4.3e-5;
# x = 0.3, 1.458 GHz: -6.0e-6). Near the upper edge of a range the phase is still settling in
# the window: x = 0.7 at 3.13 GHz reads +0.0047, x = 1.75 at 3.95 and 3.97 GHz +0.0028 and
# -0.0051, and at 3.96, 3.98 and 3.985 GHz -0.022, -0.027 and -0.029, although each of these
# holds its phase to 2e-6 a cycle once settled in a run of 1500 input cycles. A divider
# slipping every 700 input cycles reads 0.0053 between slips, inside that spread, so no limit
# tells the two apart. The limit stays at 0.01 and is not raised to pass 3.96 to 3.985 GHz,
# because nearer the edge (3.988 GHz) a run still settling misses the 10 degree spread and
# the 100 mVpp swing as well. The 147-cycle slip reads 0.152. On the whole prescaler at ss,
# Vcnt 0.679 V and 1.51152 GHz (thalcml.slipping at e88aa03), windows between two slips 119
# input cycles apart read -0.0069 to -0.0087, and windows settling into lock after the last
# slip +0.010 to +0.034.
DRIFT_LIMIT_DEG_PER_CYCLE = 0.01
# the bench writes its stop time to 6 digits, so its waveform can end a hair before the window
END_SLACK = 1e-3
LEAST_POINTS_PER_CYCLE = 8


@dataclass(frozen=True)
class Lock:
    locked: bool
    period_err_pct: float
    sum_err_pct: float
    phase_pp_deg: float
    slope_deg_per_cycle: float
    swing_v: float
    reason: str


def window_crossings(t, v, start, end) -> np.ndarray:
    """Rising crossings of V in [START, END) through a level that follows its DC: a straight
    line fitted to the mean of V over each whole cycle of the window, the cycles found first
    between rising crossings of the window mean."""
    t, v = waveform(t, v)
    start = number("start", start)
    end = number("end", end)
    if end <= start:
        raise MeasureError(f"the window ends before it starts ({start:g} s to {end:g} s)")
    if start < t[0] or end > t[-1]:
        raise MeasureError(f"the window {start:g} s to {end:g} s lies before the waveform or "
                           f"after it ({t[0]:g} s to {t[-1]:g} s)")

    def inside(crossings):
        return crossings[(crossings >= start) & (crossings < end)]

    first = inside(rising_crossings(t, v, mean_level(t, v, start, end)))
    if first.size < 2:
        return first
    means = [mean_level(t, v, a, b) for a, b in zip(first[:-1], first[1:])]
    if len(means) == 1:
        level = means[0]
    else:
        # A line fitted to the waveform itself would not do: over whole cycles a sine of
        # amplitude A still tilts it by 12 A / (2 pi N) across N cycles.
        slope, offset = np.polyfit((first[:-1] + first[1:]) / 2 - start, means, 1)
        level = offset + slope * (t - start)
    return inside(rising_crossings(t, v, level))


def drift_slope(crossings: np.ndarray, phase: np.ndarray, start: float, end: float,
                period: float) -> float:
    """Degrees a cycle between the mean phase of the crossings in the first and in the last
    third of the window. A phase ripple whose period divides 16 output cycles cancels in each
    third, where it would tilt a line fitted to the whole window."""
    third = LOCK_CYCLES // 3 * period
    first = crossings < start + third
    last = crossings >= end - third
    if not (first.any() and last.any()):
        return math.inf
    index = np.arange(crossings.size)
    return float((phase[last].mean() - phase[first].mean())
                 / (index[last].mean() - index[first].mean()))


def lock(t, v_diff, fin_hz, t_input0, window_start) -> Lock:
    """Whether V_DIFF, the output of the divide-by-2, holds lock to an input at FIN_HZ.

    The window is the 48 output cycles after WINDOW_START. Output periods run between rising
    crossings of window_crossings, interpolated linearly. The phase of each crossing is its
    time against the output period grid that starts at T_INPUT0, a rising crossing of the
    input, in degrees of the output period. It is unwrapped by counting the crossings, so a
    missed or extra output cycle reads as a step of 360 degrees.

    Locked means that the last 16 periods are each within 1% of 2/FIN_HZ and their sum within
    0.1% of 32/FIN_HZ, that the first and the last crossing lie within one output period of the
    window's start and end, that the phase stays within 10 degrees of its window mean, that
    its drift (drift_slope) is within DRIFT_LIMIT_DEG_PER_CYCLE, and that every whole output
    cycle of the window swings at least 100 mVpp. The reason names the first of these that
    fails.
    """
    t, v = waveform(t, v_diff)
    fin_hz = number("fin_hz", fin_hz)
    t_input0 = number("t_input0", t_input0)
    start = number("window_start", window_start)
    if fin_hz <= 0:
        raise MeasureError(f"fin_hz must be positive, not {fin_hz:g}")
    period = 2 / fin_hz
    end = start + LOCK_CYCLES * period

    # the window
    if start < t[0]:
        raise MeasureError(f"the window starts at {start:g} s, before the waveform ({t[0]:g} s)")
    if t[-1] < end - END_SLACK * period:
        cycles = (t[-1] - start) / period
        raise MeasureError(f"the waveform holds {cycles:.3f} output cycles after the window "
                           f"start, {LOCK_CYCLES} needed")
    end = min(end, float(t[-1]))
    points = int(np.count_nonzero((t >= start) & (t <= end)))
    if points < LEAST_POINTS_PER_CYCLE * LOCK_CYCLES:
        raise MeasureError(f"the window holds {points} points, too few to place crossings "
                           f"({LEAST_POINTS_PER_CYCLE * LOCK_CYCLES} needed)")

    # crossings and phase
    crossings = window_crossings(t, v, start, end)
    swing_v = cycle_swing(t, v, crossings)
    phase_pp = slope = math.inf
    if crossings.size >= 2:
        cycles = (crossings - t_input0) / period - np.arange(crossings.size)
        phase = 360 * (cycles - round(cycles[0]))
        phase_pp = float(np.ptp(phase))
        spread = float(np.max(np.abs(phase - phase.mean())))
        slope = drift_slope(crossings, phase, start, end, period)

    # periods
    needed = LAST_PERIODS + 1
    if crossings.size < needed:
        return Lock(False, math.inf, math.inf, phase_pp, slope, swing_v,
                    f"{crossings.size} rising crossings in the window, {needed} needed")
    periods = np.diff(crossings[-needed:])
    period_err = float(np.max(np.abs(periods / period - 1)))
    sum_err = abs(float(np.sum(periods)) / (LAST_PERIODS * period) - 1)
    late_end = (end - crossings[-1]) / period
    late_start = (crossings[0] - start) / period

    if period_err > PERIOD_ERROR:
        reason = (f"an output period among the last {LAST_PERIODS} is {period_err:.2%} off "
                  f"2/fin, more than {PERIOD_ERROR:.0%}")
    elif sum_err > SUM_ERROR:
        reason = (f"the last {LAST_PERIODS} output periods sum to {sum_err:.3%} off "
                  f"{2 * LAST_PERIODS}/fin, more than {SUM_ERROR:.1%}")
    elif late_end > 1 + GAP_ROUNDING:
        reason = (f"the output stops toggling: its last rising crossing lies {late_end:.3f} "
                  f"output periods before the end of the window, more than 1")
    elif late_start > 1 + GAP_ROUNDING:
        reason = (f"the output starts toggling late: its first rising crossing lies "
                  f"{late_start:.3f} output periods after the start of the window, more than 1")
    elif spread > PHASE_SPREAD_DEG:
        reason = (f"slip: the output phase moves {spread:.1f} degrees from its window mean, "
                  f"more than {PHASE_SPREAD_DEG:g}")
    elif abs(slope) > DRIFT_LIMIT_DEG_PER_CYCLE:
        reason = (f"drift: the output phase moves {slope:+.3f} degrees a cycle, more than "
                  f"{DRIFT_LIMIT_DEG_PER_CYCLE:g}")
    elif swing_v < MIN_SWING_V:
        reason = (f"swing {swing_v * 1e3:.3g} mVpp in the window, below "
                  f"{MIN_SWING_V * 1e3:.0f} mVpp")
    else:
        reason = "locked"
    return Lock(reason == "locked", period_err * 100, sum_err * 100, phase_pp, slope, swing_v,
                reason)
