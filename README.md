# thalcml

Layout primitives for the IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, rppd,
ptap and ntap rings): each a Python generator that writes Magic Tcl, an xschem symbol and
schematic, and its own area. The proving blocks are a voltage-controlled divide-by-2 SCL
prescaler and, later, a CML ring VCO. The kit is the one under `$PDK_ROOT/ihp-sg13g2`.

## On a fresh machine

    make signoff      # generate every primitive test cell, lay it out, netlist it, sign it off
    make test         # pytest, the kit's LVS deck, the guard-ring check, signoff, the areas,
                      # the free-run bench of the MS-DFF schematic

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
| `thalcml/` | rules, cell model, the MOS atom (`devices`), `primitives/` (pair, mirror, load, ring), Magic and xschem writers, EXTBlock over rppd (`extblock`), the kit's LVS deck (`klvs`), the guard-ring check (`ringcheck`), the area comparison (`areas`), `__main__` (`python -m thalcml primitives\|layout\|netlists\|klvs\|schematics`); the simulation runner (`spice`), the free-run measure (`measure`), the device characterisation (`devchar`), the sizing from equation (4) (`sizing`), the free-run bench (`bench`) |
| `xschem/` | hand schematics and symbols of the SCL latch (`scl_latch`) and the MS-DFF (`msdff`), drawn with the kit's symbols; `make schematics` netlists them into `build/netlist/` |
| `benches/` | ngspice decks that signoff runs: `pairs.sp` (drain capacitance of each pair), `mirrors.sp` (ratio error of each mirror output), `loads.sp` with `loads_post.py` (each rppd strip against the generator's prediction); `freerun.sp`, run point by point by `python -m thalcml.bench freerun` |
| `signoff/` | `primitives.toml`, the locked `*.limits.toml`, `pending` |
| `tests/` | pytest; `faults/` holds the planted faults (deliberate test bugs), `fixtures/devchar/` the device characterisation that the sizing reads |
| `doc/` | `primitives.md` (the test cells and their figures), `design_review.rst` (the review table), and from `make reports`: `sizing.md`, `eq4.md`, `freerun_results.toml` |
| `build/` | everything generated, never committed |
