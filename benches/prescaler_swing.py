"""vdiff_mvpp of the prescaler at 3 GHz input, 200 mVpp, with the band's setting of
design/bands.toml, one run of benches/prescaler_lock.sp at the corner that signoff gives.

signoff runs this as the command of the swing bench, once for each corner. The run starts from
the operating point with the time-zero check of the iq bench, and a run that is not locked
fails, because a free-running divider swings more than a locked one. The swing of a pair is
the least single-cycle peak-to-peak of its difference over the last 16 output cycles, whose
swings must agree within 5% (the output has settled); vdiff_mvpp is the lesser of the I and the
Q pair.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thalcml import bands, lockrun, measure  # noqa: E402

FIN_HZ = 3e9
LAST_CYCLES = 16
SETTLED = 0.05
RunError = lockrun.RunError


def last_swings(t, v, end: float) -> np.ndarray:
    """The single-cycle peak-to-peak of V over each of the last LAST_CYCLES output cycles
    before END, a cycle running from one rising zero crossing to the next."""
    crossings = measure.rising_crossings(t, v, 0.0)
    crossings = crossings[crossings <= end]
    if crossings.size < LAST_CYCLES + 1:
        raise RunError(f"{crossings.size} rising crossings before the end of the window, "
                       f"{LAST_CYCLES + 1} needed")
    return measure.cycle_swings(t, v, crossings[-LAST_CYCLES - 1:])


def pair_swing(t, v, end: float, name: str) -> tuple:
    """(least swing in V, failure or None) of one pair over its last cycles."""
    swings = last_swings(t, v, end)
    spread = float(swings.max() / swings.min() - 1) if swings.min() > 0 else np.inf
    if not spread <= SETTLED:
        return float(swings.min()), (f"the {name} pair's last {LAST_CYCLES} cycles swing "
                                     f"{swings.min() * 1e3:.4g} to {swings.max() * 1e3:.4g} "
                                     f"mVpp, {spread:.1%} apart, more than {SETTLED:.0%}: "
                                     "not settled")
    return float(swings.min()), None


def judge(waves: dict, corner: str, vcnt_v: float) -> list:
    """The figures of one run, in print order; RunError, carrying the figures found, when the
    run fails."""
    t, checks, failures = lockrun.checked(waves, corner, FIN_HZ)
    v_i, v_q = lockrun.pairs(waves)
    start, end = lockrun.window(FIN_HZ)
    result = measure.lock(t, v_q, FIN_HZ, 0.0, start)
    figures = [("locked", int(result.locked)), ("vcnt_v", vcnt_v)] + checks
    if not result.locked:
        failures.append(f"not locked at {FIN_HZ / 1e9:g} GHz: {result.reason}")
    swings = {}
    for name, v in (("i", v_i), ("q", v_q)):
        swings[name], failure = pair_swing(t, v, end, name.upper())
        figures.append((f"swing_{name}_mvpp", swings[name] * 1e3))
        if failure:
            failures.append(failure)
    figures.append(("vdiff_mvpp", min(swings.values()) * 1e3))
    if failures:
        raise RunError("; ".join(failures), figures)
    return figures


def added_f(env) -> float:
    """The capacitance added on each output, SIGNOFF_CLOAD_EXTRA (signoff sim --at
    cload_extra=...), 0 F in the rows."""
    text = env.get("SIGNOFF_CLOAD_EXTRA") or "0"
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"SIGNOFF_CLOAD_EXTRA = {text!r} is not a number") from None
    if not value >= 0:
        raise RunError(f"SIGNOFF_CLOAD_EXTRA = {text!r} is not 0 F or more")
    return value


def run(env) -> list:
    corner, process, *_ = lockrun.environment(env)
    vcnt_v = bands.settings(process, FIN_HZ)[0]
    waves = lockrun.simulate(env, FIN_HZ, vcnt_v, "swing", extra_f=added_f(env))
    return judge(waves, corner, vcnt_v)


def main(env=None) -> int:
    return lockrun.command(run, os.environ if env is None else env, "prescaler_swing")


if __name__ == "__main__":
    sys.exit(main())
