# ---------------------------------------------------------------------------
# post_cts.tcl  timing repair after clock tree synthesis
# ---------------------------------------------------------------------------

# constraints again
# The SDC is read again after CTS, so that repair sees the clock
# propagated through the OR gate.
set ::clock_propagated 1
source $::env(SEQUENCER_SDC)

# repair and legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
