# Worst slack at each corner

set file_name $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $file_name w]

# write one line for each check and corner
foreach corner $::env(CORNERS) {
  puts $report "setup $corner [format %.4f [worst_slack -corner $corner -max]]"
  puts $report "hold $corner [format %.4f [worst_slack -corner $corner -min]]"
}
close $report

# keep the worst paths beside them
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -format full_clock_expanded >> $file_name
  report_checks -corner $corner -path_delay min -format full_clock_expanded >> $file_name
}
puts "Corner slack written to $file_name"
