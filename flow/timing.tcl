# One corner in each session, with the routed design's parasitics
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Set again here, so that the figures never depend on what the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
if { !$::sta_preset_clear_arcs_enabled || !$::sta_recovery_removal_checks_enabled } {
  error "the SDC did not enable the clear arcs and the recovery and removal checks"
}

# REPORTS
set report $::env(CORNER_REPORT)
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

# FIGURES
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"

set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set count 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master getType] eq "CORE_SPACER" } {
    continue
  }
  incr count
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $micron / $micron }]
}
set core [$block getCoreArea]
puts "cell_count = $count"
puts "cell_area_um2 = [format %.1f $area]"
puts "core_area_um2 = [format %.1f [expr { double([$core dx]) * [$core dy] / $micron / $micron }]]"
