# Antenna diodes go in before the rows are filled, with a margin, because the repair after
# detailed routing finds no free site in a filled row.
repair_antennas -ratio_margin 30 -iterations 3
detailed_placement
check_placement

# The stock flow fills after detailed routing. Filled here, the rows are routed clean.
filler_placement $::env(FILL_CELLS)
check_placement
