"""The clock level shift as drawn in xschem/: its netlist, the clock bias it makes at the
corners, the gate swing it passes and how soon its bias settles after the supply ramp."""
import re
from pathlib import Path

import numpy as np
import pytest

from thalcml import bench, prescaler, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "clock_shift.spice"
LOCK_DECK = ROOT / "benches" / "lock.sp"
FREERUN_DECK = ROOT / "benches" / "freerun.sp"
PORTS = ["CLK", "CLKB", "CK", "CKB", "CB", "VDD", "VSS"]
KIT_MODELS = {"cap_cmim", "rppd", "rhigh", "sg13_lv_nmos", "sg13_lv_pmos"}

# Clock bias windows. At ss the least V_DS - V_DSAT over M1 to M6 of both latches peaks near
# 0.70 V (-112 mV there, -135 mV at the fixed 0.73 V); at tt and ff it stays above -100 mV
# from 0.64 to 0.78 V. Cold wants more than hot, as the feasibility study found.
LEVEL_V = {"tt": (0.64, 0.78), "ss": (0.68, 0.72), "ff": (0.64, 0.78), "ss_cold": (0.68, 0.78)}
# a few uA out of the bias share, which also holds the reference and the steering
GENERATOR_UA = (2.0, 12.0)
FIXED_LEVEL_V = 0.73

# gate swing over input swing, at 200 mVpp in
LEAST_GAIN = 0.90

# the coupling time constant by hand: R1 from the rppd sheet resistance (260 ohm/sq, 29 squares)
# and C1 from the MIM area and perimeter capacitance (22 x 22 um, 1.5 fF/um2, 40 aF/um) of the
# "SG13G2 Process Specification", sections 2.8 and 2.12, plus the bench's gate allowance
TAU_HAND_S = 260 * 14.5 / 0.5 * (22 * 22 * 1.5e-15 + 4 * 22 * 40e-18 + bench.C_GATES_F)
TAU_SPREAD = 1.3
SETTLE_TAUS = 8
SETTLED = 0.01

COUPLING = {LOCK_DECK.name: ("* clock coupling", "clk_p clk_n"),
            FREERUN_DECK.name: ("* clock at rest", "clk_in clk_in")}


class DeckError(ValueError):
    """A bench deck whose clock coupling cannot be replaced by the level shift."""


def subckt(path: Path) -> tuple:
    """(ports, {instance: words}) of the clock_shift subcircuit in PATH."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: make schematics writes it")
    found = re.search(r"^\.subckt clock_shift (.*?)\n(.*?)^\.ends", path.read_text(),
                      re.M | re.S | re.I)
    if not found:
        raise ValueError(f"{path} holds no .subckt clock_shift ... .ends")
    devices = {}
    for line in found.group(2).splitlines():
        if not line.strip() or line[0] == "*":
            continue
        words = line.split()
        if line[0] in ".+" or len(words) < 4:
            raise ValueError(f"{path}: unparsed line {line!r}")
        devices[words[0]] = words[1:]
    return found.group(1).split(), devices


def shift_deck(text: str, name: str) -> str:
    """The bench deck NAME with its ideal clock coupling and clock bias source replaced by the
    level shift, its inputs on the bench's clock nets."""
    if name not in COUPLING:
        raise DeckError(f"{name}: no known clock coupling in this bench")
    start, inputs = COUPLING[name]
    lines = text.splitlines()
    sources = [i for i, line in enumerate(lines) if line.startswith("vsrc vclk_src ")]
    begin = [i for i, line in enumerate(lines) if line.startswith(start)]
    end = [i for i, line in enumerate(lines) if line.startswith("xdut ")]
    if len(sources) != 1 or len(begin) != 1 or len(end) != 1 or not begin[0] < end[0]:
        raise DeckError(f"{name}: expected one clock bias source, one block '{start}' and one "
                        "xdut line after it")
    block = lines[begin[0]:end[0]]
    if not any(line.startswith("rck ") for line in block):
        raise DeckError(f"{name}: the block '{start}' holds no bias resistor rck")
    kept = lines[:begin[0]] + [f"xshift {inputs} ck ckb cb vdd 0 clock_shift", ""] + lines[end[0]:]
    kept = [line for line in kept if not line.startswith("vsrc vclk_src ")]
    return "\n".join(kept).replace(" v(ck) v(ckb)", " v(ck) v(ckb) v(cb)") + "\n"


def settled_at(t: np.ndarray, wave: np.ndarray, tolerance: float = SETTLED) -> float:
    """The time after which WAVE stays within TOLERANCE of its final value; the last fifth of
    the run must be flat to a tenth of that, or the final value is not known."""
    final = wave[-1]
    tail = t >= t[0] + 0.8 * (t[-1] - t[0])
    if np.ptp(wave[tail]) > 0.1 * tolerance * abs(final):
        raise ValueError(f"the wave still moves {np.ptp(wave[tail]) * 1e3:.2f} mV in the last "
                         "fifth of the run: its final value is not known")
    off = np.nonzero(np.abs(wave - final) > tolerance * abs(final))[0]
    return float(t[off[-1] + 1]) if off.size else float(t[0])


