* ---------------------------------------------------------------------------
* tsense.spice  PTAT-current temperature sensor
* ---------------------------------------------------------------------------

.subckt tsense vdd vss ts_en vref ibn3 inp_t inn_t

* ------------------------------------------------------------ enable and header
xinv_p    enb  ts_en vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xinv_n    enb  ts_en vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* minimum-length cut of every VDD path, 2.4 nA off at ff and 85 C, 6 mV drop on
xheader   vddt enb   vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
* A bare pull-down left PMOS diffusions 0.4 V above their falling well, and
* long pull-downs tunnelled 19 nA through their gates at ff and 85 C. The
* 550 kohm rhigh lets VDDT fall over several hundred ns instead.
xrpd      vddt     vddt_pd vss rhigh w=0.5u l=185u b=0
xpd_vddt  vddt_pd  enb     vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------ PMOS mirror
* gm/ID 8.5 to 12.7 S/A at 1.2 uA/sq, long for matching. A 2/4 mirror gave
* 0.96 mV of centre spread, this one 0.6 mV.
xmp1      mirror1 pgate vddt vddt sg13_lv_pmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp2      mirror2 pgate vddt vddt sg13_lv_pmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp3      mirror3 pgate vddt vddt sg13_lv_pmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* cascodes hold every mirror drain 0.14 to 0.21 V below VDDT
xmpc1     branch1   ibn3 mirror1 vddt sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmpc2     pgate     ibn3 mirror2 vddt sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmpc3     out_drain ibn3 mirror3 vddt sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* ------------------------------------------------------------ cascode bias
* IBN3 diode at 30 times the cascodes' current density. Its VSG less theirs
* leaves the mirror 0.14 to 0.21 V at every corner and keeps the diode
* side's cascode out of triode.
xmpb      ibn3 ibn3 vddt vddt sg13_lv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpd_ibn3  ibn3 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------ NMOS pair 1:8
* 1x device, two units, 30 nA/sq at 0.24 uA keeps the pair in weak inversion
xm1a      drain1 ngate vss vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm1b      drain1 ngate vss vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* K = 8, sixteen units, bulk on VSS, which takes the slope factor out of the
* law (I R_S is 1.08 U_T ln 8 in simulation)
xm2a      drain2 ngate source2 vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm2b      drain2 ngate source2 vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm2c      drain2 ngate source2 vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm2d      drain2 ngate source2 vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm2e      drain2 ngate source2 vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm2f      drain2 ngate source2 vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm2g      drain2 ngate source2 vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm2h      drain2 ngate source2 vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm2i      drain2 ngate source2 vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm2j      drain2 ngate source2 vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm2k      drain2 ngate source2 vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm2l      drain2 ngate source2 vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm2m      drain2 ngate source2 vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm2n      drain2 ngate source2 vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm2o      drain2 ngate source2 vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm2p      drain2 ngate source2 vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* ------------------------------------------------------------ source resistor
* R_S = 8 units of 30.6 kohm, the unit of R_T and of the string
xrs1      source2 rs1 vss rppd w=0.5u l=60u b=0
xrs2      rs1     rs2 vss rppd w=0.5u l=60u b=0
xrs3      rs2     rs3 vss rppd w=0.5u l=60u b=0
xrs4      rs3     rs4 vss rppd w=0.5u l=60u b=0
xrs5      rs4     rs5 vss rppd w=0.5u l=60u b=0
xrs6      rs5     rs6 vss rppd w=0.5u l=60u b=0
xrs7      rs6     rs7 vss rppd w=0.5u l=60u b=0
xrs8      rs7     vss vss rppd w=0.5u l=60u b=0

