source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
source [file join [file dirname [info script]] derate.tcl]
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# WORST SLACK BY CORNER
foreach corner $::env(CORNERS) {
  puts "SECTION setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 3
  puts "SECTION hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 3
}
puts "SECTION end"
