.. ---------------------------------------------------------------------------
.. datasheet.rst  milbridge bridge readout macro datasheet
.. ---------------------------------------------------------------------------

==============================
milbridge datasheet
==============================

1 Description
=============

milbridge reads a resistive pressure or strain bridge on a sensor chip built
on the sg13_lv devices of IHP SG13G2. It powers the bridge through its own PMOS
switch, amplifies the differential voltage by 32 in a two-op-amp
instrumentation amplifier and drives VOUT = VREF + 32 (INP - INN) into a 2 pF
sampling input. The output op-amp's offset is nulled inside its input pair by
a 5-bit code. A sequencer clocked at 32.768 kHz wakes the macro from
power-down and asserts READY once VOUT has settled.

::

   PD, CLK --> [sequencer] --BIAS_EN--> [bias] --IBN1--> A1
                   |   |        |               --IBN2--> A2
                   |   |        +--EXC_ONB--> [exc_switch] --EXC--> bridge
                   |   +--AMP_EN--> A1, A2, VOUT clamp
                   +--READY                                  |        |
                                                            INN      INP
   [inamp]
     INN --> A1(+)   OUT1 = VREF + (32/31)(INN - VREF)   Ra 1 unit, Rb 31 units
     INP --> A2(+)   VOUT = VREF + 32 (INP - INN)        Rc 1 unit, Rd 31 units
     TRIM[4:0] --> A2's tap, A1 strapped to code 16

The op-amp core is drawn (section 9), and every bench that instantiates it
simulates its extracted netlist, with the capacitance that Magic extracts.
The reference, the excitation switch and the gain resistors are simulated
from their schematics with estimated wire loads. The sequencer is its routed
netlist of kit cells, with the capacitance of each routed net. Each figure
below names its view (extracted, schematic or model) and the run that made
it. The runs are:

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Run
     - Command
   * - CI
     - ``signoff run signoff/milbridge.toml`` in .ci/run on a clean clone
       (section 11 gives the commit)
   * - CI core
     - ``signoff run signoff/opamp.toml`` in the same .ci/run
   * - mismatch
     - ``make mismatch``, the trim bench over 100 fixed-seed samples at tt,
       on commit 10d45fd
   * - figures
     - ``make figures``, the wake-up and trim plots, on commit 10d45fd
   * - linearity
     - ``make linearity``, the model's gain error at 41 inputs per corner,
       on commit 10d45fd
   * - spectrum
     - ``make noise-spectrum``, the input-noise spectrum at tt, on commit
       10d45fd

The corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, -20 C, worst-case
passives) and fast (ff, 1.26 V, 85 C, best-case passives).

2 Ports
=======

The macro has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.14 V to 1.26 V
   * - VSS
     - ground
     -
   * - VREF
     - input
     - 0.6 V reference, the output level at zero input
   * - CLK
     - input
     - 32.768 kHz clock
   * - PD
     - input
     - power-down, active high, asynchronous
   * - TRIM[4:0]
     - input
     - offset trim code of the output op-amp, static while PD is low
   * - EXC
     - output
     - bridge excitation, drain of the excitation switch
   * - INP, INN
     - input
     - bridge outputs, common mode from 0.475 VDD to 0.5 VDD
   * - VOUT
     - output
     - VREF + 32 (INP - INN), for a 2 pF sampling input that tracks for
       20 us or more
   * - READY
     - output
     - high once VOUT has settled after PD falls

3 Operating states and power-up
===============================

PD high holds the macro down. When PD falls the reference and the bridge start
at once, the op-amps follow at the second rising CLK edge and READY at the
fifth. The table lists each state.

.. list-table::
   :header-rows: 1
   :widths: 12 16 10 18 10 20 10

   * - State
     - Enables
     - Bias
     - Op-amps
     - Bridge
     - VOUT
     - READY
   * - down
     - PD high
     - off
     - off, every node at a rail
     - off
     - clamped to VREF
     - low
   * - wake
     - BIAS_EN
     - on
     - off
     - powered
     - clamped to VREF
     - low
   * - settle
     - BIAS_EN, AMP_EN
     - on
     - on
     - powered
     - settling
     - low
   * - ready
     - all
     - on
     - on
     - powered
     - VREF + 32 (INP - INN)
     - high

