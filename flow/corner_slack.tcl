# WORST SLACK OF EACH CORNER
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set stream [open $report w]
puts $stream "time_unit [sta::unit_scale time]"
foreach corner $::env(CORNERS) {
  puts $stream "$corner setup [worst_slack -corner $corner -max]"
  puts $stream "$corner hold [worst_slack -corner $corner -min]"
}
close $stream
