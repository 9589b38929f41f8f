"""The rppd load bench against hand numbers: its deck and its post step run on stand-in cells
of known resistors, in place of the extracted strips that signoff gives it."""
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import ngspice_on_stand_ins

from thalcml import testcells
from thalcml.primitives.load import load_name, resistance_ohm

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loads.sp"
POST = ROOT / "benches" / "loads_post.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
TT = {"SIGNOFF_RES": "typ", "SIGNOFF_TEMP": "27"}
SS = {"SIGNOFF_RES": "wcs", "SIGNOFF_TEMP": "125"}


def load_cells():
    return [c for c in testcells.cells() if c.name.startswith("load_")]


def deck_cells():
    return re.findall(r"^x\d+ (?:\S+ )+(load_\w+)$", DECK.read_text(), re.M)


def predicted(cell_name, env):
    params = next(p for p in testcells.LOADS if load_name(**p) == cell_name)
    params = {k: v for k, v in params.items() if k != "matched_pair"}
    return resistance_ohm(**params, res=env["SIGNOFF_RES"], temp_c=float(env["SIGNOFF_TEMP"]))


def stand_in(cell, ohms):
    """Ideal resistors in place of a load cell: one a strip, and a leak from the high end to
    the ring, which the bench must ignore."""
    ports = [p.name for p in cell.ports]
    lines = [f".subckt {cell.name} {' '.join(ports)}"]
    if "VDD" in ports:
        lines += [f"rq VDD Q {ohms[0]}", f"rqb VDD QB {ohms[1]}", "rleak VDD VSS 100k"]
    else:
        lines += [f"r1 P M {ohms[0]}", "rleak P VSS 100k"]
    return "\n".join(lines + [".ends"]) + "\n"


def run_bench(folder, stand_ins, env, vdd=1.2):
    """Run the deck on the stand-ins as signoff would, then its post step; return the post
    step's process."""
    run = ngspice_on_stand_ins(DECK, folder, stand_ins,
                               f".temp {env['SIGNOFF_TEMP']}\n.param vdd={vdd}")
    (folder / "run.log").write_text(run.stdout + run.stderr)
    return post(folder, env)


def post(folder, env):
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder), **env),
                          stdin=subprocess.DEVNULL)


def errors(proc):
    """(strip, r_err_pct) in the order the post step printed them."""
    assert proc.returncode == 0, proc.stdout + proc.stderr
    out, label = [], None
    for line in proc.stdout.splitlines():
        m = FIGURE.match(line)
        if not m:
            label = line.strip()
        elif m.group(1) == "r_err_pct":
            out.append((label, float(m.group(2))))
    return out


def bench_with_errors(tmp_path, fractions, env=TT):
    """Every strip at its prediction times (1 + fraction); fractions by strip, in deck order."""
    stand_ins, k = "", 0
    for cell in load_cells():
        count = 2 if "VDD" in [p.name for p in cell.ports] else 1
        r = predicted(cell.name, env)
        stand_ins += stand_in(cell, [r * (1 + f) for f in fractions[k:k + count]])
        k += count
    return run_bench(tmp_path, stand_ins, env)


def strip_count():
    return sum(2 if "VDD" in [p.name for p in c.ports] else 1 for c in load_cells())


def test_deck_measures_every_load_test_cell():
    assert deck_cells() == [c.name for c in load_cells()]
    spec = importlib.util.spec_from_file_location("loads_post", POST)
    loads_post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loads_post)
    assert list(loads_post.strips()) == [
        s for c in load_cells()
        for s in ([f"{c.name} Q", f"{c.name} QB"] if "VDD" in [p.name for p in c.ports]
                  else [c.name])]


def test_known_resistors_read_as_their_error(tmp_path):
    fractions = [0.004 * (k + 1) * (-1) ** k for k in range(strip_count())]
    read = errors(bench_with_errors(tmp_path, fractions))
    assert len(read) == strip_count()
    for (label, err), f in zip(read, fractions):
        assert err == pytest.approx(100 * abs(f), rel=1e-4), label


