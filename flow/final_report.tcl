# WORST SLACK AT EACH CORNER
# report_worst_slack takes no corner in this OpenROAD, so each scene is asked directly.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach name $::env(CORNERS) {
  set scene [sta::find_scene $name]
  foreach {check side} {setup max hold min} {
    puts $report "$name $check [sta::format_time [sta::worst_slack_scene $scene $side] 4]"
  }
}
close $report
