# ---------------------------------------------------------------------------
# post_cts.tcl  timing repair after the clock tree
# ---------------------------------------------------------------------------

# constraints again
# The SDC is read again once the tree exists, so that repair sees the
# propagated clock.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# repair and legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
