* ---------------------------------------------------------------------------
* bias.spice  constant-gm current reference
* ---------------------------------------------------------------------------

.subckt bias vdd vss en ibn1 ibn2 ibn3

* ------------------------------------------------------------ enable inverter
xinvp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xinvn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------ PMOS mirror
* gm/ID 8 S/A at 250 nA/um, VSG 0.57 V, gm/gds 470
xmp3 pgate pgate vdd vdd sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp4 mirror_drain pgate vdd vdd sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series cut, a long PMOS still leaks into the grounded gate line
xmp4_switch cgate enb mirror_drain vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------ NMOS pair 1:8
* unit 8/4, gm/ID 28 S/A at 31 nA/um, VGS 0.17 V, gm/gds 34
xmn1 ngate ngate vss vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* K = 8 repeated units, gm/ID 31 S/A at 3.9 nA/um, weak inversion
xmn2a wide_drain ngate wide_source vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn2b wide_drain ngate wide_source vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn2c wide_drain ngate wide_source vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn2d wide_drain ngate wide_source vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn2e wide_drain ngate wide_source vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn2f wide_drain ngate wide_source vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn2g wide_drain ngate wide_source vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn2h wide_drain ngate wide_source vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* ------------------------------------------------------------ cascodes
* The output cascodes are minimum length and narrow, and their gate line goes
* to VSS with EN low, so each one is also the series cut of an output that the
* op-amp pulls to VDD in power-down. A minimum-length NMOS leaks about 6 nA/um
* at ff, 85 C and 1.26 V, so every cut is kept narrow.
* diode on xmn1, gm/ID 23 S/A at 830 nA/um, gm/gds 12
xmc1 cgate cgate ngate vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* eight times xmc1, lifts the wide drain 70 mV above ngate for VDS
xmc2 cascode_drain cgate wide_drain vss sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
* narrow series cut, fully on with VGS near VDD
xmc2_switch pgate en cascode_drain vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------ source resistor
* R_S = 250 kohm = n U_T ln(8) / 0.25 uA with n = 1.15, 62 mV at tt
xrs1 wide_source rs1 vss rppd w=0.5u l=120u b=0
xrs2 rs1 rs2 vss rppd w=0.5u l=120u b=0
xrs3 rs2 rs3 vss rppd w=0.5u l=120u b=0
xrs4 rs3 vss vss rppd w=0.5u l=120u b=0

* ------------------------------------------------------------ outputs
* copies of xmn1 and xmc1, so each drain sits at VGS1 like xmn1
xmo1 out1_drain ngate vss vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmo1_cascode ibn1 cgate out1_drain vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmo2 out2_drain ngate vss vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmo2_cascode ibn2 cgate out2_drain vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* temperature sensor's bias, held at VSS by the sensor while TS_EN is low
xmo3 out3_drain ngate vss vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmo3_cascode ibn3 cgate out3_drain vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------ start-up
* startup_gate is pulled up at all times and held low by the sense while
* the core runs, so the injector pulls pgate down whenever the core is off.
* on cgate, sinks 2.2 uA at ff and 85 C and 10 uA at ss and -20 C, leaks 0.5 nA off at ff and 85 C
xsense startup_gate cgate vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* pull-up, 8 x 0.15/10 for 62 to 80 nA, over 100 times the sense's leakage
* and under 1/25 of its current at every corner
* Gates switched with EN kicked the inner nodes past both rails on each
* edge, so the gates stay at VSS and the branch stays on in power-down,
* where both its ends sit at VDD. Each device then tunnels 0.35 nA at ff
* and 85 C.
xpull1 pull1        vss vdd   vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpull2 pull2        vss pull1 vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpull3 pull3        vss pull2 vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpull4 pull4        vss pull3 vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpull5 pull5        vss pull4 vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpull6 pull6        vss pull5 vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpull7 pull7        vss pull6 vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpull8 startup_gate vss pull7 vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* injector below its EN switch, so inject_drain goes to VSS in power-down
* minimum length, pgate sits at VDD in power-down
xinject_switch pgate        en           inject_drain vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* minimum length, pulls pgate hard at VGS = VDD and leaks 0.4 nA at ff and 85 C while the core runs
xinject        inject_drain startup_gate vss          vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------ power-down
xpd_pgate pgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpd_mirror mirror_drain en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpd_cgate cgate enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpd_ngate ngate enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpd_wide wide_drain enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpd_cascode cascode_drain enb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpd_out1 out1_drain enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpd_out2 out2_drain enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpd_out3 out3_drain enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ------------------------------------------------------------ wire estimates
* wire estimate
cw_enb enb vss 2f
* wire estimate
cw_pgate pgate vss 3f
* wire estimate
cw_ngate ngate vss 3f
* wire estimate
cw_cgate cgate vss 2f
* wire estimate
cw_mirror mirror_drain vss 1f
* wire estimate
cw_cascode cascode_drain vss 1f
* wire estimate
cw_wide_drain wide_drain vss 2f
* wire estimate
cw_wide_source wide_source vss 2f
* wire estimate
cw_startup startup_gate vss 2f
* wire estimate
cw_inject inject_drain vss 1f
* wire estimate
cw_out1 out1_drain vss 1f
* wire estimate
cw_out2 out2_drain vss 1f
* wire estimate
cw_out3 out3_drain vss 1f

.ends bias
