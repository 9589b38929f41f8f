"""Equation (4), the headroom of the tails and clock pairs, and the bias currents at every
corner on the whole prescaler schematic, with the bias and the clock level shift in place."""
from __future__ import annotations

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

import numpy as np

from . import bench, measure, sizing, spice
from .files import read_toml

NETLIST = Path("build/netlist/prescaler.spice")
STEERING_DECK = Path("benches/prescaler_steering.sp")
POINT_DECK = Path("benches/prescaler_point.sp")
HEADROOM_DECK = Path("benches/prescaler_headroom.sp")
CLOCK_GAIN_DECK = Path("benches/prescaler_clock_gain.sp")
RUNS = Path("build/prescaler")
EQ4_RECORD = Path("doc/eq4_prescaler.toml")
HEADROOM_RECORD = Path("doc/headroom_prescaler.toml")
SPREAD_RECORD = Path("doc/spread_prescaler.toml")

# The bias settles up to 88 ns after the supply ramp at the slowest corner and the clock
# coupling in 8 time constants of 3 ns, so the kick waits well past both.
KICK_S = 150e-9
# the DC sweep of Vcnt in a 240th of vdd, 5 mV at tt
STEERING_STEPS = 240
# master and slave share VB1 and VB2, so their x at rest differ only by numerical error
LATCHES_AGREE = 0.01
# in a mismatch sample the tails and replicas of each latch differ: 4.6% was seen at ss
SAMPLE_LATCHES_AGREE = 0.15
# ngspice may land a step a hair past its maximum at a breakpoint
STEP_SLACK = 1.001
# the closure's operating-point bench holds the clock 100 mV either side of its bias
PHASE_V = 0.1
HEADROOM_CORNERS = ("ss", "tt", "ff", "ss_cold")
# Vcnt of the bias operating points, as fractions of vdd, with their run folders
SPREAD_SETTINGS = ((0.0, "vcnt_0"), (0.5, "vcnt_half"), (1.0, "vcnt_vdd"))
DEVICES = tuple(f"m{n}_{latch}" for latch in ("master", "slave") for n in range(1, 7))


class PrescalerError(spice.SpiceError):
    """A run of the whole prescaler, or a record of one, that is missing or garbled."""


def tail_probe(latch: str, tail: str) -> str:
    return f"i(@n.xdut.xdff.x{latch}.x{tail}.nsg13_lv_nmos[ids])"


def with_values(deck: Path, **values) -> str:
    """A bench deck with the runner's .param line after its title."""
    if not deck.is_file():
        raise PrescalerError(f"the bench deck {deck} is missing")
    title, rest = deck.read_text().split("\n", 1)
    line = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    return f"{title}\n.param {line}\n{rest}"


def simulate(deck: str, run_dir: Path, corner: spice.Corner, seed=None) -> spice.Result:
    if not NETLIST.is_file():
        raise PrescalerError(f"{NETLIST} is missing: run make schematics first")
    return spice.simulate(deck, run_dir, corner, include=[NETLIST], seed=seed)


def waves_of(run: spice.Result, names, run_dir) -> dict:
    missing = [n for n in names if n not in run.vectors]
    if missing:
        raise PrescalerError(f"the run in {run_dir} has no vector {', '.join(missing)}")
    return {n: run.vectors[n] for n in names}


def steering_x(vcnt, tails: dict, sample: bool = False) -> tuple:
    """(Vcnt, x) of the master, from the four tail currents of a DC sweep; the slave must
    agree within LATCHES_AGREE and every tail must conduct. A mismatch SAMPLE gives the mean x
    of the two latches, which must agree within SAMPLE_LATCHES_AGREE."""
    vcnt = np.asarray(vcnt, dtype=float)
    xs = {}
    for latch in ("master", "slave"):
        ib1, ib2 = (np.asarray(tails[f"{latch}_{tail}"], dtype=float) for tail in ("m1", "m2"))
        if not (ib1.shape == ib2.shape == vcnt.shape) or vcnt.size < 2:
            raise PrescalerError("the sweep's Vcnt and tail currents are not of one length")
        if not (np.all(np.isfinite(ib1)) and np.all(np.isfinite(ib2))
                and np.all(ib1 > 0) and np.all(ib2 > 0)):
            raise PrescalerError(f"a tail of the {latch} carries no current in the sweep")
        xs[latch] = ib1 / ib2
    apart = float(np.max(np.abs(xs["slave"] / xs["master"] - 1)))
    if apart > (SAMPLE_LATCHES_AGREE if sample else LATCHES_AGREE):
        raise PrescalerError(f"the slave's x is {apart:.1%} off the master's at rest")
    if sample:
        return vcnt, (xs["master"] + xs["slave"]) / 2
    return vcnt, xs["master"]


