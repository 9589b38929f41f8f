"""doc/crossings.md, from the recorded results of the primitives, the sizing closure and the whole
prescaler at the crossings."""
from __future__ import annotations

import math
from pathlib import Path

from .. import closure, crossings, lockrun, spice
from ..crossings import CROSSINGS, WHOLE, WHOLE_CONFIG, read_prescaler, read_primitives

PRESCALER = Path("doc/closure_constant_gm.toml")
REPORT = Path("doc/crossings.md")


def missed_rows(rows: list, bench: str, corner: str, fin_ghz: float | None = None) -> str:
    missed = [f"{r['row']} {r['value']:g}{' ' + r['unit'] if r['unit'] else ''} "
              f"({'≤' if r['bound'] == 'at most' else '≥'} {r['limit']:g})"
              for r in rows if r["bench"] == bench and r["corner"] == corner and not r["met"]
              and r.get("fin_ghz") == fin_ghz]
    return "; ".join(missed) or "none"


def figure(value: float, digits: str) -> str:
    return "—" if math.isnan(value) else f"{value:{digits}}"


def lock_table(figures: dict, rows: list) -> list:
    out = ["", "The lock bench runs at each crossing at 0.5 GHz, at the two handovers that "
           "`design/bands.toml` gives the crossing's process and at 3 GHz, with the band "
           "settings of that process, one run for each point (`signoff sim "
           f"{WHOLE_CONFIG} lock --schematic --corner NAME --at fin=F`). At a handover both "
           "adjacent settings run, and the point is locked only when both lock. The supply "
           "current, period error and phase spread are then the greater of the two. Each run "
           "starts from the operating point with the time-zero check of the iq bench, and the "
           "figures of a run that fails come from its own log.", "",
           "| crossing | fin (GHz) | Vcnt (V) | locked | supply current (µA) | "
           "period error (%) | phase spread (°) | rows missed | not locked or failed |",
           "|---|---|---|---|---|---|---|---|---|"]
    for corner in crossings.WHOLE_CROSSINGS:
        for p in figures["lock", corner]:
            locked = "—" if math.isnan(p["locked"]) else "yes" if p["locked"] == 1 else "no"
            settings = ", ".join(f"{v:.3f}" for v in p["settings_v"]) or "—"
            if p["verdict"] == "ran":
                missed, note = missed_rows(rows, "lock", corner, p["fin_ghz"]), p["unlocked"]
            else:
                missed, note = "not judged", f"failed: {p['verdict']}"
            out.append(f"| {corner} | {p['fin_ghz']:g} | {settings} | {locked} | "
                       f"{figure(p['idd_ua'], '.1f')} | {figure(p['period_err_pct'], '.3g')} | "
                       f"{figure(p['phase_pp_deg'], '.3g')} | {missed} | {note or '—'} |")
    return out


def whole(path: Path = WHOLE) -> list:
    made, figures, rows = read_prescaler(path)
    out = ["## Whole prescaler with its own bias", "",
           "The whole prescaler's schematic, with its own bias, clock level shift and "
           "start-up, runs its freerun, startup, iq and lock benches at each crossing "
           f"(`signoff sim {WHOLE_CONFIG} BENCH --schematic --corner NAME`). The freerun "
           "bench sweeps Vcnt over 13 points from 0 V to the supply, and the startup bench "
           "ramps VDD from 0 V over 1 µs and compares the supply current and the bias nets "
           "with the values the sizing expects at the crossing. The rows are those of the "
           "prescaler's configuration. The figures come from one run: "
           f"{made}.", "",
           "| crossing | oscillating points | fmin (GHz) | fmax (GHz) | span | "
           "idd max (µA) | idd spread (%) | clock gate drift (mV) | rows missed |",
           "|---|---|---|---|---|---|---|---|---|"]
    for corner in crossings.WHOLE_CROSSINGS:
        f = figures["freerun", corner]
        out.append(f"| {corner} | {f['osc_points']:g} of 13 | {f['fmin_ghz']:.3f} | "
                   f"{f['fmax_ghz']:.3f} | {f['span']:.2f} | {f['idd_max_ua']:.1f} | "
                   f"{f['idd_spread_pct']:.2f} | {f['ck_drift_mv']:.2f} | "
                   f"{missed_rows(rows, 'freerun', corner)} |")
    out += ["", "| crossing | figure | simulated | expected | error (%) |",
            "|---|---|---|---|---|"]
    labels = (("idd", "supply current (µA)", "ua"), ("vb1", "VB1 (V)", "v"),
              ("vb2", "VB2 (V)", "v"), ("vgref", "reference gate (V)", "v"))
    for corner in crossings.WHOLE_CROSSINGS:
        f = figures["startup", corner]
        for name, label, unit in labels:
            digits = 1 if unit == "ua" else 4
            out.append(f"| {corner} | {label} | {f[f'{name}_{unit}']:.{digits}f} | "
                       f"{f[f'expected_{name}_{unit}']:.{digits}f} | "
                       f"{f[f'{name}_err_pct']:.2f} |")
    out += ["", "| crossing | startup rows missed |", "|---|---|"]
    out += [f"| {corner} | {missed_rows(rows, 'startup', corner)} |"
            for corner in crossings.WHOLE_CROSSINGS]

    out += ["", "The iq bench runs at 2 GHz input from the operating point, with the Vcnt of the "
            "band setting of the same process at 2 GHz (`design/bands.toml`). A run whose supply "
            "current or reference gate at time zero lies more than "
            f"{lockrun.TIME_ZERO_PCT:g}% off the value of `thalcml.startup` (the time-zero "
            "check's bound between the running bias and the dead reference), or that does not "
            "lock, fails, and its figures come from its own log.", "",
            "| crossing | Vcnt (V) | I/Q error (°) | supply current (µA) | at time zero, "
            "supply current (µA) | off (%) | at time zero, reference gate (V) | off (%) | run |",
            "|---|---|---|---|---|---|---|---|---|"]
    for corner in crossings.WHOLE_CROSSINGS:
        f = figures["iq", corner]
        error = "—" if math.isnan(f["error_deg"]) else f"{f['error_deg']:.3f}"
        run = f["verdict"] if f["verdict"] != "ran" else \
            f"ran, {missed_rows(rows, 'iq', corner)} missed"
        out.append(f"| {corner} | {f['vcnt_v']:.3f} | {error} | {f['idd_ua']:.1f} | "
                   f"{f['idd0_ua']:.1f} | {f['idd0_err_pct']:.1f} | {f['vgref0_v']:.4f} | "
                   f"{f['vgref0_err_pct']:.1f} | {run} |")
    return out + lock_table(figures, rows)


