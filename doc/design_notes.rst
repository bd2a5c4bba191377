.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

==============================
milbridge design notes
==============================

Each entry is a failure that was met while the circuit was built, with its
cause and the fix that was made. Figures are from the schematic unless an
entry says otherwise; once the op-amp is drawn, the benches that instantiate
it simulate its extracted netlist. Section 6 keeps the records of the runs
that stay outside CI.

1 Op-amp
========

1.1 Plain NMOS mirror load
--------------------------

The first stage gained only about 40 dB with a plain NMOS mirror. An sg13_lv
NMOS gives a gm/gds of only 40 to 60 at 0.5 uA for any length from 2 um to
20 um, and less below 0.2 V of VDS. The mirror was cascoded, and the cascode
gates are biased by a 77 kohm rppd drop in the diode branch, so no extra
current is drawn.

1.2 Self-cascode load
---------------------

A composite (self-cascode) load was tried first and dropped. Its output
resistance fell from 50 Mohm to 3 Mohm at ff and 85 C when the output moved
100 mV down, because the top device left saturation.

1.3 Right-half-plane zero
-------------------------

With a 31 kohm nulling resistor the follower had a phase margin of 25 degrees
at tt. Rz was below (1 + CL/Cc)/gm6, so the zero stayed in the right half
plane. Rz was raised to about 148 kohm (rppd, 0.5 um by 290 um).

1.4 Rz and gm6 across corners
-----------------------------

The nulling resistor and the second-stage gm move in opposite directions over
the resistor corners. At 137 kohm the follower margin fell to 55 degrees at
fast, and at 153 kohm to 58.6 degrees at slow. Rz was centred at 148 kohm,
which gives 57.4 degrees at fast, short of the 60 degree design target but
above the 55 degree limit.

1.5 Power-down leakage of the series switches
---------------------------------------------

With 4 um minimum-length series switches in the tail and the output load, one
op-amp drew 29 nA in power-down at ff, 85 C, 1.26 V. The switches were
narrowed to 1 um, which gives about 12 to 17 nA.

1.6 Tap tree held up in power-down
----------------------------------

At slow and -20 C the current bench found all 60 inner nodes of the two tap
trees more than 50 mV above VSS with PD high. The tail and the string were
pulled to VSS, but half of the tree's PMOS gates sat at VDD through the trim
inverters. With VGS at zero no switch conducted, and the gate leakage from VDD
outweighed the junction leakage to VSS in the cold. Each bit now reaches the
tree through two NOR gates with ENB, so every tree gate is low in power-down
and each inner node leaks only towards VSS. The current bench then printed no
floating node at slow (signoff sim current --corner slow). With a PMOS on ENB
in each NOR gate the power-down current at fast rose from 134 nA to 152 nA, so
the ten gates of an op-amp now share one header, 0.3 um wide and 0.13 um
long, which brought it back to 134 nA.

1.7 Noise of the first cut
--------------------------

