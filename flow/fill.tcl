# The stock flow fills after detailed routing. Filled here, the rows are routed clean.
filler_placement $::env(FILL_CELLS)
check_placement
