"""The generator's rppd prediction against the kit's model in ngspice, and against the
model's own text."""
import os
import re
import shutil
import subprocess

import pytest

from thalcml.files import kit_path
from thalcml.primitives.load import (HEAD_OHM_UM, SHEET_OHM, TC1, TC2, TC_HEAD,
                                     WIDTH_GAIN_UM, corner, resistance_ohm, strip_ohm)

MODELS = "libs.tech/ngspice/models"
# signoff's corners of the primitives: resistor corner and temperature
CORNERS = {"tt": ("typ", 27.0), "ss": ("wcs", 125.0), "ff": ("bcs", -40.0)}


def ngspice_ohm(tmp_path, w_um, l_um, res, temp_c):
    """One rppd of the kit's model alone, from a DC run at 0.1 V."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lib = kit_path(f"{MODELS}/cornerRES.lib")
    (tmp_path / "r.sp").write_text(
        "one rppd strip\n"
        f".lib {lib} res_{res}\n"
        f".temp {temp_c}\n"
        "vp p 0 dc 0.1\n"
        f"x1 p 0 0 rppd w={w_um}u l={l_um}u b=0 m=1\n"
        ".control\nset num_threads=1\nop\nlet r_ohm = -v(p) / i(vp)\nprint r_ohm\n.endc\n.end\n")
    shutil.copy(kit_path("libs.tech/ngspice/.spiceinit"), tmp_path / ".spiceinit")
    run = subprocess.run(["ngspice", "-b", "r.sp"], cwd=tmp_path, capture_output=True,
                         text=True, env=dict(os.environ, PDK="ihp-sg13g2"),
                         stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout + run.stderr
    m = re.search(r"^r_ohm = (\S+)$", run.stdout, re.M)
    assert m, run.stdout + run.stderr
    return float(m.group(1))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("w_um,l_um", [(1.0, 8.0), (0.5, 7.0)])
def test_prediction_matches_the_model_within_0p1_percent(tmp_path, corner, w_um, l_um):
    res, temp_c = CORNERS[corner]
    simulated = ngspice_ohm(tmp_path, w_um, l_um, res, temp_c)
    predicted = resistance_ohm(w_um, l_um, res=res, temp_c=temp_c)
    assert abs(simulated / predicted - 1) < 1e-3, (corner, simulated, predicted)


def test_sheet_only_misses_ss_by_about_2p7_percent(tmp_path):
    # w 0.5 x l 7 um at wcs and 125 C: the model gives about 4117 ohm, rsh * l / w 4004 ohm
    simulated = ngspice_ohm(tmp_path, 0.5, 7.0, "wcs", 125.0)
    sheet_only = SHEET_OHM["wcs"] * 7.0 / 0.5
    assert sheet_only == pytest.approx(4004)
    assert simulated == pytest.approx(4117, abs=1)
    assert 2.5 < 100 * (1 - sheet_only / simulated) < 3.0
    assert resistance_ohm(0.5, 7.0, res="wcs", temp_c=125.0) == pytest.approx(simulated,
                                                                               rel=1e-3)


def test_study_load_at_each_corner():
    # the feasibility study's load, w 1 um, l 8 um: 2.13 kOhm tt, 2.37 kOhm ss, 1.91 kOhm ff
    for corner, kohm in (("tt", 2.13), ("ss", 2.37), ("ff", 1.91)):
        res, temp_c = CORNERS[corner]
        assert resistance_ohm(1.0, 8.0, res=res, temp_c=temp_c) / 1000 == \
            pytest.approx(kohm, abs=0.005)


def test_series_and_parallel():
    one = strip_ohm(1.0, 4.0)
    assert resistance_ohm(1.0, 4.0, 3, "series") == pytest.approx(3 * one)
    assert resistance_ohm(1.0, 4.0, 3, "parallel") == pytest.approx(one / 3)
    with pytest.raises(ValueError, match="Rppd.a"):
        resistance_ohm(0.495, 4.0)


def test_constants_are_the_kit_model():
    corners = kit_path(f"{MODELS}/cornerRES.lib").read_text()
    for res, ohm in SHEET_OHM.items():
        block = re.search(rf"^\.LIB res_{res}\n(.*?)^\.ENDL", corners, re.M | re.S).group(1)
        assert float(re.search(r"rsh_rppd\s*=\s*(\S+)", block).group(1)) == ohm
    text = kit_path(f"{MODELS}/resistors_mod.lib").read_text()
    device = re.search(r"^\.subckt rppd .*?^\.ends rppd", text, re.M | re.S).group(0)

    def value(name):
        return float(re.search(rf"^\+\s*{name}\s*=\s*([-\d.e]+)", device, re.M).group(1))
    assert "weff=w+0.006e-6" in device.replace(" ", "")
    assert WIDTH_GAIN_UM == pytest.approx(0.006 + value("xw"))
    assert value("rzspec") * 1e6 == HEAD_OHM_UM
    assert (value("tc1"), value("tc2"), value("tc1rc")) == (TC1, TC2, TC_HEAD)


def test_corner_from_the_environment():
    assert corner({"SIGNOFF_RES": "wcs", "SIGNOFF_TEMP": "125"}) == ("wcs", 125.0)
    assert corner({"SIGNOFF_RES": "", "SIGNOFF_TEMP": "27"}) == ("typ", 27.0)
    assert corner({"SIGNOFF_TEMP": "-40"}) == ("typ", -40.0)
    with pytest.raises(ValueError, match="SIGNOFF_RES = 'nokit'"):
        corner({"SIGNOFF_RES": "nokit", "SIGNOFF_TEMP": "27"})
    with pytest.raises(ValueError, match="SIGNOFF_TEMP = None"):
        corner({"SIGNOFF_RES": "typ"})
    with pytest.raises(ValueError, match="SIGNOFF_TEMP = 'hot'"):
        corner({"SIGNOFF_RES": "typ", "SIGNOFF_TEMP": "hot"})
