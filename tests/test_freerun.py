"""The free-run bench on the MS-DFF schematic: oscillation at both ends of the steering range
at tt, ss and ff and at the four crossings, where the study's latch stopped or stuck, and
equation (4) at the tt band settings. Each case runs ngspice."""
from pathlib import Path

import pytest

from thalcml import bench, sizing, spice

SIZES = sizing.closed()


def run(corner_name, xs, tmp_path):
    if not bench.NETLIST.is_file():
        pytest.fail(f"{bench.NETLIST} is missing: make schematics runs before the tests")
    jobs = bench.jobs(corner_name, xs, SIZES, bench.tail_of(), "p")
    for job in jobs:
        job["run_dir"] = Path(tmp_path) / job["run_dir"].name
    return bench.run_points(jobs)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "ss_cold", "ff_hot_lv", "ss_rbcs",
                                    "ff_rwcs"])
def test_x_min_and_x_max_oscillate(corner, tmp_path):
    points = run(corner, [SIZES.x_min, SIZES.x_max], tmp_path)
    assert bench.unsettled(points) == []
    for p in points:
        assert p.result.oscillates, f"{corner} x = {p.x}: {p.result.reason}"


def test_eq4_at_the_tt_band_settings(tmp_path):
    points = run("tt", sizing.BAND_X, tmp_path)
    for p in points:
        assert p.result.oscillates, f"x = {p.x}: {p.result.reason}"
        assert sizing.ratio_check(p.result.f_hz, p.f_pred_hz), \
            f"x = {p.x}: f_sim/f_pred = {p.result.f_hz / p.f_pred_hz:.3f}"
