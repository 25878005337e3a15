# ovecal_ctrl on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = ovecal_ctrl
export DESIGN_NICKNAME = ovecal_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/ovecal_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)/ovecal_ctrl.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the hook reads it under its own name.
export OVECAL_SDC = $(SDC_FILE)

# Synthesis, with every adder kept to its own operands. Shared adders took
# muxes into their inputs, and the step sum then needed 16 ns at the slow corner.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc -noshare

# Leave adders to abc. The platform's half and full adder mapping, followed by
# abc's speed script, left a combinational loop through a ha_1 cell here, which
# the timer cut.
export ADDER_MAP_FILE :=

# Timing corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Keep a site free beside every cell, because abutting pins on met1 cost the
# detailed router several minutes of repair
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Buffer ports with a plain buffer. Left to choose, buffer_ports took
# clkdlybuf4s15_1, which adds 0.6 ns to every output at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# Repair timing after the tree, once port budgets count from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Repair setup with margin at the tree, because routing adds about 0.3 ns to the
# longest adders at the slow corner and the repair after global routing is skipped
export SETUP_SLACK_MARGIN = 0.3

# Skip the repair after global routing, which spent two minutes on paths it
# could not close. Slew and load are repaired with margin at placement instead.
export SKIP_INCREMENTAL_REPAIR = 1
export SLEW_MARGIN = 20
export CAP_MARGIN = 20

# Route on the access points that global routing found, which saves the
# router's own pin access. Antenna repair moves to a hook that routes again
# with pin access.
export OR_SEED = 1
export DETAILED_ROUTE_ARGS = -no_pin_access -or_seed $(OR_SEED) -verbose 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)/post_route.tcl

export NUM_CORES = 2
