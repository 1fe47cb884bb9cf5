# Fillers go in before detailed routing, so the router sees them; decaps stay out.
filler_placement $::env(FILL_CELLS)
check_placement
