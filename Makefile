# CANARD: build every cell from the design file, check it, sign it off.
#   make            layouts, schematics and the project's own layout check
#   make signoff    the main job: all of the above, then signoff run on both configurations
#   make test       the project's tests
PYTHON ?= python3
SPEC ?= spec/stage.toml
CANARD = $(PYTHON) -m canard
CELLS = cap_array

GDS = $(CELLS:%=build/gds/%.gds)
NETLISTS = $(CELLS:%=build/netlist/%.spice)
LAYOUT_SRC = $(wildcard canard/*.py canard/layout/*.py)

.PHONY: all layout netlist check signoff signoff-stage signoff-regfile test clean
all: layout netlist check

layout: $(GDS)
build/gds/%.gds: $(SPEC) $(LAYOUT_SRC)
	$(CANARD) layout --cell $* --spec $(SPEC) --out $@

netlist: $(NETLISTS)
build/netlist/%.spice: $(SPEC) canard/netlist.py canard/params.py
	$(CANARD) netlist --cell $* --spec $(SPEC) --out $@

check: layout netlist
	$(CANARD) check --cell cap_array

signoff: all signoff-stage signoff-regfile
signoff-stage: layout netlist
	signoff run signoff/stage.toml
signoff-regfile:
	signoff run signoff/regfile.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
