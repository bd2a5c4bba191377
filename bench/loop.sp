milbridge loop gains of A1 and A2 in place
* ---------------------------------------------------------------------------
* loop.sp  both op-amps in place, settled for their loop gains
* ---------------------------------------------------------------------------
.include $ROOT/spice/bias.spice
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/inamp.spice

* ---------------------------------------------------------------- supplies
* The macro starts powered down, where the operating point converges, and
* enables the reference at 1 us and the amplifier at 40 us. The DC sources in
* series stay at 0 V until the AC decks hold both enables at VDD.
vdd     vdd     0 {vdd}
vrs     vrs     0 dc {vref} ac {ac_ref}
rref    vrs     vref 1k
ven_dc  ens     en_mid dc 0
ven     en_mid  0 dc 0 pwl(0 0 1u 0 1.01u {vdd})
ren     ens     en 1k
vamp_dc ams     amp_mid dc 0
vamp    amp_mid 0 dc 0 pwl(0 0 40u 0 40.01u {vdd})
ramp    ams     amp_en 1k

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
xbias vdd 0 en ibn1 ibn2 ibn3 bias
xamp  vdd 0 vref inp inn vout ibn1 ibn2 amp_en vdd 0 0 0 0 inamp
cl    vout 0 2p

* ---------------------------------------------------------------- run
* Every node is written at 1 us spacing, so that the AC decks of
* milbridge/loop.py can start their operating point from the last point.
.control
set filetype=binary
save all
option interp
tran 1u 500u
write loop.raw
let vout_settled_mv = 1e3 * (v(vout)[length(time) - 1] - v(vref)[length(time) - 1])
print vout_settled_mv
.endc
.end
