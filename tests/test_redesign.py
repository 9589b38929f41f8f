"""The record of the redesign's attempts and its table in doc/sizing.md."""
import math

import pytest

from thalcml import redesign


def record(tmp_path, change=None, drop=None):
    text = redesign.RECORD.read_text()
    if change:
        text = text.replace(*change, 1)
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop))
    path = tmp_path / "redesign.toml"
    path.write_text(text)
    return path


def test_the_committed_record_reads():
    attempts = redesign.read()
    assert [a["name"] for a in attempts][:2] == ["0", "1"]
    assert attempts[0]["iq_worst_deg"] == 7.77
    assert math.isnan(attempts[1]["iq_worst_deg"])


def test_a_figure_not_run_reads_as_not_run(tmp_path):
    lines = redesign.section(record(tmp_path))
    row = next(line for line in lines if line.startswith("| worst I/Q error over the samples"))
    assert row.split(" | ")[2:4] == ["7.77", "not run"]


@pytest.mark.parametrize("change, says", [
    (("iq_worst_deg = 7.77", 'iq_worst_deg = "7.77"'), "iq_worst_deg = '7.77' is not a number"),
    (("iq_worst_deg = 7.77", "iq_worst_deg = true"), "is not a number"),
    (("iq_worst_deg = 7.77", "iq_worst_deg = inf"), "is not a number"),
    (('name = "0"', 'name = ""'), "name is not text"),
    (("mim_um2 = 512", "mim_um2 = 512\nmim_side_um = 16"), "has mim_side_um"),
])
def test_garbled_attempt_fails(tmp_path, change, says):
    with pytest.raises(redesign.RedesignError, match=says):
        redesign.read(record(tmp_path, change=change))


def test_missing_figure_fails(tmp_path):
    with pytest.raises(redesign.RedesignError, match="attempt 1: lacks span_ss"):
        redesign.read(record(tmp_path, drop="span_ss"))


def test_missing_or_empty_record_fails(tmp_path):
    with pytest.raises(redesign.RedesignError, match="is missing"):
        redesign.read(tmp_path / "none.toml")
    (tmp_path / "empty.toml").write_text("# nothing\n")
    with pytest.raises(redesign.RedesignError, match="holds no"):
        redesign.read(tmp_path / "empty.toml")
