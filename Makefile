# gimsize: netlists, layout, sign-off and tests

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

BLOCKS := two_stage_opamp
BENCHES := $(basename $(notdir $(wildcard benches/*.sch)))
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists layout signoff test clean oppoints

all: netlists layout signoff

# netlists
netlists: $(BLOCKS:%=build/netlist/%.spice) $(BENCHES:%=build/benches/%.spice)

build/netlist/%.spice: design/%.sch design/%.sym xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.tmp.spice $<
	mv build/netlist/$*.tmp.spice $@

build/benches/%.spice: benches/%.sch scripts/bench_deck.tcl $(BLOCKS:%=design/%.sym) $(BLOCKS:%=design/%.sch) xschemrc
	@mkdir -p build/benches/template $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o build/benches/template -N $*.spice $<
	tclsh scripts/bench_deck.tcl build/benches/template/$*.spice $@

# layout
layout: $(BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/*.py build/netlist/%.spice
	@mkdir -p build/gds build/lef
	klayout -zz -rd netlist=build/netlist/$*.spice -rd gds=$@ -rd lef=build/lef/$*.lef -r $<

# sign-off
signoff: netlists layout
	@for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done

# tests: the Python ones run in a virtual environment with pytest and NumPy
test: netlists build/venv/ready
	bash tests/run

build/venv/ready:
	python3 -m venv build/venv
	build/venv/bin/pip install -q pytest numpy
	touch $@

clean:
	rm -rf build

# operating points for the hand sizing
oppoints: build/netlist/two_stage_opamp.spice
	sizing/corners.sh sizing/two_stage_opamp_op.spice build/sizing
	sizing/corners.sh sizing/two_stage_opamp_output.spice build/sizing
