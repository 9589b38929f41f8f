import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from thalcml.sizing import Targets
from thalcml.spice import CORNERS, simulate

from conftest import netlisted

ROOT = Path(__file__).resolve().parent.parent
SIZES = tomllib.loads((ROOT / "design" / "sizes.toml").read_text())
FAULT = ROOT / "tests" / "faults" / "bias_startup_open.patch"
PORTS = ["VCNT", "VCK", "VB1", "VB2", "VGREF", "VDD", "VSS"]
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil"}
CLOCK_DC_V = 0.73
STEPS = 13
LOCKED = ("tt", "ss", "ff")
# Without its start-up device the reference still starts during a 1 us ramp at tt, ss and ff
# in simulation, from the PMOS leakage; at ss and -40 C it stays near zero current until
# about 0.2 us after the ramp, so that corner shows the start-up device at work.
STARTUP_CORNERS = LOCKED + ("ss_cold",)
TAILS = {f"{latch}_{tail}": f"@n.xdut.x{latch}.x{tail}.nsg13_lv_nmos[ids]"
         for latch in ("master", "slave") for tail in ("m1", "m2")}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH: the bias tests need it")
    return netlisted(tmp_path_factory.mktemp("bias"))


def load(netlists: Path) -> list:
    return [netlists / "bias.spice", netlists / "msdff.spice"]


def bench(supply: str, clock: str, vcnt: str) -> str:
    # the MS-DFF has a supply of its own through vlat, so that i(vdd) - i(vlat) is the bias
    return f"""vdd vdd 0 {supply}
vlat vdd vdd_latch 0
vcnt vcnt 0 {vcnt}
vck ck 0 {clock}
vckb ckb 0 {clock}
xbias vcnt ck vb1 vb2 vgref vdd 0 bias
xdut ck ckb i ib q qb vb1 vb2 vdd_latch 0 msdff
"""


def sweep(netlists: Path, corner: str, run_dir) -> dict:
    """Tail currents of both latches, the bias current and x over Vcnt = 0 .. vdd."""
    vdd = CORNERS[corner].vdd
    deck = f"""* bias over Vcnt
{bench("{vdd}", CLOCK_DC_V, 0)}
.save v(vcnt) i(vdd) i(vlat) {" ".join(TAILS.values())}
.control
dc vcnt 0 {vdd:g} {vdd / (STEPS - 1):.6g}
.endc
"""
    waves = simulate(deck, run_dir, CORNERS[corner], include=load(netlists)).vectors
    tails = {name: waves[f"i({probe})"] * 1e6 for name, probe in TAILS.items()}
    assert all(np.all(t > 0) for t in tails.values()), tails
    found = {"vcnt": waves["v(vcnt)"], "bias_ua": (-waves["i(vdd)"] - waves["i(vlat)"]) * 1e6,
             "supply_ua": -waves["i(vdd)"] * 1e6}
    for latch in ("master", "slave"):
        found[f"{latch}_ua"] = tails[f"{latch}_m1"] + tails[f"{latch}_m2"]
        found[f"{latch}_x"] = tails[f"{latch}_m1"] / tails[f"{latch}_m2"]
    assert len(found["vcnt"]) == STEPS, found["vcnt"]
    print(f"{corner}: latch {found['master_ua'].min():.1f} to {found['master_ua'].max():.1f} uA, "
          f"x {found['master_x'][0]:.3f} to {found['master_x'][-1]:.3f}, bias "
          f"{found['bias_ua'].min():.1f} to {found['bias_ua'].max():.1f} uA")
    return found


@pytest.fixture(scope="module")
def sweeps(netlists, tmp_path_factory):
    return {c: sweep(netlists, c, tmp_path_factory.mktemp(f"sweep_{c}")) for c in LOCKED}


