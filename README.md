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

Revision B adds a temperature channel muxed into the same amplifier. Its
sensor is built and signed off as a leaf cell (spice/tsense.spice): a PTAT
current of its own core, sourced into an rppd resistor from a tap of a VREF
string, gives about 117 uV/K at the amplifier's inputs, centred at 32.5 C.
It is not yet joined to the amplifier, since the input mux, TSEL in the
sequencer and the temperature-mode benches are still to come, and
signoff/pending says so.

The datasheet is doc/datasheet.rst. The design failures met on the way are
kept in doc/design_notes.rst, and the review of the plan in
doc/design_review.rst.

## Power-up

PD must be high while VDD ramps. PD is the sequencer's only reset, so a supply
ramp with PD low can raise READY before VOUT has settled.

## Results

The table gives each figure with its corner and view. Every figure was printed
by `signoff run signoff/milbridge.toml` in .ci/run (run CI of the datasheet,
section 1), the trim figures over 20 fixed-seed mismatch samples. The op-amp
core is drawn (layout/opamp.py), and every bench that instantiates it
simulates its extracted netlist (view "extracted"). The reference, the
switch and the gain resistors stay schematics, and the sequencer is its
routed netlist of kit cells with the capacitance of each routed net. The
model's figures are marked "model". Corners are tt (1.2 V, 27 C), slow
(ss, 1.14 V, -20 C) and fast (ff, 1.26 V, 85 C).

| Figure | Specification | tt | slow | fast | View |
|---|---|---|---|---|---|
| Gain error, -10 mV to +10 mV | within 2 % | -0.14 % | -0.12 % | -0.26 % | extracted |
| Wake-up, PD to VOUT within 0.5 % | 300 us or less | 90.3 us | 98.0 us | 82.9 us | extracted |
| Wake-up from the model | within 15 % of the transistors | +0.69 % | +0.62 % | +0.77 % | model |
| Model's settling after AMP_EN | within 15 % of the transistors (project row) | +2.13 % | +1.66 % | +2.93 % | model |
| READY after VOUT settled | 0 us or more | 62.2 us | 54.5 us | 69.6 us | extracted |
| VOUT error at +full scale, whole macro | within 2 % | -0.15 % | -0.15 % | -0.24 % | extracted |
| Acquisition of a discharged 2 pF sampler | 20 us or less | 12.8 us | 16.8 us | 9.4 us | extracted |
| Excitation switch drop | 5 % or less | 2.93 % | 2.95 % | 2.83 % | extracted |
| Active current, READY high, sum of separate runs | 12 uA or less at tt | 9.23 uA | 6.94 uA | 13.25 uA | extracted |
| Power-down current | 200 nA or less at fast | 3.30 nA | 0.39 nA | 128.1 nA | extracted |
| Sequencer's share of the power-down current | 100 nA or less at fast | 1.69 nA | 0.13 nA | 84.8 nA | routed |
| Tail VSD, inputs at 0.57 V | 100 mV or more at slow | | 207.6 mV | | extracted |
| Input-pair VSD less 4kT/q | 0 mV or more at slow | | 390.3 mV | | extracted |
| Phase margin, A1 loop, closed-loop ratio at the bridge input | 55 deg or more | 108.2 deg | 115.4 deg | 100.0 deg | extracted |
| Phase margin, A2 loop, closed-loop ratio at the bridge input | 55 deg or more | 87.3 deg | 87.9 deg | 86.4 deg | extracted |
| Phase margin, op-amp as a follower into 2 pF, voltage injection alone | 55 deg or more | 74.6 deg | 79.5 deg | 67.3 deg | extracted (signoff/opamp.toml) |
| Reference start-up | 30 us or less | 7.6 us | 14.1 us | 7.5 us | schematic |
| Offset after trim, 20 samples | within 0.5 mV | -0.353 to +0.352 mV | | | extracted |
| Untrimmed offset sigma, 20 samples | reported | 0.94 mV | | | extracted |
| Trimmed drift, -20 C to 85 C, 20 samples | reported | -9.47 to +5.14 uV/C | | | extracted |
| Input noise, 1 Hz to 1 kHz, .noise | 15 uVrms or less (stretch) | 13.65 uVrms | | | extracted |
| Sequencer setup slack at slow, hold slack at fast, 5 % derate | 0 ns or more | | 30516 ns | 0.130 ns | routed |
| Sequencer routing violations | none | 0 | | | routed |
| Sequencer testbench failures | none | 0 | | | RTL |
| Temperature sensor, slope at its outputs | 80 uV/K or more (project row) | 117.2 uV/K | 117.0 uV/K | 117.7 uV/K | schematic |
| Temperature sensor, nonlinearity after a two-point fit | 1.0 K or less (project row) | 0.28 K | 0.24 K | 0.41 K | schematic |
| Temperature sensor, 1.14 V to 1.26 V | 0.5 K or less (project row) | 0.10 K | 0.10 K | 0.18 K | schematic |
| Temperature sensor, predicted VOUT at -20 C and 85 C | 0.30 V or more, 0.90 V or less (project rows) | 0.403, 0.797 V | 0.396, 0.789 V | 0.406, 0.802 V | schematic |
| Temperature sensor, settling after its enable | 30 us or less (project row) | 4.9 us | 5.9 us | 5.7 us | schematic |
| Temperature sensor, centre's sigma, 20 samples | reported | 0.56 mV | | | schematic |
| Sensor model against the tsense bench | 1.0 K or less (project row) | 0.20 K | 0.42 K | 0.29 K | model |
| Area of the drawn op-amp core | reported | 10474 um2 | | | drawn (signoff/opamp.toml) |
| Area of the routed sequencer's die | reported | 8256 um2 | | | routed |