The first cut gave 17.9 uVrms from 1 Hz to 1 kHz at tt against the 15 uVrms
stretch row. The noise bench now lists each device's share of the output
noise power (milbridge.noise, from ngspice's .noise totals). Almost all of the
noise is flicker, so the pair's area was tripled first, to four 30 um by 2 um
units a side (240 um2). The length stays at 2 um, so the slope factor and the
trim resistor r = 645 ohm / n are unchanged. The mirror was left alone,
because a larger mirror moves its pole down towards the follower's crossover.

The table gives the split before and after, from
`signoff sim signoff/milbridge.toml noise --corner tt` on the schematic.

============================  ===========  ===========
Item                          First cut    Resized
============================  ===========  ===========
input noise (uVrms)           17.9         13.6
input pairs (% of power)      58.3         35.3
mirror bottoms (% of power)   38.0         58.4
resistors and bridge (%)      3.7          6.3
============================  ===========  ===========

Once the op-amp is drawn, the noise bench simulates its extracted netlist.
At tt it gives 13.648 uVrms from the extracted op-amp
(`signoff sim signoff/milbridge.toml noise --corner tt`) and 13.649 uVrms
from the schematic (the same with `--schematic`). The device shares are
printed only on the schematic, since extraction renames the devices.

1.8 Follower at a fixed bias
----------------------------

The follower bench sank an ideal 0.25 uA from each bias diode, while the
reference gives about 0.19 uA at slow and 0.36 uA at fast. At fast the
follower then drew 3.29 uA and crossed at 1.05 MHz, where the reference gives
4.73 uA and 1.43 MHz. The bench now takes each op-amp's bias from a bias cell,
so the op-amp is judged at the current that the macro gives it.

1.9 Phase margin after the resize
---------------------------------

With the larger pair and the bias from the reference, the follower into 2 pF
kept only 52.1 degrees at fast (Cc 1.5 pF, Rz 148 kohm, second stage 2 uA).
The second stage was raised to 3 uA (twelve load units, Xm6 4.5 um wide at
the same current density), Cc to 2.0 pF, and Rz lowered to about 120 kohm
in five straight segments. The follower margin is then 76.9 degrees at tt,
81.5 at slow and 69.8 at fast, and the active current at tt rises from
7.12 uA to 9.16 uA. The margin is steep in Rz, since at 340 um of rppd
(about 173 kohm) the zero falls below the crossover and fast drops to
44.8 degrees.

1.10 A1's in-place gain
-----------------------

The plan budgets 62 dB of in-place DC gain for A1, so that A1's common-mode
term, (VCM - VREF) / A1 referred to the input, stays small in the function
rows. The extracted op-amp gives 57.4 dB at tt, 58.9 dB at slow and 52.2 dB
at fast (loop bench, a1_gain_db). Three changes raised it. The cascoded
mirror (section 1.1) took the first stage from about 40 dB, the
self-cascode load (section 1.2) was tried and dropped, and the larger pair
with a 3 uA second stage (section 1.9) took A1 in place from 51.4 dB to
57.4 dB at tt and from 47.3 dB to 52.2 dB at fast. A1's output drives Rb
into A2's virtual ground, so its in-place gain is set mostly by that load
current, and the model bench finds the two op-amps' DC input errors only
1.3 uV apart at tt where the common-mode term alone would give 24 uV. Every
function row is met (VOUT error -0.15 %, -0.15 % and -0.24 % against 2 %),
so the budget is left unmet and listed in signoff/pending. A third gain stage
or a cascoded second stage was not tried, because either adds a pole to a
follower whose margin at fast is 68.4 degrees.

1.11 Trim rail floating in power-down
------------------------------------

With PD high the shared header of section 1.6 is off, and nothing else
drove the decoder's rail (vddt). It sat at 0.14 V to 0.18 V on leakage at
fast and at ss, -20 C, 1.14 V, while the floating check of the current
bench passed because its list of nodes was typed by hand and left vddt out.
An NMOS on ENB, 0.3 um by 0.13 um, now pulls vddt to VSS in power-down and
is drawn beside the header. The floating check takes every node of the
macro from the netlists and prints how many it checked (section 5.8). Run
on the whole macro at slow without the pull-down, it flags both op-amps'
vddt at 0.178 V, and with it no node of the 386 is further than 50 mV from
its rail at tt, slow or fast.

1.12 Pair well without its junction
-----------------------------------

The pair's n-well is tied to the tail, so its junction to the substrate
loads the tail and slows its step at enable. Magic's extraction in this kit
gives no well capacitance, so the tail is brought out as a port and each
instance of the op-amp carries the kit's well diode (ddnwpsub) for the drawn
well, 67.0 um by 52.3 um, or 3504.1 um2 and 238.6 um around. The layout
script prints both figures, and a test holds the netlists to them.
With the diode the follower's margin moved from 75.5, 80.3 and 68.4
degrees to 74.58, 79.49 and 67.28 degrees at tt, slow and fast (follower
bench, extracted op-amp, section 5.6).

2 Bias reference
================

2.1 Output current over supply
------------------------------

With plain 4 um mirrors the output current moved 8 % from 1.14 V to 1.26 V
at tt. The output drain sat near 0.6 V against 0.16 V on the diode, so
channel-length modulation and DIBL set a 30 % ratio error. Minimum-length
cascodes now hold every output drain at the diode's VGS, and the wide device
is cascoded too. The output moves 1.0 % to 1.8 % over the supply range.

2.2 Power-down leakage
----------------------

The first power-down cuts were 1 um and 8 um wide and the cell drew 37 nA at
ff, 85 C, 1.26 V, because a minimum-length NMOS leaks 5.9 nA/um there. Every
cut was narrowed to 0.15 um or 0.3 um and the wide cascode got its own 0.15 um
switch. The cell then drew under 5 nA; with the standing start-up of section
2.4 it draws 7.0 nA.

2.3 Slow release from power-down
--------------------------------

At slow the reference took 16.8 us to start after EN rose. The kick node
reached only 0.4 V, because its power-down pull-down was still on while EN
rose and the kick capacitor was 24 fF. A weak 0.15 um by 1 um pull-down and a
54 fF capacitor bring it to 1.2 us. Both were later replaced by the standing
start-up of section 2.4.

2.4 Restart with EN high
------------------------

The first cut set its start-up only on a rising EN or supply edge, through a
54 fF kick capacitor that the running core cleared. A core that stopped while
EN stayed high was not started again, and at slow the kick node swung to
-0.83 V on every falling EN edge, which forward-biased three junctions into
the substrate. A standing pull-up had been dropped earlier because the
weakest single sg13_lv PMOS (0.15 um by 10 um) carries 0.58 uA.

The start-up is now a standing branch. Eight 0.15 um by 10 um PMOS in series
carry 62 to 80 nA into startup_gate. The sense, a minimum-length NMOS on
cgate, holds that node low while the core runs; cgate sits two gate drops
above VSS then and at VSS when the core is off. The injector, below an EN
switch, pulls pgate down whenever startup_gate is high. The pull-up's window:
it is over 100 times the sense's 0.5 nA off-leakage at ff and 85 C, and under
1/25 of the 2.2 uA that the sense sinks at ff and 85 C, its weakest corner,
so the injector is off while the core runs and does not set the core's
current. The kick capacitor and its pull-down were removed.

The pull-up's gates were first switched with EN. Each EN edge then coupled
the inner nodes of the chain past both rails. The gates now stay at VSS. In
power-down cgate is held at VSS, so the sense is off and both ends of the
chain sit at VDD; the chain then carries only gate tunnelling, about 0.35 nA
a device at ff and 85 C.

The startup bench knocks the core to zero with EN high (ngate held at VSS for
1 us) and browns the supply out to 0.5 V with EN following it (50 us down,
50 us held, 50 us up). The brown-out takes the output from 190 nA to 1.7 nA
at slow. From `signoff sim signoff/milbridge.toml startup --corner C`, on the
schematic:

==============================  ======  ======  ======  =========
Figure                          tt      slow    fast    Limit
==============================  ======  ======  ======  =========
start-up from EN or ramp (us)   7.44    12.81   7.46    30
restart after the knock (us)    2.28    1.90    0.88    30
restart after the brown-out     0       0       0       30
(us, after the supply is back)
injector running (% of output)  0.001   0.000   0.120   1
standing branch (nA)            72.1    61.9    80.2
lowest start-up node (V)        -0.039  -0.043  -0.033  -0.3
highest above VDD (V)           0.036   0.030   0.064   0.3
cell in power-down (nA)         0.93    0.22    7.01
==============================  ======  ======  ======  =========

The brown-out's restart reads 0 because the core is back within 5 % of its
current by the time the supply ramp ends.

3 Excitation switch
===================

A minimum-length PMOS that reaches 350 ohm at slow, -20 C, 1.14 V is 7 um wide
and leaks 22 nA at fast, over its 15 nA power-down share, because the PMOS
leaks 4.1 nA/um at minimum length there. At 0.18 um it leaks 1.3 nA/um, so a
10 um by 0.18 um device gives 328 ohm at slow and 9.1 nA at fast.

4 Sequencer
===========

4.1 READY early on kit cells
----------------------------

With five flip-flops on kit-cell transistors READY came 1.5 periods early at
tt. At ngspice's default trtol of 7, the master latch of a dfrbpq flipped in
one time step on a 10 ns CLK edge. Benches that simulate the kit cells set
trtol to 1.

4.2 Power-down current
----------------------

The five-flip-flop sequencer drew 180 nA in power-down at ff, 85 C, 1.26 V
against its 100 nA share. Flip-flop leakage was 94 nA (18.8 nA each), the
buffers 22 nA, the gates 35 nA, and about 30 nA was crowbar current of the
clock inverters on each CLK edge. The state now takes three flip-flops (a
one-bit-per-step sequence of six states) and the flip-flop clock is held high
by PD, which gives 96 nA.

Once routed, the sequencer drew 115.7 nA, over its share again, because the
clock tree and the output buffers leaked 41.8 nA of it (section 4.4). With no
clock tree and buffers on EXC_ONB and READY alone it draws 84.8 nA (current
bench at fast, routed netlist, i_pd_seq_na).

The table below gives the supply current of each kit cell in power-down at
ff, 85 C, 1.26 V. The sequencer_leakage bench (milbridge/cell_leakage.py)
puts each instance of the routed netlist on its own ammeter, holds PD high
with CLK running from kit buffers as in the current bench, and averages the
current over two CLK periods (``signoff sim signoff/milbridge.toml
sequencer_leakage --corner fast``). The cells add up to 115.6 nA with the
clock tree (the same deck on the routed netlist of commit bf99205) and
84.7 nA without it.

=================  ==============  ============  =========  ===========  ========
Cell               nA each         Count before  nA before  Count after  nA after
=================  ==============  ============  =========  ===========  ========
sg13g2_dfrbpq_1    17.60 to 18.03  3             53.23      3            53.23
sg13g2_buf_1       4.92 to 5.60    7             37.31      2            10.52
sg13g2_inv_1       1.53 to 4.45    4             12.11      3            7.66
sg13g2_a21o_1      6.19            1             6.19       1            6.19
sg13g2_or2_1       3.55 and 3.91   1             3.55       1            3.91
sg13g2_a21oi_1     1.99            1             1.99       1            1.99
sg13g2_nor3_1      1.25            1             1.25       1            1.25
Total                              18            115.62     12           84.75
=================  ==============  ============  =========  ===========  ========

A cell's current depends on the state it holds. The flip-flops sit in reset
with their clock held high. An inv_1 draws 4.45 nA with its input high and 1.5 nA to
1.7 nA with it low, and a buf_1 draws 4.92 nA with its input high and
5.60 nA with it low. The OR gate draws 4.9 nA while CLK is low and 2.9 nA
while it is high. Without the tree it draws 0.37 nA more in both CLK
states, which is the gate leakage of the three clock pins that it now
drives in place of one buffer.

4.3 Synthesis
-------------

dfflibmap gave one reset inverter per flip-flop, which opt_merge after it now
shares. iopadmap left the outputs undriven unless the Liberty file was read
with read_liberty -lib first.

4.4 Place and route
-------------------

The sequencer is placed and routed by the stock ORFS flow (``make flow``,
flow/run.sh) from the project's own Yosys netlist, so that the flow keeps
the kit buffers that synthesis puts on the outputs. Timing-driven placement still removed those
buffers and left EXC_ONB a wire from PD. Each output's driver is now marked
dont_touch before the floorplan. Instances marked that way are skipped by
global_connect, so the hook connects VDD and VSS first.

The stock power grid stops (PDN-0185) below a core of 53.6 um in either
direction. The die is 87.36 um by 94.50 um around a core of 53.76 um by
56.70 um, so the 100 um core of the plan was not needed.

The flow's metrics give one worst slack over both corners, so the last step
(flow/final.tcl) reports the setup and hold slack at each corner from the
extracted parasitics. ORFS's final Verilog leaves out the fill cells, so the
routed netlist is written with write_cdl -include_fillers against the kit's
SPICE cells. That CDL escapes brackets and orders ports alphabetically, so
flow/routed_spice.py renames and reorders them, and it adds the total
capacitance of each routed net from the SPEF (0.31 fF to 4.9 fF) to VSS.
The fill cells are empty subcircuits in the kit's SPICE library.

The clock tree builder placed a root buffer, two leaf buffers and a dummy
load for three flip-flops, which added 20.1 nA of power-down leakage at fast
and took the routed sequencer to 115.7 nA with sg13g2_buf_1 as the only
clock buffer. At 32.768 kHz the skew of one unbuffered clock net is
harmless, so CTS now skips the flip-flops' clock net (set_cts_config
-skip_nets in flow/pre_cts.tcl) and the OR gate drives the three clock pins
over its routed wire. Timing repair still runs after CTS on the propagated
clock. The worst hold slack at fast is 0.130 ns, against 0.126 ns with the
tree.

