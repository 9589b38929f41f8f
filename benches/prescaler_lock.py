"""locked, vcnt_v, idd_ua, period_err_pct and phase_pp_deg of the prescaler at the input
frequency SIGNOFF_FIN, with the band's setting of the run's process from design/bands.toml.

signoff runs this as the command of the lock bench, once for each corner and grid point. At a
handover grid point both adjacent settings run: locked is the lesser of the two, and the
supply current, period error and phase spread the worse. Each run starts from the operating
point with the time-zero check of the iq bench, which fails the run when it misses.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thalcml import bands, lockrun, measure  # noqa: E402

RunError = lockrun.RunError


def judge_one(waves: dict, corner: str, fin_hz: float) -> tuple:
    """(figures, failures, lock) of one setting's run."""
    t, figures, failures = lockrun.checked(waves, corner, fin_hz)
    _, v_q = lockrun.pairs(waves)
    result = measure.lock(t, v_q, fin_hz, 0.0, lockrun.window(fin_hz)[0])
    return dict(figures), failures, result


def judge(runs: list, corner: str, fin_hz: float) -> list:
    """The figures of the grid point from the runs [(vcnt_v, waves)] of its settings, in print
    order; RunError, carrying the figures found, when a run fails its checks."""
    if not runs:
        raise RunError("no setting serves the grid point")
    found, failures = [], []
    for vcnt_v, waves in runs:
        figures, failed, result = judge_one(waves, corner, fin_hz)
        found.append((vcnt_v, figures, result))
        failures += [f"Vcnt {vcnt_v:g} V: {f}" for f in failed]
    locked = min(1 if result.locked else 0 for _, _, result in found)
    # the worse of the settings; a run without a period has an infinite error
    figures = [("locked", locked)]
    figures += [(f"vcnt{'' if k == 0 else k + 1}_v", v) for k, (v, _, _) in enumerate(found)]
    figures.append(("idd_ua", max(f["idd_ua"] for _, f, _ in found)))
    # the state nearer the dead one: the least level, the greatest error
    for name in ("idd0_ua", "vgref0_v"):
        figures.append((name, min(f[name] for _, f, _ in found)))
    for name in ("idd0_err_pct", "vgref0_err_pct"):
        figures.append((name, max(f[name] for _, f, _ in found)))
    period = max(r.period_err_pct for _, _, r in found)
    phase = max(r.phase_pp_deg for _, _, r in found)
    figures += [(name, value) for name, value in (("period_err_pct", period),
                                                   ("phase_pp_deg", phase))
                if value == value and value != float("inf")]
    for vcnt_v, _, result in found:
        if not result.locked:
            print(f"Vcnt {vcnt_v:g} V not locked: {result.reason}")
    if failures:
        raise RunError("; ".join(failures), figures)
    return figures


def fin_of(env) -> float:
    text = env.get("SIGNOFF_FIN")
    if not text:
        raise RunError("SIGNOFF_FIN is not set: the lock row runs at each fin of its grid")
    try:
        fin_hz = float(text)
    except ValueError:
        raise RunError(f"SIGNOFF_FIN = {text!r} is not a number") from None
    return fin_hz


def run(env) -> list:
    corner, process, *_ = lockrun.environment(env)
    fin_hz = fin_of(env)
    # at a crossing the die keeps the bands of its own process
    settings = bands.settings(process, fin_hz)
    runs = [(vcnt_v, lockrun.simulate(env, fin_hz, vcnt_v, f"lock_{k}"))
            for k, vcnt_v in enumerate(settings)]
    return judge(runs, corner, fin_hz)


def main(env=None) -> int:
    return lockrun.command(run, os.environ if env is None else env, "prescaler_lock")


if __name__ == "__main__":
    sys.exit(main())