def subcircuit(path: Path, name: str) -> tuple:
    text = re.sub(r"\n\+", " ", path.read_text())
    m = re.search(rf"^\.subckt {name} (.*?)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    assert m, f"no .subckt {name} in {path}"
    lines = [ln.split() for ln in m.group(2).splitlines() if ln.strip() and ln[0] not in "*."]
    return m.group(1).split(), lines


def test_ports_and_kit_devices_only(netlists):
    ports, lines = subcircuit(netlists / "bias.spice", "bias")
    assert ports == PORTS
    for words in lines:
        assert words[0].startswith("X"), words
        model = [w for w in words[1:] if "=" not in w][-1]
        assert model in MODELS, words
        assert "m=1" in words, words
    nets = {w for words in lines for w in words[1:] if "=" not in w}
    assert {"vref", "VGREF"} <= nets


@pytest.mark.parametrize("corner", LOCKED)
def test_latch_current_matches_sizes(sweeps, corner):
    want = SIZES["latch_ua"][corner]
    for latch in ("master", "slave"):
        got = sweeps[corner][f"{latch}_ua"]
        assert np.all(np.abs(got / want - 1) <= 0.10), (latch, want, got)


@pytest.mark.parametrize("corner", LOCKED)
def test_latch_current_constant_over_vcnt(sweeps, corner):
    for latch in ("master", "slave"):
        got = sweeps[corner][f"{latch}_ua"]
        assert got.max() / got.min() <= 1.05, (latch, got)


@pytest.mark.parametrize("corner", LOCKED)
def test_x_inside_range_and_rising(sweeps, corner):
    for latch in ("master", "slave"):
        x = sweeps[corner][f"{latch}_x"]
        assert np.all((x >= SIZES["x_min"]) & (x <= SIZES["x_max"])), (latch, x)
        # the pair is off or fully steered at the ends, where x only creeps
        assert np.all(np.diff(x) >= -1e-4 * x[:-1]), (latch, x)
        assert x[-1] >= 5 * x[0], (latch, x)


@pytest.mark.parametrize("corner", LOCKED)
def test_supply_current_constant_over_vcnt(sweeps, corner):
    got = sweeps[corner]["supply_ua"]
    assert got.max() / got.min() <= 1.05, got


@pytest.mark.parametrize("corner", LOCKED)
def test_bias_current_within_its_share(sweeps, corner):
    assert np.all(sweeps[corner]["bias_ua"] <= Targets().bias_ua), sweeps[corner]["bias_ua"]


def settled(netlists: Path, corner: str, ramp: str, run_dir) -> dict:
    """Supply current and bias nets at 1.1 us, VDD having ramped from 0 V in RAMP (at most 1 us)."""
    c = CORNERS[corner]
    deck = f"""* bias start-up
{bench(f"pwl(0 0 {ramp} {c.vdd:g})", f"pwl(0 0 {ramp} {CLOCK_DC_V})", f"pwl(0 0 {ramp} {c.vdd / 2:g})")}
.control
tran 10n 1.1u 0 10n
meas tran i_vdd find i(vdd) at=1.1u
meas tran vb1_v find v(vb1) at=1.1u
meas tran vb2_v find v(vb2) at=1.1u
meas tran vgref_v find v(vgref) at=1.1u
let idd_ua = -i_vdd * 1e6
print idd_ua
.endc
"""
    found = simulate(deck, run_dir, c, include=load(netlists)).measures
    return {k: found[k] for k in ("idd_ua", "vb1_v", "vb2_v", "vgref_v")}


def ramp_misses(fast: dict, slow: dict, latch_ua: float) -> list:
    """Figures of the 1 us ramp more than 10% off those of the 10 ns ramp, which must itself
    draw at least LATCH_UA, half of what its two latches take (a zero-current state does not)."""
    misses = []
    if fast["idd_ua"] < latch_ua:
        misses.append(f"10 ns ramp: {fast['idd_ua']:.1f} uA")
    for name in ("idd_ua", "vb1_v", "vb2_v", "vgref_v"):
        if abs(slow[name] / fast[name] - 1) > 0.10:
            misses.append(f"{name} {slow[name]:.4g} after 1 us against {fast[name]:.4g}")
    return misses


def startup_misses(netlists: Path, corner: str, folder: Path) -> list:
    fast = settled(netlists, corner, "10n", folder / "fast")
    slow = settled(netlists, corner, "1u", folder / "slow")
    print(f"{corner}: 10 ns ramp {fast}, 1 us ramp {slow}")
    return ramp_misses(fast, slow, SIZES["latch_ua"][corner])


RUNNING = {"idd_ua": 300.0, "vb1_v": 0.35, "vb2_v": 0.39, "vgref_v": 0.39}


@pytest.mark.parametrize("name", sorted(RUNNING))
@pytest.mark.parametrize("factor, missed", [(1.099, False), (1.101, True), (0.901, False),
                                            (0.899, True)])
def test_ramp_misses_at_ten_percent_either_way(name, factor, missed):
    slow = dict(RUNNING, **{name: RUNNING[name] * factor})
    assert bool(ramp_misses(RUNNING, slow, 140.0)) == missed
    # the same pair the other way round
    assert bool(ramp_misses(slow, RUNNING, 140.0)) == (abs(1 / factor - 1) > 0.10)


def test_ramp_misses_a_reference_at_zero_current():
    assert ramp_misses(RUNNING, RUNNING, 299.9) == []
    assert ramp_misses(RUNNING, RUNNING, 300.1) == ["10 ns ramp: 300.0 uA"]


def test_ramp_misses_fails_on_a_missing_figure():
    with pytest.raises(KeyError):
        ramp_misses({k: v for k, v in RUNNING.items() if k != "vgref_v"}, RUNNING, 140.0)


@pytest.mark.parametrize("corner", STARTUP_CORNERS)
def test_starts_from_slow_supply_ramp(netlists, tmp_path, corner):
    assert startup_misses(netlists, corner, tmp_path) == []


def test_startup_fault_is_caught(tmp_path):
    broken = netlisted(tmp_path / "fault", FAULT)
    assert startup_misses(broken, "ss_cold", tmp_path / "run") != []