Every output also left through its own sg13g2_buf_1, which leaked 21.7 nA
in all. BIAS_EN and AMP_EN drive only gates inside the macro (the enables of
the reference and the op-amps, and the VOUT clamp), so the PD inverter and
the AOI gate now drive them directly. EXC_ONB keeps its buffer, because
without one it would be a feedthrough of PD that puts the switch's 10 um
gate on the PD pin. READY keeps its buffer, because it leaves the macro for
a load that the macro does not know. The routed sequencer now has 12 cells
and 204 fill cells. In the sequencer_cells bench at fast AMP_EN and READY
still rise 60.94 us and 152.49 us after PD falls.

5 Benches
=========

5.1 In-place DC loop gain
-------------------------

The loop bench reads each loop gain from the error at the op-amp's inputs with
the source at the non-inverting input. For A1 this gave 61.7 dB at 10 Hz, while
the same op-amp read 51.4 dB with the source on VREF. The non-inverting source
moves A1's input common mode, and A1's common-mode gain is not small against
its differential gain, so the first method inflates the DC figure. The phase
margin is still read with the first method, where the error is large, and
A1's DC gain is read with the source on VREF.

5.2 Results of an operating point
---------------------------------

Every op or tran opens a new plot, and a vector made with let before it can no
longer be read. The gain and follower benches carry their results across
analyses in variables.

5.3 Operating point at slow
---------------------------

At slow, -20 C and 1.14 V, Newton iteration failed on every inamp deck with
the macro enabled, and ngspice fell back to a 10 us transient. That left the
op-amps unsettled, and the gain bench read an error of -10.5 % where a 600 us
transient gave 31.93. With ideal bias currents Newton converged, so the
reference is the cause. A longer fallback, a supply ramp from zero and a
single enable edge each stopped on a vanishing time step at one corner or
another once the netlist changed a little. Changing reltol, abstol, gmin,
rshunt, itl4 or the integration method did not move the failing time point.
Without the clamp's PMOS, or with ideal gain resistors, the same deck ran.

The gain and headroom benches and the trim decks now start powered down,
where the operating point converges, enable the reference at 1 us and the
amplifier at 40 us in the sequencer's order, and read the settled values at
790 us. The gain bench then read -0.20 % at slow. In the trim search 2 of 20
mismatch samples still stopped on an enable edge. A shorter maximum step
moved the time points and both ran, with the same offsets at 0.5 us and 1 us
steps where both finished, so a trim deck that stops on a time step is run
again at 0.5 us and then 0.25 us, and fails the bench if every run stops.
The noise bench needs an operating point and keeps a 2 ms fallback. The
loop bench kept one too, and reset the circuit before each AC analysis,
because from the previous solution the fallback failed with a singular
matrix. Once the well diodes were added (section 1.12) that fallback
stopped on a vanishing time step at slow_hv and slow_bcs (make crossings),
so the loop bench now works as the follower bench does (section 5.6). Its
deck settles the amplifier in a 500 us transient from power-down, and
milbridge/loop.py starts each AC analysis from the last point as .nodeset
lines, with the reset kept.

5.4 Time step on a CLK edge
---------------------------

The current bench stopped with a time step of 1e-20 s on a CLK edge after the
wake-up, at slow with gear and a 20 ns step limit. With a 10 ns limit it ran,
until a later change of the op-amp netlist made it stop at tt. Trap with a
10 ns limit then ran at all three corners, until the next change made it stop
at slow, while gear with a 10 ns limit ran again at every corner. Both
methods gave the same currents within 0.1 % where both ran. The bench now uses
gear and a 10 ns limit, and a run that stops still fails it, because signoff
takes no value from a deck whose transient stopped. Section 5.9 gives the
cause of these stops.

5.5 Meas print-outs
-------------------

signoff reads every name = number line of a run, and meas prints its own
result in seconds or hertz. Meas results that are not figures are written to
meas.log.

5.6 Follower operating point at the crossings
---------------------------------------------

With the extracted op-amp and the reference's standing start-up, Newton,
gmin and source stepping all failed on the follower bench at ss and -20 C,
and ngspice's transient fallback from zero then ran for over 12 minutes or
ended with every node at nan (make crossings, follower at slow_hv and
slow_bcs). A 2 ms fallback with a 1 us step failed the same way, and so did
nodesets on the reference's nodes. The same deck with the old kick-capacitor
reference converged through the fallback in 1.5 minutes. Transients from
zero with the enables already high stopped on a vanishing time step on node
en, within 0.3 us of the start or of an enable edge.

The bench now works as the gain bench does. Every state starts from the
powered-down operating point, which converges, enables the references at
1 us and the op-amps at 40 us, and is read at the end of a 250 us
transient: the headroom, the code 0 and code 31 offsets, the supply current
and the code 16 offset. The power-down current is that operating point. For
the loop gain both enables are then held at VDD by DC sources, and the AC
analysis's operating point falls back to a 200 us transient whose sources
ramp up over 50 us. That converges at tt, slow, fast and every crossing but
slow_hv (ss, -20 C, 1.26 V), where it stops on a vanishing time step on
node en or bias_en. A 2 ms transient with a 500 us ramp converged there in
a deck that ran the AC analysis alone, but stopped in the same way in the
bench, and at slow and slow_bcs too. A copy of the bench with both enables
driven by kit buffers (sg13g2_buf_1), as in section 5.7, failed its
operating point there as well (``signoff sim ... follower --corner slow
--at vdd=1.26`` on that copy). So the follower's loop gain at slow_hv is
not measured after these four attempts, and that crossing is listed in
signoff/pending; its DC figures are. An operating point
run just before the AC analysis in the same way made the AC analysis start
from a wrong one (a DC loop gain of -37 dB), so there is none. At tt and
fast the
bench gives the same figures as before to four digits.

