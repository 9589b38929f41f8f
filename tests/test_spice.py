"""The runner against a hand calculation, the kit's corners reaching the models, and the ways a
run is seen to fail."""
import tomllib
from pathlib import Path

import pytest

from thalcml import spice
from thalcml.files import kit_path
from thalcml.spice import CORNERS, Corner, SpiceError, simulate

ROOT = Path(__file__).resolve().parent.parent

# a 1 V step at 1 ns into 1 kOhm and 1 pF: by hand tau = R*C = 1 ns
RC = """\
v1 in 0 pulse(0 1 1n 1f 1f 1 2)
r1 in out 1k
c1 out 0 1p
.tran 1p 10n
.meas tran t63 when v(out)=0.6321206 rise=1
.meas tran tau param='t63 - 1n'
"""

NMOS = """\
vd d 0 dc 1.08
vg g 0 dc 1.08
xm1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
.op
.control
run
let id_ua = -i(vd) * 1e6
print id_ua
.endc
"""


def test_rc_time_constant_against_hand_number(tmp_path):
    result = simulate(RC, tmp_path, CORNERS["tt"])
    assert result.measures["tau"] == pytest.approx(1e-9, rel=0.01)
    assert result.vectors["v(out)"][-1] == pytest.approx(1, abs=1e-3)
    assert len(result.vectors["time"]) == len(result.vectors["v(out)"]) > 1000
    assert "set num_threads=1" in (tmp_path / "run.sp").read_text().splitlines()


def test_scalars_are_figures_not_vectors(tmp_path):
    deck = RC + ".control\nrun\nlet x = 3.5\nprint x\n.endc\n"
    result = simulate(deck, tmp_path, CORNERS["tt"])
    assert result.measures["x"] == 3.5
    assert "x" not in result.vectors


@pytest.mark.parametrize("name, lines", [
    ("tt", ["mos_tt", "res_typ", "cap_typ", "dio_tt", ".temp 27", ".param vdd=1.2"]),
    ("ss", ["mos_ss", "res_wcs", "cap_wcs", "dio_ss", ".temp 125", ".param vdd=1.08"]),
    ("ff", ["mos_ff", "res_bcs", "cap_bcs", "dio_ff", ".temp -40", ".param vdd=1.32"]),
    ("ss_cold", ["mos_ss", "res_wcs", "cap_wcs", "dio_ss", ".temp -40", ".param vdd=1.08"]),
    ("ff_hot_lv", ["mos_ff", "res_bcs", "cap_bcs", "dio_ff", ".temp 125", ".param vdd=1.08"]),
    ("ss_rbcs", ["mos_ss", "res_bcs", "cap_bcs", "dio_ss", ".temp 125", ".param vdd=1.08"]),
    ("ff_rwcs", ["mos_ff", "res_wcs", "cap_wcs", "dio_ff", ".temp -40", ".param vdd=1.32"]),
])
def test_corner_header_names_the_kit_libraries(name, lines):
    models = kit_path("libs.tech/ngspice/models")
    mos, res, cap, dio, temp, vdd = lines
    assert CORNERS[name].header().splitlines() == [
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerMOShv.lib {mos}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib {dio}",
        f".include {models}/sg13g2_bondpad.lib",
        temp,
        vdd,
    ]


def test_locked_corners_as_the_specification_gives_them():
    spec = tomllib.loads((ROOT / "signoff" / "prescaler.limits.toml").read_text())
    for row in spec["corner"]:
        assert CORNERS[row["name"]] == Corner(row["name"], row["process"], row["vdd"],
                                              row["temp"], row.get("res", "typ"),
                                              row.get("cap", "typ"))


def test_unknown_skews_are_refused():
    with pytest.raises(SpiceError, match="nokit"):
        Corner("x", "nokit", 1.2, 27)
    with pytest.raises(SpiceError, match="res"):
        Corner("x", "tt", 1.2, 27, res="worst")


def test_corner_reaches_the_models(tmp_path):
    # the same 1.08 V bias at each corner: ss lower and ff higher than tt
    current = {c: simulate(NMOS, tmp_path / c, CORNERS[c]).measures["id_ua"]
               for c in ("tt", "ss", "ff")}
    assert 50 < current["tt"] < 1000
    assert current["ss"] < 0.95 * current["tt"]
    assert current["ff"] > 1.05 * current["tt"]


@pytest.mark.parametrize("deck, error", [
    ("v1 a 0 1\nr1 a 0 1k\nm1 a a 0 0 nomodel w=1u l=1u\n.op\n", "nomodel"),
    ("v1 a 0 1\nr1 a 0\n.op\n", "r1 a 0"),
    ("v1 a 0 1\nr1 a 0 1k\nx1 a 0 nosub\n.op\n", "nosub"),
    ("v1 a 0 1\nr1 a 0 {nopar}\n.op\n", "nopar"),
    (RC + ".meas tran never when v(out)=2 rise=1\n", "never"),
    (RC + ".meas tran gone when v(nosuch)=0.5 rise=1\n", "nosuch"),
    ("v1 a 0 1\nr1 a 0 1k\n.op\n.control\nrun\nprint nosuch\n.endc\n", "nosuch"),
    ("v1 a 0 1\nr1 a 0 1k\n.op\n.control\nrun\nnosuch\n.endc\n", "nosuch"),
])
def test_ngspice_error_names_the_run_folder(tmp_path, deck, error):
    with pytest.raises(SpiceError, match=error) as caught:
        simulate(deck, tmp_path / "run", CORNERS["tt"])
    assert str(tmp_path / "run") in str(caught.value)


