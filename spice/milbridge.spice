* ---------------------------------------------------------------------------
* milbridge.spice  bridge readout macro, top level
* ---------------------------------------------------------------------------
* The deck supplies the leaf cells and one view of the sequencer: the
* d_cosim view (spice/sequencer_cosim.spice) or the kit-cell netlist
* (build/sequencer.spice).

* ---------------------------------------------------------------- macro
.subckt milbridge vdd vss vref clk pd t4 t3 t2 t1 t0 exc inp inn vout ready
xcore vdd vdd vdd vdd vss vref clk pd t4 t3 t2 t1 t0 exc inp inn vout ready milbridge_core
.ends milbridge

* ---------------------------------------------------------------- core
* Each block has its own supply pin so that the current bench can split
* the supply current by block. The macro ties them together.
.subckt milbridge_core vdd_seq vdd_bias vdd_exc vdd_amp vss vref clk pd t4 t3 t2 t1 t0
+ exc inp inn vout ready

xseq  vdd_seq  vss pd clk bias_en exc_onb amp_en ready sequencer
* IBN3 waits for the temperature sensor. With nothing on it, its own output
* pulls it to VSS and it draws no current.
xbias vdd_bias vss bias_en ibn1 ibn2 ibn3 bias
xexc  vdd_exc  vss exc_onb exc exc_switch
xamp  vdd_amp  vss vref inp inn vout ibn1 ibn2 amp_en t4 t3 t2 t1 t0 inamp

* wire estimate
cw_ibn1    ibn1    vss 30f
* wire estimate
cw_ibn2    ibn2    vss 30f
* wire estimate
cw_amp_en  amp_en  vss 20f
* wire estimate
cw_bias_en bias_en vss 10f
* wire estimate
cw_exc_onb exc_onb vss 10f

.ends milbridge_core