Once each op-amp carried its well diode (section 1.12), the transient
fallback stopped on a vanishing time step at slow as well, after 21 minutes
(``signoff run signoff/opamp.toml``), and without the diode the bench took
8.1 minutes at slow. The bench is now a command bench (milbridge/follower.py)
in the way of the model bench. Its deck runs the four states in one 560 us
transient, with each trim code read 95 us after it changes, and writes every
node at the last point. The loop deck starts its operating point from those
values as .nodeset lines, and Newton converges there at once. The table
gives the runs (``signoff sim signoff/opamp.toml follower``, extracted
op-amp).

==========================  ======  ======  ======  =======
Figure                      tt      slow    fast    slow_hv
==========================  ======  ======  ======  =======
phase margin (deg)          74.58   79.49   67.28   78.63
supply current (uA)         4.325   3.240   6.187   3.295
trim step (mV)              0.6571  0.5260  0.8719  0.5379
wall time (min)             3.6     4.1     3.3     3.9
==========================  ======  ======  ======  =======

At tt the DC figures and the margin equal the old bench's to four digits,
so one transient with 95 us per state settles as fully as four 250 us
transients from power-down. The margin at slow_hv, not measured before, is
78.63 degrees.

5.7 Time step on PD in the sequencer bench
------------------------------------------

At ss, -20 C and 1.26 V the sequencer bench on kit cells stopped with a time
step of 1.25e-20 s on node pd at a falling CLK edge 200 us into the run
(make crossings, sequencer_cells at slow_hv). PD and CLK were driven through
1 kohm into gate capacitance alone. With 10 fF of input wire load on each,
the bench runs at that crossing and at tt, slow and fast, with the same
times (AMP_EN 60.94 us, READY 152.49 us after PD falls). It then stopped in
the same way at slow_hot (ss, 85 C, 1.14 V), 230.9 us into the run on a
falling CLK edge, where it had run without the loads with the same times.
Section 5.9 gives the cause. PD and CLK are now driven by kit buffers
(sg13g2_buf_1) on their own supply, as logic on the sensor chip would drive
them, and the 10 fF loads are gone. With the routed sequencer the bench then
runs at all six crossings with AMP_EN at 60.94 us and READY at 152.49 us
after PD falls (``CROSSING_BENCHES=sequencer_cells make crossings``).

5.8 Time step on PD in the current bench
-----------------------------------------

With the reference's standing start-up and the extracted op-amp, the current
bench at slow stopped with a time step of 1.25e-20 s on node pd at a
falling CLK edge 169.85 us into the run, so the power-down rows pd_bridge,
pd_clamp and pd_floating had no figure at slow. Every run below is
``signoff sim signoff/milbridge.toml current --corner slow`` on a copy of
the bench, and every stop was on a CLK edge after PD fell.

==============================================  ==================
Bench at slow                                   Result
==============================================  ==================
sources straight on PD and CLK, synthesised     ran
sources straight on PD and CLK, routed          stopped at 185.1 us
kit buffers on PD and CLK, synthesised          stopped at 368.2 us
kit buffers, routed                             stopped at 291.9 us
kit buffers, routed, rshunt = 1e12 ohm          stopped at 291.9 us
kit buffers, routed, itl4 = 100                 stopped at 291.9 us
kit buffers, routed, trap integration           stopped at 139.3 us
kit buffers, routed, default trtol              ran
==============================================  ==================

Each change moved the stop to another edge, and a setting that ran at one
corner stopped at another (kit buffers with the default trtol ran at slow
and stopped at tt at 261.4 us). The bench then ran bench/current.sp at
trtol 1 and again at trtol 7 if ngspice stopped on a time step, and failed
a run in which READY did not rise within half a CLK period of the fifth
edge. One run took about 18 minutes at tt, and the whole .ci/run on commit
35a0a72 took 66 minutes, mostly for the two runs at slow (spec 42 minutes)
and the halved-R_S fault (17 minutes).

The bench is now three short runs. The power-down figures come from the
whole macro with the routed sequencer's kit cells held in power-down and
CLK running (bench/current_pd.sp, 109 us at a 0.5 us step). The active
current is the sum of two runs: the reference, amplifier and switch awake
at zero input (bench/current_on.sp), and the sequencer's kit cells waking
and then switching at 32.768 kHz (bench/sequencer_cells.sp), where AMP_EN
and READY must each come within a quarter CLK period of the second and
fifth rising edge after PD falls. Each run is made once, and a time-step
stop or any other ngspice error fails the bench. The floating check reads
every node of the macro from the netlists, takes its voltage from the
power-down run's operating point and prints how many nodes it checked
(386). The kit cells' inner stack nodes are printed apart
(pd_cell_nodes_away), since they sit between off devices in series and drive
no gate. Before the split, a copy of the whole-macro deck with a 0.5 us
step stopped at 139.3 us at tt on node pd, at a falling CLK edge after PD
fell, which is why the macro is not run awake on transistors here.

The table below gives the three runs at each corner (the current bench in
.ci/run on commit 58ceb4e, the op-amps extracted). Each corner took 2.2 to
2.5 minutes of wall time in ``signoff sim``.

=====================  ========  ========  ========
Figure                 tt        slow      fast
=====================  ========  ========  ========
i_pd_na                3.285     0.386     128.0
pd_nodes_checked       386       386       386
floating_nodes         0         0         0
i_active_ua            9.233     6.938     13.25
AMP_EN (us)            60.936    60.936    60.936
READY (us)             152.49    152.49    152.49
=====================  ========  ========  ========

5.9 Cause of the time-step stops
--------------------------------

The time-step stops repeated here are NaN node voltages, not steps that the
truncation error drives down. In the sequencer deck and the flip-flop deck
below, ``set ngdebug`` makes ngspice report a NaN on every retry at the stop
time, on the deck's first free node, and that node is the one that the stop
message names. The stops of sections 5.6 to 5.8 all name such a node
(bias_en or en in the follower bench, pd in the sequencer bench). With PD
tied to its source the message named clk instead, and in the flip-flop deck,
with CLK from its source, it named the flip-flop's first inner node. ngspice
evaluates the kit's OSDI models (PSP and R3) at the last Newton iterate,
where its own models start a retried step from a prediction. A Newton
iteration that ends in NaN therefore spoils every shorter retry, and the
step is cut by 8 until it is below the minimum (1.25e-20 s at a 10 ns
limit). Another trtol, method, maximum step, gmin, rshunt or itl4 changes
the time points or the iterates, so a run may miss the first NaN, but none
of them recovers from one. That is why each of them moved the stop in
sections 5.4, 5.7 and 5.8.

