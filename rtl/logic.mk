# Trim search logic

LOGIC_RTL := rtl/trim_search.sv
LOGIC_IMAGE := build/logic/trim_search.vvp
LOGIC_PLAIN := build/logic/trim_logic.spice

.PHONY: logic logic-test

logic: $(LOGIC_IMAGE) $(LOGIC_PLAIN)

# Compile the image that d_cosim loads through ivlng
$(LOGIC_IMAGE): $(LOGIC_RTL)
	@mkdir -p build/logic
	@echo "iverilog trim_search"
	@iverilog -g2012 -o $@ $(LOGIC_RTL)

# Write the wrapper for plain ngspice runs started in the project root
$(LOGIC_PLAIN): spice/trim_logic.spice
	@mkdir -p build/logic
	@{ echo '* Written by make logic from $<'; sed 's|"$$ROOT/build/logic/|"build/logic/|' $<; } > $@
	@grep -q '"build/logic/trim_search.vvp"' $@ || { echo "no image path in $<"; exit 1; }

# Run the self-checking bench and the reset test
logic-test: $(LOGIC_IMAGE)
	@tclsh tests/logic/run.tcl
