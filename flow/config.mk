export DESIGN_NAME = sialo_test
export DESIGN_NICKNAME = sialo_test
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(FLOW_DIR)../rtl/sialo_test.sv
export SDC_FILE = $(FLOW_DIR)sialo_test.sdc
export SYNTH_HDL_FRONTEND = slang

# with the platform's half-adder ripple the count missed setup by 0.55 ns at the
# slow corner, so yosys and abc map the adders
export ADDER_MAP_FILE :=

# slow and fast corners, repaired together
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
