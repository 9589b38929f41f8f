"""The attempts of the redesign for mismatch, supply current and the bias's own share, kept in
doc/redesign.toml. Each figure of an attempt is copied from the run named with it."""
from __future__ import annotations

import math
from pathlib import Path

from .files import FlowError, read_toml

RECORD = Path(__file__).resolve().parent.parent / "doc" / "redesign.toml"

# (key, label, target or "") in the order of the report
FIGURES = (
    ("iq_over_limit", "mismatch samples at tt above 4°", "0 of 30"),
    ("iq_worst_deg", "worst I/Q error over the samples (°)", "at most 3.5"),
    ("iq_worst_1001_deg", "worst I/Q error, seeds 1001 to 1030 (°)", "at most 4"),
    ("iq_worst_2001_deg", "worst I/Q error, seeds 2001 to 2030 (°)", "at most 4"),
    ("iq_sigma_deg", "σ of the I/Q error over the samples (°)", ""),
    ("iq_corners_deg", "worst I/Q error at tt, ss and ff (°)", "under 1"),
    ("idd_samples_max_ua", "most supply current over the samples (µA)", "at most 400"),
    ("idd_samples_sigma_pct", "σ of the supply current over the samples (%)", ""),
    ("time_zero_fails", "samples failing the time-zero check", "0"),
    ("idd_tt_ua", "supply current free-running at tt, most (µA)", "at most 380"),
    ("idd_ss_ua", "supply current free-running at ss, most (µA)", "at most 380"),
    ("idd_ff_ua", "supply current free-running at ff, most (µA)", "at most 380"),
    ("idd_crossing_ua", "supply current free-running at ss_rbcs and ff_hot_lv, most (µA)",
     "at most 400"),
    ("bias_own_ua", "the bias's own current at tt, Vcnt = 0 (µA)", "about 40"),
    ("span_tt", "span at tt", "at least 3.3"),
    ("span_ss", "span at ss", "at least 3.3"),
    ("span_ff", "span at ff", "at least 3.3"),
    ("swing_ss_10ff_mvpp", "swing at 3 GHz at ss, 10 fF added on each output, locked (mVpp)",
     "at least 300"),
    ("clock_gain_min", "least clock gate amplitude over the input's", "at least 0.90"),
    ("mim_um2", "MIM area, both sides (µm²)", ""),
    ("area_um2", "block at 1.6 times the devices, MIM over the circuit (µm²)", "at most 4500"),
)
TEXTS = ("name", "changes", "run")


class RedesignError(FlowError):
    """A record of the attempts that is missing or garbled."""


def read(path: Path = RECORD) -> list:
    """The attempts, each a dict of TEXTS and FIGURES; a figure not measured is NaN, written
    as nan in the record."""
    data = read_toml(path, RedesignError, f"{path} is missing")
    attempts = data.get("attempt")
    if not isinstance(attempts, list) or not attempts:
        raise RedesignError(f"{path} holds no [[attempt]]")
    keys = set(TEXTS) | {key for key, _, _ in FIGURES}
    for n, attempt in enumerate(attempts, 1):
        if not isinstance(attempt, dict) or set(attempt) != keys:
            found = set(attempt) if isinstance(attempt, dict) else set()
            raise RedesignError(f"{path}, attempt {n}: lacks {', '.join(sorted(keys - found))}"
                                f"{'; has ' + ', '.join(sorted(found - keys)) if found - keys else ''}")
        for key in TEXTS:
            if not isinstance(attempt[key], str) or not attempt[key].strip():
                raise RedesignError(f"{path}, attempt {n}: {key} is not text")
        for key, _, _ in FIGURES:
            value = attempt[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or math.isinf(value):
                raise RedesignError(f"{path}, attempt {n}: {key} = {value!r} is not a number")
    return attempts


def cell(value: float) -> str:
    if math.isnan(value):
        return "not run"
    return f"{value:g}" if float(value).is_integer() else f"{value:.3g}" if abs(value) < 10 \
        else f"{value:.1f}"


def section(path: Path = RECORD) -> list:
    """The report's subsection: a column an attempt, a row a figure, then each attempt's
    changes and run."""
    attempts = read(path)
    out = ["### Redesign for mismatch and current", "",
           "Each attempt below changes the sizes named with it, from the attempt before. Its "
           "figures come from the runs named with it, on the schematic.", "",
           "| figure | target | " + " | ".join(a["name"] for a in attempts) + " |",
           "|---|---|" + "---|" * len(attempts)]
    for key, label, target in FIGURES:
        out.append(f"| {label} | {target} | "
                   + " | ".join(cell(a[key]) for a in attempts) + " |")
    out.append("")
    for a in attempts:
        out += [f"{a['name']}: {a['changes']} Runs: {a['run']}.", ""]
    return out
