"""vcnt_v, idd_ua and error_deg of the prescaler at 2 GHz input, one run of
benches/prescaler_iq.sp at the corner and mismatch sample that signoff gives.

signoff runs this as the command of the iq bench, once for each corner and sample. The run
starts from the operating point, so the supply current and the reference's gate at time zero
must lie within 10% of what thalcml.startup expects, or the run fails (an operating point can
sit in the reference's zero-current state). A run that is not locked fails too, because a
free-running MS-DFF is in quadrature by itself.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thalcml import interim_vcnt, iq, measure, spice, startup  # noqa: E402
from thalcml.files import FlowError  # noqa: E402

DECK = ROOT / "benches" / "prescaler_iq.sp"
FIN_HZ = 2e9
SETTLED_INPUT_CYCLES = 48
STEPS_PER_INPUT_CYCLE = 48
# ngspice may land a step a hair past its maximum at a breakpoint
STEP_SLACK = 1.001
TIME_ZERO_PCT = 10.0
LOCKED = ("tt", "ss", "ff")
WAVES = ("time", "v(i)", "v(ib)", "v(q)", "v(qb)", "i(vdd)", "v(xdut.vgref)")


class BenchError(ValueError):
    """A run that cannot be judged, or one that fails before its I/Q error means anything."""


def time_zero(waves: dict, corner: str) -> dict:
    """idd0_err_pct and vgref0_err_pct, the supply current and the reference's gate at time
    zero against thalcml.startup's values for CORNER."""
    want = startup.expected(corner)
    found = {"idd": float(-waves["i(vdd)"][0] * 1e6), "vgref": float(waves["v(xdut.vgref)"][0])}
    errors = {}
    for name, value in found.items():
        expected = want[f"{name}_{'ua' if name == 'idd' else 'v'}"]
        errors[f"{name}0_err_pct"] = 100 * abs(value / expected - 1)
    return errors


def judge(waves: dict, corner: str, vcnt_v: float) -> list:
    """The figures of one run, in print order; BenchError, which carries the figures found,
    when the run fails. Each figure is found before the first failure is raised, so the log of
    a failed run still shows them."""
    missing = [name for name in WAVES if name not in waves]
    if missing:
        raise BenchError(f"the run lacks {', '.join(missing)}")
    t = np.abs(np.asarray(waves["time"], dtype=float))
    figures = [("vcnt_v", vcnt_v)]
    failures = []

    zero = time_zero(waves, corner)
    figures += list(zero.items())
    late = [f"{name} = {value:.3g}" for name, value in zero.items() if value > TIME_ZERO_PCT]
    if late:
        failures.append(f"at time zero {', '.join(late)}, more than {TIME_ZERO_PCT:g}%: the "
                        "operating point is not the running bias")

    start = SETTLED_INPUT_CYCLES / FIN_HZ
    end = start + 2 * measure.LOCK_CYCLES / FIN_HZ
    window = (t >= start) & (t <= end)
    step = float(np.diff(t[window]).max()) if np.count_nonzero(window) > 1 else np.inf
    if step > STEP_SLACK / (STEPS_PER_INPUT_CYCLE * FIN_HZ):
        failures.append(f"a step of {step * 1e12:.2f} ps in the window, over a "
                        f"{STEPS_PER_INPUT_CYCLE}th of the input period")
    idd_a = measure.mean_level(t, -np.asarray(waves["i(vdd)"], dtype=float), start, end)
    figures.append(("idd_ua", idd_a * 1e6))

    v_i = np.asarray(waves["v(i)"], dtype=float) - np.asarray(waves["v(ib)"], dtype=float)
    v_q = np.asarray(waves["v(q)"], dtype=float) - np.asarray(waves["v(qb)"], dtype=float)
    result = iq.iq(t, v_i, v_q, FIN_HZ, 0.0, start)
    if result.locked:
        figures += [("rising_deg", result.rising_deg), ("falling_deg", result.falling_deg),
                    ("dft_phase_deg", result.dft_phase_deg), ("error_deg", result.error_deg)]
    else:
        failures.append(f"not locked at {FIN_HZ / 1e9:g} GHz: {result.reason}")
    if failures:
        raise BenchError("; ".join(failures), figures)
    return figures


def run(env) -> list:
    corner = startup.corner_from_env(env)
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    unset = [name for name in names if not env.get(name)]
    if unset:
        raise BenchError(f"{', '.join(unset)} not set")
    header, netlist = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
    for path in (header, netlist, DECK):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    # at a crossing the die keeps the setting of its own process, as it will keep its band
    vcnt_v = interim_vcnt.vcnt(corner if corner in LOCKED else env["SIGNOFF_PROCESS"])
    deck = spice.set_params(DECK.read_text(), {"fin": FIN_HZ, "vcnt_v": vcnt_v})
    title = f"iq at {corner}, sample {env.get('SIGNOFF_SEED') or 'none'}"
    result = spice.simulate_under(title, [f".include {header}"], deck,
                                  Path(env["SIGNOFF_DIR"]) / "iq", include=[netlist])
    return judge(result.vectors, corner, vcnt_v)


def main(env=None) -> int:
    env = os.environ if env is None else env
    try:
        figures = run(env)
    except BenchError as error:
        message, *rest = error.args
        for name, value in (rest[0] if rest else []):
            print(f"{name} = {value:.6g}")
        # signoff quotes the command's last line
        print(f"prescaler_iq: {message}")
        return 1
    except (ValueError, FlowError) as error:
        print(f"prescaler_iq: {error}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