# the free-run deck times each point with meas in its loop, and a point that does not
# oscillate leaves its crossing time undecided
UNDECIDED = """\
v1 in 0 pulse(0 1 1n 1f 1f 1 2)
r1 in out 1k
c1 out 0 1p
.control
tran 1p 10n
meas tran t63 when v(out)=0.6321206 rise=1
meas tran never when v(out)=2 rise=1
.endc
"""


def test_measure_named_as_may_fail_is_no_error(tmp_path):
    with pytest.raises(SpiceError, match="never"):
        simulate(UNDECIDED, tmp_path / "run", CORNERS["tt"])
    with pytest.raises(SpiceError, match="never"):
        simulate(UNDECIDED, tmp_path / "run", CORNERS["tt"], may_fail=("neve", "t63"))
    run = simulate(UNDECIDED, tmp_path / "run", CORNERS["tt"], may_fail=("never",))
    assert run.measures["t63"] == pytest.approx(2e-9, rel=1e-3)
    # another error still fails
    with pytest.raises(SpiceError, match="nosuch"):
        simulate(UNDECIDED.replace(".endc", "print nosuch\n.endc"), tmp_path / "run",
                 CORNERS["tt"], may_fail=("never",))


def test_sample_header_loads_the_mismatch_sections():
    lines = CORNERS["ss"].sample_header(17)
    libs = [line.split()[2] for line in lines if line.startswith(".lib")]
    assert libs == ["mos_ss_mismatch", "mos_ss_mismatch", "res_wcs_mismatch",
                    "cap_wcs_mismatch", "hbt_typ_mismatch", "dio_ss"]
    assert lines[-1] == ".option seed=17"
    assert ".temp 125" in lines and ".param vdd=1.08" in lines


def test_sample_differs_from_the_nominal_run(tmp_path):
    nominal = simulate(NMOS, tmp_path / "nominal", CORNERS["tt"]).measures["id_ua"]
    first = simulate(NMOS, tmp_path / "a", CORNERS["tt"], seed=1).measures["id_ua"]
    again = simulate(NMOS, tmp_path / "b", CORNERS["tt"], seed=1).measures["id_ua"]
    other = simulate(NMOS, tmp_path / "c", CORNERS["tt"], seed=2).measures["id_ua"]
    assert first == again and first != nominal and other != first


def test_missing_raw_file_fails(tmp_path):
    # the deck's own quit ends the run before the raw file is written
    deck = "v1 a 0 1\nr1 a 0 1k\n.op\n.control\nrun\nquit\n.endc\n"
    with pytest.raises(SpiceError, match="no raw file") as caught:
        simulate(deck, tmp_path, CORNERS["tt"])
    assert str(tmp_path) in str(caught.value)


def test_second_run_does_not_read_the_first(tmp_path):
    simulate(RC, tmp_path, CORNERS["tt"])
    (tmp_path / "stale.txt").write_text("left from before\n")
    deck = "v1 a 0 1\nr1 a 0 1k\n.op\n.control\nrun\nquit\n.endc\n"
    with pytest.raises(SpiceError, match="no raw file"):
        simulate(deck, tmp_path, CORNERS["tt"])
    assert not (tmp_path / "stale.txt").exists()


def test_folder_holding_folders_is_not_emptied(tmp_path):
    (tmp_path / "keep").mkdir()
    (tmp_path / "keep.txt").write_text("kept\n")
    with pytest.raises(SpiceError, match="holds folders"):
        simulate(RC, tmp_path, CORNERS["tt"])
    assert (tmp_path / "keep.txt").read_text() == "kept\n"


def test_bad_decks_are_refused_before_running(tmp_path):
    with pytest.raises(SpiceError, match="num_threads=4"):
        simulate(RC + ".control\nset num_threads=4\nrun\n.endc\n", tmp_path, CORNERS["tt"])
    with pytest.raises(SpiceError, match="control"):
        simulate(RC + ".control\nrun\n.endc\n.control\nrun\n.endc\n", tmp_path, CORNERS["tt"])
    with pytest.raises(SpiceError, match="nofile.spice"):
        simulate(RC, tmp_path, CORNERS["tt"], include=[tmp_path / "nofile.spice"])


def test_hung_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "TIMEOUT_S", 0.2)
    with pytest.raises(SpiceError, match="did not finish"):
        simulate(RC.replace(".tran 1p 10n", ".tran 1f 10u"), tmp_path, CORNERS["tt"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        simulate(RC, tmp_path / "run", CORNERS["tt"])


def test_repeated_figure_fails_unless_figures_are_not_read(tmp_path):
    deck = RC + ".control\nrun\nlet x = 3.5\nprint x\nlet x = 4.5\nprint x\n.endc\n"
    with pytest.raises(SpiceError, match="x is printed twice"):
        simulate(deck, tmp_path / "read", CORNERS["tt"])
    result = simulate(deck, tmp_path / "unread", CORNERS["tt"], read_figures=False)
    assert result.measures == {}
    assert result.vectors["v(out)"][-1] == pytest.approx(1, abs=1e-3)

    result = simulate(deck, tmp_path / "unread", CORNERS["tt"], read_figures=False,
                      read_vectors=False)
    assert result.measures == {} and result.vectors == {}

    # an error line still fails the run when its figures are not read
    with pytest.raises(SpiceError, match="failed"):
        simulate(RC + ".control\nrun\nprint nosuchvector\n.endc\n", tmp_path / "error",
                 CORNERS["tt"], read_figures=False)
