* ---------------------------------------------------------------------------
* inamp.spice  two-op-amp instrumentation amplifier, gain 32
* ---------------------------------------------------------------------------
* Leaf cells (opamp) are supplied by the deck or by signoff.

.subckt inamp vdd vss vref inp inn vout ibn1 ibn2 amp_en t4 t3 t2 t1 t0

* ---------------------------------------------------------------- op-amps
* A1 runs at a noise gain of 32/31, strapped to the centre code 10000
xa1 vdd vss inn fb1 out1 ibn1 amp_en vdd vss vss vss vss tail1 opamp
xa2 vdd vss inp fb2 vout ibn2 amp_en t4 t3 t2 t1 t0 tail2 opamp

* well junction of each pair, which the extraction leaves out
* the drawn well, 67.0 um by 52.3 um: 3504.1 um2, 238.6 um around
xwell1 tail1 vss ddnwpsub ab=3504.1p pb=238.6u
xwell2 tail2 vss ddnwpsub ab=3504.1p pb=238.6u

* ---------------------------------------------------------------- gain network
* Ra, Rb: units of R_A = 40 kohm, 76.65 um x 0.5 um of rppd (260 ohm/sq, 70 ohm heads)
* Rc, Rd: units of R_C = 100 kohm, 192 um x 0.5 um
* Rb/Ra = Rd/Rc = 31 from identical units, so the gain is 1 + Rd/Rc = 32
xra    out1 fb1 vss rppd w=0.5u l=76.65u
xrc    out1 fb2 vss rppd w=0.5u l=192u

* BEGIN written by spice/inamp_gain.py, change the script and not these lines

* Rb, 31 units of R_A from FB1 to VREF
xrb1   fb1  rb1  vss rppd w=0.5u l=76.65u
xrb2   rb1  rb2  vss rppd w=0.5u l=76.65u
xrb3   rb2  rb3  vss rppd w=0.5u l=76.65u
xrb4   rb3  rb4  vss rppd w=0.5u l=76.65u
xrb5   rb4  rb5  vss rppd w=0.5u l=76.65u
xrb6   rb5  rb6  vss rppd w=0.5u l=76.65u
xrb7   rb6  rb7  vss rppd w=0.5u l=76.65u
xrb8   rb7  rb8  vss rppd w=0.5u l=76.65u
xrb9   rb8  rb9  vss rppd w=0.5u l=76.65u
xrb10  rb9  rb10 vss rppd w=0.5u l=76.65u
xrb11  rb10 rb11 vss rppd w=0.5u l=76.65u
xrb12  rb11 rb12 vss rppd w=0.5u l=76.65u
xrb13  rb12 rb13 vss rppd w=0.5u l=76.65u
xrb14  rb13 rb14 vss rppd w=0.5u l=76.65u
xrb15  rb14 rb15 vss rppd w=0.5u l=76.65u
xrb16  rb15 rb16 vss rppd w=0.5u l=76.65u
xrb17  rb16 rb17 vss rppd w=0.5u l=76.65u
xrb18  rb17 rb18 vss rppd w=0.5u l=76.65u
xrb19  rb18 rb19 vss rppd w=0.5u l=76.65u
xrb20  rb19 rb20 vss rppd w=0.5u l=76.65u
xrb21  rb20 rb21 vss rppd w=0.5u l=76.65u
xrb22  rb21 rb22 vss rppd w=0.5u l=76.65u
xrb23  rb22 rb23 vss rppd w=0.5u l=76.65u
xrb24  rb23 rb24 vss rppd w=0.5u l=76.65u
xrb25  rb24 rb25 vss rppd w=0.5u l=76.65u
xrb26  rb25 rb26 vss rppd w=0.5u l=76.65u
xrb27  rb26 rb27 vss rppd w=0.5u l=76.65u
xrb28  rb27 rb28 vss rppd w=0.5u l=76.65u
xrb29  rb28 rb29 vss rppd w=0.5u l=76.65u
xrb30  rb29 rb30 vss rppd w=0.5u l=76.65u
xrb31  rb30 vref vss rppd w=0.5u l=76.65u

* Rd, 31 units of R_C from FB2 to VOUT
xrd1   fb2  rd1  vss rppd w=0.5u l=192u
xrd2   rd1  rd2  vss rppd w=0.5u l=192u
xrd3   rd2  rd3  vss rppd w=0.5u l=192u
xrd4   rd3  rd4  vss rppd w=0.5u l=192u
xrd5   rd4  rd5  vss rppd w=0.5u l=192u
xrd6   rd5  rd6  vss rppd w=0.5u l=192u
xrd7   rd6  rd7  vss rppd w=0.5u l=192u
xrd8   rd7  rd8  vss rppd w=0.5u l=192u
xrd9   rd8  rd9  vss rppd w=0.5u l=192u
xrd10  rd9  rd10 vss rppd w=0.5u l=192u
xrd11  rd10 rd11 vss rppd w=0.5u l=192u
xrd12  rd11 rd12 vss rppd w=0.5u l=192u
xrd13  rd12 rd13 vss rppd w=0.5u l=192u
xrd14  rd13 rd14 vss rppd w=0.5u l=192u
xrd15  rd14 rd15 vss rppd w=0.5u l=192u
xrd16  rd15 rd16 vss rppd w=0.5u l=192u
xrd17  rd16 rd17 vss rppd w=0.5u l=192u
xrd18  rd17 rd18 vss rppd w=0.5u l=192u
xrd19  rd18 rd19 vss rppd w=0.5u l=192u
xrd20  rd19 rd20 vss rppd w=0.5u l=192u
xrd21  rd20 rd21 vss rppd w=0.5u l=192u
xrd22  rd21 rd22 vss rppd w=0.5u l=192u
xrd23  rd22 rd23 vss rppd w=0.5u l=192u
xrd24  rd23 rd24 vss rppd w=0.5u l=192u
xrd25  rd24 rd25 vss rppd w=0.5u l=192u
xrd26  rd25 rd26 vss rppd w=0.5u l=192u
xrd27  rd26 rd27 vss rppd w=0.5u l=192u
xrd28  rd27 rd28 vss rppd w=0.5u l=192u
xrd29  rd28 rd29 vss rppd w=0.5u l=192u
xrd30  rd29 rd30 vss rppd w=0.5u l=192u
xrd31  rd30 vout vss rppd w=0.5u l=192u

* END written by spice/inamp_gain.py

* ---------------------------------------------------------------- VOUT clamp
* transmission gate to VREF while AMP_EN is low, about 3 kohm at slow
xclampinv_p amp_enb amp_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xclampinv_n amp_enb amp_en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xclamp_n vout amp_enb vref vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xclamp_p vout amp_en  vref vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* ---------------------------------------------------------------- wire estimates
* wire estimate
cw_out1 out1 vss 20f
* wire estimate
cw_fb1  fb1  vss 5f
* wire estimate
cw_fb2  fb2  vss 5f
* wire estimate
cw_vout vout vss 10f
* wire estimate
cw_enb  amp_enb vss 2f

.ends inamp
