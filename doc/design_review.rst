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
     - Sequencer kept small (three flip-flops, seven gates, four output
       buffers) with no decap cell. Its clock is held high by PD.
     - current bench at fast with the synthesised kit-cell netlist:
       i_pd_seq_na 96 against its 100 nA share. The routed netlist and the
       flow's decap count wait for the flow bench, which is pending.
   * - DR4
     - Common-mode error in the function rows. At slow the switch's drop
       puts the bridge's common mode 61 mV below VREF, and A1 refers
       (VCM - VREF) / A1 to the input.
     - moderate
     - R_C = 100 kohm for Rc and Rd, R_A = 40 kohm for Ra and Rb, and the
       function rows carry the common-mode term.
     - system bench at slow: vout_error_pct -0.26. The loop bench prints
       A1's in-place DC gain (a1_gain_db), 51.4 dB at tt and 47.3 dB at
       fast, short of the 62 dB target although every function row is
       met. The target stays open in signoff/pending.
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
