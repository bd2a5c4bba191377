# milbridge

milbridge is a bridge readout macro on the sg13_lv devices of IHP SG13G2. It
powers a resistive bridge through its own PMOS switch, amplifies the bridge's
differential voltage by 32 in a two-op-amp instrumentation amplifier, and
drives VOUT = VREF + 32 (INP - INN) into a 2 pF sampling input. The offset is
nulled inside the input pair of the output op-amp, where a 5-bit code moves
the tail's tap along an rppd string that degenerates both sources. A small
SystemVerilog sequencer wakes the macro from power-down in a fixed order and
raises READY once VOUT has settled. The whole macro is a hand-sized
transistor-level circuit with no ideal element between its blocks.

```
 PD, CLK --> [sequencer] --BIAS_EN--> [bias] --IBN1--> A1
                 |   |        |               --IBN2--> A2
                 |   |        +--EXC_ONB--> [exc_switch] --EXC--> bridge
                 |   +--AMP_EN--> A1, A2, VOUT clamp
                 +--READY                                  |        |
                                                          INN      INP
 [inamp]
   INN --> A1(+)   OUT1 = VREF + (32/31)(INN - VREF)   Ra 1 unit, Rb 31 units
   INP --> A2(+)   VOUT = VREF + 32 (INP - INN)        Rc 1 unit, Rd 31 units
   TRIM[4:0] --> A2 tap, A1 strapped to code 16, VOUT clamped to VREF in power-down
```

The datasheet is doc/datasheet.rst. The design failures met on the way are
kept in doc/design_notes.rst, and the review of the plan in
doc/design_review.rst.

## Power-up

PD must be high while VDD ramps. PD is the sequencer's only reset, so a supply
ramp with PD low can raise READY before VOUT has settled.

## Results

The table gives each figure with its corner and view. Every figure was printed
by `signoff run signoff/milbridge.toml` in .ci/run, the trim figures over 20
fixed-seed mismatch samples. The op-amp core is drawn (layout/opamp.py), and
every bench that instantiates it simulates its extracted netlist (view
"extracted op-amp"); the reference, the switch, the gain resistors and the
sequencer's kit cells stay schematics. Corners are tt (1.2 V, 27 C), slow
(ss, 1.14 V, -20 C) and fast (ff, 1.26 V, 85 C).

| Figure | Specification | tt | slow | fast | View |
|---|---|---|---|---|---|
| Gain error, -10 mV to +10 mV | within 2 % | -0.14 % | -0.12 % | -0.26 % | extracted op-amp |
| Wake-up, PD to VOUT within 0.5 % | 300 us or less | 90.0 us | 97.7 us | 82.8 us | extracted op-amp |
| READY after VOUT settled | 0 us or more | 62.5 us | 54.8 us | 69.7 us | extracted op-amp |
| VOUT error at +full scale, whole macro | within 2 % | -0.15 % | -0.15 % | -0.24 % | extracted op-amp |
| Acquisition of a discharged 2 pF sampler | 20 us or less | 12.8 us | 16.8 us | 9.4 us | extracted op-amp |
| Excitation switch drop | 5 % or less | 2.93 % | 2.95 % | 2.83 % | extracted op-amp |
| Active current, READY high | 12 uA or less at tt | 9.23 uA | not measured | 13.26 uA | extracted op-amp |
| Power-down current | 200 nA or less at fast | 3.5 nA | not measured | 138.8 nA | extracted op-amp |
| Tail VSD, inputs at 0.57 V | 100 mV or more at slow | | 207.6 mV | | extracted op-amp |
| Input-pair VSD less 4kT/q | 0 mV or more at slow | | 390.3 mV | | extracted op-amp |
| Phase margin, A1 loop | 55 deg or more | 106.6 deg | 113.8 deg | 98.5 deg | extracted op-amp |
| Phase margin, A2 loop | 55 deg or more | 87.3 deg | 87.9 deg | 86.4 deg | extracted op-amp |
| Reference start-up | 30 us or less | 7.4 us | 12.8 us | 7.5 us | schematic |
| Reference restart after a knock or a brown-out | 30 us or less (project row) | 2.28 us | 1.90 us | 0.88 us | schematic |
| Offset after trim, 20 samples | within 0.5 mV | -0.345 to +0.292 mV | | | extracted op-amp |
| Untrimmed offset sigma, 20 samples | reported | 0.79 mV | | | extracted op-amp |
| Trim span, codes 0 to 31 | reported | 20.36 mV | | | extracted op-amp |
| Trimmed drift, -20 C to 85 C, 20 samples | reported | -4.7 to +6.7 uV/C | | | extracted op-amp |
| Input noise, 1 Hz to 1 kHz | 15 uVrms or less (stretch) | 13.65 uVrms | | | extracted op-amp |
| Sequencer testbench failures | 0 | 0 | | | RTL |

