milbridge active current of the analog blocks, bridge at balance
* ---------------------------------------------------------------------------
* current_on.sp  reference, amplifier and switch awake
* ---------------------------------------------------------------------------

.include $ROOT/spice/bias.spice
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/exc_switch.spice
.include $ROOT/spice/inamp.spice

* ---------------------------------------------------------------- supplies, one ammeter a block
vdd   vdd   0 {vdd}
vbias vdd   vdd_bias 0
vamp  vdd   vdd_amp  0
vexc  vdd   vdd_exc  0
vrs   vrs   0 {vref}
rref  vrs   vref 1k

* The enables take the sequencer's order and levels of the ready state:
* the reference at 1 us, the amplifier and the switch at 40 us. The macro
* starts powered down, where the operating point converges at every corner.
ven   ens   0 pwl(0 0 1u 0 1.01u {vdd})
ren   ens   bias_en 1k
vam   ams   0 pwl(0 0 40u 0 40.01u {vdd})
ram   ams   amp_en 1k
vexc_onb excs 0 pwl(0 {vdd} 40u {vdd} 40.01u 0)
rexc_onb excs exc_onb 1k

* trim code 16
vt4   t4s   0 {vdd}
vt0   tlo   0 0
rt4   t4s   t4 1k
rt3   tlo   t3 1k
rt2   tlo   t2 1k
rt1   tlo   t1 1k
rt0   tlo   t0 1k

* ---------------------------------------------------------------- bridge at zero input
xsw   vdd_exc 0 exc_onb exc exc_switch
xr1   exc inp 0 rppd w=1u l=38.19u
xr2   inp 0   0 rppd w=1u l=38.19u
xr3   exc inn 0 rppd w=1u l=38.19u
xr4   inn 0   0 rppd w=1u l=38.19u

* ---------------------------------------------------------------- reference and amplifier
xbias vdd_bias 0 bias_en ibn1 ibn2 ibn3 bias
xamp  vdd_amp 0 vref inp inn vout ibn1 ibn2 amp_en t4 t3 t2 t1 t0 inamp
cl    vout 0 2p

* wire estimates, as in the macro
cw_ibn1 ibn1 0 30f
cw_ibn2 ibn2 0 30f

* ---------------------------------------------------------------- run
.control
set noaskquit
save vbias#branch vamp#branch v(vout) v(vref)
tran 1u 270u

* The amplifier has settled well before 200 us at every corner.
let ibias_on = 1
let iamp_on = 1
meas tran ibias_on avg vbias#branch from = 200u to = 260u >> meas.log
meas tran iamp_on  avg vamp#branch  from = 200u to = 260u >> meas.log

let i_active_bias_ua = 1e6 * ibias_on
let i_active_amp_ua = 1e6 * iamp_on
echo "i_active_bias_ua = $&i_active_bias_ua"
echo "i_active_amp_ua = $&i_active_amp_ua"
.endc
.end
