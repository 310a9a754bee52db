# slack and power at each corner, for run.sh

# Every data input toggles in one cycle in five. Clocks toggle on every edge by default.
set_power_activity -input -activity 0.2

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report "corner $corner"
  puts $report "setup_slack_ns [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $report "hold_slack_ns [sta::format_time [sta::worst_slack_scene $scene min] 4]"
  puts $report "power_w [lindex [sta::design_power $scene] 3]"
}
puts $report "end"
close $report
