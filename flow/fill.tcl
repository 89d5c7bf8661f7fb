# Melora controller row fill

# Fill the rows before detailed routing, so that the router's check covers the fill too.
filler_placement $::env(FILL_CELLS)
check_placement
