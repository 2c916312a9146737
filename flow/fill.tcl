# Fillers are placed before detailed routing, so the router sees their shapes. The stock
# filler step after routing then finds no gap left.
filler_placement $::env(FILL_CELLS)
check_placement
