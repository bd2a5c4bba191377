# ---------------------------------------------------------------------------
# sequencer.sdc  timing constraints of the sequencer
# ---------------------------------------------------------------------------

# clock
create_clock -name clk -period 30517.578 [get_ports clk]

# The flow reads this file again after CTS, and the clock is then
# propagated through the OR gate.
if {[info exists ::clock_propagated] && $::clock_propagated} {
    set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# AMP_EN and READY must settle within the CLK period that changes them.
set_output_delay 0 -clock clk [all_outputs]

# PD is asynchronous and gets no input delay, so its paths to the reset
# pins, through the clock gate and to the outputs are not timed. Only
# stage[0], the synchroniser's first stage, can change on the first CLK
# edge after PD falls.
