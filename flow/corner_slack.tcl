# Worst slack at each corner

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $check]
    puts $report "$corner $check [sta::format_time $slack 4]"
  }
}
close $report