def vcnt_for(vcnt, x, target: float) -> tuple:
    """(Vcnt, reached): the Vcnt at which x reaches TARGET, interpolated linearly on the sweep,
    or the first Vcnt with reached = False when x already starts above TARGET there."""
    vcnt, x = np.asarray(vcnt, dtype=float), np.asarray(x, dtype=float)
    if vcnt.shape != x.shape or vcnt.size < 2 or not np.all(np.isfinite(x)):
        raise PrescalerError("the sweep is not two finite vectors of one length")
    if np.any(np.diff(vcnt) <= 0):
        raise PrescalerError("the sweep's Vcnt does not rise")
    # the pair is off or fully steered at the ends, where x only creeps
    if np.any(np.diff(x) < -1e-4 * x[:-1]):
        raise PrescalerError("x falls somewhere over the sweep: Vcnt does not steer it")
    if not target > 0:
        raise PrescalerError(f"x = {target} is not a steering point")
    if target < x[0]:
        return float(vcnt[0]), False
    if target > x[-1]:
        raise PrescalerError(f"x = {target:g} lies beyond the {x[-1]:.3f} that Vcnt = "
                             f"{vcnt[-1]:g} V gives")
    k = int(np.argmax(x >= target))
    if k == 0:
        return float(vcnt[0]), True
    share = (target - x[k - 1]) / (x[k] - x[k - 1])
    return float(vcnt[k - 1] + share * (vcnt[k] - vcnt[k - 1])), True


def steering(corner: spice.Corner, run_dir: Path, seed=None) -> tuple:
    """(Vcnt, x) over 0 .. vdd at rest, from a DC sweep of the whole prescaler; with SEED, of
    that mismatch sample."""
    deck = with_values(STEERING_DECK, vstep=corner.vdd / STEERING_STEPS)
    run = simulate(deck, run_dir, corner, seed)
    names = ["v(vcnt)"] + [tail_probe(latch, tail) for latch in ("master", "slave")
                           for tail in ("m1", "m2")]
    waves = waves_of(run, names, run_dir)
    tails = {f"{latch}_{tail}": waves[tail_probe(latch, tail)]
             for latch in ("master", "slave") for tail in ("m1", "m2")}
    return steering_x(waves["v(vcnt)"], tails, sample=seed is not None)


def time_mean(t: np.ndarray, wave: np.ndarray) -> float:
    return float(np.sum(np.diff(t) * (wave[1:] + wave[:-1]) / 2) / (t[-1] - t[0]))


@dataclass
class Point:
    vcnt: float
    result: measure.FreeRun
    x: float
    latch_ua: float
    ck_kick_v: float
    ck_window_v: float
    run_dir: str
    elapsed_s: float = 0.0


