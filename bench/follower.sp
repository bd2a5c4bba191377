follower bench of the milbridge op-amp
* ---------------------------------------------------------------------------
* follower.sp  op-amp supply, headroom, trim and settled state
* ---------------------------------------------------------------------------

.include $ROOT/spice/bias.spice
.include $ROOT/spice/opamp.spice

.param en=1

* Trim codes and input in one transient: code 16 at 0.57 V for the headroom,
* then codes 0, 31 and 16 at 0.6 V, each read 95 us after its change.
.param tcode0=250u tcode31=350u tcode16=450u tedge=100n

* ---------------------------------------------------------------------------
* supplies, enable and trim code
* ---------------------------------------------------------------------------
vdda    vdda   0      {vdd}
vddb    vddb   0      {vdd}
vddc    vddc   0      {vdd}
vddr    vddr   0      {vdd}
vlogic  vlogic 0      {vdd}
vref    ref    0      {vref}

* The transient starts powered down and enables the references at 1 us and
* the op-amps at 40 us, in the sequencer's order. The DC sources in series
* stay at 0 V until the loop deck holds both enables at VDD.
vbias_en_dc bias_ens bias_mid dc 0
vbias_en bias_mid 0   dc 0 pwl(0 0 1u 0 1.01u {en*vdd})
rbias_en bias_ens bias_en 1k
ven_dc  ens    en_mid dc 0
ven     en_mid 0      dc 0 pwl(0 0 40u 0 40.01u {en*vdd})
ren     ens    en     1k
vt4     t4s    0      dc {vdd} pwl(0 {vdd} {tcode0} {vdd} {tcode0+tedge} 0 {tcode31} 0
+                              {tcode31+tedge} {vdd})
vt3     t3s    0      dc 0 pwl(0 0 {tcode31} 0 {tcode31+tedge} {vdd} {tcode16} {vdd}
+                              {tcode16+tedge} 0)
vt2     t2s    0      dc 0 pwl(0 0 {tcode31} 0 {tcode31+tedge} {vdd} {tcode16} {vdd}
+                              {tcode16+tedge} 0)
vt1     t1s    0      dc 0 pwl(0 0 {tcode31} 0 {tcode31+tedge} {vdd} {tcode16} {vdd}
+                              {tcode16+tedge} 0)
vt0     t0s    0      dc 0 pwl(0 0 {tcode31} 0 {tcode31+tedge} {vdd} {tcode16} {vdd}
+                              {tcode16+tedge} 0)
xrt4    t4s    t4     0      rppd w=1u l=38u
xrt3    t3s    t3     0      rppd w=1u l=38u
xrt2    t2s    t2     0      rppd w=1u l=38u
xrt1    t1s    t1     0      rppd w=1u l=38u
xrt0    t0s    t0     0      rppd w=1u l=38u

* Each op-amp takes its bias from a reference of its own kind, so it runs at
* the current that the macro gives it at each corner. The third op-amp shares
* a second reference with a diode that stands in for the other op-amp.
xref1   vddr   0      bias_en ibias1 ibias2 ibias1_spare bias
xref2   vddr   0      bias_en ibias3 ibias4 ibias3_spare bias
xspare  ibias4 ibias4 vddr   vddr   sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---------------------------------------------------------------------------
* input through 10 kohm
* ---------------------------------------------------------------------------
vin     src    0      dc 0.6 pwl(0 0.57 {tcode0} 0.57 {tcode0+tedge} 0.6)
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
* transient fallback from zero failed or ran for over 12 minutes. So, as in
* the gain bench, the transient starts from the powered-down operating
* point, which converges. milbridge/follower.py runs the loop gain in a
* second deck that starts from this transient's last point.
.control
set filetype=binary
save all

* power-down, code 16
op
let i_pd_na = -i(vdda)*1e9
print i_pd_na

* Every node is written at 1 us spacing, so that the loop deck can start
* its operating point from the last point.
option interp
tran 1u 560u 0 100n
write follower.raw

let tail = (v(vdda)-v(x1.tailm))*1e3
let inn_vsd = v(x1.tap0)-v(x1.dinn)
let inp_vsd = v(x1.tap32)-v(x1.n1)
let offset = (v(out1)-v(inp))*1e3
let supply = -i(vdda)*1e6

* headroom at 0.57 V common mode, code 16
meas tran tail_vsd_mv find tail at=245u
meas tran vsd_inn find inn_vsd at=245u
meas tran vsd_inp find inp_vsd at=245u
let pair_vsd_min_mv = 500*(vsd_inn + vsd_inp - abs(vsd_inn - vsd_inp))
print tail_vsd_mv pair_vsd_min_mv

* offsets at codes 0, 31 and 16, supply current at code 16
meas tran offset_c0_mv find offset at=345u
meas tran offset_c31_mv find offset at=445u
meas tran offset_c16_mv find offset at=555u
meas tran i_supply_ua find supply at=555u
let step_mv = (offset_c0_mv - offset_c31_mv)/31
print offset_c0_mv offset_c31_mv step_mv i_supply_ua offset_c16_mv

.endc
.end
