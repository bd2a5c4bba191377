.. ---------------------------------------------------------------------------
.. design_review.rst  faults found in the plan and their cover
.. ---------------------------------------------------------------------------

==============================
milbridge design review
==============================

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan, and again later by reading alone. Each finding
below was shown with a failing case. The fix went into the plan or the
circuit, and the named test or run covers it. Figures are from the
schematic, from the runs that the last column names.

1 First review
==============

The first review found five faults.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Name
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Trim step times n. The pair's well sits at the tail, so a tap move
       shifts both sources against one well and the gates must follow n
       times the shift. With r = 645 ohm the step would be 0.74 to 0.88 mV
       and the residual after trim up to 0.52 mV.
     - serious
     - r = 645 ohm / n with n from the gm/ID tables at the pair's length
       (546 ohm for n = 1.18 at L = 2 um). The trim law is
       n I_D r (32 - 2k).
     - trim bench at tt without mismatch: span_mv 20.26, step_mv 0.653.
       Over 20 mismatch samples offset_trimmed_mv lies within -0.27 to
       +0.34 mV (signoff run, trim bench at tt).
   * - DR2
     - Long NMOS leak in power-down. At fast, 85 C, 1.26 V the op-amp pulls
       its bias diode to VDD, which is the drain of a reference output whose
       gate is at VSS. A long sg13_lv NMOS leaks tens of nA per square there.
     - serious
     - Every NMOS branch whose drain is pulled to VDD in power-down has a
       minimum-length series switch opened by EN (the output cascodes of
       the bias cell serve as these switches).
     - current bench at fast prints each block apart: i_pd_bias_na 3.7,
       i_pd_amp_na 27.9 (both op-amps and the clamp), i_pd_opamp_na 13.1
       for one op-amp alone, i_pd_na 137 in all.
   * - DR3
     - Decap and flow cells in the sequencer. Decap fill and a 100 um core
       would leak over 500 nA at fast, 85 C.
     - serious
     - Sequencer kept small (three flip-flops, seven gates, output
       buffers on EXC_ONB and READY alone, no clock tree) with no decap
       cell. Its clock is held high by PD.
     - The flow (``make flow``) places fill cells only, 204 of them with no
       decap, on a core of 53.76 um by 56.70 um. The current bench at fast
       with the routed netlist: i_pd_seq_na 84.8 against the 100 nA share,
       i_pd_na 128.0 against 200 nA (.ci/run on commit 58ceb4e, design
       notes, section 4.2).
       The flow bench's rows flow_setup, flow_hold and flow_route are met.
   * - DR4
     - Common-mode error in the function rows. At slow the switch's drop
       puts the bridge's common mode 61 mV below VREF, and A1 refers
       (VCM - VREF) / A1 to the input.
     - moderate
     - R_C = 100 kohm for Rc and Rd, R_A = 40 kohm for Ra and Rb, and the
       function rows carry the common-mode term.
     - system bench at slow: vout_error_pct -0.26. The loop bench prints
       A1's in-place DC gain (a1_gain_db), 51.4 dB at tt and 47.3 dB at
       fast in the first cut, and 57.4 dB and 52.2 dB with the resized,
       extracted op-amp, short of the 62 dB target although every function
       row is met. The model bench carries the common-mode term in its gain
       error. The target stays open in signoff/pending after three
       attempts (design notes, section 1.10).
   * - DR5
     - Supply ramp with PD low. PD is the sequencer's only reset, so READY
       can rise before VOUT has settled.
     - moderate
     - The macro is powered up with PD high, as the datasheet states. The
       reference alone must still start from a VDD ramp with EN high.
     - Icarus reset test (unknown_outputs 0, logic bench); startup bench
       with a 10 us VDD ramp, t_start_ramp_us 6.5 at tt; the power-up note
       in the datasheet.

2 Second review
===============