def test_just_under_and_just_past_two_percent(tmp_path):
    # 1.99 % high, 2.01 % high, 2.01 % low; the rest exact
    fractions = [0.0199, 0.0201, -0.0201] + [0.0] * (strip_count() - 3)
    read = [err for _, err in errors(bench_with_errors(tmp_path, fractions))]
    assert read[0] <= 2.0 < read[1]
    assert read[2] > 2.0
    assert max(read[3:]) < 1e-4


@pytest.mark.parametrize("q,qb", [(0.005, 0.015), (0.015, 0.005)])
def test_unequal_pair_errors_in_both_orders(tmp_path, q, qb):
    fractions = [0.0] * (strip_count() - 2) + [q, qb]
    read = dict(errors(bench_with_errors(tmp_path, fractions)))
    pair = next(c.name for c in load_cells() if "VDD" in [p.name for p in c.ports])
    assert read[f"{pair} Q"] == pytest.approx(100 * q, rel=1e-4)
    assert read[f"{pair} QB"] == pytest.approx(100 * qb, rel=1e-4)


def test_prediction_follows_the_corner(tmp_path):
    # stand-ins at the ss prediction read exact at ss, and about 10 % off when judged at tt
    exact = errors(bench_with_errors(tmp_path, [0.0] * strip_count(), SS))
    assert max(err for _, err in exact) < 1e-4
    assert min(err for _, err in errors(post(tmp_path, TT))) > 8


def test_a_missing_cell_fails(tmp_path):
    cells = load_cells()
    stand_ins = "".join(stand_in(c, [predicted(c.name, TT)] * 2) for c in cells[1:])
    proc = run_bench(tmp_path, stand_ins, TT)
    assert proc.returncode != 0
    assert "r_err_pct" not in proc.stdout
    assert cells[0].name in proc.stderr


def test_a_missing_run_log_fails(tmp_path):
    proc = post(tmp_path, TT)
    assert proc.returncode != 0 and "run.log is missing" in proc.stderr
    assert "r_err_pct" not in proc.stdout


@pytest.mark.parametrize("edit,words", [
    (lambda log: log.replace("r_ohm = ", "r_ohm = x", 1), "cannot read|is 'x"),
    (lambda log: log.replace("r_ohm = ", "r_ohm = -", 1), "not a resistance"),
    (lambda log: log.replace("r_ohm = ", "r_ohm = nan #", 1), "cannot read"),
    (lambda log: re.sub(r"r_ohm = \S+", "r_ohm = nan", log, count=1), "not a resistance"),
    (lambda log: log[:log.rindex("r_ohm")], "no r_ohm for"),
    (lambda log: "r_ohm = 1000\n" + log, "before any strip"),
    (lambda log: log + "load_nokit_w1\nr_ohm = 1000\n", "no strip of a load test cell"),
    (lambda log: log + "load_w1_l8_s1\nr_ohm = 1000\n", "measured twice"),
    (lambda log: "", "no r_ohm for"),
])
def test_a_garbled_run_log_fails(tmp_path, edit, words):
    good = bench_with_errors(tmp_path, [0.0] * strip_count())
    assert good.returncode == 0
    log = tmp_path / "run.log"
    log.write_text(edit(log.read_text()))
    proc = post(tmp_path, TT)
    assert proc.returncode != 0
    assert re.search(words, proc.stderr), proc.stderr
    assert "r_err_pct" not in proc.stdout


def test_an_unknown_corner_fails(tmp_path):
    assert bench_with_errors(tmp_path, [0.0] * strip_count()).returncode == 0
    proc = post(tmp_path, {"SIGNOFF_RES": "nokit", "SIGNOFF_TEMP": "27"})
    assert proc.returncode != 0 and "SIGNOFF_RES = 'nokit'" in proc.stderr
