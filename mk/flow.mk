# ---------------------------------------------------------------------------
# flow.mk  sequencer place and route in ORFS
# ---------------------------------------------------------------------------

FLOW_HOME    ?= /opt/orfs/flow

FLOW_RESULTS := build/flow/results/ihp-sg13g2/sequencer/base
FLOW_CDL     := $(FLOW_RESULTS)/6_final_cells.cdl
FLOW_SPEF    := $(FLOW_RESULTS)/6_final.spef
FLOW_STAMP   := build/flow/finished
FLOW_SOURCES := flow/run.sh flow/config.mk flow/sequencer.sdc \
                flow/floorplan.tcl flow/make_tracks.tcl flow/fastroute.tcl \
                flow/pre_cts.tcl flow/post_cts.tcl flow/final.tcl

.PHONY: flow flow-report

flow: $(FLOW_STAMP)

# run.sh empties build/flow first and writes the stamp last, so a failed
# run leaves no stamp behind.
$(FLOW_STAMP): build/sequencer_syn.v $(FLOW_SOURCES)
	FLOW_HOME=$(FLOW_HOME) PDK_ROOT=$(PDK_ROOT) flow/run.sh

# Reads the reports only. A missing report fails.
flow-report:
	$(PYTHON) -m milbridge.flow_report build/flow