The second review was done by reading the plan and the specification. Its
one case held when simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Name
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SR1
     - A sampler joins VOUT after READY. A discharged 2 pF capacitor that
       joins VOUT at +full scale drops it by about half. A2's output stage
       must recharge it, and the disturbance then settles with the
       gain-of-32 loop. With a permanently connected load every row passes
       and no acquisition time is given.
     - moderate
     - The system bench joins a discharged 2 pF through a transmission gate
       175 us after PD falls (about 22 us after READY) and measures the return to within 0.5 % of the
       settled output (t_acquire_us). It takes 12.2 us at tt, 16.2 us at
       slow and 8.8 us at fast, so a sampler that tracks for half a clock
       period (15.3 us) is too short at slow. The datasheet gives a minimum
       acquisition time of 20 us.
     - system bench, row sample_acquire of the project's configuration
       (signoff sim system --corner slow).

3 Review of the first landing
=============================

The first landing, the whole macro on the schematic at tt, slow and fast,
was reviewed by reading every subcircuit and bench and by three short
simulations. The review found three moderate cases, repaired before the
op-amp core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Name
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FL1
     - Start-up of the reference. The start-up was set only by a rising EN
       or supply edge through a kick capacitor, so a core stopped while EN
       stayed high was not started again. At slow the kick node swung to
       -0.83 V on every falling EN edge, forward-biasing three junctions
       into the substrate.
     - moderate
     - A standing start-up: eight 0.15 um by 10 um PMOS in series (62 to
       80 nA) pull startup_gate up, a sense on cgate holds it low while the
       core runs, and an injector below an EN switch pulls pgate down
       whenever the core is off. The kick capacitor is gone (design notes,
       section 2.4).
     - startup bench at every corner: the core knocked to zero for 1 us
       with EN high, and a brown-out to 0.5 V with EN following the supply.
       Restart 2.28, 1.90 and 0.88 us after the knock (tt, slow, fast), 0 us
       after the brown-out; injector while running at most 0.12 % of the
       output; start-up nodes within -0.043 V and VDD + 0.064 V. Rows
       startup_restart, startup_injector, startup_node_low and
       startup_node_high of the project's configuration.
   * - FL2
     - Noise before the core was frozen. A .noise run at tt gave
       17.9 uVrms, against the 15 uVrms stretch row: input pairs 58 % of the
       noise power, mirror bottoms 38 %, resistors and bridge 4 %, almost
       all flicker.
     - moderate (stretch row)
     - The pair's area tripled (four 30 um by 2 um units a side), with the
       length and so r = 645 ohm / n unchanged; the mirror left alone to keep
       its pole. The follower's margin was bought back with a 3 uA second
       stage, Cc of 2.0 pF and Rz of about 120 kohm (design notes, sections
       1.7 and 1.9).
     - noise bench at tt with the pair's and the mirror's shares: 13.65
       uVrms on the schematic (--schematic) and 13.65 uVrms with the
       extracted op-amp; pair 35.3 %, mirror 58.4 %. The follower,
       active-current and headroom rows still hold.
   * - FL3
     - The op-amp's block bench sank an ideal 0.25 uA from each bias
       diode, while the reference gives 0.19 uA at slow and 0.36 uA at
       fast. At fast the follower drew 3.29 uA and crossed at 1.05 MHz with
       the ideal sink, against 4.73 uA and 1.43 MHz from the bias cell.
     - moderate
     - The follower bench takes each op-amp's bias from bias cells, one
       op-amp on each of its own supplies (design notes, section 1.8).
     - row pm_follower of the op-amp's own configuration, on the extracted
       op-amp at every corner: 75.5, 80.3 and 68.4 degrees at tt, slow and fast,
       at 4.32, 3.24 and 6.19 uA (signoff sim signoff/milbridge.toml
       follower --corner C, extracted op-amp). With the well diode of LR4 the
       margins are 74.58, 79.49 and 67.28 degrees (signoff/opamp.toml in
       .ci/run on commit 58ceb4e).

4 Review of the changed plan
============================

