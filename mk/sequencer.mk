# ---------------------------------------------------------------------------
# sequencer.mk  sequencer RTL, netlists and logic testbench
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk

SEQUENCER_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQUENCER_LIBERTY := $(SEQUENCER_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQUENCER_CELLS   := $(SEQUENCER_STDCELL)/spice/sg13g2_stdcell.spice
SEQUENCER_PORTS   := vdd vss pd clk bias_en exc_onb amp_en ready

.PHONY: sequencer logic

sequencer: build/sequencer.vvp build/sequencer_syn.v build/sequencer.spice

# ---------------------------------------------------------------- cosimulation

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------- kit cells

# abc hangs when TERM is unset and TMPDIR is long
build/sequencer_syn.v: rtl/sequencer.sv flow/synth.tcl
	@mkdir -p build
	TMPDIR=/tmp LIBERTY=$(SEQUENCER_LIBERTY) RTL=$< NETLIST=$@ \
	    yosys -q -l build/sequencer_syn.log -c flow/synth.tcl

# ---------------------------------------------------------------- routed transistor view

build/sequencer.spice: $(FLOW_STAMP) flow/routed_spice.py
	python3 flow/routed_spice.py --library $(SEQUENCER_CELLS) \
	    --spef $(FLOW_SPEF) --ports "$(SEQUENCER_PORTS)" -o $@ $(FLOW_CDL)

# ---------------------------------------------------------------- logic testbench

build/sequencer_tb.vvp: tb/sequencer_tb.sv rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -s sequencer_tb -o $@ $^

# A run that prints no count fails, as does one that fails to start. The
# counts themselves are judged by the logic bench's rows.
logic: build/sequencer_tb.vvp
	vvp -n build/sequencer_tb.vvp | tee build/sequencer_tb.log
	@grep -Eq '^failures = [0-9]+$$' build/sequencer_tb.log
	@grep -Eq '^unknown_outputs = [0-9]+$$' build/sequencer_tb.log
