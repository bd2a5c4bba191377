milbridge whole macro waking at +full scale, sequencer in d_cosim
* ---------------------------------------------------------------------------
* system.sp  wake-up, READY and output error of the whole macro
* ---------------------------------------------------------------------------

.include $ROOT/spice/bias.spice
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/exc_switch.spice
.include $ROOT/spice/inamp.spice
.include $ROOT/spice/milbridge.spice
.include $ROOT/spice/sequencer_cosim.spice

* ---------------------------------------------------------------- timing
.param tclk    = {1/32768}
.param tclk0   = 2u
.param tpd     = {tclk0 + tclk + 100n}
.param tsample = {tpd + 175u}

* ---------------------------------------------------------------- supplies and pins
vdd   vdd   0 {vdd}
vrs   vrs   0 {vref}
rref  vrs   vref 1k

* PD falls 100 ns after a rising CLK edge, the slowest phase for AMP_EN
vpd   pds   0 pwl(0 {vdd} {tpd} {vdd} {tpd + 10n} 0)
rpd   pds   pd 1k
vclk  clks  0 pulse(0 {vdd} {tclk0} 10n 10n {tclk/2 - 10n} {tclk})
rclk  clks  clk 1k

* trim code 16
vt4   t4s   0 {vdd}
vt0   tlo   0 0
rt4   t4s   t4 1k
rt3   tlo   t3 1k
rt2   tlo   t2 1k
rt1   tlo   t1 1k
rt0   tlo   t0 1k

* ---------------------------------------------------------------- bridge at +full scale
.param delta = {0.0100/(0.97*vdd)}
.param larm  = 38.19u
xr1   exc inp 0 rppd w=1u l={larm*(1-delta)}
xr2   inp 0   0 rppd w=1u l={larm*(1+delta)}
xr3   exc inn 0 rppd w=1u l={larm*(1+delta)}
xr4   inn 0   0 rppd w=1u l={larm*(1-delta)}

* ---------------------------------------------------------------- macro
xdut  vdd 0 vref clk pd t4 t3 t2 t1 t0 exc inp inn vout ready milbridge
cl    vout 0 2p

* ---------------------------------------------------------------- sampler
* A discharged 2 pF joins VOUT through a transmission gate after READY.
vsmp  smp   0 pwl(0 0 {tsample} 0 {tsample + 10n} {vdd})
vsmpb smpb  0 pwl(0 {vdd} {tsample} {vdd} {tsample + 10n} 0)
xsn   vout smp  hold 0   sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsp   vout smpb hold vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdis  hold smpb 0 0      sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
chold hold 0 2p

* ---------------------------------------------------------------- run
.control
save v(vdd) v(pd) v(ready) v(vout) v(vref) v(inp) v(inn) v(exc) v(smp)
save v(xdut.xcore.amp_en)
tran 20n 270u
wrdata wake.txt v(pd) v(xdut.xcore.amp_en) v(vout) v(ready)

let last = length(time) - 1
let vth = 0.5 * v(vdd)[last]

* settled output just before the sampler joins
let t_sample = -1
meas tran t_sample when v(smp) = $&vth rise = 1
let t_final = t_sample - 0.5u
let t_end = time[last]
meas tran vout_final find v(vout) at = $&t_final
meas tran vref_final find v(vref) at = $&t_final
meas tran vd_final   find v(inp)  at = $&t_final
meas tran vn_final   find v(inn)  at = $&t_final
meas tran exc_final  find v(exc)  at = $&t_final
let vd = vd_final - vn_final
let band = 0.005 * abs(vout_final - vref_final)
let verr = abs(v(vout) - vout_final)

let t_pd = -1
let t_ready = -1
let t_settle = -1
let t_back = -1
meas tran t_pd    when v(pd) = $&vth fall = 1
meas tran t_ready when v(ready) = $&vth rise = 1
meas tran t_settle when verr = $&band cross = last from = $&t_pd to = $&t_final
meas tran t_back   when verr = $&band cross = last from = $&t_sample to = $&t_end

if t_sample > 0 & t_pd > 0 & t_ready > 0 & t_settle > 0 & t_back > 0
  let t_wake_us = 1e6 * (t_settle - t_pd)
  let t_ready_us = 1e6 * (t_ready - t_pd)
  let ready_margin_us = t_ready_us - t_wake_us
  let vout_error_pct = 100 * ((vout_final - vref_final) / (32 * vd) - 1)
  let exc_drop_pct = 100 * (v(vdd)[last] - exc_final) / v(vdd)[last]
  let t_acquire_us = 1e6 * (t_back - t_sample)
  let vd_mv = 1000 * vd
  echo "t_wake_us = $&t_wake_us"
  echo "t_ready_us = $&t_ready_us"
  echo "ready_margin_us = $&ready_margin_us"
  echo "vout_error_pct = $&vout_error_pct"
  echo "exc_drop_pct = $&exc_drop_pct"
  echo "t_acquire_us = $&t_acquire_us"
  echo "vd_mv = $&vd_mv"
else
  echo "error: an event of the wake-up was not found"
end
.endc
.end
