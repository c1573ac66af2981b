source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]

set parasitics $::env(RESULTS_DIR)/6_final.spef
if { ![file exists $parasitics] } {
  puts "no parasitics in $parasitics"
  exit 1
}
read_spef $parasitics

foreach corner {slow fast} {
  puts "worst_slack $corner setup [sta::worst_slack -max -corner $corner]"
  puts "worst_slack $corner hold [sta::worst_slack -min -corner $corner]"
}

foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -group_path_count 2 -format full_clock_expanded
  report_checks -corner $corner -path_delay min -group_path_count 2 -format full_clock_expanded
}
exit 0
