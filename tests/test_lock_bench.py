"""The lock bench's command on made-up waveforms: one setting or both at a handover."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from thalcml import lockrun, measure, startup

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("prescaler_lock",
                                              ROOT / "benches" / "prescaler_lock.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

ENV_TT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2",
          "SIGNOFF_TEMP": "27"}


def waves(fin, f_out=None, idd_ua=None, step_cycles=48):
    """A divider at F_OUT (fin/2 when locked) with the supply current of thalcml.startup at tt,
    or IDD_UA, from time zero through the window at fin."""
    want = startup.expected("tt")
    stop = lockrun.window(fin)[1]
    t = np.linspace(0, stop, int(round(stop * fin * step_cycles)) + 1)
    theta = 2 * np.pi * (f_out or fin / 2) * t
    current = idd_ua if idd_ua is not None else want["idd_ua"]
    return {"time": t, "v(i)": 0.2 * np.sin(theta), "v(ib)": -0.2 * np.sin(theta),
            "v(q)": 0.2 * np.sin(theta - np.pi / 2), "v(qb)": -0.2 * np.sin(theta - np.pi / 2),
            "i(vdd)": np.full_like(t, -current * 1e-6),
            "v(xdut.vgref)": np.full_like(t, want["vgref_v"])}


@pytest.mark.parametrize("fin", [0.5e9, 3e9])
def test_locked_point(fin):
    found = dict(bench.judge([(0.5, waves(fin))], "tt", fin))
    assert found["locked"] == 1 and found["vcnt_v"] == 0.5
    assert found["period_err_pct"] < 0.01 and found["phase_pp_deg"] < 0.1


def test_free_running_point_reads_unlocked_with_its_current():
    fin = 2e9
    found = dict(bench.judge([(0.5, waves(fin, f_out=0.93e9, idd_ua=312.0))], "tt", fin))
    assert found["locked"] == 0 and found["idd_ua"] == pytest.approx(312.0)


@pytest.mark.parametrize("order", [1, -1])
def test_handover_takes_the_lesser_lock_and_the_greater_current(order):
    fin = 1.5e9
    runs = [(0.4, waves(fin, idd_ua=300.0)), (0.7, waves(fin, f_out=0.9e9, idd_ua=320.0))]
    found = dict(bench.judge(runs[::order], "tt", fin))
    assert found["locked"] == 0
    assert found["idd_ua"] == pytest.approx(320.0)
    assert {found["vcnt_v"], found["vcnt2_v"]} == {0.4, 0.7}


def test_handover_locked_by_both():
    fin = 1.5e9
    found = dict(bench.judge([(0.4, waves(fin)), (0.7, waves(fin))], "tt", fin))
    assert found["locked"] == 1


def test_time_zero_miss_fails_the_run():
    fin = 1e9
    made = waves(fin)
    made["i(vdd)"] = made["i(vdd)"] * 1.6
    with pytest.raises(bench.RunError, match="Vcnt 0.5 V: at time zero idd0_err_pct"):
        bench.judge([(0.5, made)], "tt", fin)


def test_no_setting_fails():
    with pytest.raises(bench.RunError, match="no setting"):
        bench.judge([], "tt", 1e9)


@pytest.mark.parametrize("value, says", [(None, "SIGNOFF_FIN is not set"),
                                         ("fast", "is not a number")])
def test_missing_or_garbled_fin_fails(value, says):
    env = dict(ENV_TT)
    if value is not None:
        env["SIGNOFF_FIN"] = value
    with pytest.raises(bench.RunError, match=says):
        bench.fin_of(env)


def test_command_without_its_run_fails(capsys):
    assert bench.main(dict(ENV_TT, SIGNOFF_FIN="1e9")) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().out.splitlines()[-1]


def test_the_lock_judge_is_the_measure_of_the_q_pair():
    fin = 2e9
    made = waves(fin)
    t = made["time"]
    direct = measure.lock(t, made["v(q)"] - made["v(qb)"], fin, 0.0, lockrun.window(fin)[0])
    assert direct.locked and dict(bench.judge([(0.5, made)], "tt", fin))["locked"] == 1
