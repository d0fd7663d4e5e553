# Trim search on sky130hd

export DESIGN_NAME = trim_search
export PLATFORM = sky130hd

FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(FLOW_FOLDER)/../rtl/trim_search.sv)
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70

# Corners
# The stock flow repairs one corner unless both are listed here.
LIBERTY_FOLDER = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Resources
export NUM_CORES = 2
