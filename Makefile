# Abetrim build and test

SHELL := /bin/bash
XSCHEMRC := xschem/xschemrc
CELLS := ota1 ota2 trim_ladder trim_mirror sc1 sc2 latch clockgen bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlists logic layout layout-plot modulator clock-timing resistor-tc plots test unit-test signoff pending schematics flow clean trim-record crossings model-dc trtol-compare tone-record

all: build modulator

build: netlists logic layout

netlists: $(NETLISTS) build/netlist/trimcore.spice

include rtl/logic.mk

# Netlist each leaf as a subcircuit; xschem needs ~/.xschem even with an empty HOME
build/netlist/%.spice: xschem/%.sch $(XSCHEMRC)
	@mkdir -p build/netlist "$(HOME)/.xschem"
	@echo "netlist $*"
	@rm -f $@
	@xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.ends' $@ || { echo "netlist of $* is missing or cut off"; exit 1; }

# Schematic of the drawn trim core for LVS: the three leaves and the level without its wire loads
build/netlist/trimcore.spice: spice/trimcore.spice build/netlist/ota1.spice build/netlist/trim_ladder.spice build/netlist/trim_mirror.spice
	@echo "netlist trimcore"
	@{ echo "* Trim core for LVS"; cat $(filter build/%,$^); sed '/^\*/d' $<; } >$@

# Draw the trim core in Magic
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/trimcore.gds

build/layout/trimcore.gds: layout/trimcore.tcl
	@mkdir -p build/layout
	@echo "layout trimcore"
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/trimcore.log 2>&1 || { tail -20 build/layout/trimcore.log; exit 1; }
	@grep '^row\|^trimcore\|^wrote' build/layout/trimcore.log
	@test -s $@

# Plot the drawn trim core for the documentation
layout-plot: doc/trimcore_layout.png

doc/trimcore_layout.png: build/layout/trimcore.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@

# Draw the datasheet's plots from bench runs (TRIM_RUNS: spec folders of signoff sim;
# MODEL_RUN: a model run at ss_hot; LOOP_*_RUN: ota1_loop runs at tt, on the schematic
# and on the extracted core; SEARCH_RUN: a trim run at tt on the nominal die;
# TRIM_RECORD: the record that make trim-record writes)
TRIM_RUNS ?= build/signoff/abetrim.sim.trim/spec
TRIM_RECORD ?= doc/trim_record.md
MODEL_RUN ?= build/signoff/abetrim.sim.model/spec/model/ss_hot
MODEL_DC_RUN ?= build/signoff/model-dc/spec/model_dc/tt
LOOP_SCHEMATIC_RUN ?= build/signoff/plots-loop-schematic/spec/ota1_loop/tt
LOOP_EXTRACTED_RUN ?= build/signoff/plots-loop-extracted/spec/ota1_loop/tt
SEARCH_RUN ?= build/signoff/plots-search/spec/trim/tt/search
plots:
	tclsh scripts/plot_trim.tcl doc/plots/trimmed_offset.png $(TRIM_RUNS)
	tclsh scripts/plot_trim.tcl doc/plots/trim_record.png $(TRIM_RECORD)
	tclsh scripts/plot_spectrum.tcl doc/plots/model_spectrum.png $(MODEL_RUN)/tone.txt "Model at ss_hot, -6 dBFS tone at 81.8 kHz, 16384 clocks"
	tclsh scripts/plot_dc.tcl doc/plots/dc_transfer.png $(MODEL_DC_RUN)/command.log
	tclsh scripts/plot_loop.tcl doc/plots/ota1_loop_gain.png $(LOOP_SCHEMATIC_RUN) $(LOOP_EXTRACTED_RUN)
	tclsh scripts/plot_search.tcl doc/plots/trim_search.png $(SEARCH_RUN)

# Run the whole modulator at the typical corner
modulator: build
	signoff sim signoff/abetrim.toml modulator --corner tt

# Measure the temperature coefficients of the bias core's resistor (not in CI)
resistor-tc: build
	signoff sim tests/cases/resistors.toml resistor_tc --corner tt,ss_cold,ff_cold --samples 0 -j 1 --out build/signoff/resistor-tc

# Measure the clock lines' loads, then the clock generator's timing and run time
clock-timing: build
	signoff sim tests/cases/clockgen.toml clock_loads clockgen --corner tt,ff_cold

test: build unit-test logic-test signoff pending

unit-test:
	tclsh tests/test_dc_error.tcl
	tclsh tests/test_trim_figures.tcl
	tclsh tests/test_levels.tcl
	tclsh tests/test_spectrum.tcl
	tclsh tests/test_model.tcl
	tclsh tests/test_model_figures.tcl
	tclsh tests/test_curves.tcl
	tclsh tests/test_trtol.tcl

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
GENERATED := trim_ladder
schematics:
	@for cell in $(GENERATED); do tclsh xschem/gen/$$cell.tcl xschem/$$cell.sch; done

# Compare the model's DC transfer with the transistors at tt and write its record
model-dc: build
	tclsh scripts/model_dc_record.tcl

# Record the trimmed offset of 30 mismatch samples at each corner listed (not in CI)
TRIM_RECORD_CORES ?= 6
TRIM_RECORD_CORNERS ?= tt,ss_cold,ss_hot,ff_cold
trim-record: build
	tclsh scripts/trim_record.tcl $(TRIM_RECORD_CORES) $(TRIM_RECORD_CORNERS)

# Compare the decks that hold the logic under xtrtol=7 and trtol 1, and write the record (not in CI)
TRTOL_CORES ?= 6
trtol-compare: build
	tclsh scripts/trtol_record.tcl $(TRTOL_CORES)

# Convert a -6 dBFS tone on the transistors and in the model at tt and ss_hot, and write the record (not in CI)
tone-record: build
	tclsh scripts/tone_record.tcl

# Run each block's shortest bench at the crossings of the corner ranges (not in CI)
CROSSING_CORNERS := ss_cold_hv,ff_hot_lv,ff_rc_high,ss_rc_low
CROSSING_BENCHES := trim_range ota1_loop ota2_loop startup latch_threshold clockgen
crossings: build
	@status=0; \
	echo "== crossings, trim core extracted"; \
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 2 --out build/signoff/crossings-configured || status=1; \
	echo "== crossings, ota1_loop on the schematic"; \
	signoff sim sweeps/crossings.toml ota1_loop --corner $(CROSSING_CORNERS) --samples 0 --schematic -j 2 --out build/signoff/crossings-schematic || status=1; \
	exit $$status
