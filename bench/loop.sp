milbridge loop gains of A1 and A2 in place
* ---------------------------------------------------------------------------
* loop.sp  in-place loop gain and phase margin of both op-amps
* ---------------------------------------------------------------------------
* Each loop is read without breaking it. An AC source at the op-amp's
* non-inverting input gives the error e = v(in+) - v(fb) and the loop gain
* T = v(fb) / e, with every load and parasitic of the amplifier in place.
* The input's common-mode swing inflates T where the op-amp's CMRR is no
* better than its gain, which is only near DC, so the margin is sound but
* the DC figure is not. A1's open-loop gain is therefore read with the AC
* source on VREF, which keeps A1's common-mode input quiet.

.include $ROOT/spice/bias.spice
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/inamp.spice

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}
vrs   vrs   0 dc {vref} ac {ac_ref}
rref  vrs   vref 1k
ven   ens   0 {vdd}
ren   ens   en 1k

* ---------------------------------------------------------------- inputs
.param ac_ref = 0
.param ac_inp = 0
.param ac_inn = 0

* bridge output resistance of 5 kohm, common mode at the bridge's
vcm   cm    0 {0.4875*vdd}
vacp  cm    inps dc 0 ac {ac_inp}
vacn  cm    inns dc 0 ac {ac_inn}
rinp  inps  inp 5k
rinn  inns  inn 5k

* ---------------------------------------------------------------- amplifier
xbias vdd 0 en ibn1 ibn2 bias
xamp  vdd 0 vref inp inn vout ibn1 ibn2 en vdd 0 0 0 0 inamp
cl    vout 0 2p

* ---------------------------------------------------------------- run
* Newton fails at slow, -20 C, so the operating point falls back to a transient.
* Its default 10 us leaves the op-amps unsettled, so it runs for 2 ms instead.
.control
optran 1 1 1 1u 2m 0
save v(inp) v(inn) v(vout) v(xamp.out1) v(xamp.fb1) v(xamp.fb2)

* Each analysis starts from a reset circuit, because at slow the operating
* point fails to converge from the previous analysis's solution.

* A1 loop
alterparam ac_inn = 1
reset
ac dec 40 10 100meg
let t1 = v(xamp.fb1) / (v(inn) - v(xamp.fb1))
let t1_db = db(t1)
let t1_deg = 180 / pi * cph(t1)
let ugf1 = -1
let pm_unity_deg = -1000
meas ac ugf1 when t1_db = 0 fall = 1
if ugf1 > 0
  meas ac ph1 find t1_deg at = $&ugf1
  let pm_unity_deg = 180 + ph1
  let ugf1_mhz = ugf1 / 1e6
  echo "pm_unity_deg = $&pm_unity_deg"
  echo "ugf_unity_mhz = $&ugf1_mhz"
else
  echo "error: A1 loop gain never crosses 0 dB"
end

* A2 loop
alterparam ac_inn = 0
alterparam ac_inp = 1
reset
ac dec 40 10 100meg
let t2 = v(xamp.fb2) / (v(inp) - v(xamp.fb2))
let t2_db = db(t2)
let t2_deg = 180 / pi * cph(t2)
let ugf2 = -1
meas ac ugf2 when t2_db = 0 fall = 1
if ugf2 > 0
  meas ac ph2 find t2_deg at = $&ugf2
  let pm_g32_deg = 180 + ph2
  let ugf2_mhz = ugf2 / 1e6
  echo "pm_g32_deg = $&pm_g32_deg"
  echo "ugf_g32_mhz = $&ugf2_mhz"
else
  echo "error: A2 loop gain never crosses 0 dB"
end

* A1 open-loop gain in place
alterparam ac_inp = 0
alterparam ac_ref = 1
reset
ac dec 10 1 10
let a1 = -v(xamp.out1) / v(xamp.fb1)
let a1_gain_db = db(a1)[0]
echo "a1_gain_db = $&a1_gain_db"
.endc
.end