The datasheet (doc/datasheet.rst) gives the rest: the operating states, the
trim, the noise spectrum, the currents by block, the area and the plots.
On commit 237260f, .ci/run on a clean clone in a folder whose path holds
capitals, with an empty HOME, ended both runs with SIGNOFF PASS
(signoff/milbridge.toml: spec 40 of 40 items, the four planted faults
caught; signoff/opamp.toml: DRC, LVS, extraction, the follower row and the
planted layout fault) in 15.9 minutes of wall time on 8 cores and 1.42
hours of CPU time, which .ci/run prints at its end.
signoff/pending, which CI prints, names what stays open with its reason:
A1's in-place gain against the plan's budget, the kit-rule script not
written by decision, and the temperature channel, whose sensor is built but
not yet joined to the amplifier.

## Use

The main job runs the whole macro at typical, with the sequencer in ngspice's
d_cosim, and prints the wake-up time, the READY time and VOUT against its
ideal value:

    make wake

The tests, which .ci/run calls on a clean clone, build the gm/ID tables, the
sequencer and its place and route from source, run pytest, run `signoff run`
on each configuration in signoff/ and print signoff/pending:

    make check

The sequencer goes through the stock ORFS flow in $FLOW_HOME by one script
(flow/run.sh, about 40 s, outputs in build/flow/), which `make build` runs:

    make flow

Records too long for CI are make targets whose results the design notes
keep: `make mismatch` (the trim over 100 mismatch samples), `make crossings`
(each block's shortest bench at the crossings of the ranges),
`make tsense-candidate` (the dVBE candidate of the temperature sensor on
the tsense bench, the record beside the chosen sensor),
`make linearity` (the model's gain error at 41 inputs per corner) and
`make noise-spectrum` (the input-noise spectrum from 0.1 Hz to 100 kHz).
The datasheet's plots are made from their own simulations by
`make figures` (`make -j 2 figures` takes about 6 minutes).

## Tools

The project needs ngspice 45, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts in FLOW_HOME, KLayout (which runs the layout script),
Python 3 with numpy, pytest and matplotlib, the IHP SG13G2 kit under
PDK_ROOT, and signoff, the project's sign-off command. Only a last line of
SIGNOFF PASS from signoff is signed off.

## Files

The sources are laid out as follows.

| Path | Contents |
|---|---|
| spice/ | bias, opamp, exc_switch, tsense, inamp and milbridge subcircuits, with the scripts that type out the regular parts (opamp_trim.py, inamp_gain.py) |
| candidates/ | the dVBE candidate of the temperature sensor and the configuration that runs it, outside CI |
| rtl/, tb/ | the sequencer and its self-checking testbench |
| bench/ | ngspice decks, one per bench |
| milbridge/ | gm/ID tables and look-up (gmid.py), trim-code search (trim.py), noise split (noise.py), the current bench with its floating check (current.py, nodes.py), the follower and loop benches (follower.py, loop.py), the temperature sensor's bench (tsense.py) and its model bench (model_temp.py), the sequencer's leakage by kit cell (cell_leakage.py), the command benches' ngspice runs (runner.py), the model (model.py), its bench and measurements (model_bench.py, measure.py), the model's records (model_records.py), the flow's report reader (flow_report.py), the datasheet's plots (wake_figure.py, trim_figure.py) and readers of bench print-outs (results.py) |
| layout/ | opamp.py, the KLayout script that draws the op-amp core from the kit's PCells (make layout) |
| flow/ | the sequencer's Yosys script, ORFS configuration, SDC, hooks and run script, and the converter of the routed netlist to SPICE (routed_spice.py) |
| signoff/ | the configurations (milbridge.toml for the macro, opamp.toml for the drawn core), the copy of the locked rows, and the pending list |
| crossings/ | the configuration that adds the passive crossings for make crossings, outside CI |
| figures/ | the configuration that adds the 32-code trim bench for make figures, outside CI |
| mk/ | make fragments and the crossings script |
| tests/ | pytest cases, their inputs (cases/) and the planted faults (faults/) |
| doc/ | datasheet, design notes and design review |