The repairs above were reviewed once more by reading and hand calculation
before they were made. The three cases shown then were taken into the
repairs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Name
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CP1
     - A standing pull-up on the old kick node against a sense that sinks
       at most I_core/8 would keep the injector on and set the core at
       eight times the pull-up: every current 60 % high, the trim step
       1.05 mV and the trimmed offset lost, with a normal start-up time.
     - serious
     - The sense sits on cgate, which swings by two gate drops, and sinks
       2.2 uA or more while the core runs; the pull-up carries 62 to 80 nA,
       over 100 times the sense's off-leakage at fast and 85 C.
     - startup bench: injector current while the core runs, 0.001 %,
       0.000 % and 0.120 % of the output at tt, slow and fast (row
       startup_injector); trim bench without mismatch at tt: step_mv 0.657
       (make mismatch, nominal run).
   * - CP2
     - A mirror of eight times the area at the same gm/ID would move the
       mirror pole from about 5 MHz to 0.35 to 0.7 MHz, taking the follower
       at fast from 57.4 degrees to about 48 to 50 degrees.
     - serious
     - The noise was taken from the pair; the mirror was not resized. The
       margin was bought back with the second stage at 3 uA, Cc of 2.0 pF
       and Rz re-centred with the bias from the reference.
     - row pm_follower of the op-amp's own configuration at every corner
       (FL3), and the noise bench's shares (FL2).
   * - CP3
     - Once the op-amp has a layout, the noise bench simulates the
       extracted op-amp, while the specification takes the noise from the
       schematic.
     - moderate
     - Both figures recorded, and the datasheet says which is which.
     - signoff sim signoff/milbridge.toml noise --corner tt, with and
       without --schematic: 13.649 and 13.648 uVrms (design notes,
       section 1.7).

5 Review of the second and third landings
=========================================

The drawn op-amp, the model, the routed sequencer and the datasheet were
reviewed by reading the netlists, the layout script, the benches and the
model, and by short simulations. The review found three moderate cases and
one minor case, all repaired. Figures are from the benches that the last
column names, in .ci/run on commit 58ceb4e, with the op-amp extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Name
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR1
     - The trim decoder's rail (vddt) of each op-amp floats in power-down.
       The header is off and nothing pulls the rail, which sat at 0.14 V at
       fast and 0.18 V at ss, -20 C, 1.14 V. The floating check passed
       because its list of nodes was typed by hand. The design notes gave
       the header as 1 um long.
     - moderate
     - An NMOS on ENB pulls vddt to VSS in power-down, drawn beside the
       header. The floating check takes every node of the macro from the
       netlists. Design notes, sections 1.6 and 1.11.
     - current bench at tt, slow and fast: floating_nodes 0 of 386 nodes
       checked (pd_nodes_checked), row pd_floating. On a copy without
       the pull-down the same check flags both op-amps' vddt at 0.178 V at
       slow (``signoff sim signoff/milbridge.toml current --corner
       slow``).
   * - LR2
     - The current bench's READY guard accepted READY anywhere within half
       a CLK period of the fifth edge, AMP_EN was not checked, and the
       bench ran again at trtol 7 after a time-step stop.
     - moderate
     - The bench is three short runs, each made once, and a time-step stop
       fails it. AMP_EN and READY must each come within a quarter period of
       the second and fifth rising CLK edge after PD falls (design notes,
       section 5.8).
     - current bench at tt, slow and fast: AMP_EN at 60.936 us and READY
       at 152.49 us, at most 4e-5 periods from their edges
       (amp_en_edge_periods, ready_edge_periods).
   * - LR3
     - The model's wake-up agreed with the transistors mostly through the
       two CLK periods before AMP_EN, which both share. After AMP_EN the
       model read 10 % to 12 % short, and its enable term was 0.55 us to
       1.05 us against about 5 us on transistors.
     - moderate
     - The enable term is measured on the block transient's AMP_EN edge
       with the reference running, up to the point where VOUT turns, and
       the output slews only while the error exceeds the slew rate times
       the loop's time constant (design notes, section 6.3).
     - model bench at tt, slow and fast: settle_error_pct +2.13, +1.66 and
       +2.93 % (row model_settle, within 15 %).
   * - LR4
     - The extraction gives the tail no junction capacitance of the pair's
       n-well, which sits on the tail.
     - minor
     - The tail is a port of the op-amp, and each instance carries the
       kit's well diode (ddnwpsub) of the drawn well, 3504.1 um2 and
       238.6 um around, held to the layout script by a test (design notes,
       section 1.12).
     - row pm_follower of the op-amp's own configuration: 74.58, 79.49 and
       67.28 degrees at tt, slow and fast (follower bench), against 75.5,
       80.3 and 68.4 without the diode.

