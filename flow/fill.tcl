# Fillers go in before detailed routing, so that its own check covers them
filler_placement $::env(FILL_CELLS)
check_placement
