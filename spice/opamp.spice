* ---------------------------------------------------------------------------
* opamp.spice  two-stage Miller op-amp with offset trim
* ---------------------------------------------------------------------------

.subckt opamp vdd vss inp inn out ibias en t4 t3 t2 t1 t0 tail

* ---------------------------------------------------------------------------
* enable and trim gates
* ---------------------------------------------------------------------------
* minimum length, so the off leakage at 85 C stays near 1 nA
Xenp        enb      en       vdd      vdd      sg13_lv_pmos w=0.5u   l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xenn        enb      en       vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* BEGIN written by spice/opamp_trim.py, change the script and not these lines

* Each bit reaches the tap tree through two NOR gates with ENB, so every tree
* gate is low in power-down. The tree's nodes then leak only towards VSS,
* where a gate at VDD would hold them up at -20 C.
* tg = t and en, tb = not t and en. The NOR gates share one PMOS header on
* ENB, so that power-down leaves one leaking device instead of ten. A long
* header left VDDT so weakly driven during a supply ramp at slow that the
* simulation stopped, so it is minimum length. With the header off, VDDT
* is pulled to VSS, because leakage alone left it at 0.14 V to 0.18 V.
Xgate_head  vddt     enb      vdd      vdd      sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xgate_pull  vddt     enb      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* bit 4
Xt4p        tn4      t4       vdd      vdd      sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xt4n        tn4      t4       vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xg4p        tg4      tn4      vddt     vdd      sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xg4na       tg4      enb      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xg4nb       tg4      tn4      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb4p        tb4      t4       vddt     vdd      sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb4na       tb4      enb      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb4nb       tb4      t4       vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* bit 3
Xt3p        tn3      t3       vdd      vdd      sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xt3n        tn3      t3       vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xg3p        tg3      tn3      vddt     vdd      sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xg3na       tg3      enb      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xg3nb       tg3      tn3      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb3p        tb3      t3       vddt     vdd      sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb3na       tb3      enb      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb3nb       tb3      t3       vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* bit 2
Xt2p        tn2      t2       vdd      vdd      sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xt2n        tn2      t2       vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xg2p        tg2      tn2      vddt     vdd      sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xg2na       tg2      enb      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xg2nb       tg2      tn2      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb2p        tb2      t2       vddt     vdd      sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb2na       tb2      enb      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb2nb       tb2      t2       vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* bit 1
Xt1p        tn1      t1       vdd      vdd      sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xt1n        tn1      t1       vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xg1p        tg1      tn1      vddt     vdd      sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xg1na       tg1      enb      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xg1nb       tg1      tn1      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb1p        tb1      t1       vddt     vdd      sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb1na       tb1      enb      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb1nb       tb1      t1       vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* bit 0
Xt0p        tn0      t0       vdd      vdd      sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xt0n        tn0      t0       vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xg0p        tg0      tn0      vddt     vdd      sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xg0na       tg0      enb      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xg0nb       tg0      tn0      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb0p        tb0      t0       vddt     vdd      sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb0na       tb0      enb      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb0nb       tb0      t0       vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* END written by spice/opamp_trim.py

