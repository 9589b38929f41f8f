"""The mirror bench against hand numbers: its deck run on stand-in cells whose outputs are
current-controlled sources of known gain, in place of the extracted mirrors signoff gives it."""
import re
from pathlib import Path

import pytest
from conftest import ngspice_on_stand_ins

from thalcml import testcells

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "mirrors.sp"
LINE = re.compile(r"^(?:(\w+) = (\S+)|(mirror_\w+) (D\d+))$", re.M)
NAMES = ["iref_ua", "iout_ua", "ratio_err_pct"]


def mirror_cells():
    return [c for c in testcells.cells() if c.name.startswith("mirror_")]


def outputs():
    """(cell, output, drawn ratio) of every output of every mirror test cell."""
    found = []
    for params, cell in zip(testcells.MIRRORS, mirror_cells()):
        found += [(cell.name, f"D{k}", n) for k, n in enumerate(params["ratios"], 1)]
    return found


def deck_cells():
    return re.findall(r"^x\d+ .*\b(mirror_\w+)$", DECK.read_text(), re.M)


def write_run(tmp_path, stand_ins):
    return ngspice_on_stand_ins(DECK, tmp_path, stand_ins)


def run_deck(tmp_path, stand_ins):
    """Run the deck on the stand-ins; return {(cell, output): figures} in deck order."""
    run = write_run(tmp_path, stand_ins)
    assert run.returncode == 0, run.stdout + run.stderr
    read, heading = {}, None
    for name, value, cell, output in LINE.findall(run.stdout):
        if cell:
            heading = (cell, output)
            assert heading not in read, f"{heading} printed twice"
            read[heading] = {}
        else:
            assert heading is not None, f"{name} printed before any cell"
            read[heading][name] = float(value)
    assert all(list(figures) == NAMES for figures in read.values()), read
    return read


def stand_in(cell, gains):
    """The reference as a 10 kOhm resistor from G to S, and output k as a current-controlled
    source drawing gains[k] times the reference current from its drain to S. A resistor from
    each drain to G carries current unless the bench holds the drain at V(G)."""
    ports = " ".join(p.name for p in cell.ports)
    lines = [f".subckt {cell.name} {ports}", "vsense G nr 0", "rref nr S 10k"]
    for k, gain in enumerate(gains, 1):
        lines += [f"f{k} D{k} S vsense {gain!r}", f"rd{k} D{k} G 1k"]
    return "\n".join(lines + [".ends"]) + "\n"


def stand_ins(errors):
    """Stand-ins whose output (cell, output) has gain N * (1 + errors[(cell, output)])."""
    text = ""
    for params, cell in zip(testcells.MIRRORS, mirror_cells()):
        gains = [n * (1 + errors.get((cell.name, f"D{k}"), 0.0))
                 for k, n in enumerate(params["ratios"], 1)]
        text += stand_in(cell, gains)
    return text


def test_deck_measures_every_mirror_test_cell():
    assert deck_cells() == [c.name for c in mirror_cells()]
    echoed = re.findall(r"^echo (mirror_\w+) (D\d+)$", DECK.read_text(), re.M)
    assert echoed == [(cell, output) for cell, output, _ in outputs()]


def test_known_gains_read_within_one_percent(tmp_path):
    # +0.4 % on every output of the first cells, -0.3 % on the rest: by hand 0.4 and 0.3
    errors = {(cell, output): 0.004 if k % 2 == 0 else -0.003
              for k, (cell, output, _) in enumerate(outputs())}
    read = run_deck(tmp_path, stand_ins(errors))
    assert list(read) == [(cell, output) for cell, output, _ in outputs()]
    references = {"mirror_n_w1_l05_u2_r1_1_2": 50, "mirror_p_w1_l1_u2_r1_2": 10,
                  "mirror_n_w1_l1_u1_r1_4_d2": 5}
    for cell, output, n in outputs():
        figures = read[(cell, output)]
        error = errors[(cell, output)]
        assert figures["iref_ua"] == pytest.approx(references[cell], rel=1e-6)
        assert figures["iout_ua"] == pytest.approx(n * references[cell] * (1 + error), rel=1e-6)
        assert figures["ratio_err_pct"] == pytest.approx(100 * abs(error), rel=0.01)


def test_exact_ratios_read_zero(tmp_path):
    read = run_deck(tmp_path, stand_ins({}))
    assert all(f["ratio_err_pct"] == pytest.approx(0, abs=1e-4) for f in read.values())


def test_just_past_and_just_under_the_limit(tmp_path):
    # 1.001 % and 0.999 % of the drawn ratio, above and below it
    cases = [0.01001, 0.00999, -0.01001, -0.00999]
    keys = [(cell, output) for cell, output, _ in outputs()]
    assert len(keys) >= len(cases)
    read = run_deck(tmp_path, stand_ins(dict(zip(keys, cases))))
    past, under, past_low, under_low = [read[k]["ratio_err_pct"] for k in keys[:4]]
    assert past > 1.0 >= under
    assert past_low > 1.0 >= under_low
    assert past == pytest.approx(1.001, rel=1e-4) and under == pytest.approx(0.999, rel=1e-4)


@pytest.mark.parametrize("first,second", [(0.002, 0.007), (0.007, 0.002)])
def test_unequal_errors_land_on_their_own_outputs(tmp_path, first, second):
    cell = "mirror_n_w1_l05_u2_r1_1_2"
    read = run_deck(tmp_path, stand_ins({(cell, "D1"): first, (cell, "D2"): second}))
    assert read[(cell, "D1")]["ratio_err_pct"] == pytest.approx(100 * first, rel=0.01)
    assert read[(cell, "D2")]["ratio_err_pct"] == pytest.approx(100 * second, rel=0.01)


def test_a_missing_cell_voids_the_run(tmp_path):
    cells = mirror_cells()
    text = "".join(stand_in(c, [1.0] * (len(c.ports) - 3)) for c in cells[1:])
    run = write_run(tmp_path, text)
    assert run.returncode != 0
    assert "unknown subckt: x1 " in run.stdout + run.stderr
    assert cells[0].name in run.stdout + run.stderr
    assert "ratio_err_pct = " not in run.stdout
