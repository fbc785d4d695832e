# After the clock tree (ORFS POST_CTS_TCL): time with the built tree, repair setup and hold at both
# corners, and legalise. The SDC comes by our own variable (SDC_FILE is unset at this step).
set ::clock_tree_built 1
source $::env(TTD_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
