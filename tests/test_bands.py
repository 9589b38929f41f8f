import hashlib
import math
import re

import numpy as np
import pytest

from thalcml import bands, files, measure

GHZ = 1e9
VCNT = [0.1 * k for k in range(13)]


def curve(low_ghz, high_ghz):
    """Calibration points whose 2 f_free rises linearly from LOW_GHZ at 0 V to HIGH_GHZ at
    1.2 V, with x rising from 0.1 to 0.7."""
    return [(v, 0.1 + 0.5 * v, (low_ghz + (high_ghz - low_ghz) * v / 1.2) / 2 * GHZ)
            for v in VCNT]


def flat(lo_ratio, hi_ratio):
    return [bands.LockPoint(0.1, lo_ratio, hi_ratio), bands.LockPoint(0.7, lo_ratio, hi_ratio)]


def balanced(ratio, a_ghz, b_ghz):
    # the best margin of a setting with lock range ratio hi/lo serving a to b, both edges equal
    k = ratio * a_ghz / b_ghz
    return (k - 1) / (k + 1)


# 2 f_free = 0.4 + 2.5 Vcnt GHz, locking 0.6 to 1.5 times it
LINEAR = curve(0.4, 3.4)
WIDE = flat(0.6, 1.5)


def test_linear_curve_gives_the_hand_calculated_bands():
    # With one ratio hi/lo = 2.5 the balanced margin of a setting depends only on the ratio of
    # its edges; of the grid handovers, 0.9 and 1.6 GHz give the least largest edge ratio
    # (1.8, 1.78, 1.875), so setting 3 (1.6 to 3.0 GHz) sets the least margin, 1/7.
    found = bands.rule(LINEAR, WIDE)
    assert found.handovers_hz == (0.9 * GHZ, 1.6 * GHZ)
    assert found.least == pytest.approx(1 / 7, abs=1e-3)
    assert found.margins[2] == pytest.approx((1 / 7, 1 / 7), abs=1e-3)

    # each setting sits where its two margins balance: 2 f_free = 2 / (lo/a + hi/b)
    for v, (a, b) in zip(found.settings_v, ((0.5, 0.9), (0.9, 1.6), (1.6, 3.0))):
        c = 2 / (0.6 / a + 1.5 / b)
        assert v == pytest.approx((c - 0.4) / 2.5, abs=2e-3)
    assert found.margins[0] == pytest.approx((balanced(2.5, 0.5, 0.9),) * 2, abs=1e-3)
    assert found.margins[1] == pytest.approx((balanced(2.5, 0.9, 1.6),) * 2, abs=1e-3)
    assert found.settings_v[0] < found.settings_v[1] < found.settings_v[2]
    assert found.shortfall() == []


def test_ranges_and_margins_follow_from_the_settings():
    found = bands.rule(LINEAR, WIDE)
    assert found.edges_hz == ((0.5 * GHZ, 0.9 * GHZ), (0.9 * GHZ, 1.6 * GHZ),
                              (1.6 * GHZ, 3.0 * GHZ))
    for v, (lo, hi), (below, above), (a, b) in zip(found.settings_v, found.ranges_hz,
                                                    found.margins, found.edges_hz):
        c = (0.4 + 2.5 * v) * GHZ
        assert (lo, hi) == pytest.approx((0.6 * c, 1.5 * c))
        assert below == pytest.approx(1 - lo / a)
        assert above == pytest.approx(hi / b - 1)


def test_setting_1_keeps_a_margin_below_the_lowest_grid_point():
    # a rule that counted only the handovers would push setting 1 until it just reached 0.5 GHz
    found = bands.rule(LINEAR, WIDE)
    assert found.ranges_hz[0][0] < 0.5 * GHZ * (1 - 0.1)
    assert found.ranges_hz[2][1] > 3.0 * GHZ * (1 + 0.1)


def test_range_that_misses_the_lowest_grid_points_fails_with_the_interval():
    # 2 f_free from 0.8 GHz, locking from 0.75 of it: nothing below 0.6 GHz
    with pytest.raises(bands.BandError, match=r"ss: no Vcnt .* locks 0\.5 to 0\.600 GHz$"):
        bands.rule(curve(0.8, 3.4), flat(0.75, 1.5), process="ss")


def test_range_that_misses_the_highest_grid_points_fails_with_the_interval():
    # up to 1.08 V 2 f_free reaches 1.84 GHz, locking to 1.25 of it
    with pytest.raises(bands.BandError,
                       match=r"ff: no Vcnt from 0 to 1\.08 V locks 2\.300 to 3 GHz$"):
        bands.rule(curve(0.4, 2.0), flat(0.6, 1.25), process="ff")


def test_range_just_reaching_both_ends_is_not_refused_for_its_ends(monkeypatch):
    # the union reaches 0.5 and 3.0 GHz exactly, at 0 and 1.2 V, but three narrow settings
    # cannot span it
    monkeypatch.setattr(bands, "VCNT_MAX_V", 1.2)
    with pytest.raises(bands.BandError, match=r"tt: three settings cannot cover 0\.5 to 3 GHz"
                                              r".*setting \d locks only"):
        bands.rule(curve(0.625, 2.4), flat(0.8, 1.25), process="tt")


