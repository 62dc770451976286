# Worst slack of the routed conv_ctrl at one corner, with the SDC's derate and the
# flow's RC rules. The corner's Liberty is the only one loaded.
read_liberty $::env(CTRL_LIBERTY)
read_db $::env(CTRL_ODB)
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CTRL_RCX_RULES)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
puts "electrical_violations = [expr {[sta::max_slew_violation_count]
    + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"

# Area of the cells, fillers left out
set block [ord::get_db_block]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    incr cells
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
}
set unit [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
puts "cells = $cells"
puts "cell_area_um2 = [format %.1f [expr {$cell_area / $unit / $unit}]]"
puts "core_area_um2 = [format %.1f [expr {[$core dx] * [$core dy] / double($unit) / $unit}]]"
