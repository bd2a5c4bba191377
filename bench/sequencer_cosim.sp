sequencer wake-up order, RTL in d_cosim
* ---------------------------------------------------------------------------
* sequencer_cosim.sp  sequencer wake-up timing with the RTL cosimulated
* ---------------------------------------------------------------------------

.include $ROOT/spice/sequencer_cosim.spice

* ---------------------------------------------------------------- stimulus

.param tclk     = {1/32768}
.param tclk0    = 2u
.param tpd_fall = {tclk0 + 2*tclk + 100n}

vsupply vdd 0 {vdd}

* PD falls 100 ns after a rising CLK edge, the slowest phase for AMP_EN
vpd     pd_source  0 pwl(0 {vdd} {tpd_fall} {vdd} {tpd_fall + 10n} 0)
rpd     pd_source  pd  1k
vclk    clk_source 0 pulse(0 {vdd} {tclk0} 10n 10n {tclk/2 - 10n} {tclk})
rclk    clk_source clk 1k

* ---------------------------------------------------------------- sequencer

xsequencer vdd 0 pd clk bias_en exc_onb amp_en ready sequencer

* gate loads of the next stages
cbias_en bias_en 0 20f
cexc_onb exc_onb 0 20f
camp_en  amp_en  0 20f
cready   ready   0 20f

* ---------------------------------------------------------------- run

.control
save v(vdd) v(pd) v(bias_en) v(exc_onb) v(amp_en) v(ready)
tran 10n 230u

let vth = 0.5 * v(vdd)[length(v(vdd)) - 1]
let missing = 0

* Every meas starts from -1, because a failed meas keeps its old value.
* Its own output goes to meas.log to keep raw seconds out of the figures.
let t_pd = -1
let t_bias_en = -1
let t_amp_en = -1
let t_ready = -1
let t_exc_onb_high = -1
meas tran t_pd when v(pd)=$&vth fall=1 >> meas.log
meas tran t_bias_en when v(bias_en)=$&vth rise=1 >> meas.log
meas tran t_amp_en when v(amp_en)=$&vth rise=1 >> meas.log
meas tran t_ready when v(ready)=$&vth rise=1 >> meas.log
meas tran t_exc_onb_high when v(exc_onb)=$&vth rise=1 >> meas.log

if t_pd < 0
  echo "error: PD never falls"
  let missing = missing + 1
end
if t_bias_en < 0
  echo "error: BIAS_EN never rises"
  let missing = missing + 1
end
if t_amp_en < 0
  echo "error: AMP_EN never rises"
  let missing = missing + 1
end
if t_ready < 0
  echo "error: READY never rises"
  let missing = missing + 1
end
if t_exc_onb_high < 0
  echo "error: EXC_ONB never rises after t = 0"
  let missing = missing + 1
end

* figures
if missing = 0
  let t_bias_en_us = (t_bias_en - t_pd) * 1e6
  let t_amp_en_us = (t_amp_en - t_pd) * 1e6
  let t_ready_us = (t_ready - t_pd) * 1e6
  let exc_onb_glitch_ns = t_exc_onb_high * 1e9
  echo "t_bias_en_us = $&t_bias_en_us"
  echo "t_amp_en_us = $&t_amp_en_us"
  echo "t_ready_us = $&t_ready_us"
  echo "exc_onb_glitch_ns = $&exc_onb_glitch_ns"
end
.endc

.end
