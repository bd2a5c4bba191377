sequencer wake-up order and supply current, kit-cell transistors
* ---------------------------------------------------------------------------
* sequencer_cells.sp  sequencer timing and current on kit cells
* ---------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/sequencer.spice

* ---------------------------------------------------------------- stimulus

.param tclk     = {1/32768}
.param tclk0    = 2u
.param tpd_fall = {tclk0 + 2*tclk + 100n}

vsupply vdd 0 {vdd}

* PD falls 100 ns after a rising CLK edge, the slowest phase for AMP_EN
vpd     pd_source  0 pwl(0 {vdd} {tpd_fall} {vdd} {tpd_fall + 10n} 0)
vclk    clk_source 0 pulse(0 {vdd} {tclk0} 10n 10n {tclk/2 - 10n} {tclk})

* PD and CLK come from kit buffers on their own supply. Through 1 kohm
* alone the transient stopped on a vanishing time step on PD at a CLK edge.
vdriver  vdriver    0 {vdd}
xpd_drv  pd  pd_source  vdriver 0 sg13g2_buf_1
xclk_drv clk clk_source vdriver 0 sg13g2_buf_1

* ---------------------------------------------------------------- sequencer

xsequencer vdd 0 pd clk bias_en exc_onb amp_en ready sequencer

* gate loads of the next stages
cbias_en bias_en 0 20f
cexc_onb exc_onb 0 20f
camp_en  amp_en  0 20f
cready   ready   0 20f

* ---------------------------------------------------------------- run

* The default trtol of 7 lets a flip-flop's master latch flip in one step
* on a 10 ns CLK edge (READY then rises a period and a half early).
.option trtol=1

.control
save v(vdd) v(pd) v(bias_en) v(exc_onb) v(amp_en) v(ready) vsupply#branch
tran 10n 280u

let vth = 0.5 * v(vdd)[length(v(vdd)) - 1]
let missing = 0

* Every meas starts from -1, because a failed meas keeps its old value.
* Its own output goes to meas.log to keep raw seconds out of the figures.
let t_pd = -1
let t_bias_en = -1
let t_amp_en = -1
let t_ready = -1
meas tran t_pd when v(pd)=$&vth fall=1 >> meas.log
meas tran t_bias_en when v(bias_en)=$&vth rise=1 >> meas.log
meas tran t_amp_en when v(amp_en)=$&vth rise=1 >> meas.log
meas tran t_ready when v(ready)=$&vth rise=1 >> meas.log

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

* figures
if missing = 0
  let t_bias_en_us = (t_bias_en - t_pd) * 1e6
  let t_amp_en_us = (t_amp_en - t_pd) * 1e6
  let t_ready_us = (t_ready - t_pd) * 1e6
  echo "t_bias_en_us = $&t_bias_en_us"
  echo "t_amp_en_us = $&t_amp_en_us"
  echo "t_ready_us = $&t_ready_us"
end

* supply current over two whole clock periods in each state
let tclk = 1 / 32768
let i_pd = 1
let i_active = 1
if missing = 0
  let pd_start = 1e-6
  let pd_stop = pd_start + 2 * tclk
  let active_start = t_ready + 1e-6
  let active_stop = active_start + 2 * tclk
  if pd_stop > t_pd
    echo "error: the power-down window overlaps PD falling"
    let missing = missing + 1
  end
  meas tran i_pd avg vsupply#branch from=$&pd_start to=$&pd_stop >> meas.log
  meas tran i_active avg vsupply#branch from=$&active_start to=$&active_stop >> meas.log
end
if i_pd > 0
  echo "error: no power-down current"
  let missing = missing + 1
end
if i_active > 0
  echo "error: no active current"
  let missing = missing + 1
end
if missing = 0
  let i_pd_na = -i_pd * 1e9
  let i_active_na = -i_active * 1e9
  echo "i_pd_na = $&i_pd_na"
  echo "i_active_na = $&i_active_na"
end
.endc

.end
