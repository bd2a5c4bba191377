* ---------------------------------------------------------------------------
* exc_switch.spice  bridge excitation switch
* ---------------------------------------------------------------------------

.subckt exc_switch vdd vss exc_onb exc

* L is 0.18 um rather than minimum, because the PMOS off current at ff, 85 C
* falls from 4.1 nA/um at 0.13 um to 1.3 nA/um at 0.18 um. At 10 um the
* switch has 330 ohm at ss, -20 C, 1.14 V and leaks 9 nA at ff, 85 C, 1.26 V.
xswitch exc exc_onb vdd vdd sg13_lv_pmos w=10u l=0.18u ad=3.4p as=3.4p pd=20.68u ps=20.68u

.ends exc_switch