PD must be high while VDD ramps. PD is the sequencer's only reset, so a ramp
with PD low can leave the sequencer in any state and raise READY before VOUT
has settled. The reference starts from a VDD ramp or from PD falling. A
standing start-up senses its core all the time PD is low, so the reference
also comes back by itself after its core is stopped or the supply browns out.

4 Electrical characteristics
============================

The table gives every specified figure. Typ is the tt corner, and min and
max are taken over tt, slow and fast. A row that the specification names at
one corner gives that corner alone.

.. list-table::
   :header-rows: 1
   :widths: 26 22 8 8 8 12 8 8

   * - Characteristic
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - View
     - Run
   * - Gain error (%)
     - -10 mV to +10 mV
     - -0.26
     - -0.14
     - -0.12
     - within 2
     - extracted
     - CI
   * - VOUT error, whole macro (%)
     - +10 mV, after READY
     - -0.24
     - -0.15
     - -0.15
     - within 2
     - extracted
     - CI
   * - Wake-up (us)
     - PD falling to VOUT within 0.5 %
     - 82.9
     - 90.3
     - 98.0
     - 300 or less
     - extracted
     - CI
   * - READY less VOUT settled (us)
     - PD falling 100 ns after a CLK edge
     - 54.5
     - 62.2
     - 69.6
     - 0 or more
     - extracted
     - CI
   * - Active current (uA)
     - READY high, zero input, bridge excluded, tt
     -
     - 9.23
     -
     - 12 or less
     - extracted
     - CI
   * - Power-down current (nA)
     - PD high, fast (ff, 1.26 V, 85 C)
     -
     -
     - 128.1
     - 200 or less
     - extracted
     - CI
   * - Offset after trim (mV)
     - 27 C, 1.2 V, 20 mismatch samples
     - -0.353
     -
     - +0.352
     - within 0.5
     - extracted
     - CI
   * - Phase margin, A1 loop (deg)
     - feedback 31/32, in place, closed-loop ratio at the bridge input
     - 100.0
     - 108.2
     - 115.4
     - 55 or more
     - extracted
     - CI
   * - Phase margin, A2 loop (deg)
     - feedback 1/32, 2 pF, closed-loop ratio at the bridge input
     - 86.4
     - 87.3
     - 87.9
     - 55 or more
     - extracted
     - CI
   * - Phase margin, follower (deg)
     - op-amp alone, unity gain, 2 pF, voltage injection alone
     - 67.3
     - 74.6
     - 79.5
     - 55 or more
     - extracted
     - CI core
   * - Tail VSD (mV)
     - inputs at 0.57 V, slow
     - 207.6
     -
     -
     - 100 or more
     - extracted
     - CI
   * - Input-pair VSD less 4kT/q (mV)
     - inputs at 0.57 V, slow
     - 390.3
     -
     -
     - 0 or more
     - extracted
     - CI
   * - Excitation switch drop (%)
     - 10 kohm bridge
     - 2.83
     - 2.93
     - 2.95
     - 5 or less
     - extracted
     - CI
   * - EXC with PD high (mV)
     - PD high
     - 0.00002
     - 0.0013
     - 0.082
     - 10 or less
     - extracted
     - CI
   * - VOUT less VREF with PD high (mV)
     - PD high
     - -0.0055
     - -0.0009
     - -0.0002
     - within 3
     - extracted
     - CI
   * - Reference start-up (us)
     - PD falling, and VDD ramp with EN high
     - 7.5
     - 7.6
     - 14.1
     - 30 or less
     - schematic
     - CI
   * - Input noise (uVrms)
     - 1 Hz to 1 kHz, tt
     -
     - 13.65
     -
     - 15 or less (stretch)
     - extracted
     - CI
   * - Model wake-up error (%)
     - model against transistors
     - 0.62
     - 0.69
     - 0.77
     - within 15
     - model
     - CI
   * - Model settling error after AMP_EN (%)
     - model against transistors
     - 1.66
     - 2.13
     - 2.93
     - within 15
     - model
     - CI

