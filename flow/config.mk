# Weylock logic on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = weylock_logic
export DESIGN_NICKNAME = weylock
export PLATFORM = sky130hd

# Synthesis
# The RTL's behavioural clock gate becomes the library's gating cell
export VERILOG_FILES = $(filter-out $(PROJECT_DIR)/rtl/clock_gate.sv,$(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))) \
    $(FLOW_DIR)/clock_gate.v
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
TYPICAL_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair after the tree
# The stock repair after clock tree synthesis would keep the port delays of the ideal clock, so it is skipped
# and done again in POST_CTS_TCL once the SDC has been read against the built tree. ORFS clears SDC_FILE by
# then, so the path travels as WEYLOCK_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export WEYLOCK_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Seed
export OR_SEED = 7