def test_three_settings_too_narrow_name_the_uncovered_interval():
    # 2 f_free spans the grid, but a ratio hi/lo of 1.5 three times reaches only 3.4x of 6x
    with pytest.raises(bands.BandError, match=r"tt: three settings cannot cover .* "
                                              r"\(\d\.\d+ to \d\.\d+ GHz\)"):
        bands.rule(LINEAR, flat(0.8, 1.2), process="tt")


def test_narrow_lock_range_at_low_x_moves_the_handovers_down_and_back():
    # 2 f_free rises with x, so a lock range narrow at low x asks setting 1 to serve less,
    # and one narrow at high x asks setting 3 to serve less
    narrow_low = [bands.LockPoint(0.2, 0.75, 1.35), bands.LockPoint(0.6, 0.6, 1.6)]
    narrow_high = [bands.LockPoint(0.2, 0.6, 1.6), bands.LockPoint(0.6, 0.75, 1.35)]
    low = bands.rule(LINEAR, narrow_low)
    high = bands.rule(LINEAR, narrow_high)
    assert low.handovers_hz[0] < high.handovers_hz[0]
    assert low.handovers_hz[1] < high.handovers_hz[1]
    assert low.least > 0 and high.least > 0


def test_the_least_margin_is_the_smallest_of_six_in_both_orders():
    edges = ((0.5 * GHZ, 0.9 * GHZ), (0.9 * GHZ, 1.6 * GHZ), (1.6 * GHZ, 3.0 * GHZ))
    common = dict(settings_v=(0.1, 0.3, 0.7), handovers_hz=(0.9 * GHZ, 1.6 * GHZ),
                  edges_hz=edges, ranges_hz=((0, 1), (0, 1), (0, 1)), target=0.05)
    first = bands.Bands(margins=((0.049, 0.2), (0.3, 0.3), (0.3, 0.051)), **common)
    last = bands.Bands(margins=((0.051, 0.2), (0.3, 0.3), (0.3, 0.049)), **common)
    assert first.least == 0.049 and last.least == 0.049
    assert first.shortfall() == [(1, 0.5 * GHZ, 0.049)]
    assert last.shortfall() == [(3, 3.0 * GHZ, 0.049)]


def test_target_is_kept_for_the_shortfall_and_changes_no_choice():
    loose = bands.rule(LINEAR, WIDE, margin=0.05)
    tight = bands.rule(LINEAR, WIDE, margin=0.15)
    assert loose.settings_v == tight.settings_v
    assert loose.handovers_hz == tight.handovers_hz
    assert loose.shortfall() == []
    short = tight.shortfall()
    assert [(n, edge) for n, edge, _ in short] == [(3, 1.6 * GHZ), (3, 3.0 * GHZ)]
    assert all(m < 0.15 for _, _, m in short)


def test_settings_follow_the_calibration_between_its_points():
    # f_free is linear in Vcnt between the calibration points: moving one point moves the
    # setting that lies next to it
    points = list(LINEAR)
    bent = list(points)
    v, x, f = bent[1]
    bent[1] = (v, x, f * 1.2)
    assert bands.rule(bent, WIDE).settings_v[0] < bands.rule(points, WIDE).settings_v[0]


def test_settings_stay_under_the_least_supply(monkeypatch):
    # 2 f_free reaches only 2.2 GHz at 1.2 V, so setting 3 wants the top of the calibration
    slow = curve(0.4, 2.2)
    assert bands.VCNT_MAX_V == 1.08
    assert max(bands.rule(slow, WIDE).settings_v) == pytest.approx(1.08)
    monkeypatch.setattr(bands, "VCNT_MAX_V", 1.2)
    assert max(bands.rule(slow, WIDE).settings_v) > 1.08
    monkeypatch.setattr(bands, "VCNT_MAX_V", 0.0)
    with pytest.raises(bands.BandError, match="no calibration point lies under 0 V"):
        bands.rule(slow, WIDE)


def test_ratios_are_linear_in_x_and_held_beyond_the_ends():
    lockchar = [bands.LockPoint(0.2, 0.8, 1.2), bands.LockPoint(0.6, 0.6, 1.6)]
    lo, hi = bands.ratios(lockchar, [0.1, 0.2, 0.3, 0.6, 0.9])
    assert list(lo) == pytest.approx([0.8, 0.8, 0.75, 0.6, 0.6])
    assert list(hi) == pytest.approx([1.2, 1.2, 1.3, 1.6, 1.6])


@pytest.mark.parametrize("freerun, match", [
    (LINEAR[:1], "at least 2 points"),
    ([(0.0, 0.1), (0.1, 0.2)], "at least 2 points"),
    ([(0.0, 0.1, 1e9), (0.0, 0.2, 1.1e9)], "does not rise"),
    ([(0.1, 0.1, 1e9), (0.0, 0.2, 1.1e9)], "does not rise"),
    ([(0.0, 0.1, 1e9), (0.1, 0.2, math.nan)], "not finite"),
    ([(0.0, 0.1, 1e9), (0.1, 0.2, 0.0)], "not positive"),
    ([(0.0, 0.1, 1e9), (0.1, "fast", 1e9)], "not three numbers"),
])
def test_garbled_calibration_fails_naming_the_process(freerun, match):
    with pytest.raises(bands.BandError, match=f"ss: .*{match}"):
        bands.rule(freerun, WIDE, process="ss")


