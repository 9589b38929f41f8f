"""The handover margin's scans, margins, verdicts and record, on made-up lock ranges."""
import pytest

from thalcml import bands, handover
from thalcml.files import FlowError


def ranged(low_ghz, high_ghz, runs=None):
    """A setting that locks from LOW_GHZ to HIGH_GHZ, noting each frequency it is run at."""
    def locks(f_ghz):
        if runs is not None:
            runs.append(f_ghz)
        return low_ghz <= f_ghz + 1e-9 and f_ghz - 1e-9 <= high_ghz
    return locks


# edges

def test_edges_of_both_settings_with_the_lower_reaching_further():
    runs = []
    lower = handover.scan(ranged(0.5, 1.62, runs), 1.3, "lower")
    assert runs == [1.3, 1.35, 1.4, 1.45, 1.5, 1.55, 1.6, 1.65]
    assert lower.edge_ghz == 1.6
    assert lower.margin == pytest.approx(0.3 / 1.3)
    upper = handover.scan(ranged(1.13, 3.0), 1.3, "upper")
    assert [f for f, _ in upper.points] == [1.3, 1.25, 1.2, 1.15, 1.1]
    assert upper.edge_ghz == 1.15
    assert upper.margin == pytest.approx(1 - 1.15 / 1.3)
    for found in (lower, upper):
        assert (found.bound, found.limit_reached, found.verdict()) == ("grid", False, "met")


def test_edges_of_both_settings_with_the_upper_reaching_further():
    lower = handover.scan(ranged(0.5, 2.43), 2.3, "lower")
    upper = handover.scan(ranged(1.98, 3.6), 2.3, "upper")
    assert (lower.edge_ghz, upper.edge_ghz) == (2.4, 2.0)
    assert lower.margin == pytest.approx(0.1 / 2.3)
    assert upper.margin == pytest.approx(0.3 / 2.3)
    # 2.4 GHz is 4.3% and 2.45 GHz 6.5% above 2.3 GHz, so the run at 2.415 GHz decides
    assert lower.target_point == (2.415, True)
    assert (lower.verdict(), upper.verdict()) == ("met", "met")
    assert upper.target_point is None


# a setting that does not lock at its handover

def test_upper_setting_locking_only_inside_its_band_has_a_negative_margin():
    runs = []
    found = handover.scan(ranged(1.6, 3.0, runs), 1.4, "upper")
    assert runs == [1.4, 1.45, 1.5, 1.55, 1.6]
    assert not found.locks_at_handover
    assert found.edge_ghz == 1.6
    assert found.margin == pytest.approx(1 - 1.6 / 1.4)
    assert found.margin < 0
    assert (found.bound, found.verdict()) == ("grid", "missed")


def test_lower_setting_locking_only_inside_its_band_has_a_negative_margin():
    found = handover.scan(ranged(0.5, 1.27), 1.4, "lower")
    assert [f for f, _ in found.points] == [1.4, 1.35, 1.3, 1.25]
    assert found.margin == pytest.approx(1.25 / 1.4 - 1)
    assert found.verdict() == "missed"


# the margin against 5%, apart from the grid

@pytest.mark.parametrize("side, f_ghz, met", [
    ("lower", 2.098, False), ("lower", 2.102, True),
    ("upper", 1.902, False), ("upper", 1.898, True)])
def test_margin_just_past_five_percent(side, f_ghz, met):
    value = handover.margin(2.0, f_ghz, side)
    assert value == pytest.approx(0.049 if not met else 0.051)
    assert handover.meets(value) is met


def test_margin_of_an_unknown_side_fails():
    with pytest.raises(handover.HandoverError, match="middle"):
        handover.margin(2.0, 2.1, "middle")


@pytest.mark.parametrize("high_ghz, verdict", [(1.27, "met"), (1.255, "missed")])
def test_target_point_decides_where_the_grid_leaves_it_open(high_ghz, verdict):
    # 1.25 GHz is 4.2% and 1.3 GHz 8.3% above 1.2 GHz
    found = handover.scan(ranged(0.5, high_ghz), 1.2, "lower")
    assert found.margin == pytest.approx(0.05 / 1.2)
    assert found.target_point == (1.26, verdict == "met")
    assert found.verdict() == verdict


