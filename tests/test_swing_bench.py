"""The swing bench's command on made-up waveforms, and one run of its deck at tt against
ngspice's own measure of the peak-to-peak."""
import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from thalcml import bands, lockrun, spice, startup

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "prescaler.spice"
SPEC = importlib.util.spec_from_file_location("prescaler_swing",
                                              ROOT / "benches" / "prescaler_swing.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FIN = bench.FIN_HZ
START, END = lockrun.window(FIN)


def waves(swing_i=0.4, swing_q=0.4, last_i=None, f_out=FIN / 2):
    """A divider locked in quadrature at the running bias of tt, each pair a sine whose
    peak-to-peak is SWING_I and SWING_Q; with LAST_I, the I pair's peak-to-peak falls linearly
    from SWING_I to LAST_I over the last 16 output cycles of the window."""
    want = startup.expected("tt")
    t = np.linspace(0, END, int(round(END * 48 * FIN)) + 1)
    theta = 2 * np.pi * f_out * t
    amp_i = np.full_like(t, swing_i / 2)
    if last_i is not None:
        first = END - bench.LAST_CYCLES / f_out
        amp_i = np.where(t < first, swing_i / 2,
                         swing_i / 2 + (last_i - swing_i) / 2 * (t - first) / (END - first))
    v_i, v_q = amp_i * np.sin(theta), swing_q / 2 * np.sin(theta - np.pi / 2)
    return {"time": t, "v(i)": v_i / 2, "v(ib)": -v_i / 2, "v(q)": v_q / 2, "v(qb)": -v_q / 2,
            "i(vdd)": np.full_like(t, -want["idd_ua"] * 1e-6),
            "v(xdut.vgref)": np.full_like(t, want["vgref_v"])}


def test_settled_swing_reads_its_peak_to_peak():
    found = dict(bench.judge(waves(0.4, 0.4), "tt", 0.76))
    assert found["locked"] == 1
    assert found["vdiff_mvpp"] == pytest.approx(400, rel=2e-3)


@pytest.mark.parametrize("swing_i, swing_q", [(0.42, 0.36), (0.36, 0.42)])
def test_lesser_of_i_and_q_in_both_orders(swing_i, swing_q):
    found = dict(bench.judge(waves(swing_i, swing_q), "tt", 0.76))
    assert found["swing_i_mvpp"] == pytest.approx(swing_i * 1e3, rel=2e-3)
    assert found["swing_q_mvpp"] == pytest.approx(swing_q * 1e3, rel=2e-3)
    assert found["vdiff_mvpp"] == pytest.approx(min(swing_i, swing_q) * 1e3, rel=2e-3)


@pytest.mark.parametrize("swing_v", [0.299, 0.301])
def test_just_past_300_mvpp_on_each_side(swing_v):
    # the bench prints the figure; the row's 300 mVpp is signoff's to judge
    found = dict(bench.judge(waves(swing_v, swing_v), "tt", 0.76))
    assert (found["vdiff_mvpp"] >= 300) == (swing_v > 0.3)


def test_swing_still_falling_reads_low_and_fails_the_settling_test():
    with pytest.raises(bench.RunError, match="not settled") as caught:
        bench.judge(waves(0.33, 0.4, last_i=0.28), "tt", 0.76)
    found = dict(caught.value.args[1])
    assert found["swing_i_mvpp"] < 300
    assert found["vdiff_mvpp"] == found["swing_i_mvpp"]


def test_free_running_divider_fails():
    with pytest.raises(bench.RunError, match="not locked"):
        bench.judge(waves(f_out=1.31e9), "tt", 0.76)


@pytest.mark.parametrize("name", lockrun.WAVES)
def test_missing_wave_fails(name):
    made = waves()
    del made[name]
    with pytest.raises(bench.RunError, match=name.replace("(", r"\(").replace(")", r"\)")):
        bench.judge(made, "tt", 0.76)


def test_garbled_wave_fails():
    made = waves()
    made["v(q)"] = np.full_like(made["v(q)"], np.nan)
    with pytest.raises(ValueError):
        bench.judge(made, "tt", 0.76)


def test_swing_against_ngspice_meas_of_the_same_run(tmp_path):
    # the peak-to-peak that ngspice measures over the last 16 output cycles, against the
    # least single-cycle swing of the bench: equal within 1% on a settled run
    vcnt = bands.settings("tt", FIN)[0]
    deck = spice.set_params(lockrun.DECK.read_text(), {"fin": FIN, "vcnt_v": vcnt})
    first = END - bench.LAST_CYCLES * 2 / FIN
    deck = deck.replace(".endc", "let qd = v(q) - v(qb)\nlet id = v(i) - v(ib)\n"
                                 f"meas tran qpp pp qd from={first:.6e} to={END:.6e}\n"
                                 f"meas tran ipp pp id from={first:.6e} to={END:.6e}\n"
                                 ".endc")
    run = spice.simulate(deck, tmp_path, spice.CORNERS["tt"], include=[NETLIST])
    found = dict(bench.judge(run.vectors, "tt", vcnt))
    assert found["swing_q_mvpp"] == pytest.approx(run.measures["qpp"] * 1e3, rel=0.01)
    assert found["swing_i_mvpp"] == pytest.approx(run.measures["ipp"] * 1e3, rel=0.01)


@pytest.mark.parametrize("text, says", [("wide", "is not a number"), ("-1e-15", "not 0 F or more")])
def test_garbled_added_capacitance_fails(text, says):
    with pytest.raises(bench.RunError, match=says):
        bench.added_f({"SIGNOFF_CLOAD_EXTRA": text})


def test_rows_add_no_capacitance():
    assert bench.added_f({}) == 0.0


def test_swing_and_lock_at_ss_with_10_ff_added(tmp_path):
    # the layout allowance of the plan: 10 fF more on each of I, IB, Q and QB at ss
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    proc = subprocess.run(["signoff", "sim", "signoff/prescaler.toml", "swing", "--schematic",
                           "--corner", "ss", "--at", "cload_extra=1e-14", "-j", "1",
                           "--out", str(tmp_path / "out")],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(proc.stdout[-2000:])
    assert "row swing, met on the schematic" in proc.stdout
