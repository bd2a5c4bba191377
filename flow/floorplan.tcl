# ---------------------------------------------------------------------------
# floorplan.tcl  keep the sequencer's output buffers
# ---------------------------------------------------------------------------

# The timing-driven placer removes synthesis buffers, the outputs' own ones
# too, which would leave EXC_ONB a wire from PD. Every output's driver is
# kept as synthesised. Supplies are joined first, since global_connect
# skips an instance marked dont_touch.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

foreach port [all_outputs] {
    set net [get_nets [get_full_name $port]]
    foreach pin [get_pins -of_objects $net -filter "direction == output"] {
        set_dont_touch [get_cells -of_objects $pin]
    }
}
