* ---------------------------------------------------------------------------
* tsense_dvbe.spice  dVBE candidate of the temperature sensor
* ---------------------------------------------------------------------------

* ------------------------------------------------------------ resistor units
* One rhigh unit is 875 kohm at tt and 27 C. Every network resistor is a
* string of these units, so the centring and the attenuation are unit counts
* and the whole network shares one temperature coefficient.
.subckt tsense_pair a b vss
xunit1 a   mid vss rhigh w=0.5u l=270u b=0
xunit2 mid b   vss rhigh w=0.5u l=270u b=0
.ends tsense_pair

.subckt tsense_quad a b vss
xpair1 a   mid vss tsense_pair
xpair2 mid b   vss tsense_pair
.ends tsense_quad

.subckt tsense vdd vss ts_en vref ibn3 inp_t inn_t

* ------------------------------------------------------------ enable inverter
xinvp enb ts_en vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xinvn enb ts_en vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------ supply header
* minimum length cut of every mirror branch, 0.5 um leaks 1.8 nA at fast and
* drops 2.3 mV at most, common to every branch
xhead    vdd_sw enb vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
xpd_head vdd_sw enb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------ PMOS mirror
* unit 1/10 as the op-amp bias diode, 0.125 uA a unit at tt. The wells sit on
* the switched rail, because a well at VDD leaked into the unbiased stack node
* between two series devices in power-down and lifted it to 0.14 V at fast.
xdiode1 ibn3 ibn3 vdd_sw vdd_sw sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdiode2 ibn3 ibn3 vdd_sw vdd_sw sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* two units in series for 64 nA an emitter at tt, the ratio of these two sets dVBE
xemit1a emit1_mid ibn3 vdd_sw    vdd_sw sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xemit1b e1        ibn3 emit1_mid vdd_sw sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xemit8a emit8_mid ibn3 vdd_sw    vdd_sw sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xemit8b e8        ibn3 emit8_mid vdd_sw sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* half width, 72 nA into the sink reference at tt
xsinkfeed nref ibn3 vdd_sw vdd_sw sg13_lv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ------------------------------------------------------------ PNP pair
xq1  vss vss e1 pnpMPA
xq8a vss vss e8 pnpMPA
xq8b vss vss e8 pnpMPA
xq8c vss vss e8 pnpMPA
xq8d vss vss e8 pnpMPA
xq8e vss vss e8 pnpMPA
xq8f vss vss e8 pnpMPA
xq8g vss vss e8 pnpMPA
xq8h vss vss e8 pnpMPA

