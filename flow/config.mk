# SAR logic on sky130_fd_sc_hd through the stock ORFS flow, driven by scripts/flow.tcl

export NECSAR_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export NECSAR_ROOT := $(patsubst %/,%,$(dir $(NECSAR_FLOW_DIR)))

export DESIGN_NAME = sar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(NECSAR_ROOT)/rtl/sar_logic.sv
export SDC_FILE = $(NECSAR_FLOW_DIR)/constraint.sdc

# The SDC is read again after clock tree synthesis, when SDC_FILE is no longer set
export NECSAR_SDC = $(SDC_FILE)

# Corners
# All four lie outside the converter's range (1.7 V to 1.9 V, -40 C to 85 C). At 1.6 V
# the cold slow corner is the slower one and has the longest removal time of the reset,
# and of the fast corners the hot one has the least hold slack, so both temperatures
# are kept at each end.
NECSAR_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow_cold slow_hot fast_cold fast_hot
export SLOW_COLD_LIB_FILES = $(NECSAR_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export SLOW_HOT_LIB_FILES = $(NECSAR_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_COLD_LIB_FILES = $(NECSAR_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FAST_HOT_LIB_FILES = $(NECSAR_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Synthesis
# The flow reads the period from a variable of a fixed name in the SDC, which ours
# does not use, so it is given here. scripts/flow.tcl passes its own with --period.
export ABC_CLOCK_PERIOD_IN_PS = 83333

# Floorplan
export CORE_UTILIZATION = 30
# Power straps kept clear of the pins at the die edge
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Timing repair
# The tree is built without repair, and post_cts.tcl repairs against the constraints read
# again with the tree in place. Hold is repaired to 100 ps because the flow sees estimated
# parasitics and every corner at once, while the figures come from the extracted layout
# with one corner loaded at a time.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NECSAR_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Tie cell padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(NECSAR_FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(NECSAR_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(NECSAR_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(NECSAR_FLOW_DIR)/padding.tcl

# One thread for every tool
export NUM_CORES = 1