def test_calibration_corners_carry_the_locked_corners_skews_at_1v2_and_27c():
    for process, skew in (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs")):
        corner = bands.CAL_CORNERS[process]
        assert (corner.name, corner.process, corner.vdd, corner.temp, corner.res, corner.cap) \
            == (f"{process}_cal", process, 1.2, 27, skew, skew)
    with pytest.raises(bands.BandError, match="'nokit' is not one of tt, ss, ff"):
        bands.calibration_corner("nokit")


def made_up_runs(tmp_path, monkeypatch):
    """A netlist file, a steering sweep from x = 0.1 to 0.7 and no ngspice."""
    netlist = tmp_path / "prescaler.spice"
    netlist.write_text("* made-up netlist\n")
    monkeypatch.setattr(bands, "NETLIST", netlist)
    monkeypatch.setattr(bands.prescaler, "steering", lambda corner, run_dir, seed=None: (
        [0.0, 1.2], [0.1, 0.7]))
    monkeypatch.setattr(bands.spice, "simulate", lambda *args, **kwargs: None)


def free_run_points(dead):
    """The 13 points of a made-up free-run, those of DEAD not oscillating."""
    def points(folder):
        found = []
        for k in range(13):
            oscillates = k not in dead
            result = measure.FreeRun(oscillates, (0.5 + 0.1 * k) * GHZ if oscillates else 0.0,
                                     0.3, "oscillates" if oscillates else "swing decays")
            found.append(bands.freerun_points.Point(result, 200.0, 0.9, 0.9, 1e-12))
        return found
    return points


def test_calibration_point_that_does_not_oscillate_fails_naming_it(tmp_path, monkeypatch):
    made_up_runs(tmp_path, monkeypatch)
    monkeypatch.setattr(bands.freerun_points, "read", free_run_points({7}))
    with pytest.raises(bands.BandError,
                       match=r"ff: the free-run point at Vcnt = 0\.7 V does not oscillate "
                             r"\(swing decays\)"):
        bands.calibrate("ff", tmp_path / "runs")


def test_sample_leaves_out_a_point_that_does_not_oscillate(tmp_path, monkeypatch):
    made_up_runs(tmp_path, monkeypatch)
    asked = []
    monkeypatch.setattr(bands.spice, "simulate", lambda *args, **kwargs: asked.append(kwargs))
    monkeypatch.setattr(bands.freerun_points, "read", free_run_points({7, 12}))
    found = bands.free_running("ss", tmp_path / "runs", seed=17)
    assert [v for v, _ in found] == pytest.approx([v for k, v in enumerate(VCNT)
                                                   if k not in (7, 12)])
    assert asked[0]["seed"] == 17 and asked[0]["may_fail"] == ("t10", "t20")
    assert asked[0]["read_vectors"] is False


def test_sample_with_fewer_than_two_points_fails_naming_it(tmp_path, monkeypatch):
    made_up_runs(tmp_path, monkeypatch)
    monkeypatch.setattr(bands.freerun_points, "read", free_run_points(set(range(12))))
    with pytest.raises(bands.BandError, match="ss sample 3: 1 of the free-run points"):
        bands.free_running("ss", tmp_path / "runs", seed=3)


def test_calibration_reads_x_off_the_steering_sweep(tmp_path, monkeypatch):
    made_up_runs(tmp_path, monkeypatch)
    result = measure.FreeRun(True, 1.0 * GHZ, 0.3, "oscillates")
    monkeypatch.setattr(bands.freerun_points, "read", lambda folder: [
        bands.freerun_points.Point(result, 200.0, 0.9, 0.9, 1e-12)] * 13)
    found = bands.calibrate("tt", tmp_path / "runs")
    assert [v for v, _, _ in found] == pytest.approx(VCNT)
    assert [x for _, x, _ in found] == pytest.approx([0.1 + 0.5 * v for v in VCNT])


def lockchar_text(*points):
    return "\n".join(f"[[point]]\nx = {x}\nlo_ratio = {lo}\nhi_ratio = {hi}\n"
                     for x, lo, hi in points)


def test_lockchar_is_read(tmp_path):
    path = tmp_path / "lockchar.toml"
    path.write_text("# made-up characterisation\n" + lockchar_text((0.1, 0.7, 1.3),
                                                                    (0.7, 0.8, 1.25)))
    assert bands.read_lockchar(path) == [bands.LockPoint(0.1, 0.7, 1.3),
                                         bands.LockPoint(0.7, 0.8, 1.25)]


@pytest.mark.parametrize("text, match", [
    (lockchar_text((0.1, 0.7, 1.3)), "fewer than 2"),
    ("", "fewer than 2"),
    (lockchar_text((0.3, 0.7, 1.3), (0.1, 0.8, 1.2)), "point 2: x = 0.1 does not rise"),
    (lockchar_text((0.3, 0.7, 1.3), (0.3, 0.8, 1.2)), "does not rise"),
    (lockchar_text((0.1, 0.7, 1.3), (0.3, "nan", 1.2)), "lo_ratio = nan is not a finite"),
    (lockchar_text((0.1, 0.7, 1.3), (0.3, 0.8, "inf")), "hi_ratio = inf is not a finite"),
    (lockchar_text((0.1, 0.7, 1.3), (0.3, '"0.8"', 1.2)), "lo_ratio = '0.8' is not a finite"),
    (lockchar_text((0.1, 0.7, 1.3), (0.3, "true", 1.2)), "is not a finite"),
    (lockchar_text((0.1, 1.0, 1.3), (0.3, 0.8, 1.2)), "do not bracket 1"),
    (lockchar_text((0.1, 0.7, 1.0), (0.3, 0.8, 1.2)), "do not bracket 1"),
    (lockchar_text((0.1, 0.0, 1.3), (0.3, 0.8, 1.2)), "do not bracket 1"),
    (lockchar_text((0.1, 1.1, 0.9), (0.3, 0.8, 1.2)), "do not bracket 1"),
    (lockchar_text((0.0, 0.7, 1.3), (0.3, 0.8, 1.2)), "x = 0 is not positive"),
    ("vdd = 1.2\n" + lockchar_text((0.1, 0.7, 1.3), (0.3, 0.8, 1.2)), "vdd besides"),
    ("[[point]]\nx = 0.1\nlo_ratio = 0.7\n" + lockchar_text((0.3, 0.8, 1.2)),
     "point 1: holds lo_ratio, x, not"),
    (lockchar_text((0.1, 0.7, 1.3), (0.3, 0.8, 1.2)) + "fin = 1\n", "point 2: holds fin"),
    ("[[point]\nx = 0.1\n", "not readable TOML"),
    ("point = [1, 2]\n", "point 1: holds 1"),
])
def test_garbled_lockchar_fails(tmp_path, text, match):
    path = tmp_path / "lockchar.toml"
    path.write_text(text)
    with pytest.raises(bands.BandError, match=match):
        bands.read_lockchar(path)


def test_missing_lockchar_fails_naming_it(tmp_path):
    with pytest.raises(bands.BandError, match=r"lock characterisation .*nothing\.toml is "
                                              "missing"):
        bands.read_lockchar(tmp_path / "nothing.toml")


DIGESTS = {"sizes_digest": "0123456789abcdef", "netlist_digest": "fedcba9876543210"}


@pytest.fixture
def table_path(tmp_path):
    found = bands.rule(LINEAR, WIDE)
    path = tmp_path / "bands.toml"
    path.write_text(bands.table({"tt": (LINEAR, found), "ss": (LINEAR, found)},
                                "commit 0000000", DIGESTS))
    return path, found


def test_table_opens_with_the_run_and_holds_each_process(table_path):
    path, found = table_path
    text = path.read_text()
    assert text.splitlines()[:3] == ["# generated by python -m thalcml.bands at commit 0000000",
                                     'sizes_digest = "0123456789abcdef"',
                                     'netlist_digest = "fedcba9876543210"']
    assert "[tt]" in text and "[ss]" in text and "[ff]" not in text
    assert "handovers_ghz = [0.9, 1.6]" in text
    assert 'calibration = "tt_cal: tt, 1.2 V, 27 C, res typ, cap typ"' in text


def test_table_marks_a_shortfall(tmp_path):
    found = bands.rule(LINEAR, WIDE, margin=0.15)
    text = bands.table({"tt": (LINEAR, found)}, "commit 0000000", DIGESTS)
    assert re.search(r"^# the least margin 14\.[23]\d% is short of the target 15%$", text, re.M)


@pytest.mark.parametrize("fin_ghz, index", [(0.5, [0]), (0.8, [0]), (1.0, [1]), (1.5, [1]),
                                            (1.7, [2]), (3.0, [2])])
def test_plain_grid_point_gets_one_setting(table_path, fin_ghz, index):
    path, found = table_path
    assert bands.settings("tt", fin_ghz * GHZ, path) == pytest.approx(
        [found.settings_v[n] for n in index], abs=1e-6)


@pytest.mark.parametrize("fin_ghz, index", [(0.9, [0, 1]), (1.6, [1, 2])])
def test_handover_gets_both_adjacent_settings(table_path, fin_ghz, index):
    path, found = table_path
    assert bands.settings("ss", fin_ghz * GHZ, path) == pytest.approx(
        [found.settings_v[n] for n in index], abs=1e-6)


@pytest.mark.parametrize("fin_hz, match", [
    (1.05e9, "1.05 GHz is not a point of the 0.1 GHz grid"),
    (1.6e9 + 1e5, "is not a point of the 0.1 GHz grid"),
    (0.4e9, "0.4 GHz lies outside 0.5 to 3 GHz"),
    (3.1e9, "3.1 GHz lies outside 0.5 to 3 GHz"),
    (math.nan, "not a finite number"),
    ("1e9", "not a finite number"),
])
def test_fin_off_the_grid_fails(table_path, fin_hz, match):
    path, _ = table_path
    with pytest.raises(bands.BandError, match=match):
        bands.settings("tt", fin_hz, path)


def test_missing_process_fails_naming_it(table_path):
    path, _ = table_path
    with pytest.raises(bands.BandError, match="has no process ff: it holds tt, ss"):
        bands.settings("ff", 1.0 * GHZ, path)


def test_missing_table_fails_naming_it(tmp_path):
    with pytest.raises(bands.BandError, match=r"band table .*bands\.toml is missing"):
        bands.settings("tt", 1.0 * GHZ, tmp_path / "bands.toml")


@pytest.mark.parametrize("old, new, match", [
    ("# generated by", "# written by", "does not open with the run"),
    ("handovers_ghz = [0.9, 1.6]", "handovers_ghz = [0.95, 1.6]", "not two rising grid points"),
    ("handovers_ghz = [0.9, 1.6]", "handovers_ghz = [1.6, 0.9]", "not two rising grid points"),
    ("handovers_ghz = [0.9, 1.6]", "handovers_ghz = [0.5, 1.6]", "not two rising grid points"),
    ("handovers_ghz = [0.9, 1.6]", "handovers_ghz = [0.9]", "not two numbers"),
    ("handovers_ghz = [0.9, 1.6]", "handovers_ghz = [0.9, 2.5]", "setting 2 locks"),
    ("settings_v = [", "settings_v = [1.3, ", "not three numbers"),
    ("target = 0.05", "", "holds calibration, handovers_ghz"),
    ("target = 0.05", 'target = 0.05\nvdd = 1.2', "not calibration"),
    ("margins = [[", "margins = [[0.5, ", "not three pairs"),
    ("ranges_ghz = [[", "ranges_ghz = [[0.3, 0.95], [", "not three pairs"),
    ("[tt]", "[tt", "not readable TOML"),
])
def test_garbled_table_fails(table_path, old, new, match):
    path, _ = table_path
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(bands.BandError, match=match):
        bands.settings("tt", 1.0 * GHZ, path)


def test_calibration_points_read_back(table_path):
    path, _ = table_path
    points = bands.free_run("ss", path)
    assert [v for v, _, _ in points] == pytest.approx(VCNT)
    assert points[6] == pytest.approx(LINEAR[6], rel=1e-5)


@pytest.mark.parametrize("old, new, match", [
    ("{vcnt_v = 0.6, x = 0.4, ", "{vcnt_v = 0.6, x = true, ", "points is not a list"),
    ("{vcnt_v = 0.6, x = 0.4, ", "{vcnt_v = 0.6, ", "points is not a list"),
    ("{vcnt_v = 0.6, x = 0.4, ", "{vcnt_v = 0.4, x = 0.4, ", "Vcnt does not rise"),
    ("{vcnt_v = 0.6, x = 0.4, ", "{vcnt_v = 0.6, x = -0.4, ", "not positive"),
])
def test_garbled_calibration_point_fails(table_path, old, new, match):
    path, _ = table_path
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(bands.BandError, match=match):
        bands.free_run("tt", path)


def test_settings_not_rising_fail(table_path):
    path, found = table_path
    text = path.read_text()
    line = next(line for line in text.splitlines() if line.startswith("settings_v"))
    v1, v2, v3 = found.settings_v
    path.write_text(text.replace(line, f"settings_v = [{v2}, {v1}, {v3}]", 1))
    with pytest.raises(bands.BandError, match="do not rise"):
        bands.settings("tt", 1.0 * GHZ, path)


def test_margins_that_do_not_follow_from_the_ranges_fail(table_path):
    path, found = table_path
    text = path.read_text()
    line = next(line for line in text.splitlines() if line.startswith("margins"))
    path.write_text(text.replace(line, "margins = [[0.5, 0.5], [0.5, 0.5], [0.5, 0.5]]", 1))
    with pytest.raises(bands.BandError, match="margins of setting 1 do not follow"):
        bands.settings("tt", 1.0 * GHZ, path)


# the sizes and netlist the table was made from

def test_committed_table_names_the_built_sizes_and_netlist():
    bands.check_table()


def test_table_made_from_other_sizes_fails(tmp_path):
    sizes = tmp_path / "sizes.toml"
    text = bands.SIZES.read_text()
    assert "\nw_pair_um = 6\n" in text
    sizes.write_text(text.replace("\nw_pair_um = 6\n", "\nw_pair_um = 6.5\n"))
    with pytest.raises(bands.BandError, match=r"made from another .*sizes\.toml: its "
                                              r"sizes_digest .* run python -m thalcml\.bands$"):
        bands.check_table(sizes=sizes)


def test_table_made_from_another_netlist_fails(tmp_path):
    netlist = tmp_path / "prescaler.spice"
    text = bands.NETLIST.read_text()
    device = "XM3 VSS Y CB CB sg13_lv_pmos w=3u l=0.13u"
    assert text.count(device) == 1
    netlist.write_text(text.replace(device, device.replace("w=3u", "w=3.5u")))
    with pytest.raises(bands.BandError, match=r"made from another .*prescaler\.spice: its "
                                              r"netlist_digest .* run python -m thalcml\.bands$"):
        bands.check_table(netlist=netlist)


@pytest.mark.parametrize("name", ["sizes_digest", "netlist_digest"])
def test_table_without_a_digest_fails_naming_it(tmp_path, name):
    path = tmp_path / "bands.toml"
    lines = bands.TABLE.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith(f"{name} =")))
    with pytest.raises(bands.BandError, match=f"names no {name}, .* run python -m "
                                              r"thalcml\.bands$"):
        bands.check_table(path)