* ------------------------------------------------------------ NMOS cascodes
* inner pair 1:8 like the core on one gate, so VDS2 equals VDS1 within 0.7 mV
xmc1      middle1 inner_gate drain1 vss sg13_lv_nmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmc2a     middle2 inner_gate drain2 vss sg13_lv_nmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmc2b     middle2 inner_gate drain2 vss sg13_lv_nmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmc2c     middle2 inner_gate drain2 vss sg13_lv_nmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmc2d     middle2 inner_gate drain2 vss sg13_lv_nmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmc2e     middle2 inner_gate drain2 vss sg13_lv_nmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmc2f     middle2 inner_gate drain2 vss sg13_lv_nmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmc2g     middle2 inner_gate drain2 vss sg13_lv_nmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmc2h     middle2 inner_gate drain2 vss sg13_lv_nmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u
* The wide branch ends in the PMOS diode, which follows VDD. Its outer
* cascode takes that swing, and the 1x branch carries the same pair so the
* inner cascodes see equal drain voltages.
xmcc1     branch1 outer_gate middle1 vss sg13_lv_nmos w=32u l=1u ad=10.88p as=10.88p pd=64.68u ps=64.68u
xmcc2a    pgate   outer_gate middle2 vss sg13_lv_nmos w=32u l=1u ad=10.88p as=10.88p pd=64.68u ps=64.68u
xmcc2b    pgate   outer_gate middle2 vss sg13_lv_nmos w=32u l=1u ad=10.88p as=10.88p pd=64.68u ps=64.68u
xmcc2c    pgate   outer_gate middle2 vss sg13_lv_nmos w=32u l=1u ad=10.88p as=10.88p pd=64.68u ps=64.68u
xmcc2d    pgate   outer_gate middle2 vss sg13_lv_nmos w=32u l=1u ad=10.88p as=10.88p pd=64.68u ps=64.68u
xmcc2e    pgate   outer_gate middle2 vss sg13_lv_nmos w=32u l=1u ad=10.88p as=10.88p pd=64.68u ps=64.68u
xmcc2f    pgate   outer_gate middle2 vss sg13_lv_nmos w=32u l=1u ad=10.88p as=10.88p pd=64.68u ps=64.68u
xmcc2g    pgate   outer_gate middle2 vss sg13_lv_nmos w=32u l=1u ad=10.88p as=10.88p pd=64.68u ps=64.68u
xmcc2h    pgate   outer_gate middle2 vss sg13_lv_nmos w=32u l=1u ad=10.88p as=10.88p pd=64.68u ps=64.68u

* ------------------------------------------------------------ level shift
* follower from the 1x branch, VGS 0.11 to 0.31 V at 0.1 to 0.12 uA
xmf       vddt branch1 outer_gate vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* outer to inner gate, 9 units of 125 kohm, 0.1 to 0.14 V
xrc1      outer_gate rc1        vss rppd w=0.5u l=240u b=0
xrc2      rc1        rc2        vss rppd w=0.5u l=240u b=0
xrc3      rc2        rc3        vss rppd w=0.5u l=240u b=0
xrc4      rc3        rc4        vss rppd w=0.5u l=240u b=0
xrc5      rc4        rc5        vss rppd w=0.5u l=240u b=0
xrc6      rc5        rc6        vss rppd w=0.5u l=240u b=0
xrc7      rc6        rc7        vss rppd w=0.5u l=240u b=0
xrc8      rc7        rc8        vss rppd w=0.5u l=240u b=0
xrc9      rc8        inner_gate vss rppd w=0.5u l=240u b=0
* inner gate to the pair's gate, 14 units, lifts both core drains to
* 0.15 to 0.2 V, 5 U_T or more at 85 C
xrl1      inner_gate rl1   vss rppd w=0.5u l=240u b=0
xrl2      rl1        rl2   vss rppd w=0.5u l=240u b=0
xrl3      rl2        rl3   vss rppd w=0.5u l=240u b=0
xrl4      rl3        rl4   vss rppd w=0.5u l=240u b=0
xrl5      rl4        rl5   vss rppd w=0.5u l=240u b=0
xrl6      rl5        rl6   vss rppd w=0.5u l=240u b=0
xrl7      rl6        rl7   vss rppd w=0.5u l=240u b=0
xrl8      rl7        rl8   vss rppd w=0.5u l=240u b=0
xrl9      rl8        rl9   vss rppd w=0.5u l=240u b=0
xrl10     rl9        rl10  vss rppd w=0.5u l=240u b=0
xrl11     rl10       rl11  vss rppd w=0.5u l=240u b=0
xrl12     rl11       rl12  vss rppd w=0.5u l=240u b=0
xrl13     rl12       rl13  vss rppd w=0.5u l=240u b=0
xrl14     rl13       ngate vss rppd w=0.5u l=240u b=0
* sink of the shift string, one core unit
xmd       ngate ngate vss vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* The shift string and the gate line of 19 core units sit inside the 1x
* branch's loop and rang for 40 us at start-up. The 0.3 pF bypass puts the
* follower on the gate line at high frequency.
xcbypass  outer_gate ngate cap_cmim w=14.1u l=14.1u

