"""One lock-type run of the prescaler (benches/prescaler_lock.sp) as a signoff command runs it:
at the corner and mismatch sample of its environment, from the operating point, with the
time-zero check, the step check and the supply current over the window."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from . import measure, spice, startup
from .files import FlowError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "prescaler_lock.sp"
SETTLED_INPUT_CYCLES = 48
STEPS_PER_INPUT_CYCLE = 48
# ngspice may land a step a hair past its maximum at a breakpoint
STEP_SLACK = 1.001
# Running states read up to 17% off thalcml.startup (a mismatch sample at tt) and the dead
# reference at least 95% (doc/prescaler.md, Time-zero check), so 50% lies well between.
TIME_ZERO_PCT = 50.0
LOCKED = ("tt", "ss", "ff")
WAVES = ("time", "v(i)", "v(ib)", "v(q)", "v(qb)", "i(vdd)", "v(xdut.vgref)")


class RunError(ValueError):
    """A run that cannot be judged, or one that fails before its figures mean anything. The
    second argument, when given, holds the figures found before the failure."""


def environment(env) -> tuple:
    """(corner, process, header, netlist, folder) of a signoff command's run."""
    corner = startup.corner_from_env(env)
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    unset = [name for name in names if not env.get(name)]
    if unset:
        raise RunError(f"{', '.join(unset)} not set")
    header, netlist = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
    for path in (header, netlist, DECK):
        if not path.is_file():
            raise RunError(f"{path} is missing")
    return corner, env["SIGNOFF_PROCESS"], header, netlist, Path(env["SIGNOFF_DIR"])


def simulate(env, fin_hz: float, vcnt_v: float, folder: str, extra_f: float = 0.0) -> dict:
    """The vectors of one run of the deck at FIN_HZ and VCNT_V in the run's FOLDER, with
    EXTRA_F added on each output."""
    corner, _, header, netlist, run_dir = environment(env)
    if not extra_f >= 0:
        raise RunError(f"the capacitance added on each output is {extra_f!r}, not 0 F or more")
    deck = spice.set_params(DECK.read_text(), {"fin": fin_hz, "vcnt_v": vcnt_v,
                                               "cload_extra": extra_f})
    title = (f"lock-type run at {corner}, sample {env.get('SIGNOFF_SEED') or 'none'}, "
             f"{fin_hz / 1e9:g} GHz, Vcnt {vcnt_v:g} V"
             + (f", {extra_f * 1e15:g} fF added on each output" if extra_f else ""))
    return spice.simulate_under(title, [f".include {header}"], deck, run_dir / folder,
                                include=[netlist]).vectors


def time_zero(waves: dict, corner: str) -> dict:
    """idd0_ua and vgref0_v, the supply current and the reference's gate at time zero, and
    idd0_err_pct and vgref0_err_pct, each against thalcml.startup's value for CORNER."""
    want = startup.expected(corner)
    found = {"idd0_ua": float(-waves["i(vdd)"][0] * 1e6),
             "vgref0_v": float(waves["v(xdut.vgref)"][0])}
    errors = {"idd0_err_pct": 100 * abs(found["idd0_ua"] / want["idd_ua"] - 1),
              "vgref0_err_pct": 100 * abs(found["vgref0_v"] / want["vgref_v"] - 1)}
    return found | errors


def dead_at_time_zero(zero: dict) -> str | None:
    """The failure of the time-zero check as a sentence, or None: either figure of ZERO more
    than TIME_ZERO_PCT off tells an operating point in the reference's zero-current state."""
    late = [f"{name} = {zero[name]:.3g}" for name in ("idd0_err_pct", "vgref0_err_pct")
            if not zero[name] <= TIME_ZERO_PCT]
    if not late:
        return None
    return (f"at time zero {', '.join(late)}, more than {TIME_ZERO_PCT:g}%: the operating point "
            "is not the running bias")


def window(fin_hz: float) -> tuple:
    """(start, end) of the judged window: 48 output cycles after the pull-in and settling."""
    start = SETTLED_INPUT_CYCLES / fin_hz
    return start, start + 2 * measure.LOCK_CYCLES / fin_hz


def checked(waves: dict, corner: str, fin_hz: float) -> tuple:
    """(t, figures, failures) of one run: the time-zero figures and the supply current over
    the window, with the failures of the time-zero and step checks, each a sentence."""
    missing = [name for name in WAVES if name not in waves]
    if missing:
        raise RunError(f"the run lacks {', '.join(missing)}")
    t = np.abs(np.asarray(waves["time"], dtype=float))
    failures = []

    zero = time_zero(waves, corner)
    figures = list(zero.items())
    dead = dead_at_time_zero(zero)
    if dead:
        failures.append(dead)

    start, end = window(fin_hz)
    inside = (t >= start) & (t <= end)
    step = float(np.diff(t[inside]).max()) if np.count_nonzero(inside) > 1 else np.inf
    if step > STEP_SLACK / (STEPS_PER_INPUT_CYCLE * fin_hz):
        failures.append(f"a step of {step * 1e12:.2f} ps in the window, over a "
                        f"{STEPS_PER_INPUT_CYCLE}th of the input period")
    idd_a = measure.mean_level(t, -np.asarray(waves["i(vdd)"], dtype=float), start, end)
    figures.append(("idd_ua", idd_a * 1e6))
    return t, figures, failures


def pairs(waves: dict) -> tuple:
    """v(I) - v(IB) and v(Q) - v(QB)."""
    v = {name: np.asarray(waves[name], dtype=float) for name in ("v(i)", "v(ib)", "v(q)", "v(qb)")}
    return v["v(i)"] - v["v(ib)"], v["v(q)"] - v["v(qb)"]


def report(figures: list, failure: str | None) -> int:
    """Print the figures, then the failure as the last line (signoff quotes it); the exit
    status of the command."""
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if failure:
        print(failure)
        return 1
    return 0


def command(run, env, name: str) -> int:
    """Run RUN(env) as the command NAME and report it; a failure names NAME on its last
    line, after the figures found before it."""
    try:
        return report(run(env), None)
    except RunError as error:
        message, *rest = error.args
        return report(rest[0] if rest else [], f"{name}: {message}")
    except (ValueError, FlowError) as error:
        return report([], f"{name}: {error}")
