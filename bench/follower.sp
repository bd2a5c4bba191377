follower bench of the milbridge op-amp
* ---------------------------------------------------------------------------
* follower.sp  op-amp loop gain, supply, headroom and trim
* ---------------------------------------------------------------------------

.include $ROOT/spice/bias.spice
.include $ROOT/spice/opamp.spice

.param vin=0.6 en=1
.param b4=1 b3=0 b2=0 b1=0 b0=0

* ---------------------------------------------------------------------------
* supplies, enable and trim code
* ---------------------------------------------------------------------------
vdda    vdda   0      {vdd}
vddb    vddb   0      {vdd}
vddc    vddc   0      {vdd}
vddr    vddr   0      {vdd}
vlogic  vlogic 0      {vdd}
vref    ref    0      {vref}

* Each transient starts powered down and enables the references at 1 us
* and the op-amps at 40 us, in the sequencer's order. The DC sources in
* series stay at 0 V until they hold both enables at VDD for the loop gain's
* operating point.
vbias_en_dc bias_ens bias_mid dc 0
vbias_en bias_mid 0   dc 0 pwl(0 0 1u 0 1.01u {en*vdd})
rbias_en bias_ens bias_en 1k
ven_dc  ens    en_mid dc 0
ven     en_mid 0      dc 0 pwl(0 0 40u 0 40.01u {en*vdd})
ren     ens    en     1k
vt4     t4s    0      {b4*vdd}
vt3     t3s    0      {b3*vdd}
vt2     t2s    0      {b2*vdd}
vt1     t1s    0      {b1*vdd}
vt0     t0s    0      {b0*vdd}
xrt4    t4s    t4     0      rppd w=1u l=38u
xrt3    t3s    t3     0      rppd w=1u l=38u
xrt2    t2s    t2     0      rppd w=1u l=38u
xrt1    t1s    t1     0      rppd w=1u l=38u
xrt0    t0s    t0     0      rppd w=1u l=38u

* Each op-amp takes its bias from a reference of its own kind, so it runs at
* the current that the macro gives it at each corner. The third op-amp shares
* a second reference with a diode that stands in for the other op-amp.
xref1   vddr   0      bias_en ibias1 ibias2 bias
xref2   vddr   0      bias_en ibias3 ibias4 bias
xspare  ibias4 ibias4 vddr   vddr   sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---------------------------------------------------------------------------
* input through 10 kohm
* ---------------------------------------------------------------------------
vin     src    0      {vin}
xrin    src    inp    0      rppd w=1u l=38u

* ---------------------------------------------------------------------------
* follower into 2 pF
* ---------------------------------------------------------------------------
x1      vdda 0 inp inn1 out1 ibias1 en t4 t3 t2 t1 t0 tail1 opamp
xwell1  tail1  0      ddnwpsub ab=3504.1p pb=238.6u
vinj1   inn1   out1   dc 0 ac 1
xcl1    out1   0      cap_cmim w=36.5u l=36.5u

* ---------------------------------------------------------------------------
* follower with the load of the first op-amp in the amplifier
* ---------------------------------------------------------------------------
x2      vddb 0 inp inn2 out2 ibias2 en t4 t3 t2 t1 t0 tail2 opamp
xwell2  tail2  0      ddnwpsub ab=3504.1p pb=238.6u
vinj2   inn2   out2   dc 0 ac 1
xrl2    out2   ref    0      rppd w=0.5u l=196u
cl2     out2   0      0.3p

* ---------------------------------------------------------------------------
* follower with the load of the second op-amp in the amplifier
* ---------------------------------------------------------------------------
x3      vddc 0 inp inn3 out3 ibias3 en t4 t3 t2 t1 t0 tail3 opamp
xwell3  tail3  0      ddnwpsub ab=3504.1p pb=238.6u
vinj3   inn3   out3   dc 0 ac 1
xrl3    out3   ref    0      rppd w=0.5u l=6290u
xcl3    out3   0      cap_cmim w=36.5u l=36.5u

