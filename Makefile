PYTHON ?= python3
SPEC ?= spec/stage.toml
CANARD = $(PYTHON) -m canard
CELLS = cap_array cmp_bank
CONFIGS = stage regfile
# signoff plants faults in a copy and runs make there; the caller's variables must not reach it
SIGNOFF = env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u SPEC signoff
STAMP = build/design.stamp

.DELETE_ON_ERROR:

CORNERS = tt ss_hot ff_cold sf fs
DEVICES = sg13_lv_nmos sg13_lv_pmos
GMID = $(foreach corner,$(CORNERS),$(foreach device,$(DEVICES),build/gmid/$(corner)/$(device).npz))
GMID_SRC = canard/gmid/sweep.py canard/spice.py signoff/stage.limits.toml \
	$(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/*MOSlv.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/*moslv_*.lib)
GMID_DOC = build/gmid/doc/gmid_figures.md

SIZING = build/sizing/stage.json
SIZING_PAGE = build/sizing/sizing.md
SIZING_SRC = $(wildcard canard/sizing/*.py) canard/gmid/table.py canard/params.py canard/layout/kit.py \
	$(STAMP) signoff/stage.limits.toml $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/*CAP.lib \
	$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod*.lib)

GDS = $(CELLS:%=build/gds/%.gds)
NETLISTS = $(CELLS:%=build/netlist/%.spice)
# drawn as a schematic only until its layout is built
SCHEMATICS = build/netlist/opamp.spice build/netlist/qlogic.spice build/netlist/stage.spice
LAYOUT_SRC = $(wildcard canard/*.py canard/layout/*.py)

.PHONY: all gmid gmid-doc size docs transfer layout netlist check signoff signoff-stage signoff-regfile test clean FORCE
all: gmid size layout netlist check

# design file's path and sha256; a new one removes every view built from the old
$(STAMP): FORCE
	@test -f '$(SPEC)' || { echo "make: design file $(SPEC) not found (SPEC=$(SPEC))" >&2; exit 1; }
	@mkdir -p $(@D)
	@stamp="$$(realpath --relative-to=. '$(SPEC)') sha256:$$(sha256sum < '$(SPEC)' | cut -c1-64)"; \
	if [ "$$(cat $@ 2>/dev/null)" != "$$stamp" ]; then \
	  rm -rf $(SIZING) $(SIZING_PAGE) $(GDS) $(NETLISTS) $(SCHEMATICS) $(CONFIGS:%=build/signoff/%) || exit 1; \
	  { echo "$$stamp" > $@; } 2>/dev/null || { echo "make: cannot write $@" >&2; exit 1; }; \
	  echo "design file $$stamp"; fi

gmid: $(GMID)
$(GMID) &: $(GMID_SRC)
	$(CANARD) gmid build

gmid-doc: $(GMID_DOC)
$(GMID_DOC): $(GMID) canard/gmid/doc.py canard/gmid/table.py
	$(CANARD) gmid doc

size: $(SIZING)
$(SIZING) $(SIZING_PAGE) &: $(SIZING_SRC) $(GMID)
	rm -f $(SIZING) $(SIZING_PAGE) $(GDS) $(NETLISTS) $(SCHEMATICS)
	$(CANARD) size --spec $(SPEC) --out build/sizing

# the stage's transfer sweep on its schematic at tt and ss_hot (about 10 minutes of one core each)
TRANSFER = $(foreach corner,tt ss_hot,build/transfer/$(corner)_sequence/transfer.tsv)
transfer: $(TRANSFER)
build/transfer/%_sequence/transfer.tsv: build/netlist/stage.spice benches/stage_transfer.py benches/stage_transfer.sp
	$(PYTHON) benches/stage_transfer.py --corner $* --run sequence

docs: gmid-doc size $(TRANSFER)
	cp $(GMID_DOC) $(SIZING_PAGE) $(foreach corner,tt ss_hot ff_cold,build/gmid/doc/gmid_$(corner).png) doc/
	$(PYTHON) benches/stage_transfer_plot.py $(foreach corner,tt ss_hot,$(corner)=build/transfer/$(corner)_sequence/transfer.tsv) \
	  --sizing $(SIZING) --out doc/stage_transfer.png

layout: $(GDS)
build/gds/%.gds: $(SIZING) $(STAMP) $(LAYOUT_SRC)
	rm -f $@
	$(CANARD) layout --cell $* --sizing $(SIZING) --out $@

netlist: $(NETLISTS) $(SCHEMATICS)
build/netlist/%.spice: $(SIZING) $(STAMP) canard/netlist.py canard/params.py
	rm -f $@
	$(CANARD) netlist --cell $* --sizing $(SIZING) --out $@

check: layout netlist
	for cell in $(CELLS); do $(CANARD) check --cell $$cell || exit 1; done

signoff: all gmid-doc
	@rc=0; for config in $(CONFIGS); do \
	  { $(SIGNOFF) run signoff/$$config.toml; echo $$? > build/signoff-$$config.rc; } 2>&1 | tee build/signoff-$$config.out; \
	  [ "$$(cat build/signoff-$$config.rc)" = 0 ] || rc=1; \
	done; \
	echo "== make signoff: the verdict of each configuration"; \
	for config in $(CONFIGS); do echo "$$config: $$(tail -n 1 build/signoff-$$config.out)"; done; \
	exit $$rc
signoff-stage: layout netlist gmid-doc size
	$(SIGNOFF) run signoff/stage.toml
signoff-regfile:
	$(SIGNOFF) run signoff/regfile.toml

# one worker a core; a module's tests stay on one worker, so its module fixtures are built once
test: $(GMID)
	$(PYTHON) -m pytest -q -n $$(nproc) --dist loadscope tests

clean:
	rm -rf build
