"""The clock gate amplitude of the whole prescaler against its input, at both ends of Vcnt and
of the input range."""
from pathlib import Path

import pytest

from thalcml import prescaler, spice


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_clock_gate_amplitude_at_the_corners(corner, tmp_path):
    if not prescaler.NETLIST.is_file():
        pytest.fail(f"{prescaler.NETLIST} is missing: run make schematics")
    gains = prescaler.clock_gains(spice.CORNERS[corner], tmp_path)
    print({f"Vcnt {v:g} V, {f / 1e9:g} GHz": round(g, 4) for (v, f), g in gains.items()})
    assert len(gains) == 4
    low = min(gains, key=gains.get)
    assert gains[low] >= prescaler.CLOCK_GAIN_MIN, \
        f"{gains[low]:.3f} of the input at Vcnt {low[0]:g} V and {low[1] / 1e9:g} GHz"


class Run:
    def __init__(self, measures):
        self.measures = measures


@pytest.mark.parametrize("measures", [{"gain_3g": 0.9}, {"gain_0g5": 0.9, "gain_3g": 0.0},
                                      {"gain_0g5": 0.9, "gain_3g": 7.0}])
def test_missing_or_garbled_gain_fails(measures, monkeypatch):
    monkeypatch.setattr(prescaler, "simulate", lambda deck, run_dir, corner: Run(measures))
    with pytest.raises(prescaler.PrescalerError, match="gain_"):
        prescaler.clock_gains(spice.CORNERS["tt"], Path("unused"))


def test_the_deck_sets_vcnt_from_the_runner():
    deck = prescaler.with_values(prescaler.CLOCK_GAIN_DECK, vcnt=0.66)
    assert ".param vcnt=0.66" in deck and "vcnt vcnt 0 {vcnt}" in deck
