"""The startup bench's expected values, its post step, and the bench at the crossing ss_cold,
where the bias's start-up device decides."""
import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from thalcml import crossings, startup
from thalcml.sizing import SizingError, closed, latch_ua

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "prescaler.spice"
CONFIG = "signoff/prescaler_crossings.toml"
ENV_TT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2",
          "SIGNOFF_TEMP": "27"}
SPEC = importlib.util.spec_from_file_location("prescaler_startup_post",
                                              ROOT / "benches" / "prescaler_startup_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)


def widths(path: Path, subckt: str) -> dict:
    """Device name -> (w in um, l in um) of one subcircuit of a netlist."""
    text = re.sub(r"\n\+", " ", path.read_text())
    m = re.search(rf"^\.subckt {subckt} .*?\n(.*?)^\.ends", text, re.M | re.S | re.I)
    assert m, f"no .subckt {subckt} in {path}"
    found = {}
    for line in m.group(1).splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        found[words[0][1:]] = (float(params["w"].removesuffix("u")),
                               float(params["l"].removesuffix("u")))
    return found


def test_unit_counts_follow_the_netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: make schematics")
    bias = widths(NETLIST, "bias")
    latch = widths(NETLIST, "scl_latch")
    unit_w, unit_l = bias["MPF"]
    for name in ("MP1", "MP2", "MPZ", "MPT", "MPF", "MPD", "MPV"):
        assert bias[name] == (startup.BIAS_UNITS[name] * unit_w, unit_l), name
    assert bias["MNT"][0] / bias["MND"][0] == startup.PAIR_UNITS
    # MPC is as wide as MPA, carrying the pair tail at Vcnt = 0
    assert bias["MPC"] == bias["MPA"] and startup.BIAS_UNITS["MPC"] == startup.PAIR_UNITS
    assert "MPE" not in bias
    assert latch["M1"][0] / bias["MD1"][0] * startup.BIAS_UNITS["MPT"] == startup.LATCH_UNITS
    assert bias["MP1"][0] / unit_w == startup.REFERENCE_UNITS


# By hand at tt from design/startup/startup.toml and a latch of 144.667 uA
# (design/sizes.toml): a unit of 144.667/120 = 1.206 uA. Each voltage lies between the two
# characterised currents either side, linear in log current. The replicas are half as wide as
# the table's device, so MD1 and MD2 sit at half its current. MN1's gate voltage holds its
# degeneration R2.
#   MD1 at 1 unit, 1.206 uA, between 1 and 1.4 uA: 0.278328 + 0.5556 * 0.014384 = 0.28632 V
#   MD2 at 9 units, 10.85 uA, between 8 and 11 uA: 0.390581 + 0.9569 * 0.024558 = 0.41408 V
#   MN1 at 2 units, 2.411 uA, between 2 and 2.8 uA: 0.246612 + 0.5556 * 0.022613 = 0.25918 V
#   supply: latches 2 * 144.667 = 289.33, bias 24 units = 28.93, MS1 1.152, R3 0.47 V / 194606
#   = 2.415, R4 (1.2 - 0.73 + 0.40004) V / 178416 = 4.876 (M3 at 2.415 uA: 0.391536 + 0.5605
#   * 0.015163 = 0.40004 V), 326.71 uA in all
HAND_TT = {"idd_ua": 326.71, "vb1_v": 0.28632, "vb2_v": 0.41408, "vgref_v": 0.25918}


def test_expected_against_a_hand_calculation_at_tt():
    assert latch_ua(closed(), "tt") == pytest.approx(144.667, abs=0.05)
    found = startup.expected("tt")
    assert found["idd_ua"] == pytest.approx(HAND_TT["idd_ua"], rel=0.005)
    for name in ("vb1_v", "vb2_v", "vgref_v"):
        assert found[name] == pytest.approx(HAND_TT[name], abs=0.001), name


def test_expected_at_every_corner_is_characterised():
    for name in startup.CORNERS:
        assert set(startup.expected(name)) == set(startup.FIGURES)


def test_expected_refuses_an_unknown_corner():
    with pytest.raises(SizingError, match="unknown corner 'sf'"):
        startup.expected("sf")


def test_the_committed_deck_is_the_generators():
    assert (startup.CHARACTERISATION / "startup.sp").read_text() == startup.deck()


def test_characterisation_refused_when_missing_or_garbled(tmp_path):
    with pytest.raises(startup.StartupError, match="is missing"):
        startup.characterisation(str(tmp_path / "none.toml"))
    text = (startup.CHARACTERISATION / "startup.toml").read_text()
    bad = tmp_path / "bad.toml"
    bad.write_text(text.replace("ms1_ua = ", "ms1_ua = -", 1))
    with pytest.raises(startup.StartupError, match="ms1_ua"):
        startup.characterisation(str(bad))
    bad.write_text(text.replace("clock_level_v = 0.73", "clock_level_v = 0.7"))
    with pytest.raises(startup.StartupError, match="other levels"):
        startup.characterisation(str(bad))
    bad.write_text(text.replace("[corner.ss_cold]", "[corner.cold]"))
    with pytest.raises(startup.StartupError, match="no corner ss_cold"):
        startup.characterisation(str(bad))
    bad.write_text(text + "[[")
    with pytest.raises(startup.StartupError, match="not readable"):
        startup.characterisation(str(bad))


def log_of(values: dict) -> str:
    return "\n".join(f"{k}               =  {v:e} from=  1.050000e-06 to=  1.100000e-06"
                     for k, v in values.items()) + "\n"


def errors(values: dict, env=ENV_TT) -> dict:
    lines = post.report(log_of(values), env).splitlines()
    return {k: float(v) for k, v in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("name", startup.FIGURES)
@pytest.mark.parametrize("factor", [1.099, 1.101, 0.901, 0.899])
def test_error_just_inside_and_past_ten_percent_either_way(name, factor):
    want = startup.expected("tt")
    found = errors(dict(want, **{name: want[name] * factor}))
    key = f"{name.rsplit('_', 1)[0]}_err_pct"
    assert found[key] == pytest.approx(100 * abs(factor - 1), abs=1e-3)
    assert (found[key] > 10) == (abs(factor - 1) > 0.1)
    assert all(found[k] < 1e-3 for k in found if k.endswith("_err_pct") and k != key)
    assert found[f"expected_{name}"] == pytest.approx(want[name], rel=1e-5)


@pytest.mark.parametrize("name", startup.FIGURES)
def test_post_fails_on_a_missing_figure(tmp_path, capsys, name):
    values = {k: v for k, v in startup.expected("tt").items() if k != name}
    (tmp_path / "run.log").write_text(log_of(values))
    assert post.main(dict(ENV_TT, SIGNOFF_DIR=str(tmp_path))) == 1
    assert f"the run printed no {name}" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["nan", "failed", "inf"])
def test_post_fails_on_a_garbled_figure(tmp_path, capsys, text):
    log = log_of(startup.expected("tt")).replace("vb2_v               =  ", f"vb2_v = {text} ")
    (tmp_path / "run.log").write_text(log)
    assert post.main(dict(ENV_TT, SIGNOFF_DIR=str(tmp_path))) == 1
    assert "vb2_v is" in capsys.readouterr().err


def test_post_fails_on_a_figure_printed_twice():
    log = log_of(startup.expected("tt")) + "vgref_v = 0.38\n"
    with pytest.raises(startup.StartupError, match="printed twice"):
        post.measured(log)


@pytest.mark.parametrize("change,words", [
    ({"SIGNOFF_CORNER": "sf"}, "unknown corner 'sf'"),
    ({"SIGNOFF_CORNER": ""}, "SIGNOFF_CORNER is not set"),
    ({"SIGNOFF_VDD": "1.08"}, "SIGNOFF_VDD = 1.08"),
    ({"SIGNOFF_TEMP": "cold"}, "SIGNOFF_TEMP = 'cold' is not a number"),
    ({"SIGNOFF_PROCESS": "ss"}, "process 'ss'")])
def test_post_fails_on_a_corner_it_does_not_know(tmp_path, capsys, change, words):
    (tmp_path / "run.log").write_text(log_of(startup.expected("tt")))
    assert post.main(dict(ENV_TT, SIGNOFF_DIR=str(tmp_path), **change)) == 1
    assert words in capsys.readouterr().err


def test_post_fails_without_its_run(tmp_path, capsys):
    assert post.main(dict(ENV_TT)) == 1
    assert post.main(dict(ENV_TT, SIGNOFF_DIR=str(tmp_path))) == 1
    assert "run.log is missing" in capsys.readouterr().err


# the startup bench at ss_cold, on this checkout's netlist

VERDICTS = """startup ss_cold: idd_ua=198, idd_err_pct=22.275, vb1_err_pct=1.591
row startup_idd, missed on the schematic: 22.275 % (at most 10) at ss_cold
row startup_vb1, met on the schematic: 1.59095 % (at most 10) at ss_cold
"""


def missed(verdicts: list, rows) -> list:
    """'ROW VALUE UNIT' of each of ROWS that was missed; a row not judged fails."""
    judged = {row: (met, value, unit) for row, met, value, unit, _, _ in verdicts}
    absent = [row for row in rows if row not in judged]
    if absent:
        raise crossings.CrossingError(f"signoff sim judged no {', '.join(absent)}")
    return [f"{row} {judged[row][1]:g} {judged[row][2]}" for row in rows if not judged[row][0]]


@pytest.mark.parametrize("order", [1, -1])
def test_missed_rows_in_either_order(order):
    verdicts = crossings.verdicts(VERDICTS, "startup", "ss_cold")[::order]
    assert missed(verdicts, ["startup_idd", "startup_vb1"]) == ["startup_idd 22.275 %"]
    assert missed(verdicts, ["startup_vb1"]) == []
    with pytest.raises(crossings.CrossingError, match="judged no startup_vb2"):
        missed(verdicts, ["startup_vb1", "startup_vb2"])


def startup_verdicts(corner: str) -> list:
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    proc = subprocess.run(["signoff", "sim", CONFIG, "startup", "--corner", corner,
                           "--schematic"], cwd=ROOT, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    print(proc.stdout + proc.stderr)
    return crossings.verdicts(proc.stdout + proc.stderr, "startup", corner)


@pytest.fixture(scope="module")
def ss_cold():
    return startup_verdicts("ss_cold")


def test_startup_bias_nets_at_ss_cold(ss_cold):
    rows = missed(ss_cold, ["startup_vb1", "startup_vb2", "startup_vgref"])
    assert not rows, f"startup at ss_cold missed: {', '.join(rows)}"


def test_startup_supply_current_at_ss_cold(ss_cold):
    rows = missed(ss_cold, ["startup_idd"])
    assert not rows, f"startup at ss_cold missed: {', '.join(rows)}"