6 Review of revision B
======================

The plan's revision B, the temperature channel with the sequencer's new
outputs, was reviewed by reading, hand calculation and short simulations of
the landed reference and of kit cells. TC1 and TC2 fall on the sensor,
which is built as a leaf cell first. TC3, TC4 and TC5 fall on the sensor's
joining to the amplifier and the sequencer, and are covered when the
channel joins the amplifier.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Name
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - TC1
     - The landed reference's output, sunk into 0.566 V and swept from
       -20 C to 85 C, bows 2.7 K at tt, 1.0 K at slow and 7.6 K at fast
       against a line through its ends, because its core NMOS run at about
       3 U_T of drain voltage when hot.
     - serious
     - The sensor has a PTAT core of its own whose drains sit 0.15 V to
       0.20 V above VSS (5 U_T or more at 85 C) and match within 0.7 mV,
       chosen over a dVBE pair by block simulation (design notes, sections
       7.1 and 7.2).
     - tsense bench at tt, slow and fast: nonlinearity_k 0.28, 0.24 and
       0.41 K (row temp_nonlinearity_k, 1.0 K or less).
   * - TC2
     - Over 1.14 V to 1.26 V the landed core's current rises 0.51 % at tt
       and slow and 0.70 % at fast (1.3 K to 2.3 K), through its
       minimum-length cascode and uncascoded PMOS mirror.
     - serious
     - A cascoded long PMOS mirror, an outer cascode on the wide branch and
       a cascoded PMOS copy into R_T (design notes, section 7.3).
     - tsense bench at tt, slow and fast: supply_k 0.10, 0.10 and 0.18 K
       (row temp_supply_k, 0.5 K or less).
   * - TC3
     - The sequencer with a TSEL latch, two output buffers and two gates
       would draw about 130 nA at fast against its 100 nA line.
     - moderate
     - No latch, TSEL static while PD is low, one gate each for TS_EN and
       EXC_ONB, no clock tree.
     - Covered when the channel joins the amplifier: the current bench at
       fast on the routed netlist in both TSEL states.
   * - TC4
     - The node between a TS_EN cut switch and IBN3's cascode balances at
       about 65 mV at fast and 85 C in power-down.
     - moderate
     - TS_EN low cuts every path of the sensor, holds IBN3 at VSS and opens
       the VREF string's foot, so every node sits at a rail or at VREF
       (design notes, section 7.5).
     - Covered when the channel joins the amplifier: pd_floating over every
       node in both TSEL states. The sensor's own nodes are judged now by
       the tsense bench at tt, slow and fast: 0 of 92 away in power-down
       and in the bridge mode (row temp_floating).
   * - TC5
     - The plan's active-current table counted 2 x 3.0 uA for the op-amps
       where they draw about 3.9 uA each.
     - minor
     - Table rebuilt from the measured figure for both modes.
     - Covered when the channel joins the amplifier: the current bench at
       tt in both modes. The sensor draws 1.12 uA at tt, IBN3 included
       (tsense bench, i_vdd_ua).

7 Review of the changed sensor
==============================

