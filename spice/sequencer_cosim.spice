* ---------------------------------------------------------------------------
* sequencer_cosim.spice  sequencer RTL in d_cosim with kit output buffers
* ---------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt sequencer vdd vss pd clk bias_en exc_onb amp_en ready

* input bridges
apd_clk [pd clk] [pd_logic clk_logic] sequencer_adc
.model sequencer_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* RTL
* $ROOT is the project's root in a deck run by signoff.
alogic [pd_logic clk_logic] [bias_en_logic exc_onb_logic amp_en_logic ready_logic] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

* output bridges
* A dac_bridge starts at 0 V whatever the RTL's reset value, so EXC_ONB
* is low for about 1 ns after t = 0 even with PD high.
aoutputs [bias_en_logic exc_onb_logic amp_en_logic ready_logic]
+ [bias_en_drive exc_onb_drive amp_en_drive ready_drive] sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high={vdd}

* output buffers, as in the synthesised netlist
xbias_en bias_en bias_en_drive vdd vss sg13g2_buf_1
xexc_onb exc_onb exc_onb_drive vdd vss sg13g2_buf_1
xamp_en  amp_en  amp_en_drive  vdd vss sg13g2_buf_1
xready   ready   ready_drive   vdd vss sg13g2_buf_1

* input gate loads
* The bridges draw nothing, so the inputs carry the gate capacitance of the
* synthesised netlist (PD into four gates, CLK into five flip-flops).
cpd  pd  vss 6f
cclk clk vss 15f

.ends sequencer
