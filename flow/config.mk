# ORFS configuration of the tile's control logic (rtl/ttd_tile_ctrl.sv: four rtl/ttd_ctrl.sv) on
# sky130hd; flow/run.sh sets WORK_HOME (every output outside the repository) and FLOW_HOME's
# Makefile reads this file.
export DESIGN_NAME     = ttd_tile_ctrl
export DESIGN_NICKNAME = ttd_tile_ctrl
export PLATFORM        = sky130hd

export FLOW_DIR_LOGIC  := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES   = $(FLOW_DIR_LOGIC)../rtl/ttd_ctrl.sv $(FLOW_DIR_LOGIC)../rtl/ttd_tile_ctrl.sv
export SDC_FILE        = $(FLOW_DIR_LOGIC)constraint.sdc
# the SDC again, under a name of our own: SDC_FILE is unset by the time POST_CTS_TCL runs
export TTD_SDC         = $(FLOW_DIR_LOGIC)constraint.sdc

# SystemVerilog (always_ff, functions with logic) through Yosys's built-in slang reader
export SYNTH_HDL_FRONTEND = slang

# Four channels of 31 flip-flops each (shadow 14, outputs 17) and their enables, some 400 cells
# of about 6,000 um^2 (one run of flow/run.sh on this design: 384 cells, 5663 um^2): a fixed
# 160 x 160 um die with a 140 um core (19,600 um^2, under a third filled) holds the stock power
# grid and the 88 pins along its 640 um of edge with room to spare.
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 10 10 150 150
export PLACE_DENSITY = 0.35

# Two corners, as the sign-off times them: slow = ss, -40 C, 1.60 V (the channel's slow corner is
# ss, -40 C, 1.71 V: the library below it); fast = ff, 100 C, 1.95 V (channel fast: ff, 85 C,
# 1.89 V: the library above it). The flow repairs both, not the typical library alone.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Hold repaired with a margin over the 5 % derate of the final check (0.05 x a few hundred ps).
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
# CTS repair replaced by our own after the tree (flow/post_cts.tcl): the SDC re-read with the
# clock built, then repair and legalisation.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR_LOGIC)post_cts.tcl