The dVBE sensor that the plan first took after TC1 was reviewed by hand
calculation and short simulations with ideal PTAT sources. The plan then
named two candidates, and the sensor was chosen between them by block
simulation. TS1, TS3 and TS4 fall on the dVBE candidate, which was built
and run as a first cut (candidates/tsense_dvbe.spice, make
tsense-candidate) and not chosen. TS2 falls on the input mux.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Name
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - TS1
     - 2 Mohm dividers from the emitters take 60 % to 78 % of a 0.5 uA
       emitter current and bend the reading 10 K to 15 K.
     - serious
     - The dVBE candidate level-shifts each emitter by an NMOS follower
       in its own isolated p-well, which draws no emitter current.
     - make tsense-candidate: nonlinearity_k 0.42, 0.39 and 0.37 K at tt,
       slow and fast, on 17096 um2 of devices (design notes, section 7.1).
   * - TS2
     - With PD high the bridge-side PMOS and the sensor-side switch are
       both off, so A1(+) and A2(+) are bare gates and settle near 0.15 V
       to 0.25 V at slow.
     - moderate
     - A third switch per input holds it at VREF while AMP_EN is low.
     - Covered when the channel joins the amplifier: pd_floating over every
       node at slow and fast in both TSEL states.
   * - TS3
     - A centring resistor loads one divider and moves the reading 6.6 K
       to 21.7 K from the plain law, so a model with that law alone fails.
     - serious
     - The chosen sensor's centring network carries the PTAT current, and
       the model holds its node equations with the core's law from a block
       simulation of the pair at the corner's temperature.
     - model_temp bench at tt, slow and fast: error_k 0.20, 0.42 and
       0.29 K (row model_temp_error_k, 1.0 K or less). The bare law with a
       constant factor gave 2.6, 5.6 and 4.4 K (error_fixed_m_k).
   * - TS4
     - The kit's mismatch library moves every pnpMPA together, so a
       fixed-seed run leaves the PNPs' share of the centre's spread out.
     - minor
     - The chosen sensor has no PNP, so the simulated spread is the whole
       spread of its devices. No published figure for the pair was found,
       so none is typed in for the candidate.
     - tsense bench over 20 mismatch samples at tt: centre sigma 0.56 mV
       (row temp_centre_spread, reported).

8 Review of the sign-off landing
================================

The landing that brought the sign-off to about 20 minutes was reviewed by
reading, short simulations and clean-clone runs in two folders. SL1 is
repaired with the sensor, because CI runs in a folder whose path holds
capitals. SL2 to SL7 are repaired when the channel joins the amplifier, and
until then each stands as found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Name
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SL1
     - In a clean clone whose path holds capitals, model_wake and
       model_settle gave no value, because ngspice lowercased the absolute
       d_cosim path that the model bench wrote, and the co-simulation did
       not start.
     - serious
     - The model bench copies the vvp into its run folder as
       sequencer.vvp and names it relative to the deck.
     - tests/test_model_bench.py: a root and a run folder with capitals,
       whose lowercased sim_args names an existing file; .ci/run on a
       clean clone in a folder with capitals.
   * - SL2
     - The floating check accepts a node within 50 mV of VREF, which lies
       within 30 mV of VDD/2, where a floating node settles.
     - serious
     - Not yet repaired. The sensor's own check (tsense bench) already
       compares only resistor-tied nodes with VREF.
     - Open until the channel joins the amplifier.
   * - SL3
     - The enabled macro has no DC operating point at slow.
     - moderate
     - Not yet repaired.
     - Open until the channel joins the amplifier.
   * - SL4
     - BIAS_EN is the flip-flops' asynchronous reset in the routed netlist.
     - moderate
     - Not yet repaired.
     - Open until the channel joins the amplifier.
   * - SL5
     - The sequencer's outputs are timed into 20 fF in sequencer_cells.
     - minor
     - Not yet repaired.
     - Open until the channel joins the amplifier.
   * - SL6
     - The follower and loop AC decks never compare their operating point
       with the settled state.
     - minor
     - Not yet repaired.
     - Open until the channel joins the amplifier.
   * - SL7
     - The current bench's kit-cell run stops on a vanishing time step in
       some fixed-seed mismatch samples.
     - moderate
     - Not yet repaired.
     - Open until the channel joins the amplifier.
