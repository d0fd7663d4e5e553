# Abetrim build and test

SHELL := /bin/bash
XSCHEMRC := xschem/xschemrc
CELLS := ota1 ota2 trim_ladder trim_mirror sc1 sc2 latch clockgen bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlists logic modulator clock-timing test unit-test signoff pending schematics flow clean

all: build modulator

build: netlists logic

netlists: $(NETLISTS)

include rtl/logic.mk

# Netlist each leaf as a subcircuit; xschem needs ~/.xschem even with an empty HOME
build/netlist/%.spice: xschem/%.sch $(XSCHEMRC)
	@mkdir -p build/netlist "$(HOME)/.xschem"
	@echo "netlist $*"
	@rm -f $@
	@xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.ends' $@ || { echo "netlist of $* is missing or cut off"; exit 1; }

# Run the whole modulator at the typical corner
modulator: build
	signoff sim signoff/abetrim.toml modulator --corner tt

# Measure the clock lines' loads, then the clock generator's timing and run time
clock-timing: build
	signoff sim tests/cases/clockgen.toml clock_loads clockgen --corner tt,ff_cold

test: build unit-test logic-test signoff pending

unit-test:
	tclsh tests/test_dc_error.tcl
	tclsh tests/test_trim_figures.tcl

# Run every configuration whole; only SIGNOFF PASS is signed off
signoff: build
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

# Run the stock flow on the trim search and print its figures
flow:
	tclsh flow/run.tcl

# Retype the generated leaf schematics from their scripts
GENERATED := clockgen latch sc1 sc2 ota1 ota2 trim_ladder trim_mirror bias
schematics:
	@for cell in $(GENERATED); do tclsh xschem/gen/$$cell.tcl xschem/$$cell.sch; done
