# Worst slack at each corner

set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set handle [open $report w]
foreach corner [sta::get_scenes] {
  puts $handle "setup $corner [format %.4f [worst_slack -corner $corner -max]]"
  puts $handle "hold $corner [format %.4f [worst_slack -corner $corner -min]]"
}
close $handle
puts "Wrote $report"