For the A1 loop and the follower these methods read above the loop gain that
double injection at the op-amp's inverting input gives.

5 Timing and acquisition
========================

AMP_EN rises two CLK periods after PD falls at the latest, and READY three
periods after AMP_EN. When AMP_EN rises the op-amps start from power-down
with their outputs at the rails, so VOUT swings past its final value (to
1.01 V at tt) before the gain-of-32 loop settles it. READY is timed by the
clock alone, so its margin over the settled VOUT is smallest at slow.

.. figure:: figures/wakeup.png
   :width: 100%

   Wake-up of the whole macro at tt (1.2 V, 27 C) at +full scale into 2 pF,
   with PD, AMP_EN, VOUT and READY against time from PD falling and t_wake
   and t_ready as the system bench prints them (milbridge/wake_figure.py,
   run figures).

The table gives the wake-up timing of the same runs, with PD falling 100 ns
after a rising CLK edge, the slowest phase for AMP_EN.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Timing (extracted, run CI)
     - tt
     - slow
     - fast
     - Limit
   * - AMP_EN after PD falling (us)
     - 60.9
     - 60.9
     - 60.9
     -
   * - Wake-up, PD falling to VOUT within 0.5 % (us)
     - 90.3
     - 98.0
     - 82.9
     - 300
   * - READY after PD falling (us)
     - 152.5
     - 152.5
     - 152.5
     -
   * - Settling to 0.5 % after a discharged 2 pF sampler joins (us)
     - 12.8
     - 16.8
     - 9.4
     - 20

A sampler that joins VOUT after READY draws charge from it, and VOUT then
settles again with the gain-of-32 loop. The sampler must track VOUT for at
least 20 us, the acquisition time. That covers the slowest corner with a
margin of about 3 us, so a sampler that tracks for half a CLK period
(15.3 us) is too short.

6 Offset trim
=============

TRIM[4:0] selects the tap at which the tail current of the output op-amp
enters the rppd string between its two sources. Each code step moves the
input-referred offset by about 0.66 mV, and code 16 is the centre. The first
op-amp is strapped to code 16. The code is found by bisection on the output at
zero input (milbridge/trim.py), in seven settled simulations.

.. figure:: figures/offset_trim.png
   :width: 100%

   Input-referred offset of the output op-amp at tt against trim code for
   the nominal part, with the 0.5 mV band of the specification and, for 100
   fixed-seed mismatch samples, the offset at code 16 and at the chosen code
   (milbridge/trim_figure.py, run figures, samples from run mismatch).

The table gives the trim figures at 27 C and 1.2 V with the extracted
op-amp.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Trim figure
     - 20 samples (CI)
     - 100 samples (mismatch)
     - Limit
   * - Span, code 0 less code 31, no mismatch (mV)
     - 20.36
     - 20.36
     -
   * - Step, no mismatch (mV)
     - 0.657
     - 0.657
     -
   * - Untrimmed offset sigma at code 16 (mV)
     - 0.94
     - 1.13
     -
   * - Offset after trim (mV)
     - -0.353 to +0.352
     - -0.337 to +0.315
     - within 0.5
   * - Codes chosen
     - 12 to 20
     - 12 to 20
     -
   * - Trimmed drift from -20 C to 85 C (uV/C)
     - -9.5 to +5.1
     - -12.0 to +10.6
     -

No sample of either run misses the 0.5 mV limit. Twenty samples give a
rough sigma. Each added device changes the fixed-seed draw of every sample,
so the 20-sample sigma moved from 0.79 mV to 1.35 mV with the trim rail's
pull-down and the well diodes, and to 0.94 mV with the reference's third
output (IBN3), while 100 samples give 1.13 mV. The correction is
proportional to the tail current, which the reference makes PTAT, so a
trimmed part drifts by its correction over temperature.

7 Noise
=======

