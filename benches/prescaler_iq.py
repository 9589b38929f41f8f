"""vcnt_v, idd_ua and error_deg of the prescaler at 2 GHz input with the band's setting of
design/bands.toml, one run of benches/prescaler_lock.sp at the corner and mismatch sample
that signoff gives.

signoff runs this as the command of the iq bench, once for each corner and sample. The run
starts from the operating point, which can sit in the reference's zero-current state, so the
supply current and the reference's gate at time zero must lie within thalcml.lockrun's bound
of what thalcml.startup expects, or the run fails. A run that is not locked fails too, because
a free-running MS-DFF is in quadrature by itself.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thalcml import bands, iq, lockrun  # noqa: E402

FIN_HZ = 2e9
DECK = lockrun.DECK
SETTLED_INPUT_CYCLES = lockrun.SETTLED_INPUT_CYCLES
WAVES = lockrun.WAVES
BenchError = lockrun.RunError


def judge(waves: dict, corner: str, vcnt_v: float) -> list:
    """The figures of one run, in print order; BenchError, which carries the figures found,
    when the run fails. Each figure is found before the first failure is raised, so the log of
    a failed run still shows them."""
    t, checks, failures = lockrun.checked(waves, corner, FIN_HZ)
    figures = [("vcnt_v", vcnt_v)] + checks
    v_i, v_q = lockrun.pairs(waves)
    result = iq.iq(t, v_i, v_q, FIN_HZ, 0.0, lockrun.window(FIN_HZ)[0])
    if result.locked:
        figures += [("rising_deg", result.rising_deg), ("falling_deg", result.falling_deg),
                    ("dft_phase_deg", result.dft_phase_deg), ("error_deg", result.error_deg)]
    else:
        failures.append(f"not locked at {FIN_HZ / 1e9:g} GHz: {result.reason}")
    if failures:
        raise BenchError("; ".join(failures), figures)
    return figures


def run(env) -> list:
    corner, process, *_ = lockrun.environment(env)
    # at a crossing the die keeps the bands of its own process; at a handover the lower
    # setting, whose range ends there
    vcnt_v = bands.settings(process, FIN_HZ)[0]
    return judge(lockrun.simulate(env, FIN_HZ, vcnt_v, "iq"), corner, vcnt_v)


def main(env=None) -> int:
    return lockrun.command(run, os.environ if env is None else env, "prescaler_iq")


if __name__ == "__main__":
    sys.exit(main())
