"""Figures read from simulated waveforms: whether a free-running point sustains oscillation, and
the tuning span over a sweep."""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

MIN_SWING_V = 0.100
SWING_DRIFT = 0.05
PERIOD_SPREAD = 0.01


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


def rising_crossings(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    s = v - level
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i])


def swing(t: np.ndarray, v: np.ndarray, start: float, end: float) -> float:
    window = v[(t >= start) & (t <= end)]
    return float(window.max() - window.min())


def freerun(t, v_diff, cycles: int = 10) -> FreeRun:
    """Whether V_DIFF sustains oscillation over its last 2 x CYCLES periods, and its frequency.

    Periods run between rising crossings of the time-weighted mean of the whole waveform,
    interpolated linearly. The periods agree when the longest is within 1% of the shortest.
    """
    if not isinstance(cycles, int) or cycles < 1:
        raise MeasureError(f"cycles must be a whole number of at least 1, not {cycles!r}")
    t, v = waveform(t, v_diff)
    level = float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (t[-1] - t[0]))
    crossings = rising_crossings(t, v, level)

    # two windows of CYCLES periods each, the last one ending at the last crossing
    needed = 2 * cycles + 1
    if crossings.size < needed:
        return FreeRun(False, 0.0, 0.0, f"{crossings.size} rising crossings of the mean, "
                                        f"{needed} needed")
    edges = crossings[-needed:]
    periods = np.diff(edges)
    last = swing(t, v, edges[cycles], edges[-1])
    before = swing(t, v, edges[0], edges[cycles])
    spread = float(periods.max() / periods.min() - 1)
    drift = abs(last - before) / before if before > 0 else math.inf

    if last < MIN_SWING_V:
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
