milbridge power-down current and states, sequencer as kit cells
* ---------------------------------------------------------------------------
* current_pd.sp  whole macro held in power-down
* ---------------------------------------------------------------------------

.include $ROOT/spice/bias.spice
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/exc_switch.spice
.include $ROOT/spice/inamp.spice
.include $ROOT/spice/milbridge.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/sequencer.spice

* A dfrbpq master latch can flip in one time step on a CLK edge at the
* default trtol.
.option trtol=1

* ---------------------------------------------------------------- timing
* PD stays high. CLK runs, and the averages span two whole periods that
* start a quarter period after a rising edge.
.param tclk  = {1/32768}
.param tclk0 = 2u

* ---------------------------------------------------------------- supplies, one ammeter a block
vdd     vdd     0 {vdd}
vseq    vdd     vdd_seq  0
vbias   vdd     vdd_bias 0
vexc    vdd     vdd_exc  0
vamp    vdd     vdd_amp  0
vopamp  vdd     vdd_op   0
vrs     vrs     0 {vref}
rref    vrs     vref 1k

* PD and CLK come from kit buffers on their own supply, as logic on the
* sensor chip would drive them.
vpd     pds     0 {vdd}
vclk    clks    0 pulse(0 {vdd} {tclk0} 10n 10n {tclk/2 - 10n} {tclk})
vdriver vdriver 0 {vdd}
xpddrv  pd      pds     vdriver 0 sg13g2_buf_1
xclkdrv clk     clks    vdriver 0 sg13g2_buf_1

* trim code 16
vt4     t4s     0 {vdd}
vt0     tlo     0 0
rt4     t4s     t4 1k
rt3     tlo     t3 1k
rt2     tlo     t2 1k
rt1     tlo     t1 1k
rt0     tlo     t0 1k

* ---------------------------------------------------------------- bridge
xr1     exc inp 0 rppd w=1u l=38.19u
xr2     inp 0   0 rppd w=1u l=38.19u
xr3     exc inn 0 rppd w=1u l=38.19u
xr4     inn 0   0 rppd w=1u l=38.19u

* ---------------------------------------------------------------- macro
xdut    vdd_seq vdd_bias vdd_exc vdd_amp 0 vref clk pd t4 t3 t2 t1 t0 exc inp inn vout ready
+       milbridge_core
cl      vout 0 2p

* ---------------------------------------------------------------- one op-amp alone
* Its power-down current is the op-amp's share of the macro's, read apart.
xop     vdd_op 0 vref opn opo opbias 0 t4 t3 t2 t1 t0 optail opamp
xopwell optail 0 ddnwpsub ab=3504.1p pb=238.6u
rop     opo opn 100k
rol     opo vref 1meg

* ---------------------------------------------------------------- run
.control
set noaskquit

* Every node of the power-down state, for the floating check that
* milbridge/current.py makes.
op
write pd_states.raw all

save vseq#branch vbias#branch vexc#branch vamp#branch vopamp#branch v(exc) v(vout) v(vref)
tran 0.1u 109u 0 0.5u

let tclk = 1 / 32768
let pd_from = 2u + 1.25 * tclk
let pd_to = 2u + 3.25 * tclk

* A failed meas keeps an old value, so each starts from a sentinel.
let iseq_pd = 1
let ibias_pd = 1
let iexc_pd = 1
let iamp_pd = 1
let iop_pd = 1
let exc_pd = -1
let vout_pd = -1
let vref_pd = -1
meas tran iseq_pd  avg vseq#branch   from = $&pd_from to = $&pd_to >> meas.log
meas tran ibias_pd avg vbias#branch  from = $&pd_from to = $&pd_to >> meas.log
meas tran iexc_pd  avg vexc#branch   from = $&pd_from to = $&pd_to >> meas.log
meas tran iamp_pd  avg vamp#branch   from = $&pd_from to = $&pd_to >> meas.log
meas tran iop_pd   avg vopamp#branch from = $&pd_from to = $&pd_to >> meas.log
meas tran exc_pd   find v(exc)  at = $&pd_to >> meas.log
meas tran vout_pd  find v(vout) at = $&pd_to >> meas.log
meas tran vref_pd  find v(vref) at = $&pd_to >> meas.log

let i_pd_na = 1e9 * (iseq_pd + ibias_pd + iexc_pd + iamp_pd)
let i_pd_seq_na = 1e9 * iseq_pd
let i_pd_bias_na = 1e9 * ibias_pd
let i_pd_exc_na = 1e9 * iexc_pd
let i_pd_amp_na = 1e9 * iamp_pd
let i_pd_opamp_na = 1e9 * iop_pd
let exc_pd_mv = 1000 * exc_pd
let vout_pd_mv = 1000 * (vout_pd - vref_pd)
echo "i_pd_na = $&i_pd_na"
echo "i_pd_seq_na = $&i_pd_seq_na"
echo "i_pd_bias_na = $&i_pd_bias_na"
echo "i_pd_exc_na = $&i_pd_exc_na"
echo "i_pd_amp_na = $&i_pd_amp_na"
echo "i_pd_opamp_na = $&i_pd_opamp_na"
echo "exc_pd_mv = $&exc_pd_mv"
echo "vout_pd_mv = $&vout_pd_mv"
.endc
.end
