# thalcml: the verbs a designer types. Everything made goes to build/.
PYTHON ?= python3
export PDK := ihp-sg13g2

.PHONY: all primitives layout netlists signoff pytest test clean

all: signoff

# Generate every primitive test cell: Magic Tcl, xschem symbol and schematic, area report.
primitives:
	$(PYTHON) -m thalcml primitives

# Magic draws each cell from its Tcl and writes build/mag and build/gds.
layout: primitives
	$(PYTHON) -m thalcml layout

# xschem netlists each cell's schematic into build/netlist.
netlists: primitives
	$(PYTHON) -m thalcml netlists

# The project's sign-off: only a last line of SIGNOFF PASS is signed off.
signoff: layout netlists
	signoff run signoff/primitives.toml

pytest:
	$(PYTHON) -m pytest -q

# The README's test command: the tests, then the generators, then sign-off.
test: pytest signoff

clean:
	rm -rf build