The smallest deck that stops is one sg13g2_dfrbpq_1 with D on Q and RESET_B
at VDD, clocked at 32.768 kHz with 10 ns edges through 1 kohm, 2 fF on Q,
trtol 1, in a 1 ms transient from zero (``uic``). Each variant of it was run
at three CLK phases (first edge at 2, 2.003 and 2.007 us). The sequencer
deck is the sequencer bench of section 5.7 before its loads, with the
synthesised netlist and its 2 fF wire estimates, and PD and CLK through 1
kohm. Both were run by hand under the header of ``signoff sim
crossings/milbridge.toml sequencer_cells --corner slow --at vdd=1.26``. The
reference deck is the operating point of the tools notes (section 4), two 4
um by 4 um PMOS diode loads on the bias cell at 1.14 V. The follower runs
are ``signoff sim signoff/opamp.toml follower`` at slow_hv (``--corner slow
--at vdd=1.26``), slow and tt on the bench of commit bf99205, before its
loop deck took nodesets, and copies of their decks with the option
changed. The table lists the attempts, each at ss and -20 C unless it says
otherwise.

==================  ===================================  =============================  =========
Deck                Change                               Result                         Time (s)
==================  ===================================  =============================  =========
flip-flop           none                                 3 of 3 stopped, at 230.9,      10 to 38
                                                         780.2 and 871.8 us
flip-flop           ``set ngdebug``                      clk NaN on each retry          10
flip-flop           tt, 27 C, 1.2 V                      0 of 3 stopped                 43 to 49
flip-flop           CLK straight from its source         1 of 3 stopped, on x1.net12    10 to 48
flip-flop           1 fF on the seven stack nodes        0 of 3 stopped                 39 to 43
flip-flop           ``cshunt`` 0.01 fF                   2 of 3 stopped                 4 to 37
flip-flop           ``cshunt`` 0.1 fF                    0 of 3 stopped                 35 to 36
sequencer           none                                 stopped at 200.37 us on pd     43
sequencer           PD tied to its source                stopped at 169.85 us on clk    42
sequencer           PD low from the start, ngdebug       pd NaN on each retry, stopped  35
                                                         at 169.85 us
sequencer           routed netlist                       ran                            62
sequencer           four CLK phases                      2 of 4 stopped                 45 to 61
sequencer           ``cshunt`` 1 fF, four CLK phases     1 of 4 stopped                 48 to 66
follower, slow_hv   none                                 AC operating point stopped     1231
follower, slow_hv   AC operating point alone, from zero  converged                      188
follower, slow_hv   ``cshunt`` 0.1 fF                    converged, 79.20 deg           524
follower, slow_hv   ``cshunt`` 1 fF                      converged, 78.83 deg           500
follower, slow      none                                 AC operating point stopped     1237
follower, slow      ``cshunt`` 1 fF                      converged, 78.29 deg           537
follower, tt        none                                 74.58 deg, 1.2466 MHz          390
follower, tt        ``cshunt`` 1 fF                      74.14 deg, 1.2453 MHz          384
reference           none                                 NaN in gmin stepping, fell     1.8
                                                         back to a transient
reference           ``noopiter``, ``klu`` or             converged by gmin stepping     0.3 to 0.5
                    ``pivtol`` 1e-15
reference           ideal R_S and ``noopiter``           fell back to a transient       1.7
reference           ``rshunt`` 1e10 ohm                  converged by source stepping   1.1
reference           ``rshunt`` 1e12 ohm                  fell back to a transient       1.5
reference           ``cshunt`` 1 fF                      fell back to a transient       1.1
==================  ===================================  =============================  =========

The flip-flop stops at slow and not at tt, and capacitance on its inner
nodes removes the stop, so in that deck the first NaN comes from a Newton
step at a series-stack node that device capacitance alone holds. In the
sequencer deck the same capacitance did not help, and what starts the NaN
there is not found. The cause of the stops is in the simulator and the kit's
models, not in a node of the macro, since one kit cell shows it.
ngspice's ``cshunt=1e-15``, 1 fF from every node to ground, removes the stop
of the follower's AC operating point at slow and slow_hv and moves the
margin at tt from 74.58 to 74.14 degrees. It is not a general cure. It did
not lower the stop rate of the sequencer deck, the sequencer bench still
stopped with it at a longer step, and with it in both configurations the
current bench at slow (``signoff sim signoff/milbridge.toml current
--corner slow``, 158 s) stopped in its sequencer run at 200.37 us, where it
runs without it (167 s). So no bench uses it. The follower bench avoids
the fallback instead, since its loop deck starts from the settled
transient's node voltages (section 5.6).

The operating-point failures show the same NaN, in Newton and in gmin
stepping. Capacitance does not act on an operating point, and the only
option that cleared the reference deck, ``rshunt`` at 1e10 ohm, puts 100 pS
on every node, far above the leakage that the power-down rows measure, so it
is not used. The operating-point failures stay unsolved. The table gives
each workaround and whether it stays.

=============================================  =======  ==========================================
Workaround                                     Status   Run
=============================================  =======  ==========================================
Start from power-down and read at 790 us       stays    reference deck with ``cshunt`` 1 fF, which
(gain, headroom and trim decks)                         still fails its operating point
Rerun at 0.5 us and 0.25 us after a stop       stays    sequencer deck with ``cshunt`` 1 fF, which
(trim decks, model bench)                               still stopped in 1 of 4 CLK phases
Rerun of the current bench at trtol 7          gone     the split current bench runs once at
(section 5.8)                                           trtol 1, and at slow it ran (167 s)
10 ns step in the sequencer bench              stays    sequencer bench at slow_hv with ``cshunt``
                                                        1 fF, which ran at 10 ns (74 s, AMP_EN
                                                        60.94 us and READY 152.49 us after PD) and
                                                        stopped at 124.1 us with a 20 ns step and
                                                        at 108.8 us with a 100 ns step
2 ms fallback of the loop bench's AC           gone     the AC decks start from the settled
operating points                                        transient at every corner and crossing
                                                        (section 5.3)
Ramped 200 us fallback of the follower's AC    gone     the loop deck starts from the settled
operating point                                         transient at every corner and crossing,
                                                        slow_hv included (section 5.6)
slow_hv follower row in signoff/pending        dropped  follower at slow_hv, 78.63 deg
=============================================  =======  ==========================================

6 Records outside CI
====================

6.1 Mismatch, 100 samples
-------------------------

`make mismatch` runs the trim bench over 100 fixed-seed mismatch samples at
tt (`signoff sim signoff/milbridge.toml trim --corner tt --samples 100`),
with the extracted op-amp and the other blocks on the schematic. On commit
10d45fd it printed the table below, in 33 minutes on 8 cores.

=====================================  ======================  =====
Figure, 100 samples                    Range                   Sigma
=====================================  ======================  =====
untrimmed offset at code 16 (mV)       -2.674 to +2.624        1.13
trimmed offset (mV)                    -0.337 to +0.315        0.174
trim code chosen                       12 to 20                1.71
span, code 0 less code 31 (mV)         18.59 to 23.06          1.01
step (mV)                              0.600 to 0.744          0.033
trimmed drift, -20 C to 85 C (uV/C)    -12.0 to +10.6          4.86
=====================================  ======================  =====

No sample misses the 0.5 mV limit of the trimmed offset. The worst is
sample 62 at -0.337 mV. Without mismatch the step is 0.657 mV and the span
20.36 mV. Before the trim rail's pull-down and the well diodes were added,
the same run gave a sigma of 1.08 mV and a worst trimmed offset of
+0.350 mV. The added devices change the fixed-seed draw of every sample.
The 0.82 mV sigma of the first cut came from 20 samples.

