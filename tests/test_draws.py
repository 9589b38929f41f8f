"""The runner of further iq draws on made-up command outputs, and one real draw against
signoff's own sample at the same seed."""
import hashlib
from pathlib import Path

import pytest

from thalcml import draws, spice
from thalcml.files import kit_path

ROOT = Path(__file__).resolve().parent.parent

# Sample 1 at tt as signoff gives it, the first of the 30 samples of `signoff run
# signoff/prescaler.toml` at be0519a, with the netlist whose device lines have the digest below.
SIGNOFF_SAMPLE_1 = {"error_deg": 5.3391, "idd_ua": 290.411}
SIGNOFF_NETLIST_DIGEST = "b3efd194593fd82f"


def output(error_deg=2.0, idd_ua=280.0, idd0_err_pct=7.0, failure=None, drop=()):
    figures = {"vcnt_v": 0.659, "idd0_ua": 287.957, "vgref0_v": 0.28542,
               "idd0_err_pct": idd0_err_pct, "vgref0_err_pct": 1.90291, "idd_ua": idd_ua,
               "rising_deg": 1.2, "falling_deg": error_deg, "dft_phase_deg": 90 - error_deg,
               "error_deg": error_deg}
    lines = [f"{name} = {value:.6g}" for name, value in figures.items() if name not in drop]
    if failure:
        lines.append(f"prescaler_iq: {failure}")
    return "\n".join(lines) + "\n"


def sample(seed, **figures):
    return draws.read(seed, output(**figures), 0)


def device_digest(path: Path) -> str:
    lines = [line.strip() for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:16]


# reading one output

def test_output_of_a_locked_run_gives_every_figure():
    found = sample(1001, error_deg=3.5, idd_ua=291.0)
    assert found.failure is None
    assert list(found.figures) == list(draws.FIGURES)
    assert found.figures["error_deg"] == 3.5 and found.figures["idd_ua"] == 291.0


def test_failed_run_gives_no_value():
    text = output(error_deg=9.0, failure="at time zero idd0_err_pct = 96, more than 50%")
    found = draws.read(1004, text, 1)
    assert found.failure == "prescaler_iq: at time zero idd0_err_pct = 96, more than 50%"
    # the figures found before the failure are kept for the seed's line, not for the set
    assert found.figures["error_deg"] == 9.0


@pytest.mark.parametrize("bad", ["error_deg = 4.98.2", "error_deg = nan", "error_deg 4.98",
                                 "loop_deg = 1.5", "Traceback (most recent call last):"])
def test_garbled_line_fails_naming_the_seed(bad):
    text = output(drop=("error_deg",)) + bad + "\n"
    with pytest.raises(draws.DrawsError, match="seed 1007: unparsed line"):
        draws.read(1007, text, 0)


def test_failure_line_before_the_last_is_garbled():
    text = "prescaler_iq: not locked\n" + output()
    with pytest.raises(draws.DrawsError, match="seed 1008: unparsed line 'prescaler_iq"):
        draws.read(1008, text, 1)


def test_figure_printed_twice_fails():
    with pytest.raises(draws.DrawsError, match="seed 1009: error_deg is printed twice"):
        draws.read(1009, output() + "error_deg = 1\n", 0)


@pytest.mark.parametrize("missing", ["error_deg", "idd_ua", "idd0_err_pct"])
def test_missing_figure_fails(missing):
    with pytest.raises(draws.DrawsError, match=f"seed 1010: the output holds no {missing}$"):
        draws.read(1010, output(drop=(missing,)), 0)


def test_exit_status_and_failure_line_must_agree():
    with pytest.raises(draws.DrawsError, match="seed 1011: the command exits 1 without"):
        draws.read(1011, output(), 1)
    with pytest.raises(draws.DrawsError, match="seed 1011: the command exits 0 after"):
        draws.read(1011, output(failure="not locked"), 0)


def test_empty_output_fails():
    with pytest.raises(draws.DrawsError, match="seed 1012: the output holds no vcnt_v"):
        draws.read(1012, "", 0)


# the summary

def figure_line(lines, start):
    found = [line for line in lines if line.startswith(start)]
    assert len(found) == 1, lines
    return found[0]


@pytest.mark.parametrize("order,first,last", [(1, 2001, 2003), (-1, 2003, 2001)],
                         ids=["worst_first", "worst_last"])