def test_first_unlocked_point_inside_the_target_misses_without_a_target_run():
    runs = []
    found = handover.scan(ranged(1.9, 3.0, runs), 2.0, "upper")
    assert runs == [2.0, 1.95, 1.9, 1.85]
    assert found.target_point is None
    assert found.verdict() == "met"
    found = handover.scan(ranged(1.92, 3.0), 2.0, "upper")
    assert [f for f, _ in found.points] == [2.0, 1.95, 1.9]
    assert found.target_point is None
    assert found.verdict() == "missed"


# the step limit

def test_setting_locking_at_every_step_gives_at_least_the_last_step():
    runs = []
    found = handover.scan(ranged(0.1, 9.0, runs), 1.3, "lower")
    assert len(runs) == 1 + handover.STEPS
    assert found.limit_reached
    assert found.edge_ghz == pytest.approx(1.3 + handover.STEPS * 0.05)
    assert (found.bound, found.verdict()) == ("at least", "met")


def test_step_limit_short_of_the_target_is_open_and_not_met():
    found = handover.scan(ranged(0.1, 9.0), 1.3, "upper", steps=1)
    assert found.margin == pytest.approx(0.05 / 1.3)
    assert found.limit_reached and found.target_point is None
    assert (found.bound, found.verdict()) == ("at least", "open")


def test_setting_that_never_locks_gives_at_most_its_last_run():
    found = handover.scan(ranged(3.0, 3.5), 1.4, "upper")
    last = 1.4 + handover.STEPS * 0.05
    assert found.limit_reached
    assert found.edge_ghz == pytest.approx(last)
    assert found.margin == pytest.approx(1 - last / 1.4)
    assert (found.bound, found.verdict()) == ("at most", "missed")


def test_scan_reaching_zero_frequency_fails():
    with pytest.raises(handover.HandoverError, match="no positive frequency"):
        handover.scan(ranged(0.01, 0.6), 0.6, "upper", steps=12)


# the second method

@pytest.mark.parametrize("side, low, high, coarse, fine", [
    ("lower", 0.5, 1.617, (1.6, 1.65), 1.61),
    ("upper", 1.133, 3.0, (1.15, 1.1), 1.14)])
def test_bisection_finds_the_edge_inside_the_coarse_interval(side, low, high, coarse, fine):
    found = handover.scan(ranged(low, high), 1.3, side)
    assert handover.coarse_interval(found) == coarse
    edge, points = handover.bisect(ranged(low, high), 1.3, side, 0.4)
    assert edge == fine
    assert len(points) <= 2 + 6
    assert handover.inside(edge, found)


def test_edge_outside_the_coarse_interval_is_caught():
    found = handover.scan(ranged(0.5, 1.617), 1.3, "lower")
    assert handover.inside(1.6, found)
    assert not handover.inside(1.65, found)
    assert not handover.inside(1.59, found)


def test_bisection_without_an_edge_fails():
    with pytest.raises(handover.HandoverError, match="does not lock at the handover"):
        handover.bisect(ranged(1.6, 3.0), 1.4, "upper", 0.4)
    with pytest.raises(handover.HandoverError, match="still locks"):
        handover.bisect(ranged(0.1, 9.0), 1.4, "lower", 0.4)


def test_scan_at_the_step_limit_gives_no_interval():
    with pytest.raises(handover.HandoverError, match="step limit"):
        handover.coarse_interval(handover.scan(ranged(0.1, 9.0), 1.3, "lower"))


# the band table

def test_jobs_follow_the_band_table():
    found = handover.jobs()
    assert len(found) == 12
    tt = [job for job in found if job.corner == "tt"]
    settings = bands.read_entry("tt", bands.TABLE)["settings_v"]
    assert [(job.setting, job.vcnt_v) for job in tt] == [
        (1, settings[0]), (2, settings[1]), (2, settings[1]), (3, settings[2])]
    assert [job.side for job in tt] == ["lower", "upper"] * 2


def test_missing_process_in_the_band_table_fails_by_name(tmp_path):
    text = bands.TABLE.read_text()
    path = tmp_path / "bands.toml"
    path.write_text(text[:text.index("[ff]")])
    with pytest.raises(FlowError, match="no process ff"):
        handover.jobs(path)