The input-referred noise comes from ngspice's .noise analysis of the
instrumentation amplifier at tt, with the bridge as its source. ngspice's
devices are silent in a transient, so this is the only source of the noise
figures. From 1 Hz to 1 kHz the input noise is 13.65 uVrms with the extracted
op-amp (run CI) and 13.65 uVrms on the schematic
(``signoff sim signoff/milbridge.toml noise --corner tt --schematic``),
against the 15 uVrms stretch row. Flicker noise of the input pairs and the
mirror loads dominates below the corner frequency.

At tt the spectrum is white at 97.8 nV/rtHz above a 1/f corner of 2.68 kHz
(the model's fit to .noise, run spectrum). The fit holds within 0.1 % of
.noise up to 10 kHz and within 2.4 % up to 100 kHz.

.. figure:: figures/noise_spectrum.png
   :width: 100%

   Input-referred noise at tt from ngspice's .noise with the extracted
   op-amp, and the model's white and flicker fit (milbridge/model_records.py,
   run spectrum).

8 Currents
==========

The current bench makes three runs at each corner, each block on its own
ammeter. The power-down figures come from the whole macro held in
power-down with CLK running, averaged over two CLK periods, with PD and CLK
from kit buffers
(sg13g2_buf_1) and the sequencer as the routed netlist of section 9 with its
fill cells. The active current is the sum of two separate transistor runs:
the reference, the amplifier and the excitation switch awake at zero input,
and the sequencer's kit cells after waking, switching at 32.768 kHz with
READY high. In that run AMP_EN and READY must each come within a quarter CLK
period of the second and fifth CLK edge after PD falls, or the bench fails.
The table gives the currents (extracted op-amp, run CI).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Current
     - tt
     - slow
     - fast
   * - Active, READY high, bridge excluded (uA)
     - 9.23
     - 6.94
     - 13.25
   * - of which the reference (uA)
     - 0.58
     - 0.45
     - 0.77
   * - of which the amplifier (uA)
     - 8.65
     - 6.49
     - 12.37
   * - of which the sequencer (uA)
     - 0.004
     - 0.002
     - 0.105
   * - Power-down, total (nA)
     - 3.29
     - 0.39
     - 128.1
   * - of which the sequencer (nA)
     - 1.69
     - 0.13
     - 84.8
   * - of which the reference (nA)
     - 0.93
     - 0.22
     - 6.14
   * - of which the excitation switch (nA)
     - 0.12
     - 0.0006
     - 9.06
   * - of which the amplifier (nA)
     - 0.56
     - 0.04
     - 28.1

The specification holds the active current at tt (12 uA) and the power-down
current at fast (200 nA). With PD high, EXC stays below 0.1 mV, VOUT within
0.01 mV of VREF, and none of the 388 nodes of the macro, read from its
netlists, is more than 50 mV from its power-down rail at any corner.

9 Area
======

The op-amp core is drawn: the output op-amp with its 32-segment trim string
and 5-level tap tree, a common-centroid input pair (four units a side in two
rows, ABBA over BAAB, dummies at both ends, one n-well tied to the tail), the
cascoded mirror, the second stage, Cc and Rz, the power-down switches and the
trim gates. layout/opamp.py places the kit's SG13_dev PCells and draws its
own wires (``make layout``). signoff's DRC (the kit's KLayout deck) finds no
error and its LVS matches the schematic (run CI core).

.. figure:: figures/opamp_layout.png
   :width: 100%

   The drawn op-amp core, from layout/opamp.py (``make layout``). Trim
   string and tap tree at the bottom left, input pair above them, Cc at the
   right.

