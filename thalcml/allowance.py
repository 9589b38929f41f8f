"""Lock and swing of the prescaler with capacitance added on each of I, IB, Q and QB beyond
the bench's 20 fF, the plan's layout allowance: lock-type runs of benches/prescaler_lock.sp
from the operating point at a locked corner or crossing, without mismatch, with the band's
settings of the corner's process at the input frequency.

    python -m thalcml.allowance CORNER FIN_GHZ ADDED_FF [--out DIR]
"""
from __future__ import annotations

import sys
from pathlib import Path

from . import bands, lockrun, measure, spice
from .files import FlowError

USAGE = "usage: python -m thalcml.allowance CORNER FIN_GHZ ADDED_FF [--out DIR]"


def environment(corner: str, run_dir: Path) -> dict:
    """The environment a signoff command would get at CORNER, with a header of its own."""
    if corner not in spice.CORNERS:
        raise lockrun.RunError(f"no corner {corner!r}: {', '.join(spice.CORNERS)}")
    c = spice.CORNERS[corner]
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.spice"
    header.write_text(c.header().rstrip("\n") + "\n.option seed=1\n")
    netlist = lockrun.ROOT / "build" / "netlist" / "prescaler.spice"
    return {"SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": c.process, "SIGNOFF_VDD": f"{c.vdd:g}",
            "SIGNOFF_TEMP": f"{c.temp:g}", "SIGNOFF_DIR": str(run_dir),
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}


def judge(waves: dict, corner: str, fin_hz: float) -> list:
    """locked, the least single-cycle swing of I and of Q over the window in mVpp, the lesser
    of the two, and the supply current; RunError, with the figures found, when the run fails
    its time-zero or step check."""
    t, figures, failures = lockrun.checked(waves, corner, fin_hz)
    v_i, v_q = lockrun.pairs(waves)
    start = lockrun.window(fin_hz)[0]
    found = {name: measure.lock(t, v, fin_hz, 0.0, start) for name, v in (("i", v_i), ("q", v_q))}
    result = [("locked", int(found["i"].locked and found["q"].locked)),
              ("swing_i_mvpp", found["i"].swing_v * 1e3), ("swing_q_mvpp", found["q"].swing_v * 1e3),
              ("swing_mvpp", min(f.swing_v for f in found.values()) * 1e3)]
    result += [(name, value) for name, value in figures if name == "idd_ua"]
    if failures:
        raise lockrun.RunError("; ".join(failures), result)
    return result


def run(corner: str, fin_hz: float, added_f: float, out: Path) -> list:
    """The figures of each setting of the band at FIN_HZ, (vcnt_v, figures)."""
    env = environment(corner, out)
    process = spice.CORNERS[corner].process
    results = []
    for k, vcnt_v in enumerate(bands.settings(process, fin_hz)):
        waves = lockrun.simulate(env, fin_hz, vcnt_v, f"setting_{k}", extra_f=added_f)
        results.append((vcnt_v, judge(waves, corner, fin_hz)))
    return results


def number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise lockrun.RunError(f"{what} {text!r} is not a number") from None
    if not value >= 0:
        raise lockrun.RunError(f"{what} {text!r} is not 0 or more")
    return value


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    out = Path("build/allowance")
    if len(argv) == 5 and argv[3] == "--out":
        out = Path(argv[4])
        argv = argv[:3]
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        corner = argv[0]
        fin_hz = number(argv[1], "FIN_GHZ") * 1e9
        added_f = number(argv[2], "ADDED_FF") * 1e-15
        results = run(corner, fin_hz, added_f, out / f"{corner}_{argv[1]}g_{argv[2]}f")
    except (lockrun.RunError, FlowError, ValueError) as error:
        print(f"allowance: {error}", file=sys.stderr)
        return 1
    for vcnt_v, figures in results:
        print(f"{corner} {fin_hz / 1e9:g} GHz, {added_f * 1e15:g} fF added, Vcnt {vcnt_v:g} V: "
              + ", ".join(f"{name} = {value:.4g}" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