def read_point(t, vdiff, ck, tails: dict, vcnt: float, run_dir) -> Point:
    """A free-run point from its waves: the decision after the kick, and over the last 20
    periods (the last third when it does not oscillate) x and the latch current from the tail
    currents of both latches, and the clock gate level; a step longer than a 48th of the
    period found is refused."""
    try:
        t, vdiff = measure.waveform(t, vdiff)
        _, ck = measure.waveform(t, ck)
        currents = {name: measure.waveform(t, wave)[1] for name, wave in tails.items()}
    except measure.MeasureError as error:
        raise PrescalerError(f"the run in {run_dir}: {error}") from None
    if set(currents) != {f"{l}_{m}" for l in ("master", "slave") for m in ("m1", "m2")}:
        raise PrescalerError(f"the run in {run_dir} lacks a tail current")
    if t[-1] <= KICK_S or np.count_nonzero(t > KICK_S) < 10:
        raise PrescalerError(f"the run in {run_dir} ends before the kick")
    after = t > KICK_S
    result = measure.freerun(t[after], vdiff[after])
    start = t[-1] - (20 / result.f_hz if result.oscillates else (t[-1] - KICK_S) / 3)
    window = t >= start
    longest = float(np.diff(t[window]).max())
    if result.oscillates and longest > STEP_SLACK / (result.f_hz * bench.STEPS_PER_CYCLE):
        raise PrescalerError(f"the run in {run_dir} took a step of {longest * 1e12:.2f} ps, "
                             f"over a {bench.STEPS_PER_CYCLE}th of its period "
                             f"{1e12 / result.f_hz:.1f} ps")
    mean = {name: time_mean(t[window], wave[window]) for name, wave in currents.items()}
    if min(mean.values()) <= 0:
        raise PrescalerError(f"the run in {run_dir}: a tail carries no current in the window")
    ib1 = mean["master_m1"] + mean["slave_m1"]
    ib2 = mean["master_m2"] + mean["slave_m2"]
    kick = int(np.searchsorted(t, KICK_S))
    return Point(vcnt, result, ib1 / ib2, (ib1 + ib2) / 2 * 1e6, float(ck[kick]),
                 time_mean(t[window], ck[window]), str(run_dir))


def point(corner: spice.Corner, vcnt: float, f_guess_hz: float, run_dir: Path) -> Point:
    """One free-run transient at VCNT, its window and step sized from F_GUESS_HZ as the
    MS-DFF's free-run bench sizes them from its prediction."""
    if not f_guess_hz > 0:
        raise PrescalerError(f"Vcnt = {vcnt:g} V: the frequency guess {f_guess_hz!r} is not "
                             "positive")
    deck = with_values(POINT_DECK, vcnt=vcnt, tkick=KICK_S,
                       tstop=KICK_S + bench.CYCLES * bench.MARGIN / f_guess_hz,
                       tstep=1 / (f_guess_hz * bench.MARGIN * bench.STEPS_PER_CYCLE))
    start = time.monotonic()
    run = simulate(deck, run_dir, corner)
    elapsed = time.monotonic() - start
    tails = {f"{latch}_{tail}": tail_probe(latch, tail)
             for latch in ("master", "slave") for tail in ("m1", "m2")}
    waves = waves_of(run, ["time", "v(q)", "v(qb)", "v(xdut.ck)"] + list(tails.values()),
                     run_dir)
    found = read_point(waves["time"], waves["v(q)"] - waves["v(qb)"], waves["v(xdut.ck)"],
                       {name: waves[probe] for name, probe in tails.items()}, vcnt, run_dir)
    return replace(found, elapsed_s=elapsed)


@dataclass
class Eq4Row:
    x_target: float
    reached: bool        # false where x at Vcnt = 0 already lies above the target
    vcnt_v: float
    x_sweep: float       # x at that Vcnt in the DC sweep at rest
    x_run: float         # x from the tail currents in the free-run window
    latch_ua: float
    ic_icc: float
    f_pred_hz: float
    f_hz: float          # 0 where the point did not oscillate
    ck_v: float          # clock gate level in the window
    elapsed_s: float     # the ngspice run, one thread
    run: str

    @property
    def ratio(self) -> float:
        return self.f_hz / self.f_pred_hz

    @property
    def within(self) -> bool:
        return sizing.ratio_check(self.f_hz, self.f_pred_hz)


def predicted_hz(sizes: sizing.Sizes, x: float, latch_ua: float) -> float:
    """Equation (4) at tt on the schematic with the simulated steering and latch current."""
    simulated = replace(sizes, reference="ideal", latch_ua=latch_ua)
    return sizing.f_at_ratio(simulated, sizing.current_ratio(sizes.k, x), "tt", wiring=False)