def test_table_of_garbled_or_missing_digest_fails(tmp_path, table_path):
    path, _ = table_path
    sizes, netlist = tmp_path / "sizes.toml", tmp_path / "prescaler.spice"
    sizes.write_text("k = 4\n")
    netlist.write_text("R1 a b 1k\n")
    with pytest.raises(bands.BandError, match="sizes_digest '0123456789abcdef' is not"):
        bands.check_table(path, sizes, netlist)
    path.write_text(path.read_text().replace('sizes_digest = "0123456789abcdef"',
                                             "sizes_digest = 5"))
    with pytest.raises(bands.BandError, match="sizes_digest 5 is not"):
        bands.check_table(path, sizes, netlist)
    with pytest.raises(bands.BandError, match=r"band table .*nothing\.toml is missing"):
        bands.check_table(tmp_path / "nothing.toml", sizes, netlist)
    with pytest.raises(bands.BandError, match=r"nothing\.spice is missing: run python -m "
                                              "thalcml schematics"):
        bands.check_table(path, sizes, tmp_path / "nothing.spice")


def test_netlist_digest_is_of_the_circuit_alone(tmp_path):
    netlist = tmp_path / "bias.spice"
    netlist.write_text("** sch_path: /nokit/bias.sch\n.subckt bias  A B\n\n*.PININFO A:I B:O\n"
                       "XR1\tA B   VSS rppd w=0.5u l=55.5u  \n.ends\n")
    circuit = ".subckt bias A B\nXR1 A B VSS rppd w=0.5u l=55.5u\n.ends"
    assert files.netlist_digest(netlist) == \
        hashlib.sha256(circuit.encode()).hexdigest()[:16]