The current bench at slow stops on an ngspice time step (design notes,
section 5.8), so the currents and the power-down rows have no slow figure.
The same noise figure from the schematic (`signoff sim ... noise --schematic`)
is 13.65 uVrms. Over 100 mismatch samples (`make mismatch`, outside CI) the
trimmed offset lies within -0.345 to +0.350 mV and the untrimmed sigma is
1.08 mV.

The drawn op-amp core has its own configuration, signoff/opamp.toml: DRC
with the kit's deck and LVS against spice/opamp.spice, the follower row
(phase margin as a unity-gain follower into 2 pF, biased from the reference,
on the extracted netlist) and the core's area, opamp.area_um2 = 10474 um2
(`signoff run signoff/opamp.toml` in .ci/run).

| Figure | Specification | tt | slow | fast | View |
|---|---|---|---|---|---|
| Phase margin, op-amp as a follower into 2 pF | 55 deg or more | 75.5 deg | 80.3 deg | 68.4 deg | extracted op-amp |

The last line of `signoff run` is SIGNOFF OPEN while any row is listed in
signoff/pending, which names every row not met and every part not built yet
(the Python model, the sequencer's OpenROAD flow and two planted faults),
and the power-down rows at slow, where the current bench stops on an ngspice
time step (design notes, section 5.8).

## Use

The main job runs the whole macro at typical, with the sequencer in ngspice's
d_cosim, and prints the wake-up time, the READY time and VOUT against its
ideal value:

    make wake

The tests, which .ci/run calls on a clean clone, build the gm/ID tables and
the sequencer from source, run pytest, run `signoff run` on each configuration
in signoff/ and print signoff/pending:

    make check

## Tools

The project needs ngspice 45, Icarus Verilog, Yosys, KLayout (which runs the
layout script), Python 3 with numpy and pytest, the IHP SG13G2 kit under
PDK_ROOT, and signoff, the project's sign-off command. Only a last line of
SIGNOFF PASS from signoff is signed off.

## Files

The sources are laid out as follows.

| Path | Contents |
|---|---|
| spice/ | bias, opamp, exc_switch, inamp and milbridge subcircuits, with the scripts that type out the regular parts (opamp_trim.py, inamp_gain.py) |
| rtl/, tb/ | the sequencer and its self-checking testbench |
| bench/ | ngspice decks, one per bench |
| milbridge/ | gm/ID tables and look-up (gmid.py), trim-code search (trim.py) |
| layout/ | opamp.py, the KLayout script that draws the op-amp core from the kit's PCells (make layout) |
| flow/ | Yosys script and the gate-level-to-SPICE converter for the sequencer |
| signoff/ | the configurations (milbridge.toml for the macro, opamp.toml for the drawn core), the copy of the locked rows, and the pending list |
| crossings/ | the configuration that adds the passive crossings for make crossings, outside CI |
| mk/ | make fragments and the crossings script |
| tests/ | pytest cases |
| doc/ | datasheet, design notes and design review |