def eq4_rows(run: str) -> list:
    sizes = sizing.closed()
    corner = spice.CORNERS["tt"]
    vcnt, x = steering(corner, RUNS / "tt" / "steering")
    picks = [vcnt_for(vcnt, x, target) for target in sizing.BAND_X]
    jobs = []
    for k, (target, (v, _)) in enumerate(zip(sizing.BAND_X, picks)):
        x_here = float(np.interp(v, vcnt, x))
        guess = sizing.predict_f_osc(sizes, max(target, x_here), corner, wiring=False)
        jobs.append((v, guess, RUNS / "tt" / f"eq4_{k}"))
    with ThreadPoolExecutor(max_workers=bench.WORKERS) as pool:
        points = list(pool.map(lambda job: point(corner, *job), jobs))
    rows = []
    for target, (v, reached), p in zip(sizing.BAND_X, picks, points):
        rows.append(Eq4Row(
            x_target=target, reached=reached, vcnt_v=v, x_sweep=float(np.interp(v, vcnt, x)),
            x_run=p.x, latch_ua=p.latch_ua, ic_icc=sizing.current_ratio(sizes.k, p.x),
            f_pred_hz=predicted_hz(sizes, p.x, p.latch_ua),
            f_hz=p.result.f_hz if p.result.oscillates else 0.0, ck_v=p.ck_window_v,
            elapsed_s=p.elapsed_s, run=f"{run} ({p.run_dir})"))
        print(f"x {target:g}: Vcnt {v:.4f} V, x {p.x:.4f}, {p.latch_ua:.1f} uA, "
              f"f_pred {rows[-1].f_pred_hz / 1e9:.3f} GHz, {p.result.reason}, "
              f"{p.result.f_hz / 1e9:.3f} GHz, clock gate {p.ck_kick_v:.4f} V at the kick",
              flush=True)
    return rows


@dataclass
class Op:
    corner: str
    end: str             # x_min (Vcnt = 0) or x_max (Vcnt = vdd)
    circuit: str         # prescaler, or the closure's bench with held tails and clock bias
    clock: str           # rest, or one phase of PHASE_V either side
    vcnt_v: float
    x: float             # master's
    latch_ua: float      # master's
    gate_v: float        # clock gate DC level
    m1_master: float     # V_DS - V_DSAT in mV, as each of the twelve below
    m2_master: float
    m3_master: float
    m4_master: float
    m5_master: float
    m6_master: float
    m1_slave: float
    m2_slave: float
    m3_slave: float
    m4_slave: float
    m5_slave: float
    m6_slave: float
    run: str

    def least(self) -> tuple:
        """(least V_DS - V_DSAT in mV, device); the first such on a tie."""
        name = min(DEVICES, key=lambda d: getattr(self, d))
        return getattr(self, name), name


def figures_of(measures: dict, names, run_dir) -> dict:
    missing = [n for n in names if n not in measures]
    if missing:
        raise PrescalerError(f"the run in {run_dir} printed no {', '.join(missing)}")
    return {n: measures[n] for n in names}


def prescaler_op(corner: spice.Corner, end: str, clock: str, run_dir: Path, run: str) -> Op:
    vcnt = 0.0 if end == "x_min" else corner.vdd
    deck = with_values(HEADROOM_DECK, vcnt=vcnt, dv=PHASE_V if clock == "phase" else 0.0)
    found = figures_of(simulate(deck, run_dir, corner).measures,
                       DEVICES + ("x_master", "latch_ua_master", "gate_v"), run_dir)
    return Op(corner.name, end, "prescaler", clock, vcnt, found["x_master"],
              found["latch_ua_master"], found["gate_v"],
              **{d: found[d] * 1e3 for d in DEVICES}, run=f"{run} ({run_dir})")


def closure_op(sizes: sizing.Sizes, corner: spice.Corner, end: str, run_dir: Path,
               run: str) -> Op:
    """The closure's operating point: tails held at the sizing's x and current, the clock
    bias fixed at 0.73 V, one clock phase."""
    x = sizes.x_min if end == "x_min" else sizes.x_max
    itail = sizing.latch_ua(sizes, corner) * 1e-6
    deck = bench.with_params(bench.HEADROOM_DECK, x, itail, bench.CLOCK_DC_V, bench.tail_of())
    if not bench.NETLIST.is_file():
        raise PrescalerError(f"{bench.NETLIST} is missing: run make schematics first")
    found = figures_of(spice.simulate(deck, run_dir, corner, include=[bench.NETLIST]).measures,
                       DEVICES, run_dir)
    return Op(corner.name, end, "closure bench", "phase", math.nan, x, itail * 1e6,
              bench.CLOCK_DC_V, **{d: found[d] * 1e3 for d in DEVICES},
              run=f"{run} ({run_dir})")


