# ---------------------------------------------------------------------------
# layout.mk  op-amp core layout and its picture
# ---------------------------------------------------------------------------

PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

LAYOUT_GDS   := build/layout/opamp.gds
LAYOUT_PNG   := doc/figures/opamp_layout.png

.PHONY: layout

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/opamp.py
	@mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) PDK_ROOT=$(PDK_ROOT) klayout -zz -r layout/opamp.py \
	    -rd gds=$(LAYOUT_GDS) -rd png=$(LAYOUT_PNG)
