export DESIGN_NAME = olosh_sequencer
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/olosh_sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/olosh_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# The flow repairs hold on its own wire estimate. At 0.1 ns the fast
# corner's removal slack, extracted, came out at 0.09 ns.
export HOLD_SLACK_MARGIN = 0.25

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

export NUM_CORES = 2
