"""The free-run bench of the MS-DFF on the schematic, run point by point through thalcml.spice."""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import closure, measure, sizing, spice
from .files import commit
from .sizing import CLOCK_DC_V

DECK = Path("benches/freerun.sp")
NETLIST = Path("build/netlist/msdff.spice")
RUNS = Path("build/freerun")

RAMP_S = 10e-9
# clock coupling network of the bench: bias resistor, coupling capacitor, and a generous
# allowance for the clock-pair gates on each clock net of both latches
R_BIAS_OHM = 5e3
C_COUPLE_F = 0.6e-12
C_GATES_F = 0.05e-12
SETTLE_TAU = 8
CYCLES = 60
STEPS_PER_CYCLE = 48
# the bench sizes its window and step for a point from the sizing's prediction, with the
# factor that equation (4) is allowed to miss by, so that a point 1.4x slower still gets its
# 60 cycles and one 1.4x faster still 48 steps a cycle
MARGIN = 1.4
POINTS = 13
WORKERS = 2


class BenchError(spice.SpiceError):
    """A bench that cannot be set up or read."""


@dataclass(frozen=True)
class Tail:
    w_um: float
    l_um: float
    ng: int


@dataclass
class Point:
    corner: str
    x: float
    f_pred_hz: float
    result: measure.FreeRun
    vck_kick_v: float
    vck_window_v: float
    idd_ua: float
    run_dir: str


def kick_time_s() -> float:
    """VDD ramp plus SETTLE_TAU time constants of the clock coupling network, on 1 ns."""
    tau = R_BIAS_OHM * (C_COUPLE_F + C_GATES_F)
    return math.ceil((RAMP_S + SETTLE_TAU * tau) * 1e9) * 1e-9


def sweep(x_min: float, x_max: float, points: int = POINTS) -> list:
    """Steering points spaced evenly in log(x), because Ic/Icc moves fastest at small x."""
    if not 0 < x_min < x_max:
        raise BenchError(f"the steering range [{x_min}, {x_max}] is empty or not positive")
    if points < 2:
        raise BenchError(f"a sweep needs at least 2 points, got {points}")
    ratio = x_max / x_min
    return [x_min * ratio ** (k / (points - 1)) for k in range(points)]


def with_params(deck: Path, x: float, itail_a: float, vclk_v: float, tail: Tail,
                **times) -> str:
    """A bench deck with the runner's .param line after its title: the steering point, the
    latch current, the clock bias, the tail device, and the times of the run in seconds."""
    if not deck.is_file():
        raise BenchError(f"the bench deck {deck} is missing")
    title, rest = deck.read_text().split("\n", 1)
    params = (f".param x={x:.6g} itail={itail_a:.6g} vclk={vclk_v:.6g} wtail={tail.w_um:g}u "
              f"ltail={tail.l_um:g}u ngtail={tail.ng}")
    params += "".join(f" {name}={value:.6g}" for name, value in times.items())
    return f"{title}\n{params}\n{rest}"


def deck_for(x: float, itail_a: float, vclk_v: float, tail: Tail, f_pred_hz: float) -> str:
    if not f_pred_hz > 0:
        raise BenchError(f"x = {x:g}: the predicted frequency {f_pred_hz!r} is not positive")
    tkick = kick_time_s()
    return with_params(DECK, x, itail_a, vclk_v, tail, tkick=tkick,
                       tstop=tkick + CYCLES * MARGIN / f_pred_hz,
                       tstep=1 / (f_pred_hz * MARGIN * STEPS_PER_CYCLE))


def at(t: np.ndarray, wave: np.ndarray, time_s: float) -> float:
    return float(np.interp(time_s, t, wave))