def level(corner: str, run_dir: Path) -> dict:
    deck = """* clock bias of the level shift, inputs at their common mode
vdd vdd 0 {vdd}
vclk clk 0 {vdd - 0.2}
vclkb clkb 0 {vdd - 0.2}
xshift clk clkb ck ckb cb vdd 0 clock_shift
.control
op
print v(ck)
print v(ckb)
print i(vdd)
.endc
"""
    return spice.simulate(deck, run_dir, spice.CORNERS[corner], include=[NETLIST]).measures


@pytest.fixture(scope="module")
def netlists():
    for path in (NETLIST, bench.NETLIST):
        if not Path(path).is_file():
            pytest.fail(f"{path} is missing: make schematics runs before the tests")


def test_ports_and_kit_devices_only(netlists):
    ports, devices = subckt(NETLIST)
    assert ports == PORTS
    # the model is the last word before the parameters
    assert {[w for w in words if "=" not in w][-1] for words in devices.values()} <= KIT_MODELS
    assert all(name[0] == "X" for name in devices)
    # top plate on the gate, bottom plate on the driven input
    assert devices["XC1"][:3] == ["CK", "CLK", "cap_cmim"]
    assert devices["XC2"][:3] == ["CKB", "CLKB", "cap_cmim"]
    assert devices["XR1"][:4] == ["CK", "CB", "VSS", "rppd"]
    assert devices["XR2"][:4] == ["CKB", "CB", "VSS", "rppd"]


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        subckt(tmp_path / "clock_shift.spice")
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt clock_shift CLK CLKB CK CKB CB VDD VSS\nXC1 CK\n.ends\n")
    with pytest.raises(ValueError, match="unparsed line"):
        subckt(bad)
    bad.write_text(".subckt msdff CK CKB\n.ends\n")
    with pytest.raises(ValueError, match="no .subckt clock_shift"):
        subckt(bad)


@pytest.mark.parametrize("corner", list(LEVEL_V))
def test_clock_bias_per_corner(netlists, corner, tmp_path):
    found = level(corner, tmp_path)
    low, high = LEVEL_V[corner]
    assert abs(found["v(ck)"] - found["v(ckb)"]) < 1e-3
    assert low <= found["v(ck)"] <= high, f"{corner}: clock bias {found['v(ck)']:.3f} V"
    # the inputs have sources of their own, so the supply feeds the generator alone
    current_ua = -found["i(vdd)"] * 1e6
    assert GENERATOR_UA[0] <= current_ua <= GENERATOR_UA[1], f"{corner}: {current_ua:.2f} uA"


def test_cold_bias_above_hot(netlists, tmp_path):
    assert level("ss_cold", tmp_path / "cold")["v(ck)"] > level("ss", tmp_path / "hot")["v(ck)"]


def test_clock_pairs_and_tails_at_ss_beat_the_fixed_level(netlists, tmp_path):
    corner = spice.CORNERS["ss"]
    sizes, tail = sizing.closed(), bench.tail_of()
    itail = sizing.latch_ua(sizes, corner) * 1e-6
    made = level("ss", tmp_path / "level")["v(ck)"]
    least = {}
    for name, vclk in (("made", made), ("fixed", FIXED_LEVEL_V)):
        least[name] = min(bench.headroom(corner, x, itail, vclk, tail, tmp_path / f"{name}{k}")[0]
                          for k, x in enumerate((sizes.x_min, sizes.x_max)))
    assert least["made"] > least["fixed"], least


def gains(corner: str, runs: list, folder: Path) -> dict:
    """Gate swing over input swing at CORNER for each (fin, x, cycles) of RUNS, 200 mVpp in
    from the start (no pull-in), over the last 16 input cycles (the last one of a short run).

    The step is held to 50 ps at the low frequencies too: with the bench's T/48 a 20 MHz
    run stopped on a time step too small at a slow clock edge."""
    sizes, tail = sizing.closed(), bench.tail_of()
    itail = sizing.latch_ua(sizes, spice.CORNERS[corner]) * 1e-6
    folder.mkdir(parents=True, exist_ok=True)
    deck_file = folder / "lock_shift.sp"
    deck_file.write_text(shift_deck(LOCK_DECK.read_text(), LOCK_DECK.name))
    tstart = bench.kick_time_s()
    found = {}
    for fin, x, cycles in runs:
        deck = bench.with_params(deck_file, x, itail, FIXED_LEVEL_V, tail, fin=fin,
                                 tstart=tstart, tpull=tstart, tstop=tstart + cycles / fin,
                                 tstep=min(1 / (fin * bench.LOCK_STEPS_PER_CYCLE), 50e-12))
        w = spice.simulate(deck, folder / f"f{fin:g}_x{x:g}", spice.CORNERS[corner],
                           include=[bench.NETLIST, NETLIST]).vectors
        window = w["time"] >= tstart + (cycles - min(16, cycles - 2)) / fin
        # the deck drives clk_p and clk_n +-50 mV about the common mode, 200 mVpp between them
        found[(fin, x)] = np.ptp((w["v(ck)"] - w["v(ckb)"])[window]) / 0.2
    return found