* ------------------------------------------------------------ level shift, INP side
* Each follower sits in its own isolated p-well tied to its source, so it has
* no body effect and copies the emitter with unit gain. A body at VSS gives
* gain 1/n with n moving 3 % over temperature, which bent the reading 0.8 K.
* 10/10, 100 um2 for matching, W/L 1 keeps INP_T and INN_T under 0.55 V
xfollow1 drain1 e1 f1 f1 sg13_lv_nmos w=10u l=10u ad=3.4p as=3.4p pd=20.68u ps=20.68u
* W/L 80 on the same gate holds the follower's drain 2.9 to 4.5 U_T above its
* source, so its VDS does not follow VDD
xtop1a vdd e1 drain1 f1 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xtop1b vdd e1 drain1 f1 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xtop1c vdd e1 drain1 f1 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xtop1d vdd e1 drain1 f1 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xtop1e vdd e1 drain1 f1 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xtop1f vdd e1 drain1 f1 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xtop1g vdd e1 drain1 f1 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xtop1h vdd e1 drain1 f1 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
* isolated well around the nine devices, estimated 26 um square
xwell1 f1 vdd vss isolbox w=26u l=26u
* drain held at VDD in power-down, so the follower stack does not float
xpu_drain1 drain1 ts_en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* minimum length cut above the sink
xcut_sink1 f1 ts_en sink1 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* four units of two 1/10 in series, 0.29 uA at tt. The series pair halved the
* sinks' ratio spread, the largest share of the centre's spread.
xsink1a1 sink1       nref sink1a_mid vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsink1a2 sink1a_mid nref vss          vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsink1b1 sink1       nref sink1b_mid vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsink1b2 sink1b_mid nref vss          vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsink1c1 sink1       nref sink1c_mid vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsink1c2 sink1c_mid nref vss          vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsink1d1 sink1       nref sink1d_mid vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsink1d2 sink1d_mid nref vss          vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------ level shift, INN side
xfollow8 drain8 e8 f8 f8 sg13_lv_nmos w=10u l=10u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xtop8a vdd e8 drain8 f8 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xtop8b vdd e8 drain8 f8 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xtop8c vdd e8 drain8 f8 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xtop8d vdd e8 drain8 f8 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xtop8e vdd e8 drain8 f8 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xtop8f vdd e8 drain8 f8 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xtop8g vdd e8 drain8 f8 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xtop8h vdd e8 drain8 f8 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xwell8 f8 vdd vss isolbox w=26u l=26u
xpu_drain8 drain8 ts_en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcut_sink8 f8 ts_en sink8 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsink8a1 sink8       nref sink8a_mid vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsink8a2 sink8a_mid nref vss          vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsink8b1 sink8       nref sink8b_mid vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsink8b2 sink8b_mid nref vss          vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsink8c1 sink8       nref sink8c_mid vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsink8c2 sink8c_mid nref vss          vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsink8d1 sink8       nref sink8d_mid vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsink8d2 sink8d_mid nref vss          vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------ sink reference
* one sink unit, two 1/10 in series
xnrefa nref     nref nref_mid vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnrefb nref_mid nref vss      vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------ centring network
* INP_T = (22 f1) / 24 and INN_T = (22 f8 + 2 VREF) / 24, so the reading
* crosses zero where (f1 - f8) = VREF / 11. The balance strings give each
* follower the same load, 24 units to VREF and 24 units to VSS, so the
* centring current does not appear as a difference of follower currents.
xrs1  f1    inp_t vss tsense_pair
xrc1a inp_t rc1_1 vss tsense_quad
xrc1b rc1_1 rc1_2 vss tsense_quad
xrc1c rc1_2 rc1_3 vss tsense_quad
xrc1d rc1_3 rc1_4 vss tsense_quad
xrc1e rc1_4 rc1_5 vss tsense_quad
xrc1f rc1_5 cut1  vss tsense_pair
xrx1a f1    rx1_1 vss tsense_quad
xrx1b rx1_1 rx1_2 vss tsense_quad
xrx1c rx1_2 rx1_3 vss tsense_quad
xrx1d rx1_3 rx1_4 vss tsense_quad
xrx1e rx1_4 rx1_5 vss tsense_quad
xrx1f rx1_5 vref  vss tsense_quad

xrs8  f8    inn_t vss tsense_pair
xrc8a inn_t rc8_1 vss tsense_quad
xrc8b rc8_1 rc8_2 vss tsense_quad
xrc8c rc8_2 rc8_3 vss tsense_quad
xrc8d rc8_3 rc8_4 vss tsense_quad
xrc8e rc8_4 rc8_5 vss tsense_quad
xrc8f rc8_5 vref  vss tsense_pair
xrx8a f8    rx8_1 vss tsense_quad
xrx8b rx8_1 rx8_2 vss tsense_quad
xrx8c rx8_2 rx8_3 vss tsense_quad
xrx8d rx8_3 rx8_4 vss tsense_quad
xrx8e rx8_4 rx8_5 vss tsense_quad
xrx8f rx8_5 cut8  vss tsense_quad

* 16 units across the outputs scale the difference by 0.81 and carry no
* common-mode current
xrd1 inp_t rd_1  vss tsense_quad
xrd2 rd_1  rd_2  vss tsense_quad
xrd3 rd_2  rd_3  vss tsense_quad
xrd4 rd_3  inn_t vss tsense_quad

* VSS ends cut in power-down, so the network floats to VREF and draws nothing.
* 0.5 um keeps the on-resistance under 0.03 % of the string and halves the
* off-leakage that pulls the string below VREF at fast.
xcut1 cut1 ts_en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcut8 cut8 ts_en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ------------------------------------------------------------ power-down
xpd_ibn3 ibn3 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpd_nref nref enb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* Gate leakage of the followers lifted the unbiased emitters to 0.3 V. Each
* pull-down is a stack of two, which leaks about a tenth of one device into
* the emitter while the sensor runs.
xpd_e1a e1       enb pd_e1_mid vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpd_e1b pd_e1_mid enb vss      vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpd_e8a e8       enb pd_e8_mid vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpd_e8b pd_e8_mid enb vss      vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------ wire estimates
cw_enb    enb    vss 2f
cw_ibn3   ibn3   vss 3f
cw_e1     e1     vss 2f
cw_e8     e8     vss 2f
cw_f1     f1     vss 2f
cw_f8     f8     vss 2f
cw_nref   nref   vss 2f
cw_vdd_sw vdd_sw vss 2f

.ends tsense