def test_netlist_from_another_checkout_keeps_the_digest(tmp_path):
    netlist = tmp_path / "prescaler.spice"
    text = bands.NETLIST.read_text()
    checkout = str(bands.ROOT)
    assert f"** sch_path: {checkout}/xschem/prescaler.sch" in text
    moved = text.replace(checkout, "/nokit/checkout")
    assert moved != text
    netlist.write_text(moved)
    bands.check_table(netlist=netlist)


def test_netlist_with_other_whitespace_keeps_the_digest(tmp_path):
    netlist = tmp_path / "prescaler.spice"
    text = bands.NETLIST.read_text()
    spaced = "\n\n".join("  " + line.replace(" ", " \t ") + "  "
                          for line in text.splitlines())
    assert spaced.split() == text.split()
    netlist.write_text(spaced + "\n\n")
    bands.check_table(netlist=netlist)


def made_up_sources(tmp_path, monkeypatch):
    sizes, netlist = tmp_path / "sizes.toml", tmp_path / "prescaler.spice"
    sizes.write_text("k = 4\n")
    netlist.write_text("* made-up netlist\nR1 a b 1k\n")
    monkeypatch.setattr(bands, "SIZES", sizes)
    monkeypatch.setattr(bands, "NETLIST", netlist)
    return sizes, netlist