def headroom_ops(corners, run: str) -> list:
    sizes = sizing.closed()
    ops = []
    for name in corners:
        corner = spice.CORNERS[name]
        folder = RUNS / name
        for end in ("x_min", "x_max"):
            ops += [prescaler_op(corner, end, clock, folder / f"op_{end}_{clock}", run)
                    for clock in ("rest", "phase")]
            ops.append(closure_op(sizes, corner, end, folder / f"op_{end}_closure", run))
        for op in ops[-6:]:
            least, device = op.least()
            print(f"{name} {op.end} {op.circuit} {op.clock}: x {op.x:.3f}, gate "
                  f"{op.gate_v:.3f} V, least {least:.0f} mV ({device})", flush=True)
    return ops


@dataclass
class Spread:
    corner: str
    vcnt_v: float
    x: float                 # master's
    latch_ua_master: float   # tails M1 + M2
    latch_ua_slave: float
    supply_ua: float         # into VDD
    vref_v: float            # the steering pair's reference
    run: str

    @property
    def latch_ua(self) -> float:
        return (self.latch_ua_master + self.latch_ua_slave) / 2


def spread_op(corner: spice.Corner, fraction: float, run_dir: Path, run: str) -> Spread:
    """The whole prescaler at rest at Vcnt = FRACTION of vdd: the headroom bench with no clock
    phase."""
    vcnt = corner.vdd * fraction
    result = simulate(with_values(HEADROOM_DECK, vcnt=vcnt, dv=0.0), run_dir, corner)
    found = figures_of(result.measures, ("x_master", "latch_ua_master", "latch_ua_slave",
                                         "vref_v"), run_dir)
    supply = waves_of(result, ["i(vdd)"], run_dir)["i(vdd)"]
    if supply.size != 1:
        raise PrescalerError(f"the run in {run_dir} holds {supply.size} values of i(vdd), "
                             "not one operating point")
    return Spread(corner.name, vcnt, found["x_master"], found["latch_ua_master"],
                  found["latch_ua_slave"], -float(supply[0]) * 1e6, found["vref_v"],
                  run=f"{run} ({run_dir})")


def spread_ops(corners, run: str) -> list:
    items = []
    for name in corners:
        corner = spice.CORNERS[name]
        for fraction, folder in SPREAD_SETTINGS:
            item = spread_op(corner, fraction, RUNS / name / f"spread_{folder}", run)
            items.append(item)
            print(f"{name} Vcnt {item.vcnt_v:g} V: x {item.x:.3f}, latches "
                  f"{item.latch_ua_master:.1f} and {item.latch_ua_slave:.1f} uA, supply "
                  f"{item.supply_ua:.1f} uA, VREF {item.vref_v:.4f} V", flush=True)
    return items


# clock gate amplitude over the input's, at both ends of Vcnt and both ends of the input range;
# the least is that of the level shift's gate-swing test, a transient on the MS-DFF
CLOCK_GAIN_MIN = 0.90
CLOCK_GAIN_HZ = (0.5e9, 3e9)


def clock_gains(corner: spice.Corner, run_dir: Path) -> dict:
    """{(Vcnt, fin): gate amplitude over input amplitude} at Vcnt = 0 and vdd, at 0.5 and
    3 GHz, from a small-signal run at the operating point."""
    found = {}
    for end, vcnt in (("vcnt_0", 0.0), ("vcnt_vdd", corner.vdd)):
        run = simulate(with_values(CLOCK_GAIN_DECK, vcnt=vcnt), run_dir / end, corner)
        for name, fin in zip(("gain_0g5", "gain_3g"), CLOCK_GAIN_HZ):
            value = run.measures.get(name)
            if value is None or not 0 < value < 2:
                raise PrescalerError(f"the run in {run_dir / end} gives {name} = {value!r}")
            found[vcnt, fin] = value
    return found


def to_toml(kind: str, items: list, header: str) -> str:
    out = [f"# {header}", ""]
    for item in items:
        out.append(f"[[{kind}]]")
        for name, value in asdict(item).items():
            if isinstance(value, bool):
                out.append(f"{name} = {str(value).lower()}")
            elif isinstance(value, str):
                out.append(f'{name} = "{value}"')
            elif math.isnan(value):
                out.append(f"{name} = nan")
            else:
                out.append(f"{name} = {value:.6g}")
        out.append("")
    return "\n".join(out)


