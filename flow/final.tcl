# ---------------------------------------------------------------------------
# final.tcl  slack at each corner and the routed CDL netlist
# ---------------------------------------------------------------------------

# slack at each corner
# ORFS's metrics give one worst slack over both corners, so every endpoint's
# worst path is listed for each corner, on the extracted parasitics.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set stream [open $report a]
        puts $stream "corner $corner path_delay $delay"
        close $stream
        report_checks -corner $corner -path_delay $delay -format end \
            -group_path_count 1000 -endpoint_path_count 1 -digits 4 >> $report
    }
}

# routed netlist
# Fill cells are written too, so the netlist holds every placed cell.
write_cdl -include_fillers -masters $::env(SEQUENCER_CELLS) \
    $::env(RESULTS_DIR)/6_final_cells.cdl