def test_command_without_lockchar_fails_before_any_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bands, "LOCKCHAR", tmp_path / "lockchar.toml")
    monkeypatch.setattr(bands, "TABLE", tmp_path / "bands.toml")

    def no_run(process):
        raise AssertionError("a calibration ran without the characterisation")

    monkeypatch.setattr(bands, "calibrate", no_run)
    assert bands.main([]) == 1
    assert f"{tmp_path / 'lockchar.toml'} is missing" in capsys.readouterr().err
    assert not (tmp_path / "bands.toml").exists()


def test_command_keeps_the_old_table_when_a_rule_fails(tmp_path, monkeypatch, capsys):
    lockchar = tmp_path / "lockchar.toml"
    lockchar.write_text(lockchar_text((0.1, 0.8, 1.2), (0.7, 0.8, 1.2)))
    table = tmp_path / "bands.toml"
    table.write_text("# the old table\n")
    monkeypatch.setattr(bands, "LOCKCHAR", lockchar)
    monkeypatch.setattr(bands, "TABLE", table)
    made_up_sources(tmp_path, monkeypatch)
    monkeypatch.setattr(bands, "calibrate", lambda process: LINEAR)
    assert bands.main([]) == 1
    assert "three settings cannot cover" in capsys.readouterr().err
    assert table.read_text() == "# the old table\n"


def test_command_writes_the_table(tmp_path, monkeypatch):
    lockchar = tmp_path / "lockchar.toml"
    lockchar.write_text(lockchar_text((0.1, 0.6, 1.5), (0.7, 0.6, 1.5)))
    monkeypatch.setattr(bands, "LOCKCHAR", lockchar)
    monkeypatch.setattr(bands, "TABLE", tmp_path / "bands.toml")
    sizes, netlist = made_up_sources(tmp_path, monkeypatch)
    monkeypatch.setattr(bands, "calibrate", lambda process: LINEAR)
    monkeypatch.setattr(bands, "edge_guard", lambda process: unit_guard())
    assert bands.main([]) == 0
    for process in ("tt", "ss", "ff"):
        assert bands.settings(process, 0.9 * GHZ, tmp_path / "bands.toml") == pytest.approx(
            list(bands.rule(LINEAR, WIDE).settings_v[:2]), abs=1e-6)
    bands.check_table(tmp_path / "bands.toml", sizes, netlist)


def test_command_fails_when_the_netlist_changes_during_the_calibrations(tmp_path, monkeypatch,
                                                                         capsys):
    lockchar = tmp_path / "lockchar.toml"
    lockchar.write_text(lockchar_text((0.1, 0.6, 1.5), (0.7, 0.6, 1.5)))
    monkeypatch.setattr(bands, "LOCKCHAR", lockchar)
    monkeypatch.setattr(bands, "TABLE", tmp_path / "bands.toml")
    _, netlist = made_up_sources(tmp_path, monkeypatch)

    def calibrate(process):
        netlist.write_text("R1 a b 2k\n")
        return LINEAR

    monkeypatch.setattr(bands, "calibrate", calibrate)
    assert bands.main([]) == 1
    assert "changed during the calibrations" in capsys.readouterr().err
    assert not (tmp_path / "bands.toml").exists()