@pytest.mark.parametrize("corner", list(LEVEL_V))
def test_gate_swing(netlists, corner, tmp_path):
    sizes = sizing.closed()
    runs = [(fin, x, 48) for fin in (0.5e9, 3e9) for x in (sizes.x_min, sizes.x_max)]
    found = gains(corner, runs, tmp_path)
    low = {key: gain for key, gain in found.items() if gain < LEAST_GAIN}
    assert not low, f"{corner}: " + ", ".join(
        f"{fin / 1e9:g} GHz x = {x:g}: {gain * 200:.1f} mVpp" for (fin, x), gain in low.items())


def test_small_signal_gain_against_the_transient(netlists, tmp_path):
    # the whole prescaler's small-signal gate amplitude at Vcnt = 0 against this transient on
    # the MS-DFF at x_min, both at tt and 0.5 GHz, where the bias sits near x_min
    x = sizing.closed().x_min
    transient = gains("tt", [(0.5e9, x, 48)], tmp_path / "tran")[(0.5e9, x)]
    small = prescaler.clock_gains(spice.CORNERS["tt"], tmp_path / "ac")[(0.0, 0.5e9)]
    print(f"{small:.4f} small-signal, {transient:.4f} transient")
    assert abs(small / transient - 1) < 0.03


def test_time_constant_against_hand_number(netlists, tmp_path):
    # At 20 MHz the network is a high-pass well below its corner. The 0.5 GHz gain, over 98%
    # of the mid-band gain there, stands for the capacitive division.
    x = sizing.closed().x_min
    found = gains("ss", [(20e6, x, 3), (0.5e9, x, 48)], tmp_path)
    ratio = found[(20e6, x)] / found[(0.5e9, x)]
    tau = ratio / np.sqrt(1 - ratio ** 2) / (2 * np.pi * 20e6)
    assert TAU_HAND_S / TAU_SPREAD <= tau <= TAU_HAND_S * TAU_SPREAD, \
        f"tau {tau * 1e9:.2f} ns against {TAU_HAND_S * 1e9:.2f} ns by hand"


@pytest.mark.parametrize("corner", list(LEVEL_V))
def test_bias_settles_before_the_kick(netlists, corner, tmp_path):
    sizes, tail = sizing.closed(), bench.tail_of()
    itail = sizing.latch_ua(sizes, spice.CORNERS[corner]) * 1e-6
    deck_file = tmp_path / "freerun_shift.sp"
    deck_file.write_text(shift_deck(FREERUN_DECK.read_text(), FREERUN_DECK.name))
    # no kick in the run: the clock gates alone, inputs at rest from the supply ramp on
    tstop = bench.RAMP_S + 3 * SETTLE_TAUS * TAU_HAND_S
    deck = bench.with_params(deck_file, sizes.x_max, itail, FIXED_LEVEL_V, tail,
                             tkick=2 * tstop, tstop=tstop, tstep=50e-12)
    w = spice.simulate(deck, tmp_path / "run", spice.CORNERS[corner],
                       include=[bench.NETLIST, NETLIST]).vectors
    after_ramp = settled_at(w["time"], w["v(ck)"]) - bench.RAMP_S
    assert after_ramp <= SETTLE_TAUS * TAU_HAND_S, \
        f"{corner}: settled {after_ramp * 1e9:.1f} ns after the ramp"


def test_deck_without_its_coupling_fails():
    text = LOCK_DECK.read_text()
    assert "xshift clk_p clk_n ck ckb cb vdd 0 clock_shift" in shift_deck(text, LOCK_DECK.name)
    with pytest.raises(DeckError, match="clock coupling"):
        shift_deck(text, "other.sp")
    with pytest.raises(DeckError, match="one clock bias source"):
        shift_deck(text.replace("vsrc vclk_src", "* vsrc vclk_src"), LOCK_DECK.name)
    with pytest.raises(DeckError, match="one clock bias source"):
        shift_deck(text.replace("* clock coupling", "* coupling"), LOCK_DECK.name)
    with pytest.raises(DeckError, match="no bias resistor"):
        shift_deck(text.replace("rck ", "rx "), LOCK_DECK.name)


def test_settled_at_reads_an_exponential():
    t = np.linspace(0, 100e-9, 10001)
    wave = 0.7 + 0.1 * np.exp(-t / 5e-9)
    # 0.1 exp(-t/tau) = 0.007 at t = tau ln(100/7)
    assert settled_at(t, wave) == pytest.approx(5e-9 * np.log(0.1 / 0.007), abs=2e-11)
    just_out = wave.copy()
    just_out[5000] = 0.7 * 1.0101
    assert settled_at(t, just_out) == pytest.approx(t[5001])
    just_in = wave.copy()
    just_in[5000] = 0.7 * 1.0099
    assert settled_at(t, just_in) == settled_at(t, wave)


def test_settled_at_fails_on_a_wave_still_moving():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError, match="still moves"):
        settled_at(t, 0.7 + 0.1 * np.exp(-t / 50e-9))
