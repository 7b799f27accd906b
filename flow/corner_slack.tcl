# Worst slack at each corner

set report [open $::env(REPORTS_DIR)/6_corner_slack.txt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [sta::worst_slack -max -corner $corner]"
  puts $report "$corner hold [sta::worst_slack -min -corner $corner]"
}
close $report
