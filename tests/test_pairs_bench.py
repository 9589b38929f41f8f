"""The pair capacitance bench against hand numbers: its deck run on stand-in cells of known
capacitors, in place of the extracted pairs that signoff gives it."""
import re
from pathlib import Path

import pytest
from conftest import ngspice_on_stand_ins

from thalcml import testcells

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pairs.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def deck_cells():
    return re.findall(r"^x\d+ (?:\S+ ){6}(\S+)$", DECK.read_text(), re.M)


def ngspice(tmp_path, stand_ins):
    return ngspice_on_stand_ins(DECK, tmp_path, stand_ins)


def run_deck(tmp_path, stand_ins):
    """The deck's figures on the stand-ins, cell by cell, in deck order."""
    run = ngspice(tmp_path, stand_ins)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = [(name, float(value)) for name, value in FIGURE.findall(run.stdout)]
    cells = [figures[i:i + 3] for i in range(0, len(figures), 3)]
    assert all([n for n, _ in c] == ["ca_ff", "cb_ff", "cd_mismatch_pct"] for c in cells)
    return [{n: v for n, v in c} for c in cells]


def capacitors(name, ca_ff, cb_ff):
    # a wiring resistance in series and a drain conductance across, which the bench must ignore
    return (f".subckt {name} DA DB S GA GB BODY\n"
            f"ra DA na 50\nca na BODY {ca_ff}f\nga DA BODY DA BODY 20u\n"
            f"rb DB nb 50\ncb nb BODY {cb_ff}f\ngb DB BODY DB BODY 20u\n"
            "rs S BODY 10k\n.ends\n")


def test_deck_measures_every_pair_test_cell():
    assert deck_cells() == [c.name for c in testcells.cells() if c.name.startswith("pair_")]


def test_known_capacitors_read_within_one_percent(tmp_path):
    # 10 fF on A, 10.3 fF on B: by hand 200 * 0.3 / 20.3 = 2.956 %; then the same swapped
    cells = deck_cells()
    values = [(10.0, 10.3) if k % 2 == 0 else (10.3, 10.0) for k in range(len(cells))]
    stand_ins = "".join(capacitors(name, *v) for name, v in zip(cells, values))
    read = run_deck(tmp_path, stand_ins)
    assert len(read) == len(cells)
    for (ca, cb), figures in zip(values, read):
        assert figures["ca_ff"] == pytest.approx(ca, rel=0.01)
        assert figures["cb_ff"] == pytest.approx(cb, rel=0.01)
        assert figures["cd_mismatch_pct"] == pytest.approx(200 * 0.3 / 20.3, rel=0.01)


def test_equal_and_just_past_the_limit(tmp_path):
    # 2% of the mean: 10 fF against 10.202 fF is 2.0 %; 10.203 fF is just past it
    cells = deck_cells()
    values = [(10.0, 10.0), (10.0, 10.202), (10.203, 10.0)]
    values += [(10.0, 10.0)] * (len(cells) - len(values))
    read = run_deck(tmp_path, "".join(capacitors(n, *v) for n, v in zip(cells, values)))
    mismatch = [f["cd_mismatch_pct"] for f in read]
    assert mismatch[0] == pytest.approx(0, abs=1e-6)
    assert mismatch[1] <= 2.0 < mismatch[2]


def test_a_missing_cell_voids_the_run(tmp_path):
    cells = deck_cells()
    run = ngspice(tmp_path, "".join(capacitors(n, 10, 10) for n in cells[1:]))
    assert cells[0] in run.stdout + run.stderr
    assert "cd_mismatch_pct = " not in run.stdout