@pytest.mark.parametrize("argv", [["nokit"], ["calibrate"], ["calibrate", "nokit"]])
def test_command_usage(argv, capsys):
    assert bands.main(argv) == 2
    assert capsys.readouterr().err.startswith("usage: python -m thalcml.bands")


# the guard band from the characterisation of the edges at the corners

def unit_guard(lo_factor=1.0, hi_factor=1.0):
    return [(0.0, lo_factor, hi_factor), (1.2, lo_factor, hi_factor)]


def test_unit_guard_changes_nothing():
    assert bands.rule(LINEAR, WIDE, guard=unit_guard()) == bands.rule(LINEAR, WIDE)


def test_guard_scales_each_predicted_edge():
    found = bands.rule(LINEAR, WIDE, guard=unit_guard(1.05, 0.95))
    for v, (lo, hi) in zip(found.settings_v, found.ranges_hz):
        c = (0.4 + 2.5 * v) * GHZ
        assert (lo, hi) == pytest.approx((0.6 * 1.05 * c, 1.5 * 0.95 * c))


@pytest.mark.parametrize("lo_factor, hi_factor", [(1.10, 1.0), (1.0, 0.90)])
def test_guard_on_one_edge_moves_the_settings(lo_factor, hi_factor):
    # a lower edge that moves up needs a lower Vcnt to keep its margin, an upper edge that
    # comes down a higher one; both shrink the least margin
    plain = bands.rule(LINEAR, WIDE)
    found = bands.rule(LINEAR, WIDE, guard=unit_guard(lo_factor, hi_factor))
    moved = [a - b for a, b in zip(found.settings_v, plain.settings_v)]
    if lo_factor > 1:
        assert all(d < -1e-3 for d in moved), moved
    else:
        assert all(d > 1e-3 for d in moved), moved
    assert found.least < plain.least - 0.02


def test_guard_is_linear_in_vcnt_and_held_beyond_its_points():
    # only the upper points of Vcnt carry a guard: setting 3 moves, setting 1 does not
    guard = [(0.2, 1.0, 1.0), (0.6, 1.0, 1.0), (0.9, 1.0, 0.85)]
    plain = bands.rule(LINEAR, WIDE)
    found = bands.rule(LINEAR, WIDE, guard=guard)
    assert found.settings_v[0] == pytest.approx(plain.settings_v[0], abs=1e-6)
    assert found.settings_v[2] > plain.settings_v[2] + 1e-3


def test_guard_given_in_either_order_reads_the_same():
    guard = [(0.2, 1.02, 0.97), (0.6, 1.08, 0.99), (0.9, 1.03, 0.9)]
    assert bands.rule(LINEAR, WIDE, guard=guard) \
        == bands.rule(LINEAR, WIDE, guard=list(reversed(guard)))


def test_guard_too_wide_for_three_settings_fails_naming_the_process():
    with pytest.raises(bands.BandError, match="ss: three settings cannot cover"):
        bands.rule(LINEAR, WIDE, guard=unit_guard(1.35, 0.75), process="ss")


@pytest.mark.parametrize("guard, match", [
    ([], "at least one point"),
    ([(0.2, 1.0)], "at least one point"),
    ([(0.2, "wide", 1.0)], "not three numbers"),
    ([(0.2, math.nan, 1.0)], "not finite"),
    ([(0.2, 1.0, 1.0), (0.2, 1.1, 1.0)], "one Vcnt twice"),
    ([(0.2, 0.0, 1.0)], "not positive"),
])
def test_garbled_guard_fails_naming_the_process(guard, match):
    with pytest.raises(bands.BandError, match=f"ff: .*{match}"):
        bands.rule(LINEAR, WIDE, guard=guard, process="ff")


def test_command_takes_the_guard_of_each_process(tmp_path, monkeypatch):
    lockchar = tmp_path / "lockchar.toml"
    lockchar.write_text(lockchar_text((0.1, 0.6, 1.5), (0.7, 0.6, 1.5)))
    monkeypatch.setattr(bands, "LOCKCHAR", lockchar)
    monkeypatch.setattr(bands, "TABLE", tmp_path / "bands.toml")
    made_up_sources(tmp_path, monkeypatch)
    monkeypatch.setattr(bands, "calibrate", lambda process: LINEAR)
    asked = []

    def guard(process):
        asked.append(process)
        return unit_guard(1.1 if process == "ss" else 1.0)

    monkeypatch.setattr(bands, "edge_guard", guard)
    assert bands.main([]) == 0
    assert sorted(asked) == ["ff", "ss", "tt"]
    guarded = bands.rule(LINEAR, WIDE, guard=unit_guard(1.1)).settings_v
    assert bands.settings("ss", 0.5 * GHZ, tmp_path / "bands.toml") == pytest.approx(
        [guarded[0]], abs=1e-6)
    assert bands.settings("tt", 0.5 * GHZ, tmp_path / "bands.toml") == pytest.approx(
        [bands.rule(LINEAR, WIDE).settings_v[0]], abs=1e-6)


