# ------------------------------------------------------------------------------
# fill.tcl -- filler cells ahead of detailed routing
# ------------------------------------------------------------------------------

# Fillers placed before detailed routing are seen by the router, so the
# routed result is clean with them. The stock fill step after routing then
# finds no gaps left.
filler_placement $::env(FILL_CELLS)
check_placement
