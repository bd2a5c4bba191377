sequencer power-down current by kit cell
* ---------------------------------------------------------------------------
* sequencer_leakage.sp  routed sequencer in power-down, one ammeter a cell
* ---------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include sequencer_split.spice

* A dfrbpq master latch can flip in one time step on a CLK edge at the
* default trtol.
.option trtol=1

* ---------------------------------------------------------------- timing
* PD stays high and CLK runs, as in the current bench's power-down run.
.param tclk  = {1/32768}
.param tclk0 = 2u

* ---------------------------------------------------------------- supplies and drivers
vdd     vdd     0 {vdd}
vpd     pds     0 {vdd}
vclk    clks    0 pulse(0 {vdd} {tclk0} 10n 10n {tclk/2 - 10n} {tclk})
vdriver vdriver 0 {vdd}
xpddrv  pd      pds     vdriver 0 sg13g2_buf_1
xclkdrv clk     clks    vdriver 0 sg13g2_buf_1

* ---------------------------------------------------------------- sequencer
xsequencer vdd 0 pd clk bias_en exc_onb amp_en ready sequencer
cl_bias_en bias_en 0 10f
cl_exc_onb exc_onb 0 10f
cl_amp_en  amp_en  0 20f
cl_ready   ready   0 20f

* ---------------------------------------------------------------- run
.control
set noaskquit
set filetype=binary
save all
tran 0.1u 109u 0 0.5u
write leakage.raw
.endc
.end
