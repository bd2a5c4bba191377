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

Every figure below was printed by ``signoff run signoff/milbridge.toml`` in
.ci/run, unless its table names another run. The op-amp core is drawn
(section 8): every bench that instantiates it (gain, loops, headroom,
currents, trim, noise and the whole macro) simulates its extracted netlist,
with the parasitic capacitance that Magic extracts. The reference, the
excitation switch, the gain resistors and the sequencer's kit cells are
simulated from their schematics, with estimated wire loads. The column
View says which.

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

3 Operating states
==================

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

4 Power-up
==========

PD must be high while VDD ramps. PD is the sequencer's only reset, so a ramp
with PD low can leave the sequencer in any state and raise READY before VOUT
has settled. The reference starts from a VDD ramp or from PD falling. A
standing start-up senses its core all the time PD is low, so the reference
also comes back by itself after its core is stopped or the supply browns out:
within 2.3 us after its core is held at zero for 1 us, and by the end of a
50 us ramp back from 0.5 V (startup bench on the schematic, at tt, slow and
fast).

5 Timing
========

AMP_EN rises two CLK periods after PD falls at the latest, and READY three
periods after AMP_EN. A sampler that joins VOUT after READY draws charge from
it, and VOUT then settles again with the gain-of-32 loop. The sampler must
track VOUT for at least the acquisition time below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Timing, PD falling 100 ns after a rising CLK edge
     - tt
     - slow
     - fast
     - Limit
   * - Wake-up, PD falling to VOUT within 0.5 % (us)
     - 90.0
     - 97.7
     - 82.8
     - 300
   * - READY after PD falling (us)
     - 152.5
     - 152.5
     - 152.5
     -
   * - READY less VOUT settled (us)
     - 62.5
     - 54.8
     - 69.7
     - 0 or more
   * - Settling to 0.5 % after a discharged 2 pF sampler joins (us)
     - 12.8
     - 16.8
     - 9.4
     -

The minimum acquisition time is 20 us. It covers the slowest corner with a
margin of about 3 us, so a sampler that tracks for half a CLK
period (15.3 us) is too short.

6 Offset trim
=============

TRIM[4:0] selects the tap at which the tail current of the output op-amp
enters the rppd string between its two sources. Each code step moves the
input-referred offset by about 0.65 mV, and code 16 is the centre. The
first op-amp is strapped to code 16. The code is found by bisection on the
output at zero input (milbridge/trim.py), in seven settled simulations.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Trim at 27 C and 1.2 V, extracted op-amp
     - 20 samples (CI)
     - 100 samples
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
     - 0.79
     - 1.08
     -
   * - Offset after trim (mV)
     - -0.345 to +0.292
     - -0.345 to +0.350
     - within 0.5
   * - Codes chosen
     - 14 to 18
     - 11 to 20
     -
   * - Trimmed drift from -20 C to 85 C (uV/C)
     - -4.7 to +6.7
     - -12.1 to +11.1
     -

The 20-sample column is the trim row of ``signoff run`` in .ci/run; the
100-sample column is ``make mismatch`` (the trim bench over 100 fixed-seed
samples at tt), which stays out of CI. No sample of either misses the
0.5 mV limit.

7 Characteristics
=================

