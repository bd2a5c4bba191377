# ---------------------------------------------------------------------------
# pre_cts.tcl  no clock tree on the sequencer's clock
# ---------------------------------------------------------------------------

# The three flip-flops run from a 32.768 kHz clock, so the skew of one
# unbuffered net is harmless, while every tree buffer and dummy load leaks
# in power-down. CTS skips the nets at their clock pins, which stay the OR
# gate's routed wire.
set clock_nets {}
foreach pin [all_registers -clock_pins] {
    lappend clock_nets [get_full_name [get_nets -of_objects $pin]]
}
set_cts_config -skip_nets [lsort -unique $clock_nets]
report_cts_config