The sequencer is placed and routed by the stock OpenROAD flow on
sg13g2_stdcell (``make flow``, run in CI's build), with a 5 % derate on
cells and nets, slow and fast Liberty corners and fill cells without decaps.
The table gives the areas.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Block
     - Area (um2)
     - Source
   * - Op-amp core, drawn (opamp.area_um2)
     - 10474
     - run CI core
   * - Sequencer die, 87.36 um by 94.50 um (flow.die_area_um2)
     - 8256
     - run CI
   * - Sequencer cells, 12 cells and 204 fill cells
     - 218 and 2830
     - run CI
   * - Whole macro, estimate
     - about 52000
     - estimate

The whole macro is not drawn, so its area is an estimate. It counts the
op-amp core twice, the sequencer's die, and the device area of the
reference, the gain resistors and the excitation switch (about 5200 um2 from
the schematics) times 4.3, the ratio of drawn area to device area of the
op-amp core. Routing between the blocks is not counted.

The routed sequencer has a worst setup slack of 30516 ns at slow and a worst
hold slack of 0.130 ns at fast, with 5 % derate, and no routing violation
(flow bench, run CI).

10 Model
========

A Python model (milbridge/model.py) computes gain error, offset, noise and
wake-up from figures that the model bench measures on transistors at the same
corner, with the extracted op-amp: the in-place gains of A1 and A2, the
resistor ratios, the common mode, the trim string's drop, the pair's gm/ID,
the .noise spectrum, the reference's start-up, the op-amps' slew, and the
crossover and phase margin of the gain-of-32 loop, and the op-amps' enable.
The same bench then simulates the whole macro waking up. The table compares
the two (run CI).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, model against transistors
     - tt
     - slow
     - fast
   * - Wake-up (us)
     - 90.89 / 90.27
     - 98.61 / 98.00
     - 83.57 / 82.93
   * - Wake-up error (%)
     - 0.69
     - 0.62
     - 0.77
   * - Settling after AMP_EN (us)
     - 29.95 / 29.33
     - 37.67 / 37.06
     - 22.64 / 21.99
   * - Settling error after AMP_EN (%)
     - 2.13
     - 1.66
     - 2.93
   * - Gain error, -10 mV to +10 mV (%)
     - -0.180 / -0.140
     - -0.150 / -0.119
     - -0.341 / -0.264
   * - Offset step (mV)
     - 0.669 / 0.657
     - 0.529 / 0.528
     - 0.896 / 0.869
   * - Input noise, 1 Hz to 1 kHz (uVrms)
     - 13.648 / 13.648
     - 13.209 / 13.209
     - 13.898 / 13.898
   * - Untrimmed offset sigma, model only (mV)
     - 0.87
     - 0.93
     - 0.74

The model's wake-up is the reference's start-up or AMP_EN at the second CLK
edge, whichever is later, plus the op-amps' enable and the settling of the
gain-of-32 loop to 0.5 %. The enable is measured on the op-amps in place with
the reference running. It runs from AMP_EN to where VOUT turns after
swinging to about 1.0 V and back, and the loop settles from the level at
that turn. The wake-up step does not slew, because it is far below the slew
rate times the loop's time constant. After AMP_EN the model reads 1.7 % to
2.9 % longer than the transistors. The model's untrimmed sigma counts only
the pairs and the mirrors, so it is below the 1.13 mV of 100 mismatch
samples.

.. figure:: figures/gain_error.png
   :width: 100%

   Gain error against differential input at trim code 16 from the model at
   41 inputs, with the transistor points at +-5 mV and +-10 mV, at tt, slow
   and fast (milbridge/model_records.py, run linearity).

Over full scale the model's gain error lies within -0.185 % to -0.174 % at tt,
-0.153 % to -0.144 % at slow and -0.362 % to -0.317 % at fast, while the
transistor points lie within -0.144 % to -0.135 %, -0.124 % to -0.114 % and
-0.275 % to -0.249 % (run linearity). The model reads 0.03 to 0.08 points more
negative, because A1's in-place gain is measured with VREF driven and is then
set mostly by the current that Rb draws from A1's output.

11 Sign-off status
==================

CI runs ``signoff run`` whole on each configuration in signoff/. Only a last
line of SIGNOFF PASS is signed off. The last lines of run CI and run CI core
on commit 237260f, in a clean clone whose path holds capitals, were as
below. The whole .ci/run took 15.9 minutes of wall time on 8 cores and
1.42 hours of CPU time, and exited 0.

::

   SIGNOFF PASS milbridge: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
   SIGNOFF PASS opamp: 6 passed; not applicable: lef, rebuilt, goals

Every row of the specification and of the project was met (spec 40 of 40
items in signoff/milbridge.toml, 2 of 2 in signoff/opamp.toml), and every
planted fault was caught. signoff/pending, which CI prints, still holds the
project's own items below, each with its reason. None of them is a row that
signoff judges.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Item
     - Reason
   * - a1_gain
     - A1's in-place DC gain is 57.4 dB at tt, 58.9 dB at slow and 52.2 dB
       at fast, below the 62 dB that the plan budgets for the common-mode
       term. Every function row is met. Three recorded attempts did not
       reach the budget, so it stays open as out of reach.
   * - kit_rules
     - Not written, by decision. signoff's DRC runs the kit's own deck,
       which holds LU.b and the wide-metal spacing rules, and the project
       writes no second copy of a check that signoff makes.
   * - temp_channel
     - The temperature sensor is built and held to its own rows (section
       12), but not yet joined to the amplifier. The input mux, TSEL in the
       sequencer, the whole macro in the temperature mode and its rows are
       still to be built.

Five planted faults are run by CI, each a patch to a copy of the project
that a met row must catch: the Rd string one unit short (gain row), two of
the four R_S segments of the reference bypassed (active-current row), two
trim taps swapped in the layout script (LVS of the drawn core), READY one
state early in the sequencer (logic bench) and the sensor's R_S one unit
short (the row of VOUT at 85 C).

12 Temperature sensor
=====================

Revision B adds a temperature channel muxed into the same amplifier. Its
sensor (spice/tsense.spice) is built and held to its own rows, and is not
yet joined to the amplifier. A PTAT current from a core of its own, a 1:8
NMOS pair in weak inversion over eight rppd units of R_S, is sourced into
R_T, whose far end is a tap of a VREF string. INN_T is another tap of the
same string, so the channel's input INP_T - INN_T is the PTAT drop on R_T
less a fixed fraction of VREF, and crosses zero near 32.5 C. The wide
device's bulk sits on VSS, which takes the slope factor out of the core's
law, and every resistor is a unit of one rppd width, so the reading is a
ratio of resistors times U_T ln 8. The reference's third output (IBN3)
biases the sensor's cascodes and its start-up, and TS_EN low cuts every
path of the sensor, holds IBN3 at VSS and opens the string's foot.

The table gives the sensor's figures, from DC sweeps of -20 C to 85 C at
each corner's process (tsense bench, schematic, run CI). VOUT is predicted
as VREF + 32 (INP_T - INN_T) from the sensor alone.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Figure
     - tt
     - slow
     - fast
     - Limit (project)
   * - Slope at the input (uV/K)
     - 117.2
     - 117.0
     - 117.7
     - 80 or more
   * - Nonlinearity after a fit through -20 C and 85 C (K)
     - 0.28
     - 0.24
     - 0.41
     - 1.0 or less
   * - Supply, 1.14 V to 1.26 V (K)
     - 0.10
     - 0.10
     - 0.18
     - 0.5 or less
   * - INP_T and INN_T over temperature and supply (V)
     - 0.474 to 0.503
     - 0.474 to 0.503
     - 0.475 to 0.503
     - 0.30 to 0.55
   * - Predicted VOUT at -20 C (V)
     - 0.403
     - 0.396
     - 0.406
     - 0.30 or more
   * - Predicted VOUT at 85 C (V)
     - 0.797
     - 0.789
     - 0.802
     - 0.90 or less
   * - Settling from BIAS_EN and TS_EN rising together, to 0.1 K (us)
     - 4.9
     - 5.9
     - 5.7
     - 30 or less
   * - Model against the transistors (K)
     - 0.20
     - 0.42
     - 0.29
     - 1.0 or less

The centre at 32.5 C spreads with mismatch by a sigma of 0.56 mV (4.8 K)
over 20 fixed-seed samples at tt, so the channel needs a two-point
calibration, as the bridge channel's gain is calibrated with its bridge.
The sensor draws 1.12 uA from VDD at tt, IBN3 included, and loads VREF with
0.37 uA while it runs and 1.1 nA in power-down at fast. Its devices cover
5389 um2 on the schematic (the tsense bench's area_um2). The model's law and
the dVBE candidate that was not chosen are described in the design notes,
section 7.