def test_summary_of_three_samples_in_both_orders(order, first, last):
    # the worst error and the most current at one end, the greatest error at time zero at the
    # other
    values = {2001: (4.5, 310.0, 5.0), 2002: (3.0, 280.0, 7.0), 2003: (2.0, 300.0, 9.0)}
    samples = [sample(seed, error_deg=e, idd_ua=i, idd0_err_pct=z)
               for seed, (e, i, z) in list(values.items())[::order]]
    assert [s.seed for s in samples][::2] == [first, last]
    lines, fails = draws.summary(samples, 4.0)
    assert not fails
    assert lines[:3] == ["samples run: 3", "samples giving a value: 3", "samples failing: 0"]
    assert figure_line(lines, "error_deg above") == "error_deg above 4 deg: 1 of 3"
    assert figure_line(lines, "worst") == "worst error_deg: 4.5 deg at seed 2001"
    # sigma with n - 1: the squares 1.7778, 0.0278 and 1.3611 over 2, root 1.25831
    assert figure_line(lines, "error_deg mean") == "error_deg mean 3.16667 deg, sigma 1.25831 deg"
    assert figure_line(lines, "idd_ua") == "idd_ua most 310 uA at seed 2001, mean 296.667 uA"
    assert figure_line(lines, "idd0_err_pct") == "idd0_err_pct greatest 9% at seed 2003"
    assert lines[-1] == "all 3 samples give a value; not a sign-off"


def test_sigma_is_the_sample_deviation():
    # two values 2 apart: sigma 2 / sqrt(2) with n - 1, 1 with n
    samples = [sample(1, error_deg=1.0), sample(2, error_deg=3.0)]
    line = figure_line(draws.summary(samples, 4.0)[0], "error_deg mean")
    assert line == "error_deg mean 2 deg, sigma 1.41421 deg"


def test_value_just_past_the_limit_counts_and_one_just_under_does_not():
    limit = draws.limit_deg()
    assert limit == 4.0
    samples = [sample(1, error_deg=limit * 1.00001), sample(2, error_deg=limit * 0.99999)]
    lines, fails = draws.summary(samples, limit)
    assert figure_line(lines, "error_deg above") == "error_deg above 4 deg: 1 of 2"
    assert not fails
    lines, _ = draws.summary(samples[1:], limit)
    assert figure_line(lines, "error_deg above") == "error_deg above 4 deg: 0 of 1"


def test_failed_sample_gives_no_value_and_fails_the_set():
    failed = draws.read(1002, output(error_deg=9.0, idd_ua=500.0, idd0_err_pct=96.0,
                                     failure="not locked at 2 GHz: no lock"), 1)
    samples = [sample(1001, error_deg=3.0, idd_ua=290.0), failed,
               sample(1003, error_deg=1.0, idd_ua=270.0)]
    lines, fails = draws.summary(samples, 4.0)
    assert fails
    assert lines[:4] == ["samples run: 3", "samples giving a value: 2", "samples failing: 1",
                         "  seed 1002: prescaler_iq: not locked at 2 GHz: no lock"]
    assert figure_line(lines, "worst") == "worst error_deg: 3 deg at seed 1001"
    assert figure_line(lines, "error_deg above") == "error_deg above 4 deg: 0 of 2"
    assert figure_line(lines, "idd_ua") == "idd_ua most 290 uA at seed 1001, mean 280 uA"
    assert figure_line(lines, "idd0_err_pct").endswith("at seed 1001")
    assert lines[-1] == "the set fails: 1 of 3 samples give no value"
    assert "pass" not in "\n".join(lines).lower()


def test_set_where_no_sample_gives_a_value_fails():
    failed = draws.read(1, "prescaler_iq: SIGNOFF_DIR not set\n", 1)
    lines, fails = draws.summary([failed], 4.0)
    assert fails and lines[-1] == "the set fails: 1 of 1 samples give no value"
    assert not any(line.startswith("worst") for line in lines)
    assert draws.summary([], 4.0)[1]


# the run folder and environment, with a made-up command

FAKE = ("echo \"$SIGNOFF_SEED $SIGNOFF_CORNER $SIGNOFF_PROCESS $SIGNOFF_VDD $SIGNOFF_TEMP "
        "$PDK $PWD\" >&2; echo \"$SIGNOFF_DIR $SIGNOFF_HEADER $SIGNOFF_NETLIST\" >&2; "
        "case $SIGNOFF_SEED in 3) echo 'prescaler_iq: not locked'; exit 1;; "
        "4) echo 'error_deg = 4.98.2'; exit 0;; esac; "
        "printf 'vcnt_v = 0.659\\nidd0_ua = 288\\nvgref0_v = 0.285\\nidd0_err_pct = 7\\n"
        "vgref0_err_pct = 2\\nidd_ua = 28%s\\nrising_deg = 1\\nfalling_deg = %s.5\\n"
        "dft_phase_deg = 88\\nerror_deg = %s.5\\n' $SIGNOFF_SEED $SIGNOFF_SEED $SIGNOFF_SEED")


