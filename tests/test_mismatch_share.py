"""The mm_ok edit of the mismatch share, and the reading of the iq bench's run logs."""
import math

import pytest

from thalcml import mismatch_share as share

NETLIST = """** made-up netlist
.subckt top A B VDD VSS
xcore A B VDD VSS core
xref VDD VSS ref
.ends

.subckt core A B VDD VSS
XM1 a A t VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM2 b B t VSS sg13_lv_nmos
+ w=2u l=0.13u ng=1 m=1
* a comment between the statements
XR1 VDD a VSS rppd w=1u l=10u m=1 b=0
XC1 a b cap_cmim w=10e-6 l=10e-6 m=1
.ends

.subckt ref VDD VSS
XMP g g VDD VDD sg13_lv_pmos w=2u l=1u ng=2 m=1
XR2 VDD g VSS rhigh w=0.5u l=60u m=1 b=0
.ends
"""


def test_devices_outside_the_group_lose_their_mismatch():
    text = share.keep_only(NETLIST, (("core", "XM1"), ("core", "XM2")))
    lines = text.splitlines()
    assert lines[7] == "XM1 a A t VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1"
    assert lines[8] == "XM2 b B t VSS sg13_lv_nmos"
    assert lines[9] == "+ w=2u l=0.13u ng=1 m=1"
    assert lines[11] == "XR1 VDD a VSS rppd w=1u l=10u m=1 b=0 mm_ok=0"
    assert lines[12] == "XC1 a b cap_cmim w=10e-6 l=10e-6 m=1 mm_ok=0"
    assert lines[16] == "XMP g g VDD VDD sg13_lv_pmos w=2u l=1u ng=2 m=1 mm_ok=0"
    assert lines[17] == "XR2 VDD g VSS rhigh w=0.5u l=60u m=1 b=0 mm_ok=0"
    # subcircuit instances of the netlist itself are not kit devices
    assert lines[2] == "xcore A B VDD VSS core"
    assert text.count("mm_ok=0") == 4


def test_a_continued_device_outside_the_group_gets_mm_ok_on_its_last_line():
    lines = share.keep_only(NETLIST, (("ref", "*"),)).splitlines()
    assert lines[7].endswith("m=1 mm_ok=0")
    assert lines[8] == "XM2 b B t VSS sg13_lv_nmos"
    assert lines[9] == "+ w=2u l=0.13u ng=1 m=1 mm_ok=0"
    assert lines[16].endswith("m=1")
    assert lines[17].endswith("b=0")


def test_the_whole_netlist_is_kept_for_every_device():
    assert share.keep_only(NETLIST, None) == NETLIST


def test_a_device_that_already_carries_mm_ok_fails():
    text = NETLIST.replace("+ w=2u l=0.13u ng=1 m=1", "+ w=2u l=0.13u ng=1 m=1 MM_OK=1")
    with pytest.raises(share.ShareError, match="core/XM2 .*already carries mm_ok"):
        share.keep_only(text, (("ref", "*"),))
    with pytest.raises(share.ShareError, match="already carries mm_ok"):
        share.keep_only(text, None)


def test_a_group_naming_a_missing_device_fails():
    with pytest.raises(share.ShareError, match="no kit device core/XM9"):
        share.keep_only(NETLIST, (("core", "XM1"), ("core", "XM9")))
    with pytest.raises(share.ShareError, match="no kit device nobody/\\*"):
        share.keep_only(NETLIST, (("nobody", "*"),))
    # a device of another subcircuit is not the one named
    with pytest.raises(share.ShareError, match="no kit device ref/XM1"):
        share.keep_only(NETLIST, (("ref", "XM1"),))


def test_an_unknown_model_fails():
    text = NETLIST.replace("sg13_lv_pmos", "nokit_pmos")
    with pytest.raises(share.ShareError, match="nokit_pmos is neither"):
        share.keep_only(text, None)