* At ss and -20 C Newton fails with the circuit enabled, and ngspice's
* transient fallback from zero failed or ran for over 12 minutes with the
* reference's standing start-up; a transient from zero with the enables
* high stopped on a vanishing time step. So, as in the gain bench, every
* transient starts from the powered-down operating point, which converges,
* and DC figures are read at its end. The loop gain comes last.
.control
set filetype=ascii
save v(out1) v(inn1) v(out2) v(inn2) v(out3) v(inn3) v(inp) i(vdda)
+ v(vdda) v(x1.tailm) v(tail1) v(x1.tap0) v(x1.tap32) v(x1.dinn) v(x1.n1)

* power-down, code 16
op
let vsupply = v(vdda)
set vsup = "$&vsupply"
let i_pd_na = -i(vdda)*1e9
print i_pd_na

* headroom at 0.57 V common mode, code 16
alter vin dc = 0.57
tran 100n 250u
let last = length(time) - 1
let tail_vsd_mv = (v(vdda)[last]-v(x1.tailm)[last])*1e3
let vsd_inn = v(x1.tap0)[last]-v(x1.dinn)[last]
let vsd_inp = v(x1.tap32)[last]-v(x1.n1)[last]
let pair_vsd_min_mv = 500*(vsd_inn + vsd_inp - abs(vsd_inn - vsd_inp))
print tail_vsd_mv pair_vsd_min_mv

* trim codes 0 and 31
alter vin dc = 0.6
alter vt4 dc = 0
tran 100n 250u
let last = length(time) - 1
let offset_c0_mv = (v(out1)[last]-v(inp)[last])*1e3
print offset_c0_mv
set offset_c0 = "$&offset_c0_mv"
alter vt4 dc = $vsup
alter vt3 dc = $vsup
alter vt2 dc = $vsup
alter vt1 dc = $vsup
alter vt0 dc = $vsup
tran 100n 250u
let last = length(time) - 1
let offset_c31_mv = (v(out1)[last]-v(inp)[last])*1e3
print offset_c31_mv
let step_mv = ($offset_c0 - offset_c31_mv)/31
print step_mv

* back to code 16
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0

* supply current and offset at code 16
tran 100n 250u
let last = length(time) - 1
let i_supply_ua = -i(vdda)[last]*1e6
print i_supply_ua
let offset_c16_mv = (v(out1)[last]-v(inp)[last])*1e3
print offset_c16_mv

* loop gain at code 16, both enables held at VDD. Where Newton fails, the
* AC analysis's operating point falls back to a 200 us transient whose
* sources ramp up over 50 us, as in a supply ramp. At ss, -20 C and 1.26 V
* it stops on a vanishing time step, and so did a 2 ms transient with a
* 500 us ramp. An operating point run before it in the same way made the
* AC analysis start from a wrong one.
alter vbias_en_dc dc = $vsup
alter ven_dc dc = $vsup
optran 1 1 1 100n 200u 50u
ac dec 40 0.1 1g
let t1 = -v(out1)/v(inn1)
let t2 = -v(out2)/v(inn2)
let t3 = -v(out3)/v(inn3)
let t1db = db(t1)
let t2db = db(t2)
let t3db = db(t3)
let t1ph = 180 + cph(t1)*180/pi
let t2ph = 180 + cph(t2)*180/pi
let t3ph = 180 + cph(t3)*180/pi
let ugf1 = -1
let ugf2 = -1
let ugf3 = -1
meas ac ugf1 when t1db=0 fall=1
meas ac ugf2 when t2db=0 fall=1
meas ac ugf3 when t3db=0 fall=1
if ugf1 > 0
  meas ac pm1 find t1ph at=ugf1
  let pm_deg = pm1
  let ugf_mhz = ugf1/1e6
  let a0_db = t1db[0]
  print pm_deg ugf_mhz a0_db
else
  echo "follower loop: no unity-gain crossing"
end
if ugf2 > 0
  meas ac pm2 find t2ph at=ugf2
  let pm_a1load_deg = pm2
  let a0_a1load_db = t2db[0]
  print pm_a1load_deg a0_a1load_db
else
  echo "A1 load loop: no unity-gain crossing"
end
if ugf3 > 0
  meas ac pm3 find t3ph at=ugf3
  let pm_a2load_deg = pm3
  let a0_a2load_db = t3db[0]
  print pm_a2load_deg a0_a2load_db
else
  echo "A2 load loop: no unity-gain crossing"
end

.endc
.end
