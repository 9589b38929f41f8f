# thalcml

Layout primitives for the IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, rppd,
ptap and ntap rings): each a Python generator that writes Magic Tcl, an xschem symbol and
schematic, and its own area. The proving blocks are a voltage-controlled divide-by-2 SCL
prescaler and, later, a CML ring VCO. The kit is the one under `$PDK_ROOT/ihp-sg13g2`.

## On a fresh machine

    make signoff      # generate every primitive test cell, lay it out, netlist it, sign it off
    make test         # the tests: pytest, then the generators, then signoff

`bash .ci/run` does the second in a venv, from an empty HOME, and prints the open list.

The project needs the tool `signoff` (`signoff help`), which judges DRC, LVS, extraction,
the specification's rows and the lock. **Only a last line of SIGNOFF PASS is signed off.**
SIGNOFF OPEN means every failing item is on `signoff/pending`, the one list of what is not
met or not built yet; it is not a sign-off.

Also needed on PATH: magic, netgen, klayout, xschem, ngspice, openvaf, make, python3 (3.11).

## Layout

| path | what |
|---|---|
| `thalcml/` | rules, cell model, the MOS atom (`devices`), `primitives/` (pair, ring), Magic and xschem writers, `__main__` (`python -m thalcml primitives|layout|netlists`) |
| `signoff/` | `primitives.toml`, the locked `*.limits.toml`, `pending` |
| `tests/` | pytest |
| `docs/review.md` | the review table: each design-review finding and what shows it |
| `build/` | everything generated; never committed |
