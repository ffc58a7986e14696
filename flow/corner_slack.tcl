# Worst slack at each corner

# Write the setup and hold slack of every corner after extraction, so that
# the final figures can be checked against each corner.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [worst_slack -corner $corner -max]"
  puts $report "$corner hold [worst_slack -corner $corner -min]"
}
close $report
