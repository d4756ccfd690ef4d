# Fillers (FILL_CELLS: no decap cells) placed before detailed routing, so the router sees them.
filler_placement $::env(FILL_CELLS)
check_placement
