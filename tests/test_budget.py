"""Finger splitting, the rusage figures of a timing run and the budget table, without a
transient: the timing runs themselves are made outside CI."""
import numpy as np
import pytest

from thalcml import budget
from thalcml.budget import BudgetError, split_fingers

NETLIST = """.subckt latch D Q VDD VSS
XRL1 VDD Q VSS rppd w=1u l=10.9u m=1 b=0
XM7 Q D a VSS sg13_lv_nmos w=6u l=0.13u ng=4 m=1
XM4 b D t1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
"""

LOG = """points = 1.364300e+04
Total analysis time (seconds) = 31.2
Transient iterations = 36859
Transient timepoints = 13643
Accepted timepoints = 13643
Rejected timepoints = 0
Transient analysis time = 31.13
Circuit Equations = 595
"""


def test_four_fingers_become_four_devices():
    lines = split_fingers(NETLIST).splitlines()
    fingers = [line for line in lines if line.startswith("XM7")]
    assert fingers == [f"XM7_f{k} Q D a VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1"
                       for k in range(1, 5)]
    assert len({line.split()[0] for line in lines if line.startswith("X")}) == 6


def test_single_finger_and_other_lines_untouched():
    lines = split_fingers(NETLIST).splitlines()
    for line in NETLIST.splitlines():
        if "XM7" not in line:
            assert line in lines


def test_width_in_other_notations():
    text = split_fingers("XM1 d g s b sg13_lv_nmos w=24e-6 l=0.5u ng=12 m=1\n")
    assert text.count("w=2u") == 12
    text = split_fingers("XM1 d g s b sg13_lv_nmos w=0.003m l=0.5u ng=2 m=1\n")
    assert text.count("w=1.5u") == 2


@pytest.mark.parametrize("line, says", [
    ("XM1 d g s b sg13_lv_nmos w=6u l=0.13u ng=2.5 m=1", "whole number"),
    ("XM1 d g s b sg13_lv_nmos w=6u l=0.13u ng=0 m=1", "whole number"),
    ("XM1 d g s b sg13_lv_nmos w=6u l=0.13u ng=four m=1", "whole number"),
    ("XM1 d g s b sg13_lv_nmos l=0.13u ng=4 m=1", "one w= and one ng="),
    ("XM1 d g s b sg13_lv_nmos w=6u l=0.13u ng=4 ng=2", "one w= and one ng="),
    ("XM1 d g s b sg13_lv_nmos w=6x l=0.13u ng=4", "not a SPICE number"),
    ("XM1 d g s b sg13_lv_nmos w=0 l=0.13u ng=4", "not positive"),
    ("XM1 d g s b sg13_lv_nmos w=6u l=0.13u ng=4 ad=1p", "diffusion areas"),
    ("XM1 d g s b sg13_lv_nmos w=6u l=0.13u\n+ ng=4", "one w= and one ng="),
    ("XM1 d g s b sg13_lv_nmos w=6u l=0.13u ng=4\n+ m=1", "continuation"),
    ("XM1 d g s b sg13_lv_nmos w=6u l=0.13u ng=2\nXM1_f2 d g s b sg13_lv_nmos w=1u", "taken"),
])
def test_garbled_instance_fails(line, says):
    with pytest.raises(BudgetError, match=says):
        split_fingers(line + "\n")


def test_usage_reads_the_rusage_lines():
    found = budget.usage(LOG)
    assert found["accepted"] == 13643
    assert found["analysis_s"] == pytest.approx(31.13)
    assert found["equations"] == 595


@pytest.mark.parametrize("change, says", [
    (("Accepted timepoints = 13643\n", ""), "no rusage figure accepted"),
    (("Transient analysis time = 31.13\n", ""), "no rusage figure analysis_s"),
    (("Rejected timepoints = 0\n", "Rejected timepoints = 0\nRejected timepoints = 1\n"),
     "twice"),
    (("Accepted timepoints = 13643", "Accepted timepoints = 0"), "took 0 steps"),
    (("Transient analysis time = 31.13", "Transient analysis time = nan"), "took 13643 steps"),
    (("Circuit Equations = 595", "Circuit Equations = lots"), "prints Circuit Equations"),
])
def test_usage_fails_on_a_missing_or_garbled_figure(change, says):
    with pytest.raises(BudgetError, match=says):
        budget.usage(LOG.replace(*change))


