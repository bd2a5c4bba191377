milbridge temperature sensor with its reference, settled for its sweeps
* ---------------------------------------------------------------------------
* tsense.sp  temperature sensor wake, bridge mode and settled state
* ---------------------------------------------------------------------------
.include $ROOT/spice/bias.spice
.include $ROOT/spice/tsense.spice

* ---------------------------------------------------------------- supplies
* The reference and the sensor start powered down and wake together at 1 us,
* as BIAS_EN and TS_EN follow PD falling with TSEL high. TS_EN falls at
* 100 us for the bridge mode, with the reference still on, and rises again
* at 140 us. The DC sources in series stay at 0 V until the sweep deck
* holds both enables at VDD.
vdd     vdd      0 {vdd}
vmeter  vdd      vdd_ts 0
vrs     vrs      0 {vref}
rref    vrs      vref 1k
ven_dc  ens      en_mid dc 0
ven     en_mid   0 dc 0 pwl(0 0 1u 0 1.01u {vdd})
ren     ens      en 1k
vts_dc  tss      ts_mid dc 0
vts     ts_mid   0 dc 0 pwl(0 0 1u 0 1.01u {vdd} 100u {vdd} 100.01u 0 140u 0 140.01u {vdd})
rts     tss      ts_en 1k

* ---------------------------------------------------------------- reference
* each op-amp's bias diode on IBN1 and IBN2
xbias   vdd 0 en ibn1 ibn2 ibn3 bias
xdiode1 ibn1 ibn1 vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdiode2 ibn2 ibn2 vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---------------------------------------------------------------- sensor
xts     vdd_ts 0 ts_en vref ibn3 inp_t inn_t tsense

* ---------------------------------------------------------------- amplifier inputs
* Each output drives one side of an op-amp's input pair: four 30 um by 2 um
* PMOS with the well on the tail, which carries half of the 1 uA tail. The
* gates leak up to about 0.6 nA at fast and 85 C, so the load is kept.
iload_p vdd      tail_p 0.5u
vdrn_p  drain_p  0 0.35
xinp0   drain_p  inp_t tail_p tail_p sg13_lv_pmos w=30u l=2u ng=3 ad=10.2p as=10.2p pd=60.68u ps=60.68u
xinp1   drain_p  inp_t tail_p tail_p sg13_lv_pmos w=30u l=2u ng=3 ad=10.2p as=10.2p pd=60.68u ps=60.68u
xinp2   drain_p  inp_t tail_p tail_p sg13_lv_pmos w=30u l=2u ng=3 ad=10.2p as=10.2p pd=60.68u ps=60.68u
xinp3   drain_p  inp_t tail_p tail_p sg13_lv_pmos w=30u l=2u ng=3 ad=10.2p as=10.2p pd=60.68u ps=60.68u
iload_n vdd      tail_n 0.5u
vdrn_n  drain_n  0 0.35
xinn0   drain_n  inn_t tail_n tail_n sg13_lv_pmos w=30u l=2u ng=3 ad=10.2p as=10.2p pd=60.68u ps=60.68u
xinn1   drain_n  inn_t tail_n tail_n sg13_lv_pmos w=30u l=2u ng=3 ad=10.2p as=10.2p pd=60.68u ps=60.68u
xinn2   drain_n  inn_t tail_n tail_n sg13_lv_pmos w=30u l=2u ng=3 ad=10.2p as=10.2p pd=60.68u ps=60.68u
xinn3   drain_n  inn_t tail_n tail_n sg13_lv_pmos w=30u l=2u ng=3 ad=10.2p as=10.2p pd=60.68u ps=60.68u
* input mux switch and wire
cw_inp  inp_t    0 20f
cw_inn  inn_t    0 20f

* ---------------------------------------------------------------- run
* Every node is written at 1 us spacing, so that the sweep deck of
* milbridge/tsense.py can start from the last point.
.control
set filetype=binary
save all
op
write tsense_pd.raw
option interp
tran 1u 200u 0 50n
write tsense.raw
.endc
.end
