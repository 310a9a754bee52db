# slack and power at each corner, for run.sh

# Every data input toggles in one cycle in five. Clocks toggle on every edge by default.
set_power_activity -input -activity 0.2

# The engine's two clock gates (rtl/clock_gate.sv, the kit's sg13g2_lgcp_1): power with their
# enables held high, as through a trim, and held low, as between trims while the stage converts.
set enables {}
foreach gate [get_cells -hierarchical -filter "ref_name == sg13g2_lgcp_1" *] {
  lappend enables [get_pins [get_full_name $gate]/GATE]
}
if { [llength $enables] != 2 } {
  error "final.tcl: expected the engine's 2 clock gates, found [llength $enables]"
}

proc gated_power { scene enables duty } {
  foreach pin $enables {
    set_power_activity -pins $pin -activity 0 -duty $duty
  }
  return [lindex [sta::design_power $scene] 3]
}

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report "corner $corner"
  puts $report "setup_slack_ns [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $report "hold_slack_ns [sta::format_time [sta::worst_slack_scene $scene min] 4]"
  puts $report "power_w [gated_power $scene $enables 1]"
  puts $report "idle_power_w [gated_power $scene $enables 0]"
}
puts $report "end"
close $report
