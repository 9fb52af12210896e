# CANARD: build every cell from the design file, check it, sign it off.
#   make            gm/ID tables, the sizing model, layouts, schematics and the project's own layout check
#   make signoff    the main job: all of the above, then signoff run on both configurations
#   make test       the project's tests (they read the gm/ID tables, which it builds first)
#   make docs       copies the generated gm/ID and sizing pages and the gm/ID plots into doc/
PYTHON ?= python3
SPEC ?= spec/stage.toml
CANARD = $(PYTHON) -m canard
CELLS = cap_array

CORNERS = tt ss_hot ff_cold sf fs
DEVICES = sg13_lv_nmos sg13_lv_pmos
GMID = $(foreach corner,$(CORNERS),$(foreach device,$(DEVICES),build/gmid/$(corner)/$(device).npz))
GMID_SRC = canard/gmid/sweep.py canard/spice.py signoff/stage.limits.toml \
	$(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/*MOSlv.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/*moslv_*.lib)
GMID_DOC = build/gmid/doc/gmid_figures.md

SIZING = build/sizing/stage.json
SIZING_PAGE = build/sizing/sizing.md
SIZING_SRC = $(wildcard canard/sizing/*.py) canard/gmid/table.py canard/params.py canard/layout/kit.py \
	$(SPEC) signoff/stage.limits.toml $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/*CAP.lib \
	$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod*.lib)

GDS = $(CELLS:%=build/gds/%.gds)
NETLISTS = $(CELLS:%=build/netlist/%.spice)
LAYOUT_SRC = $(wildcard canard/*.py canard/layout/*.py)

.PHONY: all gmid gmid-doc size docs layout netlist check signoff signoff-stage signoff-regfile test clean
all: gmid size layout netlist check

gmid: $(GMID)
$(GMID) &: $(GMID_SRC)
	$(CANARD) gmid build

gmid-doc: $(GMID_DOC)
$(GMID_DOC): $(GMID) canard/gmid/doc.py canard/gmid/table.py
	$(CANARD) gmid doc

size: $(SIZING)
$(SIZING) $(SIZING_PAGE) &: $(SIZING_SRC) $(GMID)
	$(CANARD) size --spec $(SPEC) --out build/sizing

docs: gmid-doc size
	cp $(GMID_DOC) $(SIZING_PAGE) $(foreach corner,tt ss_hot ff_cold,build/gmid/doc/gmid_$(corner).png) doc/

layout: $(GDS)
build/gds/%.gds: $(SIZING) $(LAYOUT_SRC)
	$(CANARD) layout --cell $* --sizing $(SIZING) --out $@

netlist: $(NETLISTS)
build/netlist/%.spice: $(SIZING) canard/netlist.py canard/params.py
	$(CANARD) netlist --cell $* --sizing $(SIZING) --out $@

check: layout netlist
	$(CANARD) check --cell cap_array

signoff: all signoff-stage signoff-regfile
signoff-stage: layout netlist gmid-doc size
	signoff run signoff/stage.toml
signoff-regfile:
	signoff run signoff/regfile.toml

test: $(GMID)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