def report(whole_path: Path = WHOLE) -> str:
    run_primitives, rows = read_primitives()
    prescaler = closure.read(PRESCALER)
    run_prescaler = next((r.run.split(" (")[0] for r in prescaler), "")
    out = ["<!-- generated by python -m thalcml crossings report -->", "# Crossings", "",
           "The locked corners pair slow devices with low supply and high temperature, and "
           "fast devices with high supply and low temperature. The shortest bench of each "
           "block also runs once at the crossings those ranges allow, outside CI. The whole "
           "prescaler runs at each crossing of supply and temperature of each process, with "
           "the process's own resistor and capacitor skews, and at the two crossings of "
           "passives against transistors.", "",
           "| crossing | process | vdd | temp | res, cap | benches |",
           "|---|---|---|---|---|---|"]
    for name in crossings.WHOLE_CROSSINGS:
        c = spice.CORNERS[name]
        benches = "primitives, prescaler" if name in CROSSINGS else "prescaler"
        out.append(f"| {name} | {c.process} | {c.vdd:g} V | {c.temp:g} °C | {c.res} | "
                   f"{benches} |")
    out += ["", "## Primitives", "",
            "Each primitive bench of `signoff/primitives.toml` runs on the extracted test cells "
            "at each crossing (`signoff sim signoff/crossings.toml BENCH --corner NAME`). The "
            f"figures come from one run: {run_primitives}.", "",
            "| bench | crossing | row | worst value | limit | met |", "|---|---|---|---|---|---|"]
    for r in rows:
        bound = "≤" if r["bound"] == "at most" else "≥"
        out.append(f"| {r['bench']} | {r['corner']} | {r['row']} | {r['value']:g} {r['unit']} | "
                   f"{bound} {r['limit']:g} | {'yes' if r['met'] else 'no'} |")
    out += ["", "## Sizing closure with bench-held tails", "",
            "The prescaler's schematic runs its free-run bench at x_min and x_max, its lock "
            "bench at x_max over inputs from 2.6 to 4.0 GHz and the operating point of one "
            "clock phase, with the tails and the clock bias held by the bench at the current "
            "the kept reference gives at each corner, beside the locked corners. The figures "
            f"come from one run: {run_prescaler}.", "",
            "| corner | f at x_min (GHz) | f at x_max (GHz) | span over x_min..x_max | "
            "current (µA) | swing at 3 GHz (mVpp) | misses |", "|---|---|---|---|---|---|---|"]
    for row in prescaler:
        span = row.f_x_max_ghz / row.f_x_min_ghz if row.f_x_min_ghz and row.f_x_max_ghz else 0
        misses = "; ".join(row.misses()) or "none"
        out.append(f"| {row.corner} | {row.f_x_min_ghz:.3f} | {row.f_x_max_ghz:.3f} | "
                   f"{span:.2f} | {row.current_ua:.1f} | {row.swing_mvpp:.1f} | {misses} |")
    out += [""] + whole(whole_path)
    return "\n".join(out) + "\n"
