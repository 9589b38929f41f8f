"""The statistics of the resistor mismatch draws and the reading of a draw's printed lines."""
import pytest

from thalcml import resistor_mismatch as rm
from thalcml.spice import SpiceError

NAMES = [name for name, *_ in rm.DEVICES]


def printed(values: dict) -> str:
    return "\n".join(f"r_{name} = {value:e}" for name, value in values.items()) + "\n"


def draw(scale: float) -> dict:
    values = {}
    for name in NAMES:
        values[name] = 1000.0 * scale
        values[f"{name}_off"] = 1000.0 * 1.005
    return values


def test_the_count_of_draws_is_fixed():
    assert rm.DRAWS == 200
    nominal = {name: 1000.0 for name in NAMES}
    with pytest.raises(rm.MismatchError, match="199 draws, not 200"):
        rm.summary([draw(1.0)] * 199, nominal)


def test_the_statistics_match_a_hand_calculation():
    # 100 draws at +2% and 100 at nominal: mean +1%, every deviation 1%, so the sample sigma is
    # 1% * sqrt(200/199) = 1.002509% and the standard error 1.002509% / sqrt(200) = 0.070888%
    nominal = {name: 1000.0 for name in NAMES}
    for draws in ([draw(1.02)] * 100 + [draw(1.0)] * 100, [draw(1.0)] * 100 + [draw(1.02)] * 100):
        found = rm.summary(draws, nominal)
        for name in NAMES:
            assert found[name]["mean_pct"] == pytest.approx(1.0, abs=1e-9)
            assert found[name]["sigma_pct"] == pytest.approx(1.002509, abs=1e-6)
            assert found[name]["stderr_pct"] == pytest.approx(0.070888, abs=1e-6)
            assert found[name]["mm_ok_0_pct"] == pytest.approx(0.5, abs=1e-9)
            assert found[name]["nominal_ohm"] == 1000.0


def test_a_copy_without_mismatch_that_varies_fails():
    nominal = {name: 1000.0 for name in NAMES}
    varied = dict(draw(1.0), rl_off=1006.0)
    with pytest.raises(rm.MismatchError, match="rl with mm_ok=0 varies .* from 1005 to 1006"):
        rm.summary([draw(1.0)] * 199 + [varied], nominal)


def test_a_draw_is_read_from_its_printed_lines(tmp_path):
    values = draw(0.99)
    assert rm.resistances(printed(values), tmp_path) == pytest.approx(values)


def test_a_draw_without_a_device_fails(tmp_path):
    values = draw(1.0)
    del values["rl_off"]
    with pytest.raises(rm.MismatchError, match="printed no r_rl_off"):
        rm.resistances(printed(values), tmp_path)
    with pytest.raises(rm.MismatchError, match="printed no r_r3"):
        rm.resistances("", tmp_path)


def test_a_garbled_draw_fails(tmp_path):
    text = printed(draw(1.0)).replace("r_r1 = 1.000000e+03", "r_r1 = 1.0x3")
    with pytest.raises(SpiceError, match="unparsed figure line 'r_r1 = 1.0x3'"):
        rm.resistances(text, tmp_path)
    text = printed(draw(1.0)).replace("r_mn = 1.000000e+03", "r_mn = -1.000000e+03")
    with pytest.raises(rm.MismatchError, match="r_mn = -1000"):
        rm.resistances(text, tmp_path)


def test_every_device_is_in_the_deck_as_drawn_and_without_mismatch():
    text = rm.deck()
    for name, model, w_um, l_um, _ in rm.DEVICES:
        assert f"x{name} n_{name} " in text
        assert f"x{name}_off n_{name}_off " in text
        assert f"{model} w={w_um:g}u l={l_um:g}u" in text
    assert text.count("mm_ok=0") == len(rm.DEVICES)
    assert "num_threads" not in text


def test_the_header_loads_the_mismatch_sections():
    lines = rm.mismatch_header(7)
    assert lines[-1] == ".option seed=7"
    libs = [line.split()[2] for line in lines if line.startswith(".lib")]
    assert libs == ["mos_tt_mismatch", "mos_tt_mismatch", "res_typ_mismatch",
                    "cap_typ_mismatch", "hbt_typ_mismatch", "dio_tt"]
