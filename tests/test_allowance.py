"""The layout allowance's command on made-up waveforms, and its inputs."""
import numpy as np
import pytest

from thalcml import allowance, lockrun, spice, startup

FIN = 3e9


def waves(amp_i=0.2, amp_q=0.2, fin=FIN):
    """A locked divider in quadrature at its running bias, I and Q of the given amplitudes."""
    want = startup.expected("ss")
    stop = lockrun.window(fin)[1]
    t = np.linspace(0, stop, int(round(stop * 48 * fin)) + 1)
    theta = np.pi * fin * t
    return {"time": t, "v(i)": amp_i * np.sin(theta), "v(ib)": -amp_i * np.sin(theta),
            "v(q)": amp_q * np.sin(theta - np.pi / 2), "v(qb)": -amp_q * np.sin(theta - np.pi / 2),
            "i(vdd)": np.full_like(t, -want["idd_ua"] * 1e-6),
            "v(xdut.vgref)": np.full_like(t, want["vgref_v"])}


@pytest.mark.parametrize("amp_i, amp_q", [(0.2, 0.15), (0.15, 0.2)])
def test_swing_is_the_lesser_of_i_and_q(amp_i, amp_q):
    found = dict(allowance.judge(waves(amp_i, amp_q), "ss", FIN))
    assert found["locked"] == 1
    assert found["swing_i_mvpp"] == pytest.approx(4 * amp_i * 1e3, rel=1e-3)
    assert found["swing_q_mvpp"] == pytest.approx(4 * amp_q * 1e3, rel=1e-3)
    assert found["swing_mvpp"] == pytest.approx(4 * min(amp_i, amp_q) * 1e3, rel=1e-3)


def test_dead_operating_point_fails():
    made = waves()
    made["i(vdd)"] = made["i(vdd)"] * 0.03
    with pytest.raises(lockrun.RunError, match="time zero"):
        allowance.judge(made, "ss", FIN)


def test_missing_wave_fails():
    made = waves()
    del made["v(q)"]
    with pytest.raises(lockrun.RunError, match=r"v\(q\)"):
        allowance.judge(made, "ss", FIN)


def test_deck_takes_the_added_capacitance_once():
    text = spice.set_params(lockrun.DECK.read_text(), {"cload_extra": 1e-14})
    assert ".param cload_extra = 1e-14" in text
    assert text.count("cload_extra}") == 4


def test_rows_add_nothing():
    assert "\n.param cload_extra = 0\n" in lockrun.DECK.read_text()


@pytest.mark.parametrize("args, says", [(["ss", "3", "-1"], "not 0 or more"),
                                        (["ss", "fast", "10"], "is not a number"),
                                        (["nokit", "3", "10"], "no corner 'nokit'")])
def test_bad_input_fails(args, says, capsys, tmp_path):
    assert allowance.main(args + ["--out", str(tmp_path)]) == 1
    assert says in capsys.readouterr().err


def test_negative_capacitance_is_refused_by_the_run(tmp_path):
    env = allowance.environment("ss", tmp_path)
    with pytest.raises(lockrun.RunError, match="not 0 F or more"):
        lockrun.simulate(env, FIN, 0.8, "x", extra_f=-1e-15)