The figures below are from ``signoff run signoff/milbridge.toml`` in .ci/run
at the three corners: tt (1.2 V, 27 C), slow (ss, 1.14 V, -20 C, worst-case
passives) and fast (ff, 1.26 V, 85 C, best-case passives). A row with one
corner is specified there alone.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 18 18

   * - Characteristic
     - tt
     - slow
     - fast
     - Limit
     - View
   * - Gain error from -10 mV to +10 mV (%)
     - -0.14
     - -0.12
     - -0.26
     - within 2
     - extracted op-amp
   * - VOUT error at +full scale, whole macro (%)
     - -0.15
     - -0.15
     - -0.24
     - within 2
     - extracted op-amp
   * - Excitation switch drop into 10 kohm (%)
     - 2.93
     - 2.95
     - 2.83
     - 5 or less
     - extracted op-amp
   * - Active current, READY high, bridge excluded (uA)
     - 9.23
     -
     -
     - 12 or less at tt
     - extracted op-amp
   * - Power-down current (nA)
     -
     -
     - 138.8
     - 200 or less at fast
     - extracted op-amp
   * - Phase margin, A1 loop (deg)
     - 106.6
     - 113.8
     - 98.5
     - 55 or more
     - extracted op-amp
   * - Phase margin, A2 loop with 2 pF (deg)
     - 87.3
     - 87.9
     - 86.4
     - 55 or more
     - extracted op-amp
   * - Reference start-up (us)
     - 7.4
     - 12.8
     - 7.5
     - 30 or less
     - schematic
   * - Reference restart after a knock or a brown-out (us)
     - 2.28
     - 1.90
     - 0.88
     - 30 or less
     - schematic
   * - Tail VSD, inputs at 0.57 V (mV)
     -
     - 207.6
     -
     - 100 or more
     - extracted op-amp
   * - Input-pair VSD less 4kT/q, inputs at 0.57 V (mV)
     -
     - 390.3
     -
     - 0 or more
     - extracted op-amp
   * - Input noise, 1 Hz to 1 kHz (uVrms)
     - 13.65
     -
     -
     - 15 or less (stretch)
     - extracted op-amp

More figures of the same runs, read from the benches' print-outs:

- Currents at fast: active 13.26 uA; in power-down 138.8 nA, of which the
  sequencer 96.0 nA, the reference 6.0 nA, the excitation switch 9.1 nA and
  the amplifier 27.7 nA (13.0 nA of it in the output op-amp). At tt the
  power-down current is 3.5 nA. The current bench stops on an ngspice time
  step at slow (design notes, section 5.8), so there is no slow figure and
  the power-down rows pd_bridge, pd_clamp and pd_floating are listed as not
  measured at slow.
- With PD high, EXC stays below 0.1 mV, VOUT within 0.01 mV of VREF and no
  listed internal node more than 50 mV from its power-down rail, at tt and
  fast.
- A1's in-place DC gain is 57.4, 58.9 and 52.2 dB at tt, slow and fast
  (``signoff sim signoff/milbridge.toml loop --corner C``, extracted op-amp),
  below the 62 dB that the plan budgets for the common-mode term; every
  function row is met.

The noise is from ngspice's .noise at tt. With the extracted op-amp it is
13.648 uVrms; on the schematic (``signoff sim signoff/milbridge.toml noise
--corner tt --schematic``) it is 13.649 uVrms.

8 Drawn core and area
=====================

The op-amp core is drawn: the output op-amp with its 32-segment trim string
and 5-level tap tree, a common-centroid input pair (four units a side in two
rows, ABBA over BAAB, dummies at both ends, one n-well tied to the tail), the
cascoded mirror, the second stage, Cc and Rz, the power-down switches and the
trim gates. The script layout/opamp.py places the kit's SG13_dev PCells and
draws its own wires; ``make layout`` writes the GDS and the picture below.
signoff's DRC (the kit's KLayout deck) finds no error and its LVS matches the
schematic (``signoff run signoff/opamp.toml`` in .ci/run). As a unity-gain
follower into 2 pF, biased from the reference, the extracted op-amp has a
phase margin of 75.5, 80.3 and 68.4 degrees at tt, slow and fast, against
55 degrees (the same run).

.. figure:: figures/opamp_layout.png
   :width: 100%

   The drawn op-amp core, from layout/opamp.py. Trim string and tap tree at
   the bottom left, input pair above them, Cc at the right.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Block
     - Area (um2)
   * - Op-amp core, drawn (opamp.area_um2, signoff run signoff/opamp.toml)
     - 10474
   * - Sequencer
     - not given yet: it waits for the OpenROAD flow

Both op-amps of the macro are copies of this core. The macro's area is not
given until the sequencer is routed.