def test_lock_steps_by_hand():
    # 70 ns at 10.417 ps, then 144 cycles of 48 steps; the 2 GHz run accepted 13643 points
    assert budget.lock_steps(2e9) == 6720 + 6912
    assert budget.lock_steps(0.5e9, 0.0) == 6912
    assert budget.lock_steps(2e9, 0.0, window=48) == 96 * 48


def test_table_without_settling_gives_the_planned_figures():
    # the planned table: 183 lock-type runs of 6.9k steps at 3.45 ms, 73 CPU-minutes,
    # and the 30 mismatch samples, 12 CPU-minutes
    rows = budget.rows(settle_s=0.0)
    assert rows[0].runs == 183 and rows[1].runs == 30
    assert rows[0].cpu_min(3.45) == pytest.approx(73, abs=0.5)
    assert rows[1].cpu_min(3.45) == pytest.approx(12, abs=0.5)


def test_lock_type_runs_from_the_operating_point_keep_the_free_run_settling():
    full, from_op = budget.rows(), budget.rows(lock_settle_s=0.0)
    # 30 samples of 144 input cycles at 48 steps, as the iq run at tt accepted 6920 points
    assert from_op[1].steps == 30 * 144 * 48
    assert from_op[0].steps < full[0].steps
    assert [r.steps for r in from_op[2:]] == [r.steps for r in full[2:]]


def test_stretch_lever_shortens_only_the_stretch_rows():
    full, lever = budget.rows(), budget.rows(stretch_window=48, sens_steps=3)
    assert lever[0].runs == 3 * 55
    assert lever[0].steps < full[0].steps
    assert [r.steps for r in lever[1:]] == [r.steps for r in full[1:]]


def test_closes_just_either_side_of_the_limit():
    rows = budget.rows()
    cpu_per_ms, _ = budget.minutes(rows, 1.0)
    limit_ms = (budget.LIMIT_MIN - budget.REST_MIN) * budget.CORES / cpu_per_ms
    assert budget.closes(rows, limit_ms * 0.999)
    assert not budget.closes(rows, limit_ms * 1.001)


def timing(crossings, period=1e-9):
    return budget.Timing("run", 10, 0, 20, 5, 1.0, 1.0, period, True, "run",
                         np.asarray(crossings))


def test_agreement_is_the_largest_crossing_shift_either_way():
    base = [1e-9, 2e-9, 3e-9]
    shifted = [1e-9, 2.002e-9, 3.001e-9]
    assert budget.agreement(timing(base), timing(shifted)) == pytest.approx(0.002)
    assert budget.agreement(timing(shifted), timing(base)) == pytest.approx(0.002)
    with pytest.raises(BudgetError, match="crossings"):
        budget.agreement(timing(base), timing(base[:2]))


def test_prescaler_split_keeps_every_width():
    if not budget.NETLIST.is_file():
        pytest.fail(f"{budget.NETLIST} is missing: make schematics runs before the tests")
    text = budget.NETLIST.read_text()

    def widths(netlist):
        found = {}
        for line in netlist.splitlines():
            words = dict(w.split("=", 1) for w in line.split() if "=" in w)
            if line[:1] == "X" and "ng" in words:
                model = [w for w in line.split() if "=" not in w][-1]
                found[model] = found.get(model, 0) + budget.spice_number(words["w"])
        return found

    split = split_fingers(text)
    assert " ng=1 " in split and not any(f"ng={n} " in split for n in range(2, 13))
    for model, width in widths(text).items():
        assert widths(split)[model] == pytest.approx(width)


def test_seconds_a_step_are_the_process_cpu_time():
    run = timing([1e-9, 2e-9])
    with pytest.raises(BudgetError, match="no CPU time"):
        run.ms_per_step
    run.process_cpu_s = 0.5
    assert run.ms_per_step == pytest.approx(50.0)