6.2 Crossings of the ranges
---------------------------

`make crossings` runs each block's shortest bench once at the crossings
that the three corners leave out: slow_hv (ss, -20 C, 1.26 V), slow_hot
(ss, 85 C, 1.14 V), fast_lv (ff, 85 C, 1.14 V), fast_cold (ff, -20 C,
1.26 V), slow_bcs (ss transistors with bcs passives at slow's supply and
temperature) and fast_wcs (ff with wcs passives at fast's). The op-amp in
these benches is the extracted one. The table condenses the rows that it
printed (build/crossings.txt) on commit 3074de9, in 18.5 minutes on 8
cores, with the loop rows from the loop bench of commit 11aaba6 run at each
crossing (``signoff sim crossings/milbridge.toml loop --corner C --at X``).

=====================================  =======  ========  =======  =========  ========  ========  =========================
Bench, row (unit)                      slow_hv  slow_hot  fast_lv  fast_cold  slow_bcs  fast_wcs  Limit                    
=====================================  =======  ========  =======  =========  ========  ========  =========================
startup, startup (us)                  11.78    7.986     7.766    7.111      12.64     7.508     at most 30
startup, startup_restart (us)          1.456    1.901     0.8820   0.4677     1.780     0.9216    at most 30
startup, startup_injector (%)          0.0000   0.0009    0.1111   0.0011     0.0000    0.1507    at most 1
startup, startup_node_low (V)          -0.0447  -0.0364   -0.0320  -0.0390    -0.0416   -0.0331   at least -0.3
startup, startup_node_high (V)         0.0345   0.0338    0.0273   0.0171     0.0295    0.0635    at most 0.3
follower, crossing_follower (deg)      78.63    77.14     67.76    70.78      72.01     74.33     at least 55
exc_switch, crossing_exc_drop (%)      2.540    3.329     3.092    2.464      3.549     2.288     at most 5
gain, gain (%)                         -0.1100  -0.2002   -0.2920  -0.1139    -0.1293   -0.2692   at least -2, at most 2
loop, pm_unity (deg)                   115.4    109.2     99.64    105.2      104.6     111.7     at least 55
loop, pm_g32 (deg)                     87.95    87.80     86.41    86.66      86.77     87.68     at least 55
headroom, headroom_tail (mV)           326.5    283.8     367.6    414.1      199.6     496.7     at least 100
headroom, headroom_pair (mV)           388.6    244.0     198.4    357.7      379.7     211.5     at least 0
system, wake (us)                      96.30    97.68     83.98    84.07      86.31     92.81     at most 300
system, ready_after_settle (us)        56.20    54.81     68.51    68.42      66.18     59.68     at least 0
system, exc_drop (%)                   2.573    3.373     3.133    2.496      3.596     2.318     at most 5
system, function_typical (%)           -0.0994  -0.2490   -0.3692  -0.1071    -0.1642   -0.2451   at least -2, at most 2
system, function (%)                   -0.0994  -0.2490   -0.3692  -0.1071    -0.1642   -0.2451   at least -2, at most 2
system, wake_stretch (us)              96.30    97.68     83.98    84.07      86.31     92.81     at most 150
system, sample_acquire (us)            16.50    14.81     9.480    10.81      12.41     9.955     at most 20
sequencer_cells, crossing_amp_en (us)  60.94    60.94     60.94    60.94      60.94     60.94     at least 45, at most 76
sequencer_cells, crossing_ready (us)   152.5    152.5     152.5    152.5      152.5     152.5     at least 137, at most 168
=====================================  =======  ========  =======  =========  ========  ========  =========================

Every figure meets its limit. On commit 3074de9 the loop bench's
transient fallback stopped on a vanishing time step at slow_hv and
slow_bcs, which the loop bench of section 5.3 removed. The follower gives a
figure at slow_hv since its loop deck starts from the settled transient
(section 5.6).

6.3 Model
---------

The model bench (``signoff sim signoff/milbridge.toml model --corner C``)
measures every parameter of milbridge/model.py at the same corner, then
simulates the whole macro waking up. Newton finds no in-place operating
point at slow, and ngspice's transient fallback stopped on a time step
there after 9.5 minutes. Each AC and noise deck therefore starts from
.nodeset values taken from a block transient that starts powered down, each
input level from its own segment of that transient. Without them the
fallback found wrong operating points (gains near 0 dB).

The gain error first applied the gain measured at -full scale over the
whole swing, which gave -0.54 % at -full scale at fast. The input error is
now integrated over the incremental gain, which gives -0.36 %.

The model's wake-up is the later of the reference's start-up and AMP_EN,
followed by the op-amps' enable, their slew and the settling of the
gain-of-32 loop to 0.5 % of the step:

::

   t_wake = max(t_ref, t_AMP_EN) + t_enable + t_slew + t_settle

The enable is measured on the AMP_EN edge of the block transient, 39 us
after the reference was enabled, with both op-amps, the gain network and
2 pF in place. When AMP_EN rises the bias diode falls from VDD to its
operating level (0.81 V at tt) in about 1.5 us. The load mirror comes on with
it, ahead of the second stage, so VOUT rises to about 1.0 V. Once the Miller
node has charged to the second stage's gate voltage, VOUT is pulled back past
VREF and turns where the loop takes over. t_enable runs from AMP_EN crossing
VDD/2 to that turn, and the level there (VOUT - VREF) is where the loop
starts.

The loop then closes the full-scale step less that level. The output slews
only while this error exceeds the slew rate times the loop's time constant,
1 / (2 pi f_c), which is 2.1 V at tt. The 0.32 V step of a wake-up therefore
does not slew at any corner, and t_slew is zero. t_settle is the two-pole
step response from that error to 0.5 % of the step. The first model added
the step over the slew rate (0.55 us to 1.06 us) in place of the enable and
settled from VREF, so it read 8.6 % to 12.9 % short after AMP_EN.

The table gives the figures of the model bench at each corner
(``signoff sim signoff/milbridge.toml model --corner C`` on commit
9394524, extracted op-amp), model against the whole macro on transistors in
the same run.

=============================================  ===============  ===============  ===============
Figure                                         tt               slow             fast
=============================================  ===============  ===============  ===============
enable, block transient (us)                   3.89             5.37             2.69
level at the turn, block transient (mV)        -48.3            -64.1            -36.6
turn after AMP_EN, whole macro (us)            3.89             5.39             2.69
level at the turn, whole macro (mV)            -36.7            -52.5            -26.9
slew, model (us)                               0                0                0
settling, model (us)                           26.06            32.30            19.95
after AMP_EN, model / transistors (us)         29.95 / 29.33    37.67 / 37.06    22.64 / 21.99
settling error after AMP_EN (%)                +2.13            +1.66            +2.93
wake-up, model / transistors (us)              90.89 / 90.27    98.61 / 98.00    83.57 / 82.93
wake-up error (%)                              +0.69            +0.62            +0.77
settling error after AMP_EN, first model (%)   -10.79           -12.88           -8.60
bench time (minutes)                           3.9              4.8              4.6
=============================================  ===============  ===============  ===============

The block's enable falls within 0.03 us of the whole macro's own turn. The
block turns 10 mV to 12 mV further below VREF, because it is read at zero
input with trim code 8 rather than at +full scale, and this accounts for
0.11 us to 0.19 us of the 0.6 us by which the model reads long. The row
model_settle holds the settling after AMP_EN within 15 %, since the two CLK
periods before AMP_EN are common to both and make up about two thirds of
the wake-up.

The model's error at +full scale is larger than the whole macro's (-0.42 %
against -0.15 % at tt, -0.71 % against -0.15 % at slow), since A1's
in-place gain is read with VREF driven and is then set mostly by the current
that Rb draws from OUT1 (section 1.10). An op-amp model split into an
intrinsic gain and an output-current term would close the gap.

``make linearity`` (3.8 minutes, three corners at once) gives the model's
gain error at 41 inputs from -10 mV to +10 mV: -0.185 % to -0.174 % at tt,
-0.153 % to -0.144 % at slow and -0.362 % to -0.317 % at fast, beside
transistor points at +-5 mV and +-10 mV of -0.144 % to -0.135 %, -0.124 % to
-0.114 % and -0.275 % to -0.249 %. ``make noise-spectrum`` (3.0 minutes)
fits 97.77 nV/rtHz of white noise with a 2676 Hz flicker corner at tt. The
fit is within 0.1 % of .noise up to 10 kHz and within 2.4 % up to 100 kHz.

6.4 Planted faults
------------------

Four slips are planted as patches in tests/faults/, each applied by signoff
to a copy of the project. The table lists them with the row that catches
each.

=========================  ==========================================  ====================
Fault                      Slip                                        Row that fails
=========================  ==========================================  ====================
rd_one_unit_short          Rd string one unit short, gain 31           gain
rs_half_bypassed           two of four R_S segments of the bias cell   active_current
                           bypassed
trim_taps_swapped          two trim taps swapped in the layout script  lvs (signoff/opamp.toml)
ready_one_state_early      READY decoded from the state before its     logic_bench
                           own
=========================  ==========================================  ====================

With rs_half_bypassed every bias current about doubles. The current bench
at tt then reads 19.21 uA of active current against 9.24 uA, over the
12 uA row (``signoff sim signoff/milbridge.toml current --corner tt`` on a
patched copy, 2.8 minutes). The fault used to be caught by the trimmed-offset
row, where the op-amp's drain current went from 0.505 uA to 1.054 uA and the
trim step from 0.657 mV to 1.142 mV, so that 11 of 20 mismatch samples ended
outside 0.5 mV after trim. That took 17 minutes of patched samples in
.ci/run, and the active-current row sees the slip directly. The fault moves
the model as well. The table gives the model bench at tt before and after
(``signoff sim signoff/milbridge.toml model --corner tt``, the second on a
patched copy).

=================================  =======  ===========
Model bench at tt                  before   with fault
=================================  =======  ===========
reference start-up (us)            0.603    0.268
op-amp drain current (uA)          0.505    1.054
gain-of-32 loop crossover (kHz)    31.8     55.4
enable after AMP_EN (us)           3.89     2.14
loop settling to 0.5 % (us)        26.06    14.90
offset step, model (mV)            0.669    1.395
wake-up, model (us)                90.89    77.98
wake-up, transistors (us)          90.27    77.52
wake_error_pct                     +0.69    +0.59
settle_error_pct                   +2.13    +2.81
=================================  =======  ===========

ready_one_state_early makes READY rise at the fourth CLK edge after PD falls
in place of the fifth. The logic bench then counts 79 failures over 43
wake-ups (``make -s logic`` on a patched copy).

7 Temperature sensor
====================

The temperature channel needs a differential input of about 120 uV/K,
centred at 32.5 C, with both inputs between 0.30 V and 0.55 V. The landed
reference's output could not serve as its PTAT source, because its core
NMOS run with a drain voltage of 2 to 3 U_T at fast and 85 C, where their
current no longer follows the exponential law, and its drop bowed about
5 K. Two candidates were built as first cuts on transistors and run on the
same tsense bench (milbridge/tsense.py), whose load on each output is one
side of an op-amp's input pair.

7.1 Choice between the candidates
---------------------------------

Candidate 1 is a PTAT current of the sensor's own core, sourced into R_T
from a tap of a VREF string (spice/tsense.spice). Candidate 2 is a 1:8
pair of pnpMPA at equal emitter currents from IBN3, level-shifted by NMOS
source followers in isolated p-wells with their bodies on their sources and
centred by an rhigh network from VREF (candidates/tsense_dvbe.spice). The
table gives both from ``signoff sim signoff/milbridge.toml tsense --corner
C`` and ``make tsense-candidate``, on the schematic. Currents are at the
corner's own temperature, and the centre spread is the sigma over 20
fixed-seed mismatch samples at tt.

=====================================  ========================  ========================
Figure (tt / slow / fast)              1, PTAT current           2, dVBE pair
=====================================  ========================  ========================
slope (uV/K)                           117.2 / 117.0 / 117.7     128.5 / 128.6 / 128.0
nonlinearity (K)                       0.28 / 0.24 / 0.41        0.42 / 0.39 / 0.37
supply, 1.14 V to 1.26 V (K)           0.10 / 0.10 / 0.18        0.16 / 0.18 / 0.16
inputs' common mode (V)                0.474 to 0.503            0.364 to 0.533
VOUT at -20 C and 85 C, tt (V)         0.403, 0.797              0.381, 0.812
centre at 32.5 C (mV)                  -0.02 / -0.26 / +0.10     -0.05 / -0.06 / -0.09
centre spread, tt (mV)                 0.56                      0.57, PNPs left out
settling to 0.1 K (us)                 4.9 / 5.9 / 5.7           10.2 / 18.9 / 9.0
supply current (uA)                    1.12 / 0.87 / 1.47        1.05 / 0.78 / 1.51
load on VREF while on (uA)             0.37                      0.013
power-down current, fast (nA)          2.9                       5.8
drawn device area (um2)                5389                      17096
=====================================  ========================  ========================

Candidate 1 was chosen. It is a third of the area, settles two to three
times faster, bows less at tt and slow, and uses only the devices that the
rest of the macro uses, where candidate 2 needs two isolated p-wells. Its
reading is a ratio of rppd units times U_T ln 8, since the wide device's
bulk on VSS takes the slope factor out of the core's law, and the model
carries it as a few node equations. Candidate 2's spread leaves out the
PNPs' own mismatch, which the kit does not draw per device, and at slow 9
of its 20 mismatch samples stopped on a vanishing time step in the wake
transient. Candidate 1 loads VREF with 0.37 uA while it runs. The supply
current includes IBN3, which flows through the sensor's cascode-bias diode.

7.2 Core drain voltage
----------------------

A first core with a diode-connected cascode on the 1x device bowed 1.5 K at
tt and 6.4 K at fast. The cascode's VDS equalled its VGS, which fell to
46 mV at ff and 85 C, so the two core drains drifted 12.6 mV to 27 mV apart.
Both drains are now held 0.15 V to 0.20 V above VSS (5 U_T or more at 85 C)
by a follower from the 1x branch and an rppd string from the cascode gates
down to the pair's gate, with 1:8 inner and outer cascodes on both
branches, and they match within 0.7 mV. rhigh in that string bowed 1.2 K at
fast, because its temperature coefficient does not track the PTAT current,
so the string is rppd.

7.3 Supply and output copy
--------------------------

A minimum-length cascode on the wide branch passed the diode node's VDD
swing to the wide device, and the reading moved 0.57 K to 0.85 K from
1.14 V to 1.26 V. An outer cascode on that branch takes the swing, and
supply_k is now 0.10 K to 0.18 K. An NMOS copy that sank the current through
R_T had its drain on INN_T while the 1x branch's drain swung 0.26 V over
temperature, and the copy's ratio drifted 0.5 % to 0.8 % (1.9 K at fast).
A cascoded PMOS copy now sources the current into R_T, and its ratio drifts
0.01 %.

7.4 Ringing at start-up
-----------------------

With every DC row met, the sensor took 45 us to 55 us to settle and rang for
15 us. The shift string and the gate line of 19 core units sit inside the
1x branch's loop. A 0.3 pF cap_cmim from the follower's source to the
pair's gate closes the loop at high frequency, and settling is 4.9 us to
5.9 us.

7.5 VREF string in power-down
-----------------------------

The first cut left the string on VREF with TS_EN low, which drew 0.48 uA to
0.58 uA from VREF in power-down and in the bridge mode. A 1 um NMOS now
opens the string's foot, so the string rests at VREF. The load on VREF in
power-down is 1.1 nA at fast, and the centre moved by 20 uV.

7.6 Sweeps that continued into another solution
-----------------------------------------------

The tsense bench first ran its three supplies as one chain of DC sweeps.
At tt the second sweep started at -20 C from the first's last point at
85 C and found another solution, with both inputs near 1.1 V up to 25 C.
Each sweep now starts from a reset circuit with the settled state's
.nodeset values, in legs that run outwards from the grid point nearest the
corner's temperature. The bridge mode is judged at a DC operating point
started from the transient, since at -20 C two stack nodes of the dVBE
candidate were still decaying 39 us after TS_EN fell.

7.7 Enable-edge swing of the mirror nodes
-----------------------------------------

At fast the three nodes between a 10 um and a 2 um PMOS of the mirror swing
to -1.15 V on the rising enable and recover within 20 ns (the candidate's
own start-up deck). An isolated pair of the same devices shows the swing
with a 3 ns well edge and none with 100 ns. The well rises towards VDD, so
the junctions are reverse-biased, and the swing is taken to be the
quasi-static charge partition of the long channels. It is not removed. A
weak enable inverter with 54 fF did not stretch the edge enough, and PMOS
wells on VDD made it worse.

7.8 Model of the sensor
-----------------------

The model bench of the sensor (``signoff sim signoff/milbridge.toml
model_temp --corner C``) takes the core's parameters at the corner's own
temperature, from the sensor's operating point and from a gate sweep of
the core's pair alone at the same drain voltages, and each resistor from
rppd segments swept over temperature. It then predicts the channel's input
from -20 C to 85 C through the string's node equations and compares it with
the tsense bench's sweep. The bare law I R_S = m U_T ln 8, with m held at
its value of the corner's temperature, missed by 2.6 K at tt, 5.6 K at slow
and 4.4 K at fast, because m falls from 1.093 at -20 C to 1.075 at 85 C at
tt. The pair's drop holds a fixed offset V_0 of about 3.5 mV and a term
linear in the current (the moderate-inversion term of the charge-sheet
law), so the model now takes I R_S = U_T (ln 8 + I / I_x) + V_0 with I_x
and V_0 from the pair's sweep. It is then within 0.20 K at tt, 0.42 K at
slow and 0.29 K at fast (row model_temp_error_k). The largest residual,
near 70 C at slow, is taken to be I_x, which moves from 6.3 uA to 6.7 uA
over the range at tt and is held constant.

7.9 Crossings
-------------

``CROSSING_BENCHES=tsense make crossings`` ran the tsense bench at the six
crossings of section 6.2 on commit 054b543, with 20 fixed-seed mismatch samples at
each, in 5.5 minutes on 3 cores. Every row is met at every crossing, and
every sample completed.

=========================  =======  ========  =======  =========  ========  ========  ==============
Row (unit)                 slow_hv  slow_hot  fast_lv  fast_cold  slow_bcs  fast_wcs  Limit
=========================  =======  ========  =======  =========  ========  ========  ==============
temp_slope_uv_per_k        117.00   116.99    117.64   117.72     117.71    117.27    at least 80
temp_nonlinearity_k        0.254    0.243     0.383    0.410      0.278     0.476     at most 1.0
temp_supply_k              0.105    0.099     0.174    0.178      0.104     0.235     at most 0.5
temp_cm_min_v              0.474    0.474     0.475    0.475      0.474     0.475     at least 0.30
temp_cm_max_v              0.503    0.503     0.503    0.503      0.503     0.503     at most 0.55
temp_vout_min_v            0.396    0.396     0.406    0.406      0.398     0.404     at least 0.30
temp_vout_max_v            0.789    0.789     0.802    0.802      0.794     0.798     at most 0.90
temp_settle (us)           7.27     5.86      5.30     5.73       5.81      6.99      at most 30
temp_injector (%)          0.000    0.000     0.001    0.000      0.000     0.002     at most 1
temp_floating              0        0         0        0          0         0         at most 0
centre sigma (mV)          0.564    0.563     0.548    0.549      0.546     0.566     reported
=========================  =======  ========  =======  =========  ========  ========  ==============

An earlier cut of the sensor, with a two-device injector stack, a 4 um
sense and a bare pull-down on its switched rail, stopped on a vanishing
time step in one mismatch sample at fast_cold (the wake transient, on node
vref) and in one at slow_bcs (the bridge mode's operating point). A 100 ns
enable edge, TS_EN a microsecond after EN or a 10 ns step each removed the
first stop, which shows only that the time points moved (section 5.9).

7.10 Planted fault
------------------

tsense_rs_unit_short ends the sensor's R_S after seven of its eight units.
The core current and the PTAT term rise by a seventh against the fixed
centring, and the predicted VOUT at 85 C reads 1.001 V at tt, 0.991 V at
slow and 1.006 V at fast against the 0.90 V row temp_vout_max_v (tsense
bench on a patched copy). The slope rises to 134.5 uV/K, still inside its
row, so the slip would pass a slope check alone.

7.11 The dVBE candidate's first cut
-----------------------------------

The figures in this section come from the candidate's exploratory decks,
which were not kept. Followers with their bodies on VSS scale the
difference by 1/n, with n moving 3 % over temperature, and their two VGS
moved apart with VDS by 96 uV over 0.12 V of supply, so the reading bowed
0.56 K to 0.88 K and moved 0.8 K to 1.0 K with the supply. Each follower
was then put in an isolated p-well with its body on its source, under a
self-cascode of eight 10/1 devices that holds its drain 2.9 to 4.5 U_T
above its source. Flipped voltage followers had no headroom at 1.14 V,
because the shunt's gate had to move from 0.59 V to 1.09 V. An rppd
centring network needed about 25,000 um2 and 1.27 uA at 0.125 uA an
emitter, so the emitters were halved to 64 nA and the network drawn in
rhigh. With TS_EN low the followers' gate leakage lifted the unbiased
emitters to 0.30 V to 0.35 V, which a two-device pull-down on each emitter
holds at VSS. Single-device sinks gave a centre sigma of 0.66 mV, and sinks
of two devices in series 0.46 mV in those decks (0.57 mV on the tsense
bench, section 7.1).
