"""The iq bench's command on made-up waveforms, and two runs of its deck at tt: one against the
phase of the fundamentals, one against a run from a supply ramp."""
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from thalcml import bands, iq, lockrun, measure, spice, startup
from thalcml.sizing import corner_of

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "prescaler.spice"
SPEC = importlib.util.spec_from_file_location("prescaler_iq", ROOT / "benches" / "prescaler_iq.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FIN = bench.FIN_HZ
T_OUT = 2 / FIN
START = bench.SETTLED_INPUT_CYCLES / FIN
STOP = START + 2 * measure.LOCK_CYCLES / FIN
ENV_TT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2",
          "SIGNOFF_TEMP": "27"}


def waves(idd_scale=1.0, vgref_scale=1.0, f_out=FIN / 2, step=1 / (48 * FIN), idd_ramp_ua=0.0):
    """A locked divider in quadrature whose supply current and reference gate at time zero are
    thalcml.startup's values at tt times the scales; the current rises by IDD_RAMP_UA over the
    run."""
    want = startup.expected("tt")
    t = np.linspace(0, STOP, int(round(STOP / step)) + 1)
    theta = 2 * np.pi * f_out * t
    idd_ua = want["idd_ua"] * idd_scale + idd_ramp_ua * t / STOP
    return {"time": t, "v(i)": 0.2 * np.sin(theta), "v(ib)": -0.2 * np.sin(theta),
            "v(q)": 0.2 * np.sin(theta - np.pi / 2), "v(qb)": -0.2 * np.sin(theta - np.pi / 2),
            "i(vdd)": -idd_ua * 1e-6,
            "v(xdut.vgref)": np.full_like(t, want["vgref_v"] * vgref_scale)}


def figures(result) -> dict:
    return dict(result)


# deck parameters

def test_params_set_once():
    text = spice.set_params(".param fin = 1\n.param vcnt_v = 0\n", {"fin": 2e9, "vcnt_v": 0.66})
    assert ".param fin = 2e+09" in text and ".param vcnt_v = 0.66" in text


@pytest.mark.parametrize("text", ["* no parameter\n", ".param vcnt_v = 0\n.param vcnt_v = 1\n"])
def test_param_missing_or_twice_fails(text):
    with pytest.raises(spice.SpiceError, match="vcnt_v"):
        spice.set_params(text, {"vcnt_v": 0.5})


def test_committed_deck_takes_both_params():
    text = spice.set_params(bench.DECK.read_text(), {"fin": FIN, "vcnt_v": 0.5})
    assert ".param vcnt_v = 0.5" in text


# the figures of one run

def test_locked_quadrature_reads_no_error():
    found = figures(bench.judge(waves(), "tt", 0.66))
    assert found["vcnt_v"] == 0.66
    assert found["error_deg"] < 0.05
    assert found["dft_phase_deg"] == pytest.approx(90, abs=0.05)


def test_supply_current_is_the_mean_over_the_window():
    # a current rising linearly over the run has its window mean at the window's middle
    want = startup.expected("tt")["idd_ua"]
    found = figures(bench.judge(waves(idd_ramp_ua=36.0), "tt", 0.66))
    middle = (START + STOP) / 2
    assert found["idd_ua"] == pytest.approx(want + 36.0 * middle / STOP, rel=1e-6)


BOUND = lockrun.TIME_ZERO_PCT / 100


@pytest.mark.parametrize("name", ["idd", "vgref"])
@pytest.mark.parametrize("scale, passes", [(1 + BOUND - 0.001, True), (1 + BOUND + 0.001, False),
                                            (1 - BOUND + 0.001, True), (1 - BOUND - 0.001, False)])
def test_time_zero_just_inside_and_past_the_bound(name, scale, passes):
    made = waves(**{f"{name}_scale": scale})
    if passes:
        found = figures(bench.judge(made, "tt", 0.66))
        assert found[f"{name}0_err_pct"] == pytest.approx(100 * abs(scale - 1), rel=1e-6)
    else:
        with pytest.raises(bench.BenchError, match=f"{name}0_err_pct"):
            bench.judge(made, "tt", 0.66)


@pytest.mark.parametrize("idd_scale, vgref_scale", [(1.15, 0.85), (0.85, 1.15)])
def test_running_bias_fifteen_percent_off_passes(idd_scale, vgref_scale):
    want = startup.expected("tt")
    found = figures(bench.judge(waves(idd_scale, vgref_scale), "tt", 0.66))
    assert found["idd0_ua"] == pytest.approx(want["idd_ua"] * idd_scale, rel=1e-9)
    assert found["vgref0_v"] == pytest.approx(want["vgref_v"] * vgref_scale, rel=1e-9)
    assert found["idd0_err_pct"] == pytest.approx(15, rel=1e-6)
    assert found["vgref0_err_pct"] == pytest.approx(15, rel=1e-6)


def test_failed_time_zero_still_logs_the_error():
    with pytest.raises(bench.BenchError) as caught:
        bench.judge(waves(idd_scale=1.6), "tt", 0.66)
    message, found = caught.value.args
    assert "idd0_err_pct = 60" in message
    assert dict(found)["error_deg"] < 0.05


def test_reference_off_at_time_zero_fails():
    with pytest.raises(bench.BenchError, match="operating point"):
        bench.judge(waves(idd_scale=0.02, vgref_scale=0.1), "tt", 0.66)


def test_free_running_divider_is_not_judged():
    with pytest.raises(bench.BenchError, match="not locked"):
        bench.judge(waves(f_out=0.93e9), "tt", 0.66)


def test_coarse_step_in_the_window_fails():
    with pytest.raises(bench.BenchError, match="step"):
        bench.judge(waves(step=1 / (40 * FIN)), "tt", 0.66)