def test_every_group_names_devices_of_the_prescaler():
    text = """.subckt prescaler CLK VDD VSS
xdff CLK VDD VSS scl_latch
xb VDD VSS bias
xs CLK VDD VSS clock_shift
.ends
.subckt scl_latch CLK VDD VSS
""" + "".join(f"X{name} a b c VSS sg13_lv_nmos w=1u l=0.13u\n"
              for name in ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10")) + """\
XRL1 VDD a VSS rppd w=1u l=10u
XRL2 VDD b VSS rppd w=1u l=10u
.ends
.subckt bias VDD VSS
XMN1 a a VSS VSS sg13_lv_nmos w=1u l=1u
XMN2 a a VSS VSS sg13_lv_nmos w=1u l=1u
XMP1 a a VDD VDD sg13_lv_pmos w=1u l=1u
XMP2 a a VDD VDD sg13_lv_pmos w=1u l=1u
XR1 a VSS VSS rppd w=0.5u l=30u
XMD1 a a VSS VSS sg13_lv_nmos w=1u l=1u
XMD2 a a VSS VSS sg13_lv_nmos w=1u l=1u
XMD3 a a VSS VSS sg13_lv_nmos w=1u l=1u
XMC1 a a VSS VSS sg13_lv_nmos w=1u l=1u
XMC2 a a VSS VSS sg13_lv_nmos w=1u l=1u
XMC3 a a VSS VSS sg13_lv_nmos w=1u l=1u
XMPT a a VDD VDD sg13_lv_pmos w=1u l=1u
XMPF a a VDD VDD sg13_lv_pmos w=1u l=1u
XMPD a a VDD VDD sg13_lv_pmos w=1u l=1u
XMND a a VSS VSS sg13_lv_nmos w=1u l=1u
XMNDC a a VSS VSS sg13_lv_nmos w=1u l=1u
XMNT a a VSS VSS sg13_lv_nmos w=1u l=1u
XMNTC a a VSS VSS sg13_lv_nmos w=1u l=1u
XMPA a a VDD VDD sg13_lv_pmos w=1u l=1u
XMPB a a VDD VDD sg13_lv_pmos w=1u l=1u
.ends
.subckt clock_shift CLK VDD VSS
XC1 a CLK cap_cmim w=16e-6 l=16e-6
.ends
"""
    for group, members in share.GROUPS.items():
        edited = share.keep_only(text, members)
        # the latch holds 12 devices, the bias the 20 of its three subgroups, the level shift 1
        total, whole = 33, {"bias": 20, "shift": 1}
        kept = total if members is None else whole.get(group, len(members))
        assert edited.count("mm_ok=0") == total - kept, group


# the run logs

GOOD = """vcnt_v = 0.659727
idd0_err_pct = 3.85053
vgref0_err_pct = 1.7479
idd_ua = 335.564
rising_deg = 3.05188
falling_deg = 5.9863
dft_phase_deg = 88.7871
error_deg = 5.9863
"""

TIME_ZERO_FAIL = """vcnt_v = 0.659727
idd0_err_pct = 62.5
vgref0_err_pct = 4.1
idd_ua = 296.2
rising_deg = 1.5
falling_deg = 2.25
dft_phase_deg = 91.2
error_deg = 2.25
prescaler_iq: at time zero idd0_err_pct = 62.5, more than 50%: the operating point is not the running bias
"""

UNLOCKED = """vcnt_v = 0.659727
idd0_err_pct = 3.1
vgref0_err_pct = 1.2
idd_ua = 350.0
prescaler_iq: not locked at 2 GHz: no crossings
"""


def log(tmp_path, text, name="command.log"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_a_good_log(tmp_path):
    found = share.read_log(log(tmp_path, GOOD))
    assert found == {"error_deg": 5.9863, "rising_deg": 3.05188, "falling_deg": 5.9863,
                     "idd_ua": 335.564, "idd0_err_pct": 3.85053, "vgref0_err_pct": 1.7479,
                     "failed": "", "time_zero": False}


def test_a_failed_run_still_gives_its_figures(tmp_path):
    found = share.read_log(log(tmp_path, TIME_ZERO_FAIL))
    assert found["time_zero"] is True
    assert found["failed"].startswith("at time zero idd0_err_pct = 62.5")
    assert found["error_deg"] == 2.25 and found["idd_ua"] == 296.2
    found = share.read_log(log(tmp_path, UNLOCKED))
    assert found["time_zero"] is False and found["failed"].startswith("not locked")
    assert math.isnan(found["error_deg"]) and found["idd_ua"] == 350.0


@pytest.mark.parametrize("text, says", [
    (GOOD.replace("idd_ua = 335.564", "idd_ua = 335.5.4"), "idd_ua is '335.5.4'"),
    (GOOD.replace("idd_ua = 335.564", "idd_ua: 335.564"), "unparsed line 'idd_ua: 335.564'"),
    (GOOD.replace("idd_ua = 335.564", "idd_ua = nan"), "idd_ua is nan"),
    (GOOD + "Traceback (most recent call last):\n", "unparsed line 'Traceback"),
    (GOOD + "error_deg = 1\n", "error_deg printed twice"),
    (GOOD.replace("idd_ua = 335.564\n", ""), "passed but printed no idd_ua"),
    ("\n", "is empty"),
])
def test_a_garbled_log_fails(tmp_path, text, says):
    with pytest.raises(share.ShareError, match=says.replace("(", "\\(").replace(")", "\\)")):
        share.read_log(log(tmp_path, text))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(share.ShareError, match="command log .* is missing"):
        share.read_log(tmp_path / "command.log")


def samples_folder(tmp_path, count, skip=()):
    folder = tmp_path / "out" / "spec" / "iq"
    for n in range(1, count + 1):
        if n in skip:
            continue
        (folder / f"tt_sample_{n}").mkdir(parents=True)
        (folder / f"tt_sample_{n}" / "command.log").write_text(GOOD)
    (folder / "tt").mkdir(parents=True)
    return tmp_path / "out"


def test_thirty_samples_are_read_in_order(tmp_path):
    out = samples_folder(tmp_path, 30)
    (out / "spec" / "iq" / "tt_sample_12" / "command.log").write_text(TIME_ZERO_FAIL)
    found = share.read_samples(out)
    assert len(found) == 30 and found[11]["time_zero"] and not found[10]["time_zero"]


@pytest.mark.parametrize("count, skip", [(29, ()), (31, ()), (30, (7,))])
def test_a_sample_count_other_than_thirty_fails(tmp_path, count, skip):
    with pytest.raises(share.ShareError, match="not samples 1 to 30"):
        share.read_samples(samples_folder(tmp_path, count, skip))


def test_a_sample_without_its_log_fails(tmp_path):
    out = samples_folder(tmp_path, 30)
    (out / "spec" / "iq" / "tt_sample_5" / "command.log").unlink()
    with pytest.raises(share.ShareError, match="tt_sample_5/command.log is missing"):
        share.read_samples(out)


def sample(error, idd, failed=""):
    return {"error_deg": error, "rising_deg": error, "falling_deg": error, "idd_ua": idd,
            "idd0_err_pct": 1.0, "vgref0_err_pct": 1.0, "failed": failed,
            "time_zero": failed.startswith("at time zero")}


def test_the_summary_at_the_limits_and_in_both_orders():
    base = [sample(1.0 + 0.01 * k, 350.0 + k) for k in range(30)]
    base[3] = sample(4.0, 400.0)
    base[8] = sample(4.01, 400.1, "at time zero idd0_err_pct = 11")
    s = share.summary(base)
    assert s["above"] == 1 and s["idd_above"] == 1 and s["time_zero"] == 1
    assert s["worst_deg"] == 4.01 and s["worst_sample"] == 9
    assert s["idd_most"] == 400.1 and s["idd_least"] == 350.0
    swapped = list(base)
    swapped[3], swapped[8] = swapped[8], swapped[3]
    s = share.summary(swapped)
    assert s["worst_deg"] == 4.01 and s["worst_sample"] == 4


def test_a_sample_without_an_error_counts_above_the_limit():
    base = [sample(1.0, 350.0 + k) for k in range(30)]
    base[0] = sample(math.nan, 350.0, "not locked at 2 GHz")
    s = share.summary(base)
    assert s["above"] == 1 and s["other_failures"] == 1 and s["without_figure"] == 1
    assert s["worst_sample"] != 1


def test_a_summary_of_other_than_thirty_samples_fails():
    with pytest.raises(share.ShareError, match="29 samples, not 30"):
        share.summary([sample(1.0, 350.0)] * 29)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(share.ShareError, match="is missing: run make schematics"):
        share.prepare("clock", "a test", source=tmp_path / "none.spice", runs=tmp_path)


def test_an_unknown_group_fails(tmp_path):
    with pytest.raises(share.ShareError, match="unknown group nokit"):
        share.prepare("nokit", "a test", source=tmp_path / "none.spice", runs=tmp_path)


def test_the_configuration_copies_the_iq_bench():
    bench = share.iq_bench()
    text = share.configuration("clock", share.RUNS / "clock" / "prescaler.spice", bench,
                               "a test")
    import tomllib
    data = tomllib.loads(text)
    assert data["bench"] == [bench]
    assert data["include"] == "signoff/prescaler.limits.toml"
    assert data["cell"] == [{"name": "prescaler", "layout": "",
                             "schematic": "build/mismatch_share/clock/prescaler.spice",
                             "parasitics": "rc"}]


def test_the_report_names_each_run_and_every_group(tmp_path):
    s = share.summary([sample(1.0 + 0.1 * k, 350.0 + k) for k in range(30)])
    text = share.report({"all": s, "clock": s}, {"all": "commit a1", "clock": "commit a1"})
    assert text.startswith("Generated by python -m thalcml.mismatch_share at commit a1.")
    assert "| pair | not run |" in text and text.count("\n| ") == 1 + len(share.GROUPS)
    text = share.report({"all": s, "clock": s}, {"all": "commit a1", "clock": "commit b2"})
    assert "The rows all were generated by python -m thalcml.mismatch_share at commit a1." in text
    assert "The rows clock were generated by" in text


def test_the_run_is_read_from_the_configuration(tmp_path):
    (tmp_path / "clock").mkdir()
    (tmp_path / "clock" / "signoff.toml").write_text(
        share.configuration("clock", tmp_path / "clock" / "prescaler.spice", share.iq_bench(),
                            "commit a1"))
    assert share.made_by("clock", tmp_path) == "commit a1"
    (tmp_path / "clock" / "signoff.toml").write_text('include = "x"\n')
    with pytest.raises(share.ShareError, match="does not open with the run"):
        share.made_by("clock", tmp_path)
    with pytest.raises(share.ShareError, match="signoff.toml is missing"):
        share.made_by("pair", tmp_path)
