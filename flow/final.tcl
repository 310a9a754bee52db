# slack and power at each corner, for run.sh

# Every data input toggles in one cycle in five. Clocks toggle on every edge by default.
set_power_activity -input -activity 0.2

# The engine's clock gates (rtl/clock_gate.sv, the kit's sg13g2_lgcp_1). Through a trim the run
# gate is open every cycle, and each conversion writes one of the 26 sub-cells and one of the 13
# cell ranges, so each of those gates is open one cycle in 26 or 13 (power_w). Between trims
# every gate is shut (idle_power_w).
set trim_duty {}
foreach gate [get_cells -hierarchical -filter "ref_name == sg13g2_lgcp_1" *] {
  set name [get_full_name $gate]
  switch -glob -- $name {
    run_gate.* { set duty 1.0 }
    subcell* { set duty [expr { 1.0 / 26 }] }
    cell_range* { set duty [expr { 1.0 / 13 }] }
    default { error "final.tcl: clock gate $name is none of the engine's" }
  }
  lappend trim_duty [get_pins $name/GATE] $duty
}
if { [llength $trim_duty] != 2 * 92 } {
  error "final.tcl: expected the engine's 92 clock gates, found [expr { [llength $trim_duty] / 2 }]"
}

proc gated_power { scene trim_duty scale } {
  foreach { pin duty } $trim_duty {
    set_power_activity -pins $pin -activity 0 -duty [expr { $duty * $scale }]
  }
  return [lindex [sta::design_power $scene] 3]
}

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report "corner $corner"
  puts $report "setup_slack_ns [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $report "hold_slack_ns [sta::format_time [sta::worst_slack_scene $scene min] 4]"
  puts $report "power_w [gated_power $scene $trim_duty 1]"
  puts $report "idle_power_w [gated_power $scene $trim_duty 0]"
}
puts $report "end"
close $report
