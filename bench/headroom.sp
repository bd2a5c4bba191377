milbridge input-pair headroom, inputs at 0.57 V
* ---------------------------------------------------------------------------
* headroom.sp  tail and input-pair VSD of both op-amps
* ---------------------------------------------------------------------------

.include $ROOT/spice/bias.spice
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/inamp.spice

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}
vrs   vrs   0 {vref}
rref  vrs   vref 1k
ven   ens   0 {vdd}
ren   ens   en 1k

* ---------------------------------------------------------------- inputs at 0.57 V through 5 kohm
vcm   cm    0 0.57
rinp  cm    inp 5k
rinn  cm    inn 5k

* ---------------------------------------------------------------- amplifier
xbias vdd 0 en ibn1 ibn2 bias
xamp  vdd 0 vref inp inn vout ibn1 ibn2 en t4 t3 t2 t1 t0 inamp
cl    vout 0 2p

* ---------------------------------------------------------------- trim code of A2
.param code = 0
vt4   t4s   0 {vdd*code}
vt3   t3s   0 {vdd*code}
vt2   t2s   0 {vdd*code}
vt1   t1s   0 {vdd*code}
vt0   t0s   0 {vdd*code}
rt4   t4s   t4 1k
rt3   t3s   t3 1k
rt2   t2s   t2 1k
rt1   t1s   t1 1k
rt0   t0s   t0 1k

* 4kT/q at the simulated temperature
bkt   kt    0 v = 4 * 1.380649e-23 * (temper + 273.15) / 1.602176634e-19
rkt   kt    0 1meg

* ---------------------------------------------------------------- run
* Codes 0 and 31 put the whole string on one side, the worst drop for
* that device, so A2 is read at both ends and A1 at its strapped centre.
* Newton fails at slow, -20 C, so the operating point falls back to a transient.
* Its default 10 us leaves the op-amps unsettled, so it runs for 2 ms instead.
.control
optran 1 1 1 1u 2m 0
save all
let tail_vsd = 10
let pair_vsd = 10
foreach code 0 1
  alterparam code = $code
  reset
  op
  let a = v(vdd) - v(xamp.xa1.tailm)
  let b = v(vdd) - v(xamp.xa2.tailm)
  let tail_vsd = (tail_vsd + a - abs(tail_vsd - a)) / 2
  let tail_vsd = (tail_vsd + b - abs(tail_vsd - b)) / 2
  let a = v(xamp.xa1.tap0) - v(xamp.xa1.dinn)
  let b = v(xamp.xa1.tap32) - v(xamp.xa1.n1)
  let pair_vsd = (pair_vsd + a - abs(pair_vsd - a)) / 2
  let pair_vsd = (pair_vsd + b - abs(pair_vsd - b)) / 2
  let a = v(xamp.xa2.tap0) - v(xamp.xa2.dinn)
  let b = v(xamp.xa2.tap32) - v(xamp.xa2.n1)
  let pair_vsd = (pair_vsd + a - abs(pair_vsd - a)) / 2
  let pair_vsd = (pair_vsd + b - abs(pair_vsd - b)) / 2
  let four_ut = v(kt)
  let tail_vsd_mv = 1000 * tail_vsd
  let pair_sat_margin_mv = 1000 * (pair_vsd - four_ut)
end
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "pair_sat_margin_mv = $&pair_sat_margin_mv"
.endc
.end
