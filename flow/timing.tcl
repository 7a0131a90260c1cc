# Routed sinc3 timing at one Liberty corner

# Load the routed block with this corner's Liberty alone
read_liberty $::env(SINC3_LIBERTY)
read_db $::env(SINC3_ODB)

# Read the SDC with the tree built, then the flow's extracted parasitics, so that the SDC's loads are timed
set ::clock_tree_built 1
read_sdc $::env(SINC3_SDC)
read_spef $::env(SINC3_SPEF)
set_propagated_clock [all_clocks]

# Derate every cell and net delay by 5%, whatever the SDC sets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Keep the worst paths beside the run
set report $::env(SINC3_REPORT)
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $report

# Count the SDC's gaps (unclocked registers, unconstrained endpoints, ports without delays, loops)
set problems [sta::check_timing_cmd 1 1 1 1 1 1 1]
foreach problem $problems {
  puts "check_setup: [join $problem { }]"
}
puts "setup_problems = [llength $problems]"

# Print the worst slack of each check
puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"

# Print the block's size
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
puts "die_area_um2 = [format %.1f [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]"
puts "core_area_um2 = [format %.1f [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]"
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} continue
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "cells = $cells"
puts "cell_area_um2 = [format %.1f $cell_area]"