def point(corner: spice.Corner, x: float, itail_a: float, vclk_v: float, tail: Tail,
          f_pred_hz: float, run_dir: Path) -> Point:
    deck = deck_for(x, itail_a, vclk_v, tail, f_pred_hz)
    if not NETLIST.is_file():
        raise BenchError(f"{NETLIST} is missing: run make schematics first")
    run = spice.simulate(deck, run_dir, corner, include=[NETLIST])
    waves = run.vectors
    for name in ("time", "v(q)", "v(qb)", "v(ck)", "i(vdd)"):
        if name not in waves:
            raise BenchError(f"the run in {run_dir} has no vector {name}")
    t = waves["time"]
    tkick = kick_time_s()
    after = t > tkick
    if after.sum() < 10:
        raise BenchError(f"the run in {run_dir} ends before the kick")
    result = measure.freerun(t[after], (waves["v(q)"] - waves["v(qb)"])[after])
    window = t >= t[-1] - (t[-1] - tkick) / 3
    return Point(corner.name, x, f_pred_hz, result, at(t, waves["v(ck)"], tkick),
                 float(np.mean(waves["v(ck)"][window])),
                 float(-np.mean(waves["i(vdd)"][window]) * 1e6), str(run_dir))


def run_points(jobs: list) -> list:
    """Each job is the keyword arguments of point(); WORKERS runs at once, one thread each."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: point(**job), jobs))


LOCK_DECK = Path("benches/lock.sp")
# input cycles: pull-in at 400 mVpp, settling at 200 mVpp, then the judged window of 48
# output cycles
PULL_IN, SETTLE, WINDOW = 16, 32, 96
LOCK_STEPS_PER_CYCLE = 48


@dataclass
class LockPoint:
    corner: str
    x: float
    fin_hz: float
    result: object
    swing_q_v: float
    swing_i_v: float
    idd_ua: float
    run_dir: str

    @property
    def swing_v(self) -> float:
        """The lesser of the Q and the I pair's least single-cycle differential swing in the
        window."""
        return min(self.swing_q_v, self.swing_i_v)


def lock_deck(x: float, itail_a: float, vclk_v: float, tail: Tail, fin_hz: float) -> str:
    if not fin_hz > 0:
        raise BenchError(f"x = {x:g}: the input frequency {fin_hz!r} is not positive")
    tstart = kick_time_s()
    return with_params(LOCK_DECK, x, itail_a, vclk_v, tail, fin=fin_hz, tstart=tstart,
                       tpull=tstart + PULL_IN / fin_hz,
                       tstop=tstart + (PULL_IN + SETTLE + WINDOW) / fin_hz,
                       tstep=1 / (fin_hz * LOCK_STEPS_PER_CYCLE))


def lock_point(corner: spice.Corner, x: float, itail_a: float, vclk_v: float, tail: Tail,
               fin_hz: float, run_dir: Path) -> LockPoint:
    """One lock transient: pull-in, settling, and the window judged by measure.lock.

    For example lock_point(spice.CORNERS["tt"], 0.3, 134e-6, 0.73, tail_of(), 1.2e9, folder)
    locks on the schematic of the sizing's sizes."""
    deck = lock_deck(x, itail_a, vclk_v, tail, fin_hz)
    if not NETLIST.is_file():
        raise BenchError(f"{NETLIST} is missing: run make schematics first")
    run = spice.simulate(deck, run_dir, corner, include=[NETLIST])
    waves = run.vectors
    for name in ("time", "v(q)", "v(qb)", "v(i)", "v(ib)", "i(vdd)"):
        if name not in waves:
            raise BenchError(f"the run in {run_dir} has no vector {name}")
    t = waves["time"]
    tstart = kick_time_s()
    window_start = tstart + (PULL_IN + SETTLE) / fin_hz
    q = waves["v(q)"] - waves["v(qb)"]
    i = waves["v(i)"] - waves["v(ib)"]
    result = measure.lock(t, q, fin_hz, tstart, window_start)
    window = t >= window_start
    if window.sum() < 10:
        raise BenchError(f"the run in {run_dir} ends before its window")
    window_end = min(window_start + measure.LOCK_CYCLES * 2 / fin_hz, float(t[-1]))

    def least_swing(wave):
        crossings = measure.window_crossings(t, wave, window_start, window_end)
        return measure.cycle_swing(t, wave, crossings)

    return LockPoint(corner.name, x, fin_hz, result, least_swing(q), least_swing(i),
                     float(-np.mean(waves["i(vdd)"][window]) * 1e6), str(run_dir))