* ---------------------------------------------------------------------------
* bias diode and PMOS mirrors
* ---------------------------------------------------------------------------
* unit at 0.25 uA, 62 nA/um, gm/ID 18 S/A, so the tail keeps its current down to 0.13 V
Xbias       ibias    ibias    vdd      vdd      sg13_lv_pmos w=4u     l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* tail, 1.0 uA
Xtail0      tailm    ibias    vdd      vdd      sg13_lv_pmos w=4u     l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xtail1      tailm    ibias    vdd      vdd      sg13_lv_pmos w=4u     l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xtail2      tailm    ibias    vdd      vdd      sg13_lv_pmos w=4u     l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xtail3      tailm    ibias    vdd      vdd      sg13_lv_pmos w=4u     l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* second-stage load, 3.0 uA, so the output pole clears the follower's crossover
Xload0      loadm    ibias    vdd      vdd      sg13_lv_pmos w=4u     l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xload1      loadm    ibias    vdd      vdd      sg13_lv_pmos w=4u     l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xload2      loadm    ibias    vdd      vdd      sg13_lv_pmos w=4u     l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xload3      loadm    ibias    vdd      vdd      sg13_lv_pmos w=4u     l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xload4      loadm    ibias    vdd      vdd      sg13_lv_pmos w=4u     l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xload5      loadm    ibias    vdd      vdd      sg13_lv_pmos w=4u     l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xload6      loadm    ibias    vdd      vdd      sg13_lv_pmos w=4u     l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xload7      loadm    ibias    vdd      vdd      sg13_lv_pmos w=4u     l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xload8      loadm    ibias    vdd      vdd      sg13_lv_pmos w=4u     l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xload9      loadm    ibias    vdd      vdd      sg13_lv_pmos w=4u     l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xload10     loadm    ibias    vdd      vdd      sg13_lv_pmos w=4u     l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xload11     loadm    ibias    vdd      vdd      sg13_lv_pmos w=4u     l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---------------------------------------------------------------------------
* input pair
* ---------------------------------------------------------------------------
* four units a side, 240 um2 a side, so the pair's flicker noise is a third of a
* single 80 um2 device's; 4 nA/um, gm/ID 29 S/A, n 1.18 at L = 2 um
* The wells sit on the tail, so the gates follow n times any source shift.
Xinn0       dinn     inn      tap0     tail     sg13_lv_pmos w=30u    l=2u ng=3 ad=10.2p as=10.2p pd=60.68u ps=60.68u
Xinn1       dinn     inn      tap0     tail     sg13_lv_pmos w=30u    l=2u ng=3 ad=10.2p as=10.2p pd=60.68u ps=60.68u
Xinn2       dinn     inn      tap0     tail     sg13_lv_pmos w=30u    l=2u ng=3 ad=10.2p as=10.2p pd=60.68u ps=60.68u
Xinn3       dinn     inn      tap0     tail     sg13_lv_pmos w=30u    l=2u ng=3 ad=10.2p as=10.2p pd=60.68u ps=60.68u
Xinp0       n1       inp      tap32    tail     sg13_lv_pmos w=30u    l=2u ng=3 ad=10.2p as=10.2p pd=60.68u ps=60.68u
Xinp1       n1       inp      tap32    tail     sg13_lv_pmos w=30u    l=2u ng=3 ad=10.2p as=10.2p pd=60.68u ps=60.68u
Xinp2       n1       inp      tap32    tail     sg13_lv_pmos w=30u    l=2u ng=3 ad=10.2p as=10.2p pd=60.68u ps=60.68u
Xinp3       n1       inp      tap32    tail     sg13_lv_pmos w=30u    l=2u ng=3 ad=10.2p as=10.2p pd=60.68u ps=60.68u

* BEGIN written by spice/opamp_trim.py, change the script and not these lines

