# Antenna repair after detailed routing, jumpers first. A jumper lifts a wire to the layer above
# near the gate it charges and adds no load, while a diode is one more load on its net: on the
# engine's write bus, which reaches all 26 sub-cells, the stock repair put up to six diodes on
# one net and broke the fanout limit. Diodes mend only what the jumpers leave.
if { [repair_antennas -jumper_only] } {
  detailed_route {*}$::all_args
}
set diode_passes 0
while { [check_antennas] && $diode_passes < 3 } {
  repair_antennas -diode_only
  detailed_route {*}$::all_args
  incr diode_passes
}