def run_locks(jobs: list) -> list:
    """Each job is the keyword arguments of lock_point(); WORKERS runs at once."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: lock_point(**job), jobs))


LATCH_NETLIST = Path("build/netlist/scl_latch.spice")
RESULTS = Path("build/freerun/results.toml")
RECORD = Path("doc/freerun_results.toml")
# a kick that finds the clock bias still settling reads a wrong frequency
SETTLED = 0.01


def tail_of(path: Path = LATCH_NETLIST) -> Tail:
    """The size of the latch's tail M1, as its schematic draws it."""
    if not path.is_file():
        raise BenchError(f"{path} is missing: run make schematics first")
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["XM1"]:
            values = dict(w.split("=", 1) for w in words if "=" in w)
            try:
                return Tail(float(values["w"].removesuffix("u")),
                            float(values["l"].removesuffix("u")), int(values["ng"]))
            except (KeyError, ValueError):
                raise BenchError(f"{path}: cannot read the size of M1 from {line!r}") from None
    raise BenchError(f"{path} holds no tail M1")


def jobs(corner_name: str, xs, sizes, tail: Tail, folder: str) -> list:
    corner = spice.CORNERS[corner_name]
    itail = sizing.latch_ua(sizes, corner) * 1e-6
    return [dict(corner=corner, x=x, itail_a=itail, vclk_v=CLOCK_DC_V, tail=tail,
                 f_pred_hz=sizing.predict_f_osc(sizes, x, corner, wiring=False),
                 run_dir=RUNS / corner_name / f"{folder}{k:02d}") for k, x in enumerate(xs)]


def summary(points: list) -> dict:
    results = [p.result for p in points]
    oscillating = [r.f_hz for r in results if r.oscillates]
    return {"osc_points": len(oscillating), "points": len(points),
            "fmin_ghz": min(oscillating, default=0.0) / 1e9,
            "fmax_ghz": max(oscillating, default=0.0) / 1e9,
            "span": measure.span(results), "idd_max_ua": max(p.idd_ua for p in points)}


def unsettled(points: list) -> list:
    return [p for p in points if abs(p.vck_kick_v - CLOCK_DC_V) > SETTLED * CLOCK_DC_V]


def print_points(points: list) -> None:
    print(f"{'corner':8} {'x':>6} {'f_pred':>8} {'f_sim':>8} {'ratio':>6} {'swing':>7} "
          f"{'idd':>6} {'vck_kick':>8} {'vck_win':>8}  verdict")
    for p in points:
        r = p.result
        ratio = f"{r.f_hz / p.f_pred_hz:6.3f}" if r.oscillates else "     -"
        print(f"{p.corner:8} {p.x:6.3f} {p.f_pred_hz / 1e9:8.3f} {r.f_hz / 1e9:8.3f} {ratio} "
              f"{r.swing_v * 1e3:7.1f} {p.idd_ua:6.1f} {p.vck_kick_v:8.3f} "
              f"{p.vck_window_v:8.3f}  {r.reason}")


def toml_points(points: list, run: str) -> str:
    out = []
    for p in points:
        f_hz = p.result.f_hz if p.result.oscillates else 0.0
        out += ["[[point]]", 'netlist = "schematic"', f'corner = "{p.corner}"',
                f"x = {p.x:.6g}", f"f_hz = {f_hz:.6g}", f'run = "{run} ({p.run_dir})"', ""]
    return "\n".join(out)


HEADROOM_DECK = Path("benches/headroom.sp")
CLOSURE = Path("doc/closure_constant_gm.toml")
# the sizing's corners: the locked ones and the four crossings of the plan; the whole
# prescaler runs at the crossings of supply and temperature besides (thalcml.crossings)
CLOSURE_CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot_lv", "ss_rbcs", "ff_rwcs")
LOCK_GRID_HZ = (2.6e9, 2.8e9, 3.0e9, 3.2e9, 3.4e9, 3.6e9, 3.8e9, 4.0e9)
TAILS_AND_CLOCK_PAIRS = ("m1", "m2", "m3", "m4", "m5", "m6")


