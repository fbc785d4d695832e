# Sign-off timing of the routed ttd_tile_ctrl at one corner (flow/run.sh runs it once for slow, once for
# fast, so that one corner is loaded at a time): the final database with its extracted parasitics
# (6_final.spef) and a 5 % derate (early 0.95, late 1.05). Env: RESULTS_DIR, LIB, CORNER.
# Prints the corner's worst setup and hold slack, then the antenna violations of the final
# database (check_antennas), its cells (no fill or tap) and their area.
set res $::env(RESULTS_DIR)
set corner $::env(CORNER)
read_liberty $::env(LIB)
read_db $res/6_final.odb
read_sdc $res/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $res/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
puts "${corner}_setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "${corner}_hold_slack_ns = [format %.4f [worst_slack -min]]"

set block [ord::get_db_block]
set n 0
set area 0.0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    if {[$m isFiller] || [string match *tapvpwrvgnd* [$m getName]]} { continue }
    incr n
    set area [expr {$area + [$m getWidth] * [$m getHeight] / 1e6}]
}
puts "antenna_violations = [check_antennas]"
puts "cells = $n"
puts "area_um2 = [format %.1f $area]"
