# Antenna diodes with a margin at global routing, so that the stock repair after detailed
# routing has few nets left. Diodes load their nets, so the design is repaired again for fanout,
# with the global routes of the nets that it touches redone.
repair_antennas -ratio_margin 30 -iterations 3
global_route -start_incremental
repair_design
detailed_placement
global_route -end_incremental
check_placement
check_antennas
write_guides $::env(RESULTS_DIR)/route.guide