def headroom(corner: spice.Corner, x: float, itail_a: float, vclk_v: float, tail: Tail,
             run_dir: Path) -> tuple:
    """(least V_DS - V_DSAT in V, device) over M1 to M6 of both latches, in one clock phase."""
    deck = with_params(HEADROOM_DECK, x, itail_a, vclk_v, tail)
    run = spice.simulate(deck, run_dir, corner, include=[NETLIST])
    wanted = [f"{m}_{latch}" for latch in ("master", "slave") for m in TAILS_AND_CLOCK_PAIRS]
    missing = [name for name in wanted if name not in run.measures]
    if missing:
        raise BenchError(f"the run in {run_dir} printed no {', '.join(missing)}")
    name = min(wanted, key=lambda n: run.measures[n])
    return run.measures[name], name


def bias_allowance_ua(spread, corner: str) -> float:
    """The current of the prescaler beside its two latches at a corner, that of the bias and
    the clock level shift: the supply current of the whole prescaler at rest less both
    latches, the most over the Vcnt settings of SPREAD (prescaler.read_spread)."""
    found = [op.supply_ua - op.latch_ua_master - op.latch_ua_slave
             for op in spread if op.corner == corner]
    if not found:
        raise closure.ClosureError(f"the spread record holds no operating point at {corner}, "
                                   "so the bias's own current there is not known: run python "
                                   "-m thalcml.prescaler spread --record")
    if not all(math.isfinite(v) and v > 0 for v in found):
        raise closure.ClosureError(f"at {corner} the spread record gives the bias "
                                   f"{', '.join(f'{v:g}' for v in found)} uA: the supply "
                                   "current must exceed both latches")
    return max(found)


def closure_rows(sizes, tail: Tail, corners, run: str, spread) -> list:
    # every corner's allowance is known before anything runs
    allowance = {name: bias_allowance_ua(spread, name) for name in corners}
    rows = []
    for name in corners:
        corner = spice.CORNERS[name]
        itail = sizing.latch_ua(sizes, corner) * 1e-6
        free = run_points(jobs(name, [sizes.x_min, sizes.x_max], sizes, tail, "closure_x"))
        locks = run_locks([dict(corner=corner, x=sizes.x_max, itail_a=itail, vclk_v=CLOCK_DC_V,
                                tail=tail, fin_hz=fin,
                                run_dir=RUNS / name / f"closure_lock{k:02d}")
                           for k, fin in enumerate(LOCK_GRID_HZ)])
        rooms = [headroom(corner, x, itail, CLOCK_DC_V, tail, RUNS / name / f"closure_op{k}")
                 for k, x in enumerate((sizes.x_min, sizes.x_max))]
        at_3 = next(p for p in locks if abs(p.fin_hz - closure.LOCK_FIN_HZ) < 1)
        locked = [p.fin_hz for p in locks if p.result.locked]
        room = min(rooms)
        rows.append(closure.Row(
            corner=name,
            current_ua=max([p.idd_ua for p in free] + [p.idd_ua for p in locks])
            + allowance[name],
            swing_mvpp=at_3.swing_v * 1e3 if at_3.result.locked else 0.0,
            locks_3ghz=at_3.result.locked,
            x_min_oscillates=free[0].result.oscillates,
            x_max_oscillates=free[1].result.oscillates,
            f_x_min_ghz=free[0].result.f_hz / 1e9, f_x_max_ghz=free[1].result.f_hz / 1e9,
            highest_lock_ghz=max(locked, default=0.0) / 1e9,
            headroom_mv=room[0] * 1e3, headroom_device=room[1],
            run=f"{run} ({RUNS / name}/closure_*)"))
        print(closure.table([rows[-1]])[-1], flush=True)
    return rows