@pytest.mark.parametrize("name", bench.WAVES)
def test_missing_wave_fails(name):
    made = waves()
    del made[name]
    with pytest.raises(bench.BenchError, match=re.escape(name)):
        bench.judge(made, "tt", 0.66)


def test_garbled_wave_fails():
    made = waves()
    made["v(q)"] = made["v(q)"].copy()
    made["v(q)"][4000] = np.nan
    with pytest.raises(measure.MeasureError):
        bench.judge(made, "tt", 0.66)


# the command

def test_command_without_its_run_fails(capsys):
    assert bench.main(dict(ENV_TT)) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().out.splitlines()[-1]


def test_command_at_an_unknown_corner_fails(capsys):
    assert bench.main(dict(ENV_TT, SIGNOFF_CORNER="nokit_corner")) == 1
    assert "nokit_corner" in capsys.readouterr().out.splitlines()[-1]


def test_command_with_missing_files_fails(tmp_path, capsys):
    env = dict(ENV_TT, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    assert bench.main(env) == 1
    assert "header.spice is missing" in capsys.readouterr().out.splitlines()[-1]


# two runs of the deck at tt

def run_deck(text: str, folder: Path) -> dict:
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make netlists")
    deck = spice.set_params(text, {"fin": FIN, "vcnt_v": bands.settings("tt", FIN)[0]})
    return spice.simulate(deck, folder, corner_of("tt"), include=[NETLIST]).vectors


def pairs(found: dict):
    t = np.abs(found["time"])
    return (t, found["v(i)"] - found["v(ib)"], found["v(q)"] - found["v(qb)"])


@pytest.fixture(scope="module")
def at_tt(tmp_path_factory):
    return pairs(run_deck(bench.DECK.read_text(), tmp_path_factory.mktemp("iq") / "tt"))


@pytest.mark.parametrize("delay_deg", [0.0, 5.0, -5.0])
def test_error_against_the_fundamentals_at_tt(at_tt, delay_deg):
    # Q of the run at tt moved later by DELAY_DEG of the output period keeps the shape of its
    # edges, which the fundamental's phase also follows
    t, v_i, v_q = at_tt
    v_q = np.interp(t - delay_deg / 360 * T_OUT, t, v_q)
    result = iq.iq(t, v_i, v_q, FIN, 0.0, START)
    assert result.locked, result.reason
    print(f"rising {result.phase_rising_deg:.4f}, falling {result.phase_falling_deg:.4f}, "
          f"fundamentals {result.dft_phase_deg:.4f} deg")
    for phase in (result.phase_rising_deg, result.phase_falling_deg, result.dft_phase_deg):
        assert phase == pytest.approx(90 + delay_deg, abs=0.05)
    assert result.error_deg == pytest.approx(abs(delay_deg), abs=0.05)


def folded_phases(t, v_q, window_from, window_to):
    """Rising crossings of Q in the window, each folded into one input period, as a fraction
    of it."""
    crossings = measure.rising_crossings(t, v_q, 0.0)
    crossings = crossings[(crossings >= window_from) & (crossings <= window_to)]
    return np.mod(crossings * FIN, 1.0)


POWER_UP_S = 80e-9


def power_up(text: str) -> str:
    """The deck with VDD ramped from 0 V over 10 ns and the input held at its level until 80 ns
    (160 input periods, so the input grid is unchanged)."""
    edits = [
        (r"^vdd vdd 0 \{vdd\}$", "vdd vdd 0 pwl(0 0 10n {vdd})"),
        (r"^bclk clk 0 v = \{vdd - 0\.2\} \+ \(time < \{pull_in_s\} \? 0\.1 : 0\.05\) "
         r"\* sin\(\{omega\} \* time\)$",
         "bclk clk 0 v = min(time / 10n, 1) * {vdd - 0.2} + (time < {t0} ? 0 : "
         "(time < {t0 + pull_in_s} ? 0.1 : 0.05)) * sin({omega} * time)"),
        (r"^bclkb clkb 0 v = \{vdd - 0\.2\} - \(time < \{pull_in_s\} \? 0\.1 : 0\.05\) "
         r"\* sin\(\{omega\} \* time\)$",
         "bclkb clkb 0 v = min(time / 10n, 1) * {vdd - 0.2} - (time < {t0} ? 0 : "
         "(time < {t0 + pull_in_s} ? 0.1 : 0.05)) * sin({omega} * time)"),
        (r"^\.csparam tstop = \{144 / fin\}$", ".csparam tstop = {t0 + 144 / fin}"),
        (r"^\.param vcnt_v = 0$", ".param vcnt_v = 0\n.param t0 = 80n"),
    ]
    for pattern, line in edits:
        text, count = re.subn(pattern, line.replace("\\", "\\\\"), text, flags=re.M)
        assert count == 1, f"the deck has no line {pattern}"
    return text


def test_operating_point_start_against_a_supply_ramp(tmp_path):
    text = bench.DECK.read_text()
    t, _, v_q = pairs(run_deck(text, tmp_path / "op"))
    at_op = folded_phases(t, v_q, START, STOP)
    t, _, v_q = pairs(run_deck(power_up(text), tmp_path / "ramp"))
    ramped = folded_phases(t, v_q, POWER_UP_S + START, POWER_UP_S + STOP)
    assert at_op.size == ramped.size == measure.LOCK_CYCLES
    # a fraction of the input period, against 0.1% of the output period
    apart = np.abs(at_op - ramped)
    apart = np.minimum(apart, 1 - apart)
    print(f"folded phases at the operating point {at_op.mean():.5f}, from the ramp "
          f"{ramped.mean():.5f} of the input period; most apart {apart.max():.2e}")
    assert apart.max() / FIN < 1e-3 * T_OUT
