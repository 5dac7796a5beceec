# Fill cells ahead of detailed routing

# The stock flow fills the rows after detailed routing, so the router never
# sees the fill cells. Placed here, they are routed around and fall under the
# router's own violation count.
filler_placement $::env(FILL_CELLS)
check_placement
