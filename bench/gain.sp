milbridge gain over full scale, inamp settled after its enable edge
* ---------------------------------------------------------------------------
* gain.sp  inamp gain from -10 mV to +10 mV
* ---------------------------------------------------------------------------

.include $ROOT/spice/bias.spice
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/exc_switch.spice
.include $ROOT/spice/inamp.spice

* ---------------------------------------------------------------- supplies
* The macro starts powered down, where the operating point converges. The
* reference is enabled at 1 us and the amplifier at 40 us, in the sequencer's
* order. Newton finds no operating point with both enabled at slow, and with
* one enable for both the transient stopped on a time step.
vdd   vdd   0 {vdd}
vrs   vrs   0 {vref}
rref  vrs   vref 1k
ven   ens   0 pwl(0 0 1u 0 1.01u {vdd})
ren   ens   en 1k
vamp  ams   0 pwl(0 0 40u 0 40.01u {vdd})
ramp  ams   amp_en 1k
vexc  excb  0 0
rexc  excb  exc_onb 1k

* ---------------------------------------------------------------- bridge
* arms of 10 kohm rppd (w = 1 um, l = 38.19 um), unbalanced by sign*delta
* so that the bridge gives about 10 mV with the switch's drop
.param sign  = 0
.param delta = {0.0100/(0.97*vdd)}
.param larm  = 38.19u
xsw   vdd 0 exc_onb exc exc_switch
xr1   exc inp 0 rppd w=1u l={larm*(1-sign*delta)}
xr2   inp 0   0 rppd w=1u l={larm*(1+sign*delta)}
xr3   exc inn 0 rppd w=1u l={larm*(1+sign*delta)}
xr4   inn 0   0 rppd w=1u l={larm*(1-sign*delta)}

* ---------------------------------------------------------------- amplifier
xbias vdd 0 en ibn1 ibn2 ibn3 bias
xamp  vdd 0 vref inp inn vout ibn1 ibn2 amp_en vdd 0 0 0 0 inamp
cl    vout 0 2p

* ---------------------------------------------------------------- run
.control
save v(inp) v(inn) v(vout) v(vref)

* Each tran makes a new plot, so results are carried in variables.
alterparam sign = 1
reset
tran 1u 800u
let vdv = v(inp) - v(inn)
let vov = v(vout) - v(vref)
let vd = -999
let vo = -999
meas tran vd find vdv at = 790u >> meas.log
meas tran vo find vov at = 790u >> meas.log
if vd = -999 | vo = -999
  echo "error: the settled input or output was not measured"
end
set vd_pos = "$&vd"
set vo_pos = "$&vo"

alterparam sign = -1
reset
tran 1u 800u
let vdv = v(inp) - v(inn)
let vov = v(vout) - v(vref)
let vd = -999
let vo = -999
meas tran vd find vdv at = 790u >> meas.log
meas tran vo find vov at = 790u >> meas.log
if vd = -999 | vo = -999
  echo "error: the settled input or output was not measured"
end
set vd_neg = "$&vd"
set vo_neg = "$&vo"

let gain = ($vo_pos - $vo_neg) / ($vd_pos - $vd_neg)
let error_pct = 100 * (gain / 32 - 1)
let vd_pos_mv = 1000 * $vd_pos
let vd_neg_mv = 1000 * $vd_neg
echo "vd_pos_mv = $&vd_pos_mv"
echo "vd_neg_mv = $&vd_neg_mv"
echo "gain = $&gain"
echo "error_pct = $&error_pct"
.endc
.end