def read(path, kind: str, cls, verb: str) -> list:
    """The [[KIND]] tables of a record that `python -m thalcml prescaler VERB --record` writes,
    each holding the fields of CLS and no more."""
    path = Path(path)
    data = read_toml(path, PrescalerError,
                     f"{path} is missing: run python -m thalcml prescaler {verb} --record")
    items = data.get(kind)
    if not isinstance(items, list) or not items:
        raise PrescalerError(f"{path} holds no [[{kind}]]")
    names = {f.name: f.type for f in fields(cls)}
    found = []
    for n, item in enumerate(items, 1):
        if not isinstance(item, dict) or set(item) != set(names):
            raise PrescalerError(f"{path}, {kind} {n}: holds {', '.join(names)}, no more")
        for name, value in item.items():
            kind_of = names[name]
            ok = (isinstance(value, bool) if kind_of == "bool" else
                  isinstance(value, str) and value.strip() != "" if kind_of == "str" else
                  isinstance(value, (int, float)) and not isinstance(value, bool)
                  and (math.isfinite(value) or name == "vcnt_v" and math.isnan(value)))
            if not ok:
                raise PrescalerError(f"{path}, {kind} {n}: {name} = {value!r} is not a "
                                     f"{kind_of}")
        found.append(cls(**item))
    return found


def read_eq4(path=EQ4_RECORD) -> list:
    rows = read(path, "row", Eq4Row, "eq4")
    targets = [row.x_target for row in rows]
    if sorted(targets) != sorted(sizing.BAND_X):
        raise PrescalerError(f"{path} holds x = {targets}, not the band settings "
                             f"{list(sizing.BAND_X)}")
    return rows


def read_headroom(path=HEADROOM_RECORD) -> list:
    ops = read(path, "op", Op, "headroom")
    keys = [(op.corner, op.end, op.circuit, op.clock) for op in ops]
    for op, key in zip(ops, keys):
        if op.corner not in spice.CORNERS or op.end not in ("x_min", "x_max") \
                or (op.circuit, op.clock) not in (("prescaler", "rest"), ("prescaler", "phase"),
                                                  ("closure bench", "phase")):
            raise PrescalerError(f"{path}: {key} is not an operating point of this record")
        if keys.count(key) > 1:
            raise PrescalerError(f"{path}: {key} is given twice")
    for corner in {op.corner for op in ops}:
        if sum(op.corner == corner for op in ops) != 6:
            raise PrescalerError(f"{path}: {corner} lacks some of its six operating points")
    return ops


def read_spread(path=SPREAD_RECORD) -> list:
    """The bias operating points: each corner of thalcml.spice at each Vcnt setting, once."""
    items = read(path, "op", Spread, "spread")
    keys = []
    for n, item in enumerate(items, 1):
        if item.corner not in spice.CORNERS:
            raise PrescalerError(f"{path}, op {n}: {item.corner!r} is not a corner")
        vdd = spice.CORNERS[item.corner].vdd
        settings = [f for f, _ in SPREAD_SETTINGS if abs(item.vcnt_v - f * vdd) < 1e-6]
        if not settings:
            allowed = ", ".join(f"{f * vdd:g}" for f, _ in SPREAD_SETTINGS)
            raise PrescalerError(f"{path}, op {n}: Vcnt = {item.vcnt_v:g} V is not a setting "
                                 f"of {item.corner} ({allowed} V)")
        for name in ("x", "latch_ua_master", "latch_ua_slave", "supply_ua", "vref_v"):
            if not getattr(item, name) > 0:
                raise PrescalerError(f"{path}, op {n}: {name} = {getattr(item, name):g} is not "
                                     "positive")
        key = (item.corner, settings[0])
        if key in keys:
            raise PrescalerError(f"{path}: {item.corner} at Vcnt = {item.vcnt_v:g} V is given "
                                 "twice")
        keys.append(key)
    missing = [f"{c} at Vcnt = {f:g}·vdd" for c in spice.CORNERS for f, _ in SPREAD_SETTINGS
               if (c, f) not in keys]
    if missing:
        raise PrescalerError(f"{path} lacks {', '.join(missing)}")
    return items
