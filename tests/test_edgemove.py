"""The edge search with a made-up lock judge, and the guard read from made-up records."""
import math

import pytest

from thalcml import bands, edgemove, edges, spice

GHZ = 1e9
SS = spice.CORNERS["ss"]
# one bisection step at the end of each search, as a ratio
LO_STEP = (1 / edgemove.LO_RATIO) ** (1 / 2 ** edgemove.STEPS)
HI_STEP = edgemove.HI_RATIO ** (1 / 2 ** edgemove.STEPS)


def judge(ranges: dict, calls: list):
    """A lock judge that locks from lo to hi GHz of RANGES[corner name], counting its runs."""
    def locks(corner, vcnt_v, fin_hz, run_dir):
        calls.append((corner.name, vcnt_v, fin_hz))
        lo, hi = ranges[corner.name]
        return lo * GHZ <= fin_hz <= hi * GHZ
    return locks


# the search

def test_edges_are_found_within_one_bisection_step(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(edgemove, "locks", judge({"ss": (1.234, 2.71)}, calls))
    lo, hi, lo_bounded, hi_bounded = edgemove.edges(SS, 0.6, 2 * GHZ, tmp_path)
    assert 1.234 * GHZ <= lo <= 1.234 * GHZ * LO_STEP
    assert 2.71 * GHZ / HI_STEP <= hi <= 2.71 * GHZ
    assert (lo_bounded, hi_bounded) == (True, True)
    assert len(calls) == 2 * (1 + edgemove.STEPS)


def test_edge_locking_at_the_far_end_is_not_bounded(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(edgemove, "locks", judge({"ss": (0.1, 2.71)}, calls))
    lo, hi, lo_bounded, hi_bounded = edgemove.edges(SS, 0.6, 2 * GHZ, tmp_path)
    assert lo == pytest.approx(0.7 * GHZ)
    assert not lo_bounded and hi_bounded
    monkeypatch.setattr(edgemove, "locks", judge({"ss": (0.1, 9.0)}, calls))
    lo, hi, lo_bounded, hi_bounded = edgemove.edges(SS, 0.6, 2 * GHZ, tmp_path)
    assert (lo, hi) == pytest.approx((0.7 * GHZ, 3.2 * GHZ))
    assert (lo_bounded, hi_bounded) == (False, False)


def test_edge_just_inside_and_just_past_the_far_end(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(edgemove, "locks", judge({"ss": (0.7 * 1.001, 3.2 * 0.999)}, calls))
    lo, hi, lo_bounded, hi_bounded = edgemove.edges(SS, 0.6, 2 * GHZ, tmp_path)
    assert (lo_bounded, hi_bounded) == (True, True)
    assert lo <= 0.7 * 1.001 * GHZ * LO_STEP and hi >= 3.2 * 0.999 * GHZ / HI_STEP
    monkeypatch.setattr(edgemove, "locks", judge({"ss": (0.7 * 0.999, 3.2 * 1.001)}, calls))
    assert edgemove.edges(SS, 0.6, 2 * GHZ, tmp_path)[2:] == (False, False)


def test_edge_short_of_the_calibrations_far_end_is_searched_on(monkeypatch, tmp_path):
    calls = []
    # a center of 1.5 GHz against the calibration's 2 GHz: far ends 0.525 and 2.4 GHz against
    # 0.7 and 3.2 GHz, so only the upper edge is searched on
    monkeypatch.setattr(edgemove, "locks", judge({"ss": (0.4, 2.8)}, calls))
    point = edgemove.found(SS, 0.6, 1.5 * GHZ, "made up", tmp_path)
    assert (point["hi_hz"], point["hi_bounded"]) == (pytest.approx(2.4 * GHZ), False)
    point = edgemove.search_on(SS, point, 2 * GHZ, tmp_path)
    step = (3.2 / 2.4) ** (1 / 2 ** edgemove.STEPS)
    assert 2.8 * GHZ / step <= point["hi_hz"] <= 2.8 * GHZ
    assert point["hi_bounded"] and not point["lo_bounded"]
    assert point["lo_hz"] == pytest.approx(0.525 * GHZ)
    assert point["searched_on"] == ["hi"]


def test_edge_locking_at_the_calibrations_far_end_stays_unbounded_there(monkeypatch, tmp_path):
    monkeypatch.setattr(edgemove, "locks", judge({"ss": (0.4, 5.0)}, []))
    point = edgemove.search_on(SS, edgemove.found(SS, 0.6, 1.5 * GHZ, "made up", tmp_path),
                               2 * GHZ, tmp_path)
    assert (point["hi_hz"], point["hi_bounded"]) == (pytest.approx(3.2 * GHZ), False)


def test_lower_edge_of_a_center_above_the_calibrations_is_searched_on(monkeypatch, tmp_path):
    monkeypatch.setattr(edgemove, "locks", judge({"ss": (0.75, 3.5)}, []))
    point = edgemove.search_on(SS, edgemove.found(SS, 0.6, 2.5 * GHZ, "made up", tmp_path),
                               2 * GHZ, tmp_path)
    step = (0.875 / 0.7) ** (1 / 2 ** edgemove.STEPS)
    assert 0.75 * GHZ <= point["lo_hz"] <= 0.75 * GHZ * step
    assert point["lo_bounded"] and point["hi_bounded"]
    assert point["searched_on"] == ["lo"]


def test_edge_at_the_calibrations_own_far_end_is_not_searched_on(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(edgemove, "locks", judge({"ss": (0.1, 9.0)}, calls))
    point = edgemove.found(SS, 0.6, 2 * GHZ, "made up", tmp_path)
    assert edgemove.search_on(SS, point, 2 * GHZ, tmp_path) == point
    assert len(calls) == 2


def test_condition_center_falls_back_in_order(monkeypatch, tmp_path):
    calls = []
    # the middle (2 GHz) and 1.0 times 2 f_free (1.8 GHz) miss, 0.8 times (1.44 GHz) locks
    monkeypatch.setattr(edgemove, "locks", judge({"ss": (1.2, 1.5)}, calls))
    center, how = edgemove.center(SS, 0.6, 2 * GHZ, 1.8 * GHZ, tmp_path)
    assert center == pytest.approx(1.44 * GHZ)
    assert how == "0.8 times the calibration's 2 f_free"
    assert [f for _, _, f in calls] == pytest.approx([2 * GHZ, 1.8 * GHZ, 1.44 * GHZ])


def test_condition_locking_at_no_center_fails_naming_it(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(edgemove, "locks", judge({"ss": (5.0, 6.0)}, calls))
    with pytest.raises(edgemove.EdgemoveError, match=r"^ss at Vcnt 0\.6 V locks at none of "
                                                     r"2, 1\.8, 1\.44, 2\.25, 1\.17, 2\.7, 1\.98, "
                                                     r"1\.62 GHz"):
        edgemove.center(SS, 0.6, 2 * GHZ, 1.8 * GHZ, tmp_path)
    assert len(calls) == 1 + len(edgemove.FALLBACK)


def test_calibration_not_locking_at_2_f_free_fails_naming_it(monkeypatch, tmp_path):
    monkeypatch.setattr(edgemove, "locks", judge({"ss_cal": (2.0, 3.0)}, []))
    with pytest.raises(edgemove.EdgemoveError, match=r"^ss_cal at Vcnt 0\.6 V does not lock "
                                                     r"at 2 f_free = 1\.8 GHz"):
        edgemove.calibration_point("ss", 0.6, 0.9 * GHZ, tmp_path)


def test_failed_run_check_names_the_condition(monkeypatch, tmp_path):
    def dead(corner, vcnt_v, fin_hz, run_dir):
        raise edgemove.EdgemoveError(f"{corner.name}, Vcnt {vcnt_v:g} V, {fin_hz / 1e9:g} GHz: "
                                     "at time zero idd0_err_pct = 97")
    monkeypatch.setattr(edgemove, "locks", dead)
    cal = {"vcnt_v": 0.6, "lo_hz": 1 * GHZ, "hi_hz": 4 * GHZ, "center_hz": 1.8 * GHZ}
    with pytest.raises(edgemove.EdgemoveError, match=r"^ss_rbcs, Vcnt 0\.6 V, 2 GHz: at time"):
        edgemove.condition_point(spice.CORNERS["ss_rbcs"], cal, tmp_path)


def test_calibration_corner_checks_time_zero_against_its_process():
    assert edgemove.start_up_reference(bands.calibration_corner("ss")) == "ss"
    assert edgemove.start_up_reference(spice.CORNERS["ss_cold"]) == "ss_cold"


def test_conditions_are_the_calibration_then_the_corner_and_its_crossings():
    assert [c.name for c in edgemove.conditions("ss")] == ["ss_cal", "ss", "ss_cold", "ss_rbcs",
                                                           "ss_hot_hv", "ss_cold_hv"]
    assert [c.name for c in edgemove.conditions("ff")] == ["ff_cal", "ff", "ff_hot_lv",
                                                           "ff_rwcs", "ff_cold_lv", "ff_hot_hv"]
    # tt's corner is its calibration point
    assert [c.name for c in edgemove.conditions("tt")] == ["tt_cal", "tt_hot_lv", "tt_hot_hv",
                                                           "tt_cold_lv", "tt_cold_hv"]


def test_passive_crossings_are_not_in_use():
    used = {c.name: edges.in_use(c) for p in edges.PROCESSES for c in edgemove.conditions(p)[1:]}
    assert [name for name, kept in used.items() if not kept] == ["ss_rbcs", "ff_rwcs"]


# the whole run with a made-up judge, read back as the guard

RANGES = {"ss_cal": (1.0, 2.0), "ss": (1.1, 1.9), "ss_cold": (0.95, 1.8), "ss_rbcs": (1.2, 2.1),
          "ss_hot_hv": (1.0, 2.0), "ss_cold_hv": (1.0, 2.0),
          "ff_cal": (1.0, 2.0), "ff": (0.9, 2.2), "ff_hot_lv": (0.8, 2.1), "ff_rwcs": (1.0, 2.0),
          "ff_cold_lv": (1.0, 2.0), "ff_hot_hv": (1.0, 2.0),
          "tt_cal": (1.0, 2.0), "tt_hot_lv": (1.05, 2.0), "tt_hot_hv": (1.0, 2.0),
          "tt_cold_lv": (1.0, 1.9), "tt_cold_hv": (1.0, 2.0)}


@pytest.fixture
def made_up_run(monkeypatch, tmp_path):
    netlist = tmp_path / "prescaler.spice"
    netlist.write_text("* stand-in\n")
    monkeypatch.setattr(edgemove, "NETLIST", netlist)
    monkeypatch.setattr(bands, "calibrate", lambda process, runs: [(0.0, 0.1, 0.7 * GHZ),
                                                                   (1.2, 1.5, 0.8 * GHZ)])
    monkeypatch.setattr(edgemove, "WORKERS", 3)
    calls = []
    monkeypatch.setattr(edgemove, "locks", judge(RANGES, calls))
    return tmp_path, calls


def test_made_up_run_gives_the_guard_of_its_ranges(made_up_run):
    folder, calls = made_up_run
    points, failures = edgemove.characterise(vcnt=(0.0, 0.6), runs=folder / "runs")
    assert failures == []
    assert len(points) == 2 * (5 + 6 + 6)
    path = folder / "edgemove.toml"
    path.write_text(edgemove.table(points, failures, "python -m thalcml.edgemove at commit "
                                                     "0000000"))
    # lo: ss 1.1 against 1.0, hi: ss_cold 1.8 against 2.0, each to a bisection step; ss_rbcs
    # (1.2) only with the passives
    for v, lo_factor, hi_factor in edgemove.guard("ss", path):
        assert 1.1 / LO_STEP <= lo_factor <= 1.1 * LO_STEP
        assert 0.9 / HI_STEP <= hi_factor <= 0.9 * HI_STEP
    for v, lo_factor, hi_factor in edgemove.guard("ss", path, passives=True):
        assert 1.2 / LO_STEP <= lo_factor <= 1.2 * LO_STEP
    for v, lo_factor, hi_factor in edgemove.guard("tt", path):
        assert 1.05 / LO_STEP <= lo_factor <= 1.05 * LO_STEP
        assert 0.95 / HI_STEP <= hi_factor <= 0.95 * HI_STEP
    assert [v for v, _, _ in edgemove.guard("ff", path)] == [0.0, 0.6]
    for _, lo_factor, hi_factor in edgemove.guard("ff", path):
        assert lo_factor == pytest.approx(1.0, rel=0.01)
        assert hi_factor == pytest.approx(1.0, rel=0.01)


def test_made_up_run_locking_past_every_far_end_gives_1(made_up_run, monkeypatch):
    # the conditions' centers lie at the middle of the calibration's far ends, 0.75 of its
    # own, and their searches reach on to its far ends
    folder, calls = made_up_run
    for c in edgemove.conditions("ss"):
        monkeypatch.setitem(RANGES, c.name, (0.1, 9.0))
    points, failures = edgemove.characterise(processes=("ss",), vcnt=(0.6,),
                                             runs=folder / "runs")
    path = folder / "edgemove.toml"
    path.write_text(edgemove.table(points, failures, "python -m thalcml.edgemove at commit "
                                                     "0000000"))
    assert edgemove.guard("ss", path) == [(0.6, 1.0, 1.0)]
    assert all(p["hi_hz"] == pytest.approx(1.6 * 1.5 * GHZ) for p in points)


def test_failed_point_is_named_and_the_others_run_on(made_up_run, monkeypatch):
    folder, calls = made_up_run
    monkeypatch.setitem(RANGES, "ss_rbcs", (5.0, 6.0))
    points, failures = edgemove.characterise(processes=("ss",), vcnt=(0.6,),
                                             runs=folder / "runs")
    assert [p["condition"] for p in sorted(points, key=edgemove.order)] == [
        "ss_cal", "ss", "ss_cold", "ss_hot_hv", "ss_cold_hv"]
    assert len(failures) == 1 and failures[0].startswith("ss_rbcs at Vcnt 0.6 V locks at none")
    path = folder / "edgemove.toml"
    path.write_text(edgemove.table(points, failures, "python -m thalcml.edgemove at commit "
                                                     "0000000"))
    assert f"# failed: {failures[0]}" in path.read_text()
    with pytest.raises(edgemove.EdgemoveError, match=r"ss_rbcs at Vcnt 0\.6 V is missing"):
        edgemove.guard("ss", path)


# made-up records

def point(condition, vcnt_v, lo_ghz, hi_ghz, lo_bounded=True, hi_bounded=True):
    process = condition.split("_")[0]
    return {"process": process, "condition": condition, "vcnt_v": vcnt_v,
            "lo_hz": lo_ghz * GHZ, "hi_hz": hi_ghz * GHZ, "lo_bounded": lo_bounded,
            "hi_bounded": hi_bounded, "center_hz": math.sqrt(lo_ghz * hi_ghz) * GHZ,
            "how": "made up", "searched_on": []}


def record(tmp_path, points):
    path = tmp_path / "edgemove.toml"
    path.write_text(edgemove.table(points, [], "python -m thalcml.edgemove at commit 0000000"))
    return path


def ss_points(vcnt_v, cal, corner, cold, rbcs, hot_hv=None, cold_hv=None):
    """The points of every condition of ss; the crossings at 1.32 V move as the corner unless
    given."""
    return [point("ss_cal", vcnt_v, *cal), point("ss", vcnt_v, *corner),
            point("ss_cold", vcnt_v, *cold), point("ss_rbcs", vcnt_v, *rbcs),
            point("ss_hot_hv", vcnt_v, *(hot_hv or corner)),
            point("ss_cold_hv", vcnt_v, *(cold_hv or corner))]


def guarded(tmp_path, points, want):
    found = edgemove.guard("ss", record(tmp_path, points))
    assert [value for row in found for value in row] == pytest.approx(
        [value for row in want for value in row])


def test_guard_takes_the_greatest_lo_and_the_least_hi_in_both_orders(tmp_path):
    cal = (1.0, 2.0)
    first = ss_points(0.6, cal, (1.1, 1.9), (1.2, 1.95), (1.0, 2.0), cold_hv=(0.9, 1.8))
    second = ss_points(0.6, cal, (0.9, 1.8), (1.1, 1.9), (1.0, 2.0), hot_hv=(1.2, 1.95))
    for points in (first, first[::-1], second, second[::-1]):
        guarded(tmp_path, points, [(0.6, 1.2, 0.9)])


def test_guard_keeps_a_factor_under_1_and_rises_in_vcnt(tmp_path):
    points = ss_points(0.7, (1.0, 2.0), (0.8, 2.2), (0.9, 2.4), (1.0, 2.0), cold_hv=(0.85, 2.1))
    points += ss_points(0.5, (0.5, 1.0), (0.6, 1.1), (0.55, 1.2), (0.6, 1.3))
    guarded(tmp_path, points, [(0.5, 1.2, 1.1), (0.7, 0.9, 1.05)])


def test_unbounded_calibration_edge_never_gives_an_unguarded_factor(tmp_path):
    # the calibration's edges at the far ends: a lower edge read under them counts as 1.0, one
    # above as it stands, and the mirror for the upper edge
    points = [point("ss_cal", 0.0, 0.6, 2.7, False, False),
              point("ss", 0.0, 0.5, 2.9), point("ss_cold", 0.0, 0.55, 3.0),
              point("ss_rbcs", 0.0, 0.58, 2.8), point("ss_hot_hv", 0.0, 0.58, 2.8),
              point("ss_cold_hv", 0.0, 0.58, 2.8)]
    guarded(tmp_path, points, [(0.0, 1.0, 1.0)])
    points[1] = point("ss", 0.0, 0.66, 2.43)
    guarded(tmp_path, points, [(0.0, 1.1, 0.9)])


def test_unbounded_condition_edge_counts_as_it_stands(tmp_path):
    # the condition's edges lie beyond its far ends, so these ratios are the most they can move
    points = ss_points(0.6, (1.0, 2.0), (1.0, 2.0), (1.0, 2.0), (1.0, 2.0))
    points[2] = point("ss_cold", 0.6, 1.1, 1.7, False, False)
    guarded(tmp_path, points, [(0.6, 1.1, 0.85)])


def test_missing_condition_fails_naming_it(tmp_path):
    points = ss_points(0.6, (1.0, 2.0), (1.1, 1.9), (1.2, 1.95), (0.9, 1.8))
    points += ss_points(0.7, (1.0, 2.0), (1.1, 1.9), (1.2, 1.95), (0.9, 1.8))[:5]
    with pytest.raises(edgemove.EdgemoveError, match=r"ss_cold_hv at Vcnt 0\.7 V is missing"):
        edgemove.guard("ss", record(tmp_path, points))
    points = [p for p in points if p["condition"] != "ss_cal"]
    with pytest.raises(edgemove.EdgemoveError, match=r"ss_cal at Vcnt 0\.6 V is missing"):
        edgemove.guard("ss", record(tmp_path, points))


def test_missing_process_fails_naming_it(tmp_path):
    path = record(tmp_path, ss_points(0.6, (1.0, 2.0), (1.1, 1.9), (1.2, 1.95), (0.9, 1.8)))
    with pytest.raises(edgemove.EdgemoveError, match="holds no points of process ff"):
        edgemove.guard("ff", path)
    with pytest.raises(edgemove.EdgemoveError, match="has no process 'nokit'"):
        edgemove.guard("nokit", path)


def test_missing_record_fails_naming_it(tmp_path):
    with pytest.raises(edgemove.EdgemoveError, match=r"edge record .*edgemove\.toml is missing"):
        edgemove.guard("ss", tmp_path / "edgemove.toml")


@pytest.mark.parametrize("old, new, match", [
    ("# generated by", "# written by", "does not open with the run"),
    ("[[point]]", "[[point]", "not readable TOML"),
    ("lo_ghz = 1.2", 'lo_ghz = "1.2"', "lo_ghz = '1.2' is not a finite number"),
    ("lo_ghz = 1.2", "lo_ghz = nan", "lo_ghz = nan is not a finite number"),
    ("hi_ghz = 1.95", "hi_ghz = 1.1", "are not rising positive"),
    ("lo_ghz = 1.2", "lo_ghz = -1.2", "are not rising positive"),
    ("vcnt_v = 0.6", "vcnt_v = 1.3", "lies outside 0 to 1.2 V"),
    ("lo_bounded = true", 'lo_bounded = "yes"', "is not true or false"),
    ("lo_bounded = true", "lo_bounded = 1", "is not true or false"),
    ('condition = "ss_cold"', 'condition = "ff_rwcs"', "'ff_rwcs' is not one of ss_cal"),
    ('condition = "ss_cold"', 'condition = "ss"', "ss at Vcnt 0.6 V is held twice"),
    ('process = "ss"', 'process = "nokit"', "process 'nokit' is not one of tt, ss, ff"),
    ("hi_bounded = true", "hi_bounded = true\nseed = 1", "holds condition"),
    ("hi_bounded = true", "", "not process, condition"),
    ("[[point]]", "vdd = 1.2\n[[point]]", "holds vdd besides"),
])
def test_garbled_record_fails(tmp_path, old, new, match):
    path = record(tmp_path, ss_points(0.6, (1.0, 2.0), (1.1, 1.9), (1.2, 1.95), (0.9, 1.8)))
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(edgemove.EdgemoveError, match=match):
        edgemove.guard("ss", path)


def test_table_notes_the_center_and_an_edge_at_the_far_end(tmp_path):
    text = record(tmp_path, [point("ss_cal", 0.0, 0.6, 2.7, False, True)]).read_text()
    assert text.splitlines()[0] == "# generated by python -m thalcml.edgemove at commit 0000000"
    assert "# ss_cal, Vcnt 0 V: center 1.273 GHz, made up; lo at the far end, which still " \
           "locked" in text
    searched = dict(point("ss", 0.6, 1.1, 3.2, True, False), searched_on=["hi"])
    text = record(tmp_path, [searched]).read_text()
    assert "made up; hi at the far end, which still locked; hi searched on to the " \
           "calibration's far end" in text


@pytest.mark.parametrize("corner, crossing", [((1.1, 1.9), (1.3, 1.7)), ((1.3, 1.7), (1.1, 1.9))])
def test_guard_leaves_the_passive_crossings_out(tmp_path, corner, crossing):
    points = ss_points(0.6, (1.0, 2.0), corner, corner, crossing)
    path = record(tmp_path, points)
    in_use = edgemove.guard("ss", path)
    assert in_use == [(0.6, pytest.approx(corner[0]), pytest.approx(corner[1] / 2))]
    both = edgemove.guard("ss", path, passives=True)
    assert both == [(0.6, pytest.approx(max(corner[0], crossing[0])),
                     pytest.approx(min(corner[1], crossing[1]) / 2))]