# the record

# tt's second handover in the committed band table
TT_HIGH_GHZ = bands.read_entry("tt", bands.TABLE)["handovers"][1] / 10
TT_HIGH_UPPER = f"tt_{TT_HIGH_GHZ:g}_upper"


def made_up():
    """Results of characterise with ranges reaching 12% below each lower edge of a setting and
    20% above each upper one, and the upper setting at tt's second handover locking only 0.1
    GHz inside its band."""
    found = []
    for job in handover.jobs():
        low, high = 0.88 * job.handover_ghz, 1.2 * job.handover_ghz
        if job.name == TT_HIGH_UPPER:
            low = job.handover_ghz + 0.1
        locks = ranged(low if job.side == "upper" else 0.1,
                       high if job.side == "lower" else 9.0)
        result = handover.scan(locks, job.handover_ghz, job.side)
        found.append((job, result, {f: "locked" if ok else "not" for f, ok in result.points}))
    fine_job = handover.fine_choice(found)
    edge, points = handover.bisect(ranged(0.1, 1.2 * fine_job.handover_ghz),
                                   fine_job.handover_ghz, fine_job.side,
                                   handover.FINE_SPAN_GHZ)
    return found, (fine_job, edge, points, {})


@pytest.fixture
def record(tmp_path):
    path = tmp_path / "handover_margin.toml"
    path.write_text(handover.record(*made_up(), f"{handover.COMMAND} at a test"))
    return path


def test_record_reads_back(record):
    read = handover.read(record)
    assert read["run"] == f"{handover.COMMAND} at a test"
    assert len(read["scans"]) == 12
    assert read["scans"][TT_HIGH_UPPER].margin == pytest.approx(-0.1 / TT_HIGH_GHZ)
    assert read["fine"]["inside"] is True
    table = handover.markdown(read)
    assert f"| tt | {TT_HIGH_GHZ:g} |" in table
    assert "upper missed" in table
    assert table.count("| met |") == 5


@pytest.mark.parametrize("old, new", [
    ("margin", "a margin 0.01 off its edge"),
    ("locked = [true, true, true, true, false]", "locked = [true, true, true, true, true]"),
    ('verdict = "missed"', 'verdict = "met"'),
    ('bound = "grid"', 'bound = "at least"'),
    ("setting = 3", "setting = 1"),
    (f"steps = {handover.STEPS}", f"steps = {handover.STEPS + 1}"),
    ("inside = true", "inside = false"),
    ("edge_ghz = 1.68\ncoarse", "edge_ghz = 1.69\ncoarse"),
])
def test_garbled_record_fails(record, old, new):
    text = record.read_text()
    if old == "margin":
        # the first margin of the record, which follows from the made-up edge and the band
        # table's handover, moved off it
        old = next(line for line in text.splitlines() if line.startswith("margin = "))
        new = f"margin = {float(old.split(' = ')[1]) + 0.01:g}"
    assert old in text
    record.write_text(text.replace(old, new, 1))
    with pytest.raises(handover.HandoverError):
        handover.read(record)


def test_record_without_a_scan_fails(record):
    text = record.read_text()
    start = text.index("[[scan]]")
    record.write_text(text[:start] + text[text.index("[[scan]]", start + 1):])
    with pytest.raises(handover.HandoverError, match="no scan of tt_1.4_lower"):
        handover.read(record)


def test_record_that_is_not_toml_or_not_generated_fails(record):
    text = record.read_text()
    record.write_text(text.replace("target = 0.05", "target = = 0.05"))
    with pytest.raises(handover.HandoverError, match="not readable TOML"):
        handover.read(record)
    record.write_text(text.split("\n", 1)[1])
    with pytest.raises(handover.HandoverError, match="does not open with the run"):
        handover.read(record)


def test_missing_record_fails(tmp_path):
    with pytest.raises(handover.HandoverError, match="is missing"):
        handover.read(tmp_path / "none.toml")


def test_wrong_word_gives_exit_2(capsys):
    assert handover.main(["nokit"]) == 2
    assert capsys.readouterr().err.startswith(handover.USAGE)


def test_committed_record_reads_back_against_the_band_table():
    read = handover.read()
    assert len(read["scans"]) == 12
    assert read["fine"]["inside"] is True
