# SHURI build and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
export PDK_ROOT

LEAVES := $(basename $(notdir $(wildcard design/xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))
RTL := rtl/readout_ctrl.sv
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist logic pytest signoff pending test readout trim offset-case clean

all: netlist logic

netlist: $(NETLISTS)

# redraw every leaf schematic from its source in design/leaves
.PHONY: schematics
schematics:
	$(PYTHON) tools/leaf_schematic.py

# netlist one leaf as a subcircuit
build/netlist/%.spice: design/xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/netlist $< > build/netlist/$*.log 2>&1 || (cat build/netlist/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "xschem wrote no subcircuit $* into $@"; exit 1)

# compile the logic as the benches run it
logic: build/logic/readout.vvp

build/logic/readout.vvp: $(RTL) benches/readout_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ benches/readout_cosim.sv $(RTL)

pytest:
	$(PYTHON) -m pytest -v tests

# run every configuration, then print what is still open; only SIGNOFF PASS is signed off
signoff: netlist logic
	@status=0; for config in $(SIGNED); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

pending:
	@cat signoff/pending

test: netlist logic pytest signoff

readout: netlist
	signoff sim benches/tools.toml readout --corner tt

trim: netlist
	signoff sim benches/tools.toml trim --corner tt

offset-case: netlist
	signoff sim benches/tools.toml offset_case --corner tt

clean:
	rm -rf build
