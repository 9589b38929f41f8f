"""The time-zero check of the lock-type runs: the dead reference, forced on a copy of the
schematic without its start-up device, fails it at tt and ss, and the figures either side of
its bound."""
import shutil
from pathlib import Path

import pytest

from thalcml import lockrun, spice, startup

from conftest import netlisted

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "bias_startup_open.patch"
BOUND = lockrun.TIME_ZERO_PCT
# A .nodeset of VGREF at 0 V converges back to the running bias even without the start-up
# device (ngspice's gmin stepping finds the running state), so the dead state is forced by
# an .ic, which holds the node during the operating point and releases it at time zero.
DEAD = ".ic v(xdut.vgref)=0"


REFERENCE = "@n.xdut.xbias.xmp1.nsg13_lv_pmos[ids]"
STARTUP = "@n.xdut.xbias.xms3.nsg13_lv_nmos[ids]"


def time_zero_run(netlist: Path, corner: str, run_dir: Path, extra=(), stop="4 / (48 * fin)"):
    """The time-zero figures of the lock deck at 2 GHz, cut to STOP, with the currents of the
    reference (MP1) and of the start-up device (MS3) at time zero in uA, and the waves."""
    deck = spice.set_params(lockrun.DECK.read_text(), {"fin": 2e9, "vcnt_v": 0.65})
    deck = deck.replace(".csparam tstop = {144 / fin}", f".csparam tstop = {{{stop}}}")
    deck = deck.replace("save v(i)", f"save {REFERENCE} {STARTUP} v(i)")
    assert stop in deck and REFERENCE in deck
    c = spice.CORNERS[corner]
    waves = spice.simulate_under(f"time zero at {corner}",
                                 [c.header().rstrip("\n"), ".option seed=1", *extra], deck,
                                 run_dir, include=[netlist]).vectors
    zero = lockrun.time_zero(waves, corner)
    zero["reference_ua"] = float(waves[f"i({REFERENCE})"][0]) * 1e6
    zero["startup_ua"] = float(waves[f"i({STARTUP})"][0]) * 1e6
    return zero, waves


@pytest.fixture(scope="module")
def dead_netlist(tmp_path_factory):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH: the time-zero tests need it")
    return netlisted(tmp_path_factory.mktemp("dead"), FAULT) / "prescaler.spice"


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_dead_reference_fails_the_check(dead_netlist, corner, tmp_path):
    zero, _ = time_zero_run(dead_netlist, corner, tmp_path, [DEAD])
    print(corner, zero)
    # dead: the level shift and the start-up source draw some 10 uA; at ss MN2, wide and at
    # 125 C, leaks about 0.12 uA with its gate at 0 V, which the mirrors copy into the tails
    # (some 26 uA in all)
    assert zero["idd0_ua"] < 30 and zero["vgref0_v"] < 0.01 and zero["reference_ua"] < 0.15
    failure = lockrun.dead_at_time_zero(zero)
    assert failure and "idd0_err_pct" in failure and "vgref0_err_pct" in failure


def test_dead_reference_stays_dead_once_released(dead_netlist, tmp_path):
    zero, waves = time_zero_run(dead_netlist, "ss", tmp_path, [DEAD], stop="40 / fin")
    assert waves["time"][-1] == pytest.approx(20e-9, rel=1e-3)
    print(zero, float(max(waves["v(xdut.vgref)"])), float(-waves["i(vdd)"][-1] * 1e6))
    assert max(waves["v(xdut.vgref)"]) < 0.05
    assert -waves["i(vdd)"][-1] * 1e6 < 30


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_nodeset_alone_converges_to_the_running_bias(dead_netlist, corner, tmp_path):
    # the reason DEAD is an .ic: on the same copy a .nodeset does not hold the dead state
    zero, _ = time_zero_run(dead_netlist, corner, tmp_path, [DEAD.replace(".ic", ".nodeset")])
    print(corner, zero)
    assert lockrun.dead_at_time_zero(zero) is None


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_running_bias_passes_the_check(corner, tmp_path):
    netlist = ROOT / "build" / "netlist" / "prescaler.spice"
    zero, _ = time_zero_run(netlist, corner, tmp_path)
    print(corner, zero)
    assert lockrun.dead_at_time_zero(zero) is None
    assert zero["idd0_err_pct"] < 15 and zero["vgref0_err_pct"] < 15


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_startup_leg_off_while_running(corner, tmp_path):
    # MS3 must not feed the running reference: under 1% of MP1's current
    netlist = ROOT / "build" / "netlist" / "prescaler.spice"
    zero, _ = time_zero_run(netlist, corner, tmp_path)
    print(corner, zero)
    assert abs(zero["startup_ua"]) < 0.01 * zero["reference_ua"]


def figures(idd_scale: float, vgref_scale: float) -> dict:
    want = startup.expected("tt")
    return {"idd0_ua": want["idd_ua"] * idd_scale, "vgref0_v": want["vgref_v"] * vgref_scale,
            "idd0_err_pct": 100 * abs(idd_scale - 1), "vgref0_err_pct": 100 * abs(vgref_scale - 1)}


@pytest.mark.parametrize("idd_scale, vgref_scale", [(1.15, 0.85), (0.85, 1.15), (1, 1)])
def test_fifteen_percent_off_passes(idd_scale, vgref_scale):
    assert lockrun.dead_at_time_zero(figures(idd_scale, vgref_scale)) is None


@pytest.mark.parametrize("pct, passes", [(BOUND - 0.01, True), (BOUND + 0.01, False)])
@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("name", ["idd0_err_pct", "vgref0_err_pct"])
def test_just_inside_and_past_the_bound(pct, passes, sense, name):
    scale = 1 + sense * pct / 100
    made = figures(scale if name == "idd0_err_pct" else 1, scale if name == "vgref0_err_pct" else 1)
    failure = lockrun.dead_at_time_zero(made)
    assert (failure is None) == passes
    if not passes:
        assert name in failure and "running bias" in failure


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_undecided_figure_fails(value):
    made = figures(1, 1)
    made["idd0_err_pct"] = value
    assert lockrun.dead_at_time_zero(made)


@pytest.mark.parametrize("name", ["i(vdd)", "v(xdut.vgref)"])
def test_missing_wave_fails(name):
    waves = {n: [0.0, 1e-12] for n in lockrun.WAVES}
    del waves[name]
    with pytest.raises(lockrun.RunError, match=name.replace("(", r"\(").replace(")", r"\)")):
        lockrun.checked(waves, "tt", 2e9)
