# gimsize: netlists, layout, sign-off and tests

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

BLOCKS := two_stage_opamp autozero_amp
# blocks with a layout; the auto-zeroed amplifier is signed off on its schematic until it has one
LAYOUTS := two_stage_opamp
CELLS := $(wildcard design/*.sch design/*.sym)
BENCHES := $(patsubst benches/%.sch,%,$(foreach block,$(BLOCKS),$(wildcard benches/$(block)/*.sch)))
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all tables sizing sizing-check netlists layout antenna signoff check test clean oppoints plain

all: tables sizing netlists layout antenna signoff

# gm/ID tables that sizing reads; a table that matches the models is kept
JOBS ?= $(shell nproc)
tables:
	bin/gimsize --jobs $(JOBS) tables --sizing

# sizing from the tables, and the committed schematics against a fresh sizing
sizing: tables
	@for block in $(BLOCKS); do bin/gimsize size specs/$$block.tcl || exit 1; done

sizing-check: tables
	@for block in $(BLOCKS); do bin/gimsize check specs/$$block.tcl || exit 1; done

# netlists
netlists: $(BLOCKS:%=build/netlist/%.spice) $(BENCHES:%=build/benches/%.spice)

build/netlist/%.spice: design/%.sch design/%.sym $(CELLS) xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.tmp.spice $<
	mv build/netlist/$*.tmp.spice $@

# benches by block: benches/BLOCK/BENCH.sch gives build/benches/BLOCK/BENCH.spice
build/benches/%.spice: benches/%.sch scripts/bench_deck.tcl $(CELLS) xschemrc
	@mkdir -p $(dir build/templates/$*) $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o $(dir build/templates/$*) -N $(notdir $*).spice $<
	tclsh scripts/bench_deck.tcl build/templates/$*.spice $@

# layout
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/*.py build/netlist/%.spice
	@mkdir -p build/gds build/lef
	klayout -zz -rd netlist=build/netlist/$*.spice -rd gds=$@ -rd lef=build/lef/$*.lef -r $<

# antenna rules of the kit's deck on every block, one run folder each
antenna: layout
	@status=0; for block in $(LAYOUTS); do python3 checks/antenna.py build/gds/$$block.gds build/antenna/$$block || status=1; done; exit $$status

# sign-off
signoff: netlists layout
	@for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done

# Own checks of what signoff does not judge; the predictions need the sign-off's figures. The leakage
# points run in make test, where two PMOS points are listed misses.
check: tables sizing build/venv/ready
	build/venv/bin/python checks/tables.py
	build/venv/bin/python checks/lookups.py draw
	build/venv/bin/python checks/predict.py
	build/venv/bin/python checks/autozero.py

# the auto-zeroed core's Vout(1) and B against ngspice
autozero-check: build/venv/ready
	build/venv/bin/python checks/autozero.py

# tests: the Python ones run in a virtual environment with pytest and NumPy
test: netlists layout tables build/venv/ready
	bash tests/run

build/venv/ready:
	python3 -m venv build/venv
	build/venv/bin/pip install -q pytest numpy
	touch $@

# one plain ngspice run of a bench at tt, with the seed given here
BLOCK ?= two_stage_opamp
SEED ?= 1
plain:
	@test -n "$(BENCH)" || { echo "usage: make plain BENCH=NAME [BLOCK=$(BLOCK)] [SEED=$(SEED)]"; exit 2; }
	$(MAKE) build/benches/$(BLOCK)/$(BENCH).spice
	scripts/plain.sh build/benches/$(BLOCK)/$(BENCH).spice build/plain/$(BLOCK)/$(BENCH)_$(SEED) $(SEED)

clean:
	rm -rf build

# operating points for the hand sizing
oppoints: build/netlist/two_stage_opamp.spice
	sizing/corners.sh sizing/two_stage_opamp_op.spice build/sizing
	sizing/corners.sh sizing/two_stage_opamp_output.spice build/sizing
