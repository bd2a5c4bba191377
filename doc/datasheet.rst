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

Every figure below was printed by ``signoff run signoff/milbridge.toml`` on the
schematic, with estimated wire loads and junction areas. No layout is drawn
yet, so no figure comes from an extracted netlist.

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
     - 83.1
     - 88.9
     - 77.6
     - 300
   * - READY after PD falling (us)
     - 152.5
     - 152.5
     - 152.5
     -
   * - READY less VOUT settled (us)
     - 69.3
     - 63.6
     - 74.9
     - 0 or more
   * - Settling to 0.5 % after a discharged 2 pF sampler joins (us)
     - 12.2
     - 16.2
     - 8.8
     -

The minimum acquisition time is 20 us. It covers the slowest corner with a
margin of about 4 us, so a sampler that tracks for half a CLK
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
   :widths: 60 20 20

   * - Trim at 27 C and 1.2 V
     - Value
     - Limit
   * - Span, code 0 less code 31, no mismatch (mV)
     - 20.26
     -
   * - Step, no mismatch (mV)
     - 0.653
     -
   * - Untrimmed offset sigma at code 16, 20 samples (mV)
     - 0.82
     -
   * - Offset after trim, 20 samples (mV)
     - -0.27 to +0.34
     - within 0.5
   * - Codes chosen, 20 samples
     - 13 to 18
     -
   * - Trimmed drift from -20 C to 85 C, 20 samples (uV/C)
     - -8.2 to +6.8
     -

7 Characteristics
=================

The figures below are from the schematic at the three corners: tt (1.2 V,
27 C), slow (ss, 1.14 V, -20 C, worst-case passives) and fast (ff, 1.26 V,
85 C, best-case passives).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Characteristic
     - tt
     - slow
     - fast
     - Limit
   * - Gain error from -10 mV to +10 mV (%)
     - -0.24
     - -0.20
     - -0.40
     - within 2
   * - VOUT error at +full scale, whole macro (%)
     - -0.26
     - -0.26
     - -0.36
     - within 2
   * - Excitation switch drop into 10 kohm (%)
     - 2.93
     - 2.95
     - 2.83
     - 5 or less
   * - Active current, READY high, bridge excluded (uA)
     - 7.12
     - 5.34
     - 10.27
     - 12 or less at tt
   * - Power-down current (nA)
     - 2.8
     - 0.21
     - 136.6
     - 200 or less at fast
   * - Power-down current of the sequencer (nA)
     - 1.9
     - 0.14
     - 96.0
     -
   * - Phase margin, A1 loop (deg)
     - 107.9
     - 114.9
     - 99.5
     - 55 or more
   * - Phase margin, A2 loop with 2 pF (deg)
     - 86.1
     - 87.0
     - 84.9
     - 55 or more
   * - A1 DC gain in place (dB)
     - 51.4
     - 52.8
     - 47.3
     -
   * - Reference start-up (us)
     - 6.5
     - 9.8
     - 7.5
     - 30 or less
   * - Tail VSD, inputs at 0.57 V (mV)
     -
     - 178.3
     -
     - 100 or more
   * - Input-pair VSD less 4kT/q, inputs at 0.57 V (mV)
     -
     - 420.9
     -
     - 0 or more
   * - Input noise, 1 Hz to 1 kHz (uVrms)
     - 17.9
     -
     -
     - 15 or less (stretch)

The noise is from .noise on the schematic at tt. With PD high EXC stays below
0.1 mV, VOUT within 0.01 mV of VREF and no listed internal node more than
50 mV from its power-down rail at every corner.

8 Drawn core and area
=====================

The op-amp core is drawn: the output op-amp with its 32-segment trim string
and 5-level tap tree, a common-centroid input pair (four units a side in two
rows, ABBA over BAAB, dummies at both ends, one n-well tied to the tail), the
cascoded mirror, the second stage, Cc and Rz, the power-down switches and the
trim gates. The script layout/opamp.py places the kit's SG13_dev PCells and
draws its own wires; ``make layout`` writes the GDS and the picture below.
signoff's DRC (the kit's KLayout deck) finds no error and its LVS matches the
schematic (``signoff run signoff/opamp.toml``).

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
