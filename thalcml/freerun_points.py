"""The 13 points of the prescaler's free-run bench, read from the raw files it writes, and the
figures of the sweep."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from . import measure

POINTS = 13
KICK_S = 150e-9
STEPS_PER_CYCLE = 48
# ngspice may land a step a hair past its maximum at a breakpoint
STEP_SLACK = 1.001
WAVES = ("time", "v(q)", "v(qb)", "v(xdut.ck)", "i(vdd)")


class PointError(ValueError):
    """A point of the sweep whose raw file is missing or garbled, or whose step is too long."""


@dataclass(frozen=True)
class Point:
    result: measure.FreeRun
    idd_ua: float
    ck_kick_v: float
    ck_window_v: float
    max_step_s: float


def point(t, vdiff, ck, idd_a, name: str = "point") -> Point:
    """One point from its waves: the free-run decision after the kick, and over the window of
    the last 20 periods (the last third of the run when it does not oscillate) the mean supply
    current and clock gate level, and the longest step."""
    try:
        t, vdiff = measure.waveform(t, vdiff)
        _, ck = measure.waveform(t, ck)
        _, idd_a = measure.waveform(t, idd_a)
    except measure.MeasureError as e:
        raise PointError(f"{name}: {e}") from None
    if t[-1] <= KICK_S:
        raise PointError(f"{name}: the run ends at {t[-1]:g} s, before the kick at {KICK_S:g} s")
    after = t > KICK_S
    result = measure.freerun(t[after], vdiff[after])
    if result.oscillates:
        start = t[-1] - 20 / result.f_hz
    else:
        start = t[-1] - (t[-1] - KICK_S) / 3
    window = t >= start
    max_step = float(np.diff(t[window]).max())
    if result.oscillates and max_step > STEP_SLACK / (result.f_hz * STEPS_PER_CYCLE):
        raise PointError(f"{name}: a step of {max_step * 1e12:.2f} ps in the window, over a "
                         f"{STEPS_PER_CYCLE}th of the period of {1e12 / result.f_hz:.1f} ps")
    kick = int(np.searchsorted(t, KICK_S))
    return Point(result, float(-np.mean(idd_a[window]) * 1e6), float(ck[kick]),
                 float(np.mean(ck[window])), max_step)


def read(folder: Path) -> list:
    """The points of FOLDER's freerun_0.raw to freerun_12.raw."""
    points = []
    for k in range(POINTS):
        raw = Path(folder) / f"freerun_{k}.raw"
        if not raw.is_file():
            raise PointError(f"{raw} is missing")
        try:
            data = RawRead(raw, dialect="ngspice", verbose=False)
            waves = {n.lower(): np.asarray(data.get_wave(n), dtype=float)
                     for n in data.get_trace_names()}
        except Exception as e:
            raise PointError(f"{raw} cannot be read ({e})") from None
        missing = [w for w in WAVES if w not in waves]
        if missing:
            raise PointError(f"{raw} lacks {', '.join(missing)}")
        points.append(point(np.abs(waves["time"]), waves["v(q)"] - waves["v(qb)"],
                            waves["v(xdut.ck)"], waves["i(vdd)"], name=f"point {k}"))
    return points


def figures(points: list) -> dict:
    """The sweep's figures: span 0 and fmin, fmax over the oscillating points only when a point
    does not oscillate; the supply current's worst and its spread over the points."""
    if len(points) != POINTS:
        raise PointError(f"{len(points)} points, {POINTS} expected")
    oscillating = [p.result.f_hz for p in points if p.result.oscillates]
    idd = [p.idd_ua for p in points]
    return {
        "osc_points": len(oscillating),
        "fmin_ghz": min(oscillating, default=0.0) / 1e9,
        "fmax_ghz": max(oscillating, default=0.0) / 1e9,
        "span": measure.span([p.result for p in points]),
        "idd_max_ua": max(idd),
        "idd_spread_pct": 100 * (max(idd) / min(idd) - 1),
        "ck_drift_mv": 1e3 * max(abs(p.ck_window_v - p.ck_kick_v) for p in points),
    }
