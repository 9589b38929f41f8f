"""Dice with mismatch calibrated as a die is, at 1.2 V and 27 C from their own free-run
points, and run with the settings that the band rule gives them."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from thalcml import bands, crossings, dice, edgemove, spice

# ss dice: one whose setting 1 must divide 0.5 GHz at ss and whose setting 3 must divide 3 GHz at
# 1.08 V and -40 C; one whose free-run points stop from 0 to 0.3 V and that oscillates at
# 0.15 GHz at 0.4 V; one that oscillates at 0.17 GHz from 0 to 0.3 V, longer than the free-run
# deck's first run; and one that holds its state from 0 to 0.4 V, as a static latch
LOW_END = 1
TOP = 9
LOW_POINTS = 5
STOPPED = 22
SEEDS = (LOW_END, TOP, LOW_POINTS, STOPPED)
# a tt die whose setting 1 lies on the steep foot of its steering, run at 1.08 V and 125 C
TT_HOT = 1


@pytest.fixture(scope="module")
def ss_dice(tmp_path_factory):
    """{seed: Bands, or the BandError of its calibration} of each ss die, two at a time."""
    runs = tmp_path_factory.mktemp("dice")

    def own(seed):
        try:
            return bands.die("ss", seed, runs)
        except bands.BandError as error:
            return error

    with ThreadPoolExecutor(crossings.WORKERS) as pool:
        return dict(zip(SEEDS, pool.map(own, SEEDS)))


def settings_of(ss_dice, seed):
    found = ss_dice[seed]
    if isinstance(found, Exception):
        pytest.fail(f"ss sample {seed} has no settings: {found}")
    return found.settings_v


def test_own_setting_1_divides_the_low_end(ss_dice, tmp_path):
    vcnt = settings_of(ss_dice, LOW_END)[0]
    print(f"ss sample {LOW_END}: settings {ss_dice[LOW_END].settings_v} V")
    assert edgemove.locks(spice.CORNERS["ss"], vcnt, bands.GRID_HZ[0], tmp_path, seed=LOW_END), \
        f"ss sample {LOW_END} does not divide 0.5 GHz at ss with its setting 1, {vcnt:g} V"


@pytest.mark.parametrize("seed", [TOP, LOW_POINTS, STOPPED])
def test_own_calibration_gives_settings(ss_dice, seed):
    settings_of(ss_dice, seed)


def test_own_setting_3_divides_the_top_cold(ss_dice, tmp_path):
    vcnt = settings_of(ss_dice, LOW_END)[2]
    corner = spice.CORNERS["ss_cold"]
    assert edgemove.locks(corner, vcnt, bands.GRID_HZ[-1], tmp_path, seed=LOW_END), \
        f"ss sample {LOW_END} does not divide 3 GHz at ss_cold with its setting 3, {vcnt:g} V"


@pytest.fixture(scope="module")
def tt_die(tmp_path_factory):
    """The Bands of tt sample 1 from its own calibration."""
    return bands.die("tt", TT_HOT, tmp_path_factory.mktemp("tt_die"))


def test_tt_setting_1_divides_the_low_end_hot_at_low_supply(tt_die, tmp_path):
    vcnt = tt_die.settings_v[0]
    corner = spice.CORNERS["tt_hot_lv"]
    assert edgemove.locks(corner, vcnt, bands.GRID_HZ[0], tmp_path, seed=TT_HOT), \
        f"tt sample {TT_HOT} does not divide 0.5 GHz at tt_hot_lv with its setting 1, {vcnt:g} V"


# the command over a set of dice, with made-up dice

@pytest.mark.parametrize("words", [[], ["ss"], ["ss", "1"], ["nokit", "1", "2"],
                                   ["ss", "2", "1"], ["ss", "0", "2"], ["ss", "1", "x"],
                                   ["ss", "1", "2", "--jobs"], ["ss", "1", "2", "--jobs", "0"]])
def test_wrong_words_give_the_usage(words, capsys):
    assert dice.main(words) == 2
    assert capsys.readouterr().err.startswith("usage: python -m thalcml.dice")


def made_up(monkeypatch, failing=(), unlocked=(), broken=()):
    """Dice with settings 0.4, 0.5, 0.6 V and handovers 1.1 and 1.7 GHz, but those of FAILING,
    whose calibration gives none; a run of UNLOCKED (seed, condition, Vcnt, GHz) does not lock
    and one of BROKEN fails its time-zero check."""
    def die(process, seed, runs):
        if seed in failing:
            raise bands.BandError(f"{process} sample {seed}: no Vcnt locks 2.9 to 3 GHz")
        return bands.Bands((0.4, 0.5, 0.6), (1.1e9, 1.7e9), (), (), (), 0.05)

    def locks(corner, vcnt, fin, run_dir, seed):
        key = (seed, corner.name, vcnt, round(fin / 1e9, 6))
        if key in broken:
            raise edgemove.EdgemoveError(f"{corner.name}: the time-zero check fails")
        return key not in unlocked

    monkeypatch.setattr(dice.bands, "die", die)
    monkeypatch.setattr(dice.edgemove, "locks", locks)


def test_conditions_are_the_corner_and_its_crossings_of_supply_and_temperature():
    assert [c.name for c in dice.conditions("tt")] == \
        ["tt", "tt_hot_lv", "tt_hot_hv", "tt_cold_lv", "tt_cold_hv"]
    assert [c.name for c in dice.conditions("ss")] == ["ss", "ss_cold", "ss_hot_hv", "ss_cold_hv"]
    assert [c.name for c in dice.conditions("ff")] == ["ff", "ff_hot_lv", "ff_cold_lv", "ff_hot_hv"]


def test_every_die_locking_every_run_passes(monkeypatch, capsys, tmp_path):
    made_up(monkeypatch)
    monkeypatch.setattr(dice, "RUNS", tmp_path)
    assert dice.main(["ss", "1", "3", "--jobs", "2"]) == 0
    out = capsys.readouterr().out
    assert "seed 2: settings 0.400, 0.500, 0.600 V, handovers 1.1, 1.7 GHz; 24 of 24 runs lock" \
        in out
    assert "ss, seeds 1 to 3: 3 of 3 give settings, and 3 of them lock every run at ss, " \
        "ss_cold, ss_hot_hv, ss_cold_hv" in out


def test_the_runs_of_a_die_are_both_ends_and_both_settings_at_each_handover():
    found = bands.Bands((0.4, 0.5, 0.6), (1.1e9, 1.7e9), (), (), (), 0.05)
    assert dice.runs_of(found) == [(1, 0.4, 0.5e9), (1, 0.4, 1.1e9), (2, 0.5, 1.1e9),
                                   (2, 0.5, 1.7e9), (3, 0.6, 1.7e9), (3, 0.6, 3e9)]


@pytest.mark.parametrize("failing, unlocked, broken, told", [
    ((2,), (), (), "seed 2: no settings, ss sample 2: no Vcnt locks 2.9 to 3 GHz"),
    ((), ((3, "ss_cold", 0.4, 0.5),), (),
     "NOT LOCKED: ss_cold, setting 1 (0.400 V) at 0.5 GHz"),
    ((), ((1, "ss_hot_hv", 0.6, 1.7),), (),
     "NOT LOCKED: ss_hot_hv, setting 3 (0.600 V) at 1.7 GHz"),
    ((), (), ((2, "ss", 0.5, 1.1),),
     "NOT LOCKED: ss, setting 2 (0.500 V) at 1.1 GHz (run failed: ss: the time-zero check")])
def test_a_die_without_settings_or_lock_fails(monkeypatch, capsys, tmp_path, failing, unlocked,
                                              broken, told):
    made_up(monkeypatch, failing, unlocked, broken)
    monkeypatch.setattr(dice, "RUNS", tmp_path)
    assert dice.main(["ss", "1", "3"]) == 1
    out = capsys.readouterr().out
    assert told in out
    assert "2 of them lock every run" in out or "2 of 3 give settings, and 2 of them" in out
