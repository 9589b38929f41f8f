# thalcml

Layout primitives for the IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, rppd,
ptap and ntap rings): each a Python generator that writes Magic Tcl, an xschem symbol and
schematic, and its own area. The proving blocks are a voltage-controlled divide-by-2 SCL
prescaler and, later, a CML ring VCO. The kit is the one under `$PDK_ROOT/ihp-sg13g2`.

## On a fresh machine

    make signoff      # generate every primitive test cell, lay it out, netlist it, sign it
                      # off, and sign off the prescaler (its schematic until it is laid out)
    make test         # pytest, the kit's LVS deck, the guard-ring and rule checks, signoff,
                      # the areas, the free-run bench of the MS-DFF schematic

The first target that needs Python makes `build/venv` with the package and its test extra,
so these two commands do all the set-up. They need Python 3.11 with venv, make, and on PATH
magic, netgen, klayout, xschem, ngspice, openvaf and `signoff`, with `PDK_ROOT` naming the
folder that holds the kit.

The project needs the tool `signoff` (`signoff help`), which judges DRC, LVS, extraction,
the specification's rows and the lock. **Only a last line of SIGNOFF PASS is signed off.**
SIGNOFF OPEN means every failing item is on `signoff/pending`, the one list of what is not
met or not built yet; it is not a sign-off.

## CI

`bash .ci/run` installs the Debian packages it uses, runs `make test` from an empty HOME with
nothing of the project installed before it, prints `signoff/pending`, and ends with its time
and core count. CI must end within 60 minutes on 2 cores, so the transients of every
configuration are planned at about 100 CPU-minutes and the rest of CI at under 5 minutes.

## Layout

| path | what |
|---|---|
| `thalcml/`: primitives | layout rules (`rules`), the cell model (`cell`), the MOS atom (`devices`), `primitives/` (pair, mirror, load, ring), the test cells (`testcells`) |
| `thalcml/`: writers | Magic Tcl and Magic runs (`magic`), xschem symbols, schematics and netlists (`xschem`), GDS layers (`gds`), EXTBlock over rppd (`extblock`), file helpers (`files`) |
| `thalcml/`: checks | guard rings (`ringcheck`), LU.b and the wide-line spaces (`rulecheck`), the kit's LVS deck (`klvs`), generator against signoff areas (`areas`) |
| `thalcml/`: design | the sizing from equation (4) and the kept sizes (`sizing`), the startup values (`startup`), the device characterisation (`devchar`); imports no runner, report or command |
| `thalcml/`: runners and measures | corners and ngspice runs (`spice`), the free-run and lock measures (`measure`), the I/Q error (`iq`), the band rule and its calibration runs (`bands`), the lock-type run that the iq and lock benches share (`lockrun`), the tt lock characterisation (`lockchar`), the MS-DFF free-run, lock and closure runs (`bench`), the whole-prescaler runs (`prescaler`), the prescaler's free-run points (`freerun_points`), the closure record (`closure`), the crossing runs (`crossings`), dice with mismatch calibrated as a die is (`dice`), the compute budget (`budget`) |
| `thalcml/`: reports | `reports/` with one module a report (`sizing`, `eq4`, `crossings`) |
| `thalcml/`: commands | `__main__`, the entry of the flow's steps and of the commands that end in a report (`python -m thalcml primitives\|layout\|netlists\|klvs\|schematics\|sizing\|bench\|prescaler\|crossings`), and `commands`, which runs the last four and is imported by `__main__` alone; `tests/test_layers.py` checks on the import graph that the imports hold no circle and that no module imports one of a higher layer |
| `xschem/` | hand schematics and symbols of the SCL latch (`scl_latch`), the MS-DFF (`msdff`), the bias (`bias`), the clock level shift (`clock_shift`) and the prescaler top (`prescaler`), drawn with the kit's symbols; `make schematics` netlists them into `build/netlist/` |
| `benches/` | ngspice decks that signoff runs: `pairs.sp` (drain capacitance of each pair), `mirrors.sp` (ratio error of each mirror output), `loads.sp` with `loads_post.py` (each rppd strip against the generator's prediction); `freerun.sp`, run point by point by `python -m thalcml bench freerun`; `prescaler_freerun.sp` with `prescaler_freerun_post.py` (the whole prescaler free-running at 13 Vcnt points from power-up); `prescaler_startup.sp` with `prescaler_startup_post.py` (supply current and bias nets after a 1 µs supply ramp, against `thalcml.startup`); `prescaler_lock.sp`, the lock-type deck from the operating point that the commands `prescaler_iq.py` (the I/Q error and the supply current at 2 GHz, once for each corner and mismatch sample) and `prescaler_lock.py` (lock at each grid point with the band's setting) run |
| `design/` | `sizes.toml`, the kept sizes that the schematics follow (`python -m thalcml sizing`); `devchar/` and `startup/`, the device characterisations that `sizing` and `startup` read (`python -m thalcml.devchar`, `python -m thalcml.startup`); `bands.toml`, the three Vcnt settings and two handovers of each process from its calibration at 1.2 V and 27 °C, and `lockchar.toml`, the tt lock characterisation that the band rule reads (`python -m thalcml.bands`, `python -m thalcml.lockchar`) |
| `signoff/` | `primitives.toml`, `prescaler.toml` (the prescaler, on its schematic until the layout exists), `crossings.toml` (the primitive benches at the four crossings of the plan), `prescaler_crossings.toml` (the prescaler's benches at those four and at the crossings of supply and temperature of each process), the locked `*.limits.toml`, `pending` |
| `tests/` | pytest; `faults/` holds the planted faults (deliberate test bugs) |
| `doc/` | `primitives.md` (the test cells and their figures), `rulecheck.md` (LU.b and the wide-line spaces, against the kit's deck), `crossings.md` (from `make crossings` and `make reports`) with its records `crossings_primitives.toml` and `crossings_prescaler.toml` (from `make crossings`), `design_review.rst` (the review table), `prescaler.md` (the top, bias and clock level shift with their figures), `budget.md` (the compute budget of CI), and from `make reports`: `sizing.md` (with the closure table), `eq4.md`, `crossings.md`, `freerun_results.toml`, `closure_*.toml` |
| `build/` | everything generated, never committed |
