# Slack at each corner

set report $::env(REPORTS_DIR)/6_finish_corners.rpt
set stream [open $report w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack -corner $corner $min_max]
    puts $stream [format "corner %s %s slack %.4f" $corner $check $slack]
  }
}
close $stream
puts "Wrote $report"