* ---------------------------------------------------------------------------
* trim string
* ---------------------------------------------------------------------------
* 32 segments of 546 ohm = 645 ohm / n, tap 0 on the INN source and tap 32 on the INP source
Xr0         tap0     tap1     vss      rppd w=1u l=1.85u
Xr1         tap1     tap2     vss      rppd w=1u l=1.85u
Xr2         tap2     tap3     vss      rppd w=1u l=1.85u
Xr3         tap3     tap4     vss      rppd w=1u l=1.85u
Xr4         tap4     tap5     vss      rppd w=1u l=1.85u
Xr5         tap5     tap6     vss      rppd w=1u l=1.85u
Xr6         tap6     tap7     vss      rppd w=1u l=1.85u
Xr7         tap7     tap8     vss      rppd w=1u l=1.85u
Xr8         tap8     tap9     vss      rppd w=1u l=1.85u
Xr9         tap9     tap10    vss      rppd w=1u l=1.85u
Xr10        tap10    tap11    vss      rppd w=1u l=1.85u
Xr11        tap11    tap12    vss      rppd w=1u l=1.85u
Xr12        tap12    tap13    vss      rppd w=1u l=1.85u
Xr13        tap13    tap14    vss      rppd w=1u l=1.85u
Xr14        tap14    tap15    vss      rppd w=1u l=1.85u
Xr15        tap15    tap16    vss      rppd w=1u l=1.85u
Xr16        tap16    tap17    vss      rppd w=1u l=1.85u
Xr17        tap17    tap18    vss      rppd w=1u l=1.85u
Xr18        tap18    tap19    vss      rppd w=1u l=1.85u
Xr19        tap19    tap20    vss      rppd w=1u l=1.85u
Xr20        tap20    tap21    vss      rppd w=1u l=1.85u
Xr21        tap21    tap22    vss      rppd w=1u l=1.85u
Xr22        tap22    tap23    vss      rppd w=1u l=1.85u
Xr23        tap23    tap24    vss      rppd w=1u l=1.85u
Xr24        tap24    tap25    vss      rppd w=1u l=1.85u
Xr25        tap25    tap26    vss      rppd w=1u l=1.85u
Xr26        tap26    tap27    vss      rppd w=1u l=1.85u
Xr27        tap27    tap28    vss      rppd w=1u l=1.85u
Xr28        tap28    tap29    vss      rppd w=1u l=1.85u
Xr29        tap29    tap30    vss      rppd w=1u l=1.85u
Xr30        tap30    tap31    vss      rppd w=1u l=1.85u
Xr31        tap31    tap32    vss      rppd w=1u l=1.85u

* ---------------------------------------------------------------------------
* tap switch tree
* ---------------------------------------------------------------------------
* Code k selects tap k. At 2 um each switch drops under 2 mV at 1 uA, slow and -20 C.
Xsw4_0      s4_0     tg4      tail     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw4_1      s4_1     tb4      tail     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw3_0      s3_0     tg3      s4_0     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw3_1      s3_1     tb3      s4_0     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw3_2      s3_2     tg3      s4_1     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw3_3      s3_3     tb3      s4_1     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw2_0      s2_0     tg2      s3_0     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw2_1      s2_1     tb2      s3_0     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw2_2      s2_2     tg2      s3_1     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw2_3      s2_3     tb2      s3_1     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw2_4      s2_4     tg2      s3_2     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw2_5      s2_5     tb2      s3_2     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw2_6      s2_6     tg2      s3_3     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw2_7      s2_7     tb2      s3_3     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw1_0      s1_0     tg1      s2_0     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw1_1      s1_1     tb1      s2_0     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw1_2      s1_2     tg1      s2_1     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw1_3      s1_3     tb1      s2_1     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw1_4      s1_4     tg1      s2_2     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw1_5      s1_5     tb1      s2_2     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw1_6      s1_6     tg1      s2_3     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw1_7      s1_7     tb1      s2_3     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw1_8      s1_8     tg1      s2_4     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw1_9      s1_9     tb1      s2_4     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw1_10     s1_10    tg1      s2_5     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw1_11     s1_11    tb1      s2_5     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw1_12     s1_12    tg1      s2_6     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw1_13     s1_13    tb1      s2_6     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw1_14     s1_14    tg1      s2_7     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw1_15     s1_15    tb1      s2_7     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_0      tap0     tg0      s1_0     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_1      tap1     tb0      s1_0     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_2      tap2     tg0      s1_1     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_3      tap3     tb0      s1_1     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_4      tap4     tg0      s1_2     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_5      tap5     tb0      s1_2     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_6      tap6     tg0      s1_3     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_7      tap7     tb0      s1_3     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_8      tap8     tg0      s1_4     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_9      tap9     tb0      s1_4     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_10     tap10    tg0      s1_5     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_11     tap11    tb0      s1_5     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_12     tap12    tg0      s1_6     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_13     tap13    tb0      s1_6     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_14     tap14    tg0      s1_7     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_15     tap15    tb0      s1_7     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_16     tap16    tg0      s1_8     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_17     tap17    tb0      s1_8     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_18     tap18    tg0      s1_9     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_19     tap19    tb0      s1_9     tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_20     tap20    tg0      s1_10    tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_21     tap21    tb0      s1_10    tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_22     tap22    tg0      s1_11    tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_23     tap23    tb0      s1_11    tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_24     tap24    tg0      s1_12    tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_25     tap25    tb0      s1_12    tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_26     tap26    tg0      s1_13    tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_27     tap27    tb0      s1_13    tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_28     tap28    tg0      s1_14    tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_29     tap29    tb0      s1_14    tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_30     tap30    tg0      s1_15    tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw0_31     tap31    tb0      s1_15    tail     sg13_lv_pmos w=2u     l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* END written by spice/opamp_trim.py

