# Everything made goes to build/. The first target that needs Python makes build/venv.
SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PDK := ihp-sg13g2

.PHONY: all venv primitives layout netlists klvs schematics ringcheck rulecheck signoff areas areaplan freerun reports crossings budget pytest test clean

all: signoff

$(VENV)/installed: pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

venv: $(VENV)/installed

# Magic Tcl, xschem symbol and schematic, and the area report of every primitive test cell
primitives: venv
	$(PYTHON) -m thalcml primitives

layout: primitives
	$(PYTHON) -m thalcml layout

# the simulation netlist and the LVS netlist of every test cell
netlists: primitives
	$(PYTHON) -m thalcml netlists

# the SCL latch, the MS-DFF, the bias, the clock level shift and the prescaler top, netlisted
# from their schematics in xschem/
schematics: venv
	$(PYTHON) -m thalcml schematics

# the kit's KLayout LVS deck on every test cell, a run folder a cell in build/klvs
klvs: layout netlists
	$(PYTHON) -m thalcml klvs

# every device's guard ring present and closed, on every built GDS
ringcheck: layout
	$(PYTHON) -m thalcml.ringcheck build/gds/*.gds

# LU.b and the wide-line spaces as "SG13G2 Layout Rules" words them, on every built GDS
rulecheck: layout
	$(PYTHON) -m thalcml.rulecheck build/gds/*.gds

# Only a last line of SIGNOFF PASS is signed off.
signoff: layout netlists schematics
	signoff run signoff/primitives.toml
	signoff run signoff/prescaler.toml

# each generator's own area against the area signoff measured on the GDS
areas: venv
	$(PYTHON) -m thalcml.areas build/area.tsv build/signoff/primitives/report.json

# the area plan of the drawn prescaler: each device group from its generator, and the block
areaplan: schematics
	$(PYTHON) -m thalcml.areaplan

# the free-run bench on the MS-DFF schematic at tt, ss and ff, 13 steering points each
freerun: schematics
	$(PYTHON) -m thalcml bench freerun

# doc/freerun_results.toml, doc/eq4.md, the closure attempts, the whole prescaler's records
# and doc/sizing.md from one run, and doc/crossings.md from them; commit first, because each
# names its commit
reports: schematics
	$(PYTHON) -m thalcml bench freerun --record
	$(PYTHON) -m thalcml bench closure --reference replica --corners tt,ss,ff --record
	$(PYTHON) -m thalcml bench closure --reference ptat --corners tt,ss,ff --record
	$(PYTHON) -m thalcml bench closure --record
	$(PYTHON) -m thalcml prescaler eq4 --record
	$(PYTHON) -m thalcml prescaler headroom --record
	$(PYTHON) -m thalcml prescaler spread --record
	$(PYTHON) -m thalcml sizing
	$(PYTHON) -m thalcml crossings report

# the primitive benches and the whole prescaler's freerun and startup benches at the four
# crossings, once, outside CI: doc/crossings.md; commit first, because each record names its commit
crossings: layout netlists schematics
	$(PYTHON) -m thalcml crossings run
	$(PYTHON) -m thalcml crossings prescaler

# seconds a step of a lock-type transient on the whole prescaler, plain and with fingers split,
# and the RC factor of a pair cell's extraction: one run at a time on one core, outside CI
budget: schematics layout netlists
	signoff run signoff/primitives.toml --only pex -j 2
	taskset -c 0 $(PYTHON) -m thalcml.budget lock
	taskset -c 0 $(PYTHON) -m thalcml.budget pair

pytest: venv schematics
	$(PYTHON) -m pytest -q

test: pytest klvs ringcheck rulecheck signoff areas freerun

clean:
	rm -rf build
