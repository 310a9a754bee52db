# Antenna diodes with a margin at global routing, so that the stock repair after detailed
# routing has few nets left. Diodes load their nets, so the design is repaired again for fanout,
# with the global routes of the nets that it touches redone. That repair holds each net to one
# load under the limit of 8, because a diode that the repair after routing adds is one more load.
repair_antennas -ratio_margin 30 -iterations 3
global_route -start_incremental
set_max_fanout 7 [current_design]
repair_design
set_max_fanout 8 [current_design]
detailed_placement
global_route -end_incremental
check_placement
check_antennas
write_guides $::env(RESULTS_DIR)/route.guide
