# ---------------------------------------------------------------------------
# config.mk  ORFS design configuration of the sequencer
# ---------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_DIR  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

# ---------------------------------------------------------------- design

export DESIGN_NAME            = sequencer
export PLATFORM               = ihp-sg13g2

# The project's own Yosys run maps the RTL and ends every output in a kit
# buffer, so the flow starts from that netlist.
export SYNTH_NETLIST_FILES    = $(ROOT_DIR)/build/sequencer_syn.v
export SDC_FILE               = $(FLOW_DIR)/sequencer.sdc

# ORFS drops SDC_FILE before CTS, and post_cts.tcl reads the SDC again
# under this name.
export SEQUENCER_SDC          = $(FLOW_DIR)/sequencer.sdc

# ---------------------------------------------------------------- corners

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(KIT_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(KIT_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES          = $(KIT_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES              = $(TYP_LIB_FILES)

# ---------------------------------------------------------------- floorplan

# The platform grid's TopMetal straps need 53.6 um of core each way, and its
# ring 16.5 um outside the core. The core is 112 sites by 15 rows.
export DIE_AREA               = 0     0     87.36 94.50
export CORE_AREA              = 16.80 18.90 70.56 75.60

export MAKE_TRACKS            = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl
export PRE_FLOORPLAN_TCL      = $(FLOW_DIR)/floorplan.tcl

# Port buffers would leak in power-down. The outputs whose load needs a
# buffer get one in synthesis.
export DONT_BUFFER_PORTS      = 1

# ---------------------------------------------------------------- clock and repair

# CTS skips the flip-flops' clock net (pre_cts.tcl), so no tree is built.
# Repair runs in post_cts.tcl once the SDC is read again, with the clock
# propagated through the OR gate and its placed wire.
export PRE_CTS_TCL            = $(FLOW_DIR)/pre_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ---------------------------------------------------------------- fill

# Fill cells only, because a decap cell leaks: a core filled with decaps
# would take most of the power-down current.
export FILL_CELLS             = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

# ---------------------------------------------------------------- reports and netlist

export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/final.tcl
export SEQUENCER_CELLS        = $(KIT_DIR)/spice/sg13g2_stdcell.spice
