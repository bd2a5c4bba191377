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
by `signoff run signoff/milbridge.toml` on the schematic (no layout is drawn
yet), the trim figures over 20 fixed-seed mismatch samples. Corners are tt
(1.2 V, 27 C), slow (ss, 1.14 V, -20 C) and fast (ff, 1.26 V, 85 C).

| Figure | Specification | tt | slow | fast | View |
|---|---|---|---|---|---|
| Gain error, -10 mV to +10 mV | within 2 % | -0.24 % | -0.20 % | -0.40 % | schematic |
| Wake-up, PD to VOUT within 0.5 % | 300 us or less | 83.1 us | 88.9 us | 77.6 us | schematic |
| READY after VOUT settled | 0 us or more | 69.3 us | 63.6 us | 74.9 us | schematic |
| VOUT error at +full scale, whole macro | within 2 % | -0.26 % | -0.26 % | -0.36 % | schematic |
| Acquisition of a discharged 2 pF sampler | 20 us or less | 12.2 us | 16.2 us | 8.8 us | schematic |
| Excitation switch drop | 5 % or less | 2.93 % | 2.95 % | 2.83 % | schematic |
| Active current, READY high | 12 uA or less at tt | 7.12 uA | 5.34 uA | 10.27 uA | schematic |
| Power-down current | 200 nA or less at fast | 2.8 nA | 0.21 nA | 136.6 nA | schematic |
| Tail VSD, inputs at 0.57 V | 100 mV or more at slow | | 178.3 mV | | schematic |
| Input-pair VSD less 4kT/q | 0 mV or more at slow | | 420.9 mV | | schematic |
| Phase margin, A1 loop | 55 deg or more | 107.9 deg | 114.9 deg | 99.5 deg | schematic |
| Phase margin, A2 loop | 55 deg or more | 86.1 deg | 87.0 deg | 84.9 deg | schematic |
| Reference start-up | 30 us or less | 6.5 us | 9.8 us | 7.5 us | schematic |
| Offset after trim, 20 samples | within 0.5 mV | -0.27 to +0.34 mV | | | schematic |
| Untrimmed offset sigma, 20 samples | reported | 0.82 mV | | | schematic |
| Trim span, codes 0 to 31 | reported | 20.26 mV | | | schematic |
| Trimmed drift, -20 C to 85 C | reported | -8.2 to +6.8 uV/C | | | schematic |
| Input noise, 1 Hz to 1 kHz | 15 uVrms or less (stretch) | 17.9 uVrms | | | schematic |
| Sequencer testbench failures | 0 | 0 | | | RTL |

The last line of `signoff run` is SIGNOFF OPEN while any row is listed in
signoff/pending, which names every row not met and every part not built yet
(the Python model, the sequencer's OpenROAD flow, the drawn op-amp core and
the planted faults).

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