def test_header_of_seed_1001_holds_its_seed_and_the_mismatch_sections():
    lines = draws.header(1001).splitlines()
    models = kit_path(spice.MODELS)
    assert lines[0] == "* tt sample 1001"
    assert lines.count(".option seed=1001") == 1
    assert [line for line in lines if line.startswith(".lib")] == [
        f".lib {models}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {models}/cornerMOShv.lib mos_tt_mismatch",
        f".lib {models}/cornerRES.lib res_typ_mismatch",
        f".lib {models}/cornerCAP.lib cap_typ_mismatch",
        f".lib {models}/cornerHBT.lib hbt_typ_mismatch",
        f".lib {models}/cornerDIO.lib dio_tt"]
    assert f".include {models}/sg13g2_bondpad.lib" in lines
    assert ".temp 27" in lines and ".param vdd=1.2" in lines


def test_seed_runs_in_its_own_folder_with_signoffs_environment(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    found = draws.run_seed(1001, netlist, tmp_path / "runs", FAKE)
    folder = tmp_path / "runs" / "seed_1001"
    assert found.failure is None and found.figures["error_deg"] == 1001.5
    assert ".option seed=1001" in (folder / "header.spice").read_text()
    log = (folder / "command.log").read_text().splitlines()
    # the output first, then what the command wrote on its error stream
    assert log[10:] == [f"1001 tt tt 1.2 27 ihp-sg13g2 {ROOT}",
                        f"{folder} {folder / 'header.spice'} {netlist}"]
    assert log[:10] == ["vcnt_v = 0.659", "idd0_ua = 288", "vgref0_v = 0.285",
                        "idd0_err_pct = 7", "vgref0_err_pct = 2", "idd_ua = 281001",
                        "rising_deg = 1", "falling_deg = 1001.5", "dft_phase_deg = 88",
                        "error_deg = 1001.5"]


def test_unread_output_fails_the_sample_naming_its_seed(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    found = draws.run_seed(4, netlist, tmp_path, FAKE)
    assert found.failure == "output not read: seed 4: unparsed line 'error_deg = 4.98.2'"
    assert draws.summary([found], 4.0)[1]


def test_set_of_four_seeds_two_at_a_time(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setattr(draws, "bench_command", lambda: FAKE)
    status = draws.main(["1", "4", "--jobs", "2", "--netlist", str(netlist),
                         "--out", str(tmp_path / "runs")])
    lines = capsys.readouterr().out.splitlines()
    assert status == 1
    assert [line.split(":")[0] for line in lines[:4]] == [f"seed {n}" for n in (1, 2, 3, 4)]
    assert lines[2] == "seed 3: no figures; no value, prescaler_iq: not locked"
    assert lines[3].startswith("seed 4: no figures; no value, output not read: seed 4:")
    assert lines[4:7] == ["samples run: 4", "samples giving a value: 2", "samples failing: 2"]
    assert "worst error_deg: 2.5 deg at seed 2" in lines
    assert lines[-1] == "the set fails: 2 of 4 samples give no value"
    assert sorted(p.name for p in (tmp_path / "runs").iterdir()) == [
        f"seed_{n}" for n in (1, 2, 3, 4)]


def test_set_where_every_seed_gives_a_value_exits_0(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setattr(draws, "bench_command", lambda: FAKE)
    assert draws.main(["5", "6", "--netlist", str(netlist), "--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "all 2 samples give a value; not a sign-off"


def test_bench_command_is_the_iq_bench_of_the_configuration():
    assert draws.bench_command() == "build/venv/bin/python benches/prescaler_iq.py"


def test_configuration_without_the_bench_fails(tmp_path):
    config = tmp_path / "nokit.toml"
    config.write_text('[[bench]]\nname = "lock"\ncommand = "true"\n')
    with pytest.raises(draws.DrawsError, match="no single iq bench"):
        draws.bench_command(config)


@pytest.mark.parametrize("words", [[], ["1"], ["nokit", "2"], ["3", "2"], ["0", "2"],
                                   ["1", "2", "--jobs", "0"], ["1", "2", "--jobs"],
                                   ["1", "2", "--seed", "5"], ["1", "2", "3"]])
def test_wrong_words_give_the_usage(words, capsys):
    assert draws.main(words) == 2
    assert capsys.readouterr().err.startswith("usage: python -m thalcml.draws FIRST LAST")


def test_missing_netlist_fails(tmp_path, capsys):
    assert draws.main(["1", "1", "--netlist", str(tmp_path / "nokit.spice"),
                       "--out", str(tmp_path)]) == 1
    assert "nokit.spice is missing" in capsys.readouterr().err


# one real draw

def test_seed_1_gives_signoffs_sample_1(tmp_path):
    if not draws.NETLIST.is_file():
        pytest.fail(f"{draws.NETLIST} is missing: run make schematics")
    assert device_digest(draws.NETLIST) == SIGNOFF_NETLIST_DIGEST, (
        "the netlist is not the one signoff's sample 1 was taken on: rerun signoff sim and "
        "record its figures")
    found = draws.run_seed(1, draws.NETLIST, tmp_path, draws.bench_command())
    assert found.failure is None, found.failure
    for name, value in SIGNOFF_SAMPLE_1.items():
        assert found.figures[name] == pytest.approx(value, rel=1e-6), name