def test_command_without_the_edge_record_fails_before_any_run(tmp_path, monkeypatch, capsys):
    lockchar = tmp_path / "lockchar.toml"
    lockchar.write_text(lockchar_text((0.1, 0.6, 1.5), (0.7, 0.6, 1.5)))
    monkeypatch.setattr(bands, "LOCKCHAR", lockchar)
    monkeypatch.setattr(bands, "TABLE", tmp_path / "bands.toml")
    monkeypatch.setattr(bands, "edge_guard", lambda process: bands.edges.guard(
        process, tmp_path / "edgemove.toml"))

    def no_run(process):
        raise AssertionError("a calibration ran without the edge record")

    monkeypatch.setattr(bands, "calibrate", no_run)
    assert bands.main([]) == 1
    assert "edgemove.toml is missing" in capsys.readouterr().err
    assert not (tmp_path / "bands.toml").exists()


# a die with mismatch: its own free-run points, with the schematic's x of the die without
# mismatch as the reference

def test_die_with_the_reference_s_own_frequencies_gets_the_reference_s_bands():
    own = [(v, f) for v, _, f in LINEAR]
    assert bands.rule(own, WIDE, reference=LINEAR) == bands.rule(LINEAR, WIDE)


def test_die_reads_x_off_the_reference_at_its_own_vcnt(monkeypatch):
    # ratios that narrow with x: a reference whose x is higher at each Vcnt narrows the range;
    # without the spread each ratio is read at the setting's own Vcnt
    monkeypatch.setattr(bands, "SPREAD_V", 0.0)
    narrowing = [bands.LockPoint(0.1, 0.5, 1.8), bands.LockPoint(0.7, 0.7, 1.3)]
    own = [(v, f) for v, _, f in LINEAR]
    higher = [(v, x + 0.1, f) for v, x, f in LINEAR]
    found = bands.rule(own, narrowing, reference=higher)
    v = found.settings_v[1]
    lo, hi = bands.ratios(narrowing, 0.1 + 0.5 * v + 0.1)
    assert found.ranges_hz[1] == pytest.approx((lo * (0.4 + 2.5 * v) * GHZ,
                                               hi * (0.4 + 2.5 * v) * GHZ), rel=1e-6)


@pytest.mark.parametrize("reference, match", [
    ([(0.0, 0.1, 1e9)], "reference: the calibration needs at least 2 points"),
    ([(0.0, 0.1, 1e9), (0.1, -0.1, 1e9)], "reference: a calibration point has an x or f_free"),
    ([(0.0, 0.1), (0.1, 0.2)], "reference: the calibration needs at least 2 points")])
def test_garbled_reference_fails_naming_it(reference, match):
    own = [(v, f) for v, _, f in LINEAR]
    with pytest.raises(bands.BandError, match=match):
        bands.rule(own, WIDE, process="ss sample 3", reference=reference)


def test_die_given_x_beside_a_reference_fails():
    with pytest.raises(bands.BandError, match="ss sample 3: the calibration needs at least 2 "
                                              r"points of \(Vcnt, f_free\)"):
        bands.rule(LINEAR, WIDE, process="ss sample 3", reference=LINEAR)


@pytest.mark.parametrize("values, pick, expected", [
    ([1.0, 3.0, 2.0, 5.0, 4.0], np.maximum, [3.0, 5.0, 5.0]),
    ([4.0, 5.0, 2.0, 3.0, 1.0], np.maximum, [5.0, 5.0, 3.0]),
    ([1.0, 3.0, 2.0, 5.0, 4.0], np.minimum, [1.0, 2.0, 2.0]),
    ([4.0, 5.0, 2.0, 3.0, 1.0], np.minimum, [2.0, 2.0, 1.0])])
def test_worst_is_taken_over_each_window_in_both_orders(values, pick, expected):
    assert list(bands.worst(np.array(values), pick, 3)) == expected


def test_spread_takes_each_edge_at_the_worst_vcnt_near_the_candidate(monkeypatch):
    # the lower edge moves up by 1.5 from 0.8 V on, above setting 3 of the plain rule (0.754 V,
    # where 2 f_free = 2 / (0.6 / 1.6 + 1.5 / 3.0) GHz); within SPREAD_V below 0.8 V a candidate
    # already carries it, so setting 3 must move
    guard = [(0.0, 1.0, 1.0), (0.799, 1.0, 1.0), (0.8, 1.5, 1.0), (1.2, 1.5, 1.0)]
    monkeypatch.setattr(bands, "SPREAD_V", 0.0)
    plain = bands.rule(LINEAR, WIDE, guard=guard)
    assert plain == bands.rule(LINEAR, WIDE)
    assert plain.settings_v[2] == pytest.approx((2 / (0.6 / 1.6 + 1.5 / 3.0) - 0.4) / 2.5,
                                                abs=2e-3)
    monkeypatch.setattr(bands, "SPREAD_V", 0.1)
    found = bands.rule(LINEAR, WIDE, guard=guard)
    assert found.settings_v[2] != pytest.approx(plain.settings_v[2], abs=1e-3)
    for v, (lo, _) in zip(found.settings_v, found.ranges_hz):
        factor = 1.5 if v >= 0.7 - 1e-9 else 1.0
        assert lo == pytest.approx(0.6 * factor * (0.4 + 2.5 * v) * GHZ, rel=1e-6)


def test_die_below_its_lowest_point_reads_the_reference_scaled():
    # a die that runs at 0.9 times the reference's f_free and oscillates from 0.5 V alone gets
    # the bands of the die that gives all 13 such points
    slower = [(v, x, 0.9 * f) for v, x, f in LINEAR]
    own = [(v, f) for v, _, f in slower if v > 0.45]
    assert bands.rule(own, WIDE, reference=LINEAR) == bands.rule(slower, WIDE)