* ---------------------------------------------------------------------------
* mirror load
* ---------------------------------------------------------------------------
* Cascoded, because a lone sg13_lv NMOS gives a gm/gds of only 40 to 60 at 0.5 uA at
* any length. The 77 kohm drop biases the cascodes, so no extra current is needed.
* Three straight segments, so that the layout needs no bent resistor.
Xrc0        dinn     rc1      vss      rppd w=0.5u l=50u
Xrc1        rc1      rc2      vss      rppd w=0.5u l=50u
Xrc2        rc2      dgate    vss      rppd w=0.5u l=50u
* cascodes in weak inversion, gm/ID 24 S/A
Xm3c        dgate    dinn     m3       vss      sg13_lv_nmos w=8u     l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* bottom devices 500 nA/um, gm/ID 10 S/A, moderate inversion for matching
Xm3         m3       dgate    vss      vss      sg13_lv_nmos w=1u     l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

Xm4c        n1       dinn     m4       vss      sg13_lv_nmos w=8u     l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xm4         m4       dgate    vss      vss      sg13_lv_nmos w=1u     l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---------------------------------------------------------------------------
* second stage
* ---------------------------------------------------------------------------
* 670 nA/um, gm/ID 9 S/A, so its VGS holds the mirror cascode in saturation
Xm6         out      n1       vss      vss      sg13_lv_nmos w=4.5u   l=10u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u

* series switch, minimum length, cuts the load path in power-down
Xsload      out      enb      loadm    vdd      sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* nulling resistor about 120 kohm in five straight segments. Its zero sits
* below the output pole into 2 pF; 10 % more Rz costs about 10 degrees at fast.
Xrz0        n1       rz1      vss      rppd w=0.5u l=46u
Xrz1        rz1      rz2      vss      rppd w=0.5u l=46u
Xrz2        rz2      rz3      vss      rppd w=0.5u l=46u
Xrz3        rz3      rz4      vss      rppd w=0.5u l=46u
Xrz4        rz4      zc       vss      rppd w=0.5u l=46u
* Cc 2.0 pF
Xcc         zc       out      cap_cmim w=36.5u l=36.5u

* ---------------------------------------------------------------------------
* power-down
* ---------------------------------------------------------------------------
* Every switch is minimum length. PMOS lines go to VDD, NMOS lines, tail and string to VSS.
Xpdbias     ibias    en       vdd      vdd      sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xpdtailm    tailm    en       vdd      vdd      sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xpdloadm    loadm    en       vdd      vdd      sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xstail      tail     enb      tailm    vdd      sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xpdtail     tail     enb      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xpdtap      tap16    enb      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xpddinn     dinn     enb      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xpddgate    dgate    enb      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xpdn1       n1       enb      vss      vss      sg13_lv_nmos w=0.3u   l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends opamp
