"""The generator's area report against signoff's, and the reports it must refuse."""
import json

import pytest

from thalcml import areas


def write(tmp_path, generator, signoff):
    tsv = tmp_path / "area.tsv"
    tsv.write_text("cell\tarea_um2\n" + "".join(f"{c}\t{a}\n" for c, a in generator.items()))
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {f"{c}.area_um2": a for c, a in signoff.items()}
                                  | {"x.wiring_fF": 3.0}}))
    return [str(tsv), str(report)]


def test_equal_areas_pass(tmp_path):
    assert areas.main(write(tmp_path, {"a": 37.5552, "b": 50.856}, {"a": 37.5552, "b": 50.856})) == 0


@pytest.mark.parametrize("generator,signoff", [(37.5552, 37.55529), (37.55529, 37.5552)])
def test_within_tolerance_both_orders(tmp_path, generator, signoff):
    assert areas.main(write(tmp_path, {"a": generator}, {"a": signoff})) == 0


@pytest.mark.parametrize("generator,signoff", [(37.5552, 37.55531), (37.55531, 37.5552)])
def test_just_past_tolerance_both_orders(tmp_path, generator, signoff, capsys):
    assert areas.main(write(tmp_path, {"a": generator}, {"a": signoff})) == 1
    assert f"a: the generator reports {generator:.4f}" in capsys.readouterr().err


def test_a_cell_missing_on_either_side_fails(tmp_path, capsys):
    assert areas.main(write(tmp_path, {"a": 1.0, "b": 2.0}, {"a": 1.0, "c": 3.0})) == 1
    err = capsys.readouterr().err
    assert "b: signoff measured no area" in err and "c: the generator reported no area" in err


@pytest.mark.parametrize("damage,words", [
    ("tsv_missing", "area.tsv is missing"), ("report_missing", "report.json is missing"),
    ("tsv_garbled", "line 2: cannot read"), ("tsv_header", "first line"),
    ("report_garbled", "no figures section"), ("no_area", "no CELL.area_um2"),
    ("not_a_number", "not a number")])
def test_bad_reports_fail(tmp_path, capsys, damage, words):
    tsv, report = write(tmp_path, {"a": 1.0}, {"a": 1.0})
    if damage == "tsv_missing":
        (tmp_path / "area.tsv").unlink()
    elif damage == "report_missing":
        (tmp_path / "report.json").unlink()
    elif damage == "tsv_garbled":
        (tmp_path / "area.tsv").write_text("cell\tarea_um2\na 1.0\n")
    elif damage == "tsv_header":
        (tmp_path / "area.tsv").write_text("a\t1.0\n")
    elif damage == "report_garbled":
        (tmp_path / "report.json").write_text("{not json")
    elif damage == "no_area":
        (tmp_path / "report.json").write_text(json.dumps({"figures": {"x.wiring_fF": 3.0}}))
    else:
        (tmp_path / "report.json").write_text(json.dumps({"figures": {"a.area_um2": "n/a"}}))
    assert areas.main([tsv, report]) == 1
    assert words in capsys.readouterr().err


def test_usage():
    assert areas.main([]) == 2
