milbridge input-pair headroom, inputs at 0.57 V
* ---------------------------------------------------------------------------
* headroom.sp  tail and input-pair VSD of both op-amps
* ---------------------------------------------------------------------------

.include $ROOT/spice/bias.spice
.include $ROOT/spice/opamp.spice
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

* ---------------------------------------------------------------- inputs at 0.57 V through 5 kohm
vcm   cm    0 0.57
rinp  cm    inp 5k
rinn  cm    inn 5k

* ---------------------------------------------------------------- amplifier
xbias vdd 0 en ibn1 ibn2 ibn3 bias
xamp  vdd 0 vref inp inn vout ibn1 ibn2 amp_en t4 t3 t2 t1 t0 inamp
cl    vout 0 2p

* ---------------------------------------------------------------- trim code of A2
.param code = 0
rt4   tcode t4 1k
rt3   tcode t3 1k
rt2   tcode t2 1k
rt1   tcode t1 1k
rt0   tcode t0 1k
etcode tcode 0 vdd 0 {code}

* 4kT/q at the simulated temperature
bkt   kt    0 v = 4 * 1.380649e-23 * (temper + 273.15) / 1.602176634e-19
rkt   kt    0 1meg

* ---------------------------------------------------------------- run
* Codes 0 and 31 put the whole string on one side, the worst drop for
* that device, so A2 is read at both ends and A1 at its strapped centre.
* Each tran makes a new plot, so the least values are carried in variables.
.control
set tail_least = 10
set pair_least = 10
foreach code 0 1
  alterparam code = $code
  reset
  tran 1u 800u
  let tail1 = v(vdd) - v(xamp.xa1.tailm)
  let tail2 = v(vdd) - v(xamp.xa2.tailm)
  let pair1n = v(xamp.xa1.tap0) - v(xamp.xa1.dinn)
  let pair1p = v(xamp.xa1.tap32) - v(xamp.xa1.n1)
  let pair2n = v(xamp.xa2.tap0) - v(xamp.xa2.dinn)
  let pair2p = v(xamp.xa2.tap32) - v(xamp.xa2.n1)
  let tail1_end = -999
  let tail2_end = -999
  let pair1n_end = -999
  let pair1p_end = -999
  let pair2n_end = -999
  let pair2p_end = -999
  let four_ut = -999
  meas tran tail1_end  find tail1  at = 790u >> meas.log
  meas tran tail2_end  find tail2  at = 790u >> meas.log
  meas tran pair1n_end find pair1n at = 790u >> meas.log
  meas tran pair1p_end find pair1p at = 790u >> meas.log
  meas tran pair2n_end find pair2n at = 790u >> meas.log
  meas tran pair2p_end find pair2p at = 790u >> meas.log
  meas tran four_ut    find v(kt)  at = 790u >> meas.log
  foreach name tail1_end tail2_end pair1n_end pair1p_end pair2n_end pair2p_end four_ut
    if $name = -999
      echo "error: $name was not measured"
    end
  end

  let least = $tail_least
  foreach value tail1_end tail2_end
    let least = (least + $value - abs(least - $value)) / 2
  end
  set tail_least = "$&least"
  let least = $pair_least
  foreach value pair1n_end pair1p_end pair2n_end pair2p_end
    let least = (least + $value - abs(least - $value)) / 2
  end
  set pair_least = "$&least"
  set four_ut_end = "$&four_ut"
end
let tail_vsd_mv = 1000 * $tail_least
let pair_sat_margin_mv = 1000 * ($pair_least - $four_ut_end)
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "pair_sat_margin_mv = $&pair_sat_margin_mv"
.endc
.end