* ------------------------------------------------------------ output
* PMOS switch, its gate at VDD in power-down leaks picoamperes from INP_T
xout_switch inp_t enb out_drain vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* holds the output drain at VDDT's low level in power-down, reverse-biased while on
xpd_out   out_drain enb vddt vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------ VREF string and R_T
* R1 10 units, R0 2 1/3 units, R2 25 units, R_T 3 1/2 units
xr1a      vref r1a   vss rppd w=0.5u l=60u b=0
xr1b      r1a  r1b   vss rppd w=0.5u l=60u b=0
xr1c      r1b  r1c   vss rppd w=0.5u l=60u b=0
xr1d      r1c  r1d   vss rppd w=0.5u l=60u b=0
xr1e      r1d  r1e   vss rppd w=0.5u l=60u b=0
xr1f      r1e  r1f   vss rppd w=0.5u l=60u b=0
xr1g      r1f  r1g   vss rppd w=0.5u l=60u b=0
xr1h      r1g  r1h   vss rppd w=0.5u l=60u b=0
xr1i      r1h  r1i   vss rppd w=0.5u l=60u b=0
xr1j      r1i  inn_t vss rppd w=0.5u l=60u b=0
* centring step of 1/6 unit, 2.5 mV at the input
xr0a      inn_t r0a vss rppd w=0.5u l=60u b=0
xr0b      r0a   r0b vss rppd w=0.5u l=60u b=0
xr0c      r0b   r0c vss rppd w=0.5u l=10u b=0
xr0d      r0c   tap vss rppd w=0.5u l=10u b=0
xr2a      tap  r2a vss rppd w=0.5u l=60u b=0
xr2b      r2a  r2b vss rppd w=0.5u l=60u b=0
xr2c      r2b  r2c vss rppd w=0.5u l=60u b=0
xr2d      r2c  r2d vss rppd w=0.5u l=60u b=0
xr2e      r2d  r2e vss rppd w=0.5u l=60u b=0
xr2f      r2e  r2f vss rppd w=0.5u l=60u b=0
xr2g      r2f  r2g vss rppd w=0.5u l=60u b=0
xr2h      r2g  r2h vss rppd w=0.5u l=60u b=0
xr2i      r2h  r2i vss rppd w=0.5u l=60u b=0
xr2j      r2i  r2j vss rppd w=0.5u l=60u b=0
xr2k      r2j  r2k vss rppd w=0.5u l=60u b=0
xr2l      r2k  r2l vss rppd w=0.5u l=60u b=0
xr2m      r2l  r2m vss rppd w=0.5u l=60u b=0
xr2n      r2m  r2n vss rppd w=0.5u l=60u b=0
xr2o      r2n  r2o vss rppd w=0.5u l=60u b=0
xr2p      r2o  r2p vss rppd w=0.5u l=60u b=0
xr2q      r2p  r2q vss rppd w=0.5u l=60u b=0
xr2r      r2q  r2r vss rppd w=0.5u l=60u b=0
xr2s      r2r  r2s vss rppd w=0.5u l=60u b=0
xr2t      r2s  r2t vss rppd w=0.5u l=60u b=0
xr2u      r2t  r2u vss rppd w=0.5u l=60u b=0
xr2v      r2u  r2v vss rppd w=0.5u l=60u b=0
xr2w      r2v  r2w vss rppd w=0.5u l=60u b=0
xr2x      r2w  r2x vss rppd w=0.5u l=60u b=0
xr2y      r2x  foot vss rppd w=0.5u l=60u b=0
* The string's foot opens with TS_EN low, so the string rests at VREF and
* draws nothing from it. 0.6 kohm against 1.15 Mohm moves the centre by 20 uV.
xfoot     foot ts_en vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 117 uV/K at the input with the string's share of the source resistance
xrta      inp_t rta vss rppd w=0.5u l=60u b=0
xrtb      rta   rtb vss rppd w=0.5u l=60u b=0
xrtc      rtb   rtc vss rppd w=0.5u l=60u b=0
xrtd      rtc   tap vss rppd w=0.5u l=30u b=0

* ------------------------------------------------------------ start-up
* pull-down of the sense node, copied from IBN3: 8.5 to 25 nA, over 100 times
* the sense's 0.19 nA off-leakage at ff and 85 C
xmpu      pull_gate ibn3 vddt vddt sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmnd1     pull_gate pull_gate vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnd2     pull_gate pull_gate vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnd3     pull_gate pull_gate vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnd4     pull_gate pull_gate vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmns      sense     pull_gate vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* sense on the wide-swing mirror gate, sources 0.9 uA at slow once the core
* runs. A 4 um long sense pulled its drain 0.33 V below VSS on the VDDT edge.
xmsense   sense pgate vddt vddt sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xkick_p   kick sense vddt vddt sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xkick_n   kick sense vss  vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* The injector ends on the inner cascode gate, not on VSS. While the core
* runs its gate sits 0.19 to 0.38 V below that source, which keeps its leak
* into the mirror at 2 pA at ff and 85 C.
xinject   pgate kick inner_gate vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends tsense
