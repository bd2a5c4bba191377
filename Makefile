# ---------------------------------------------------------------------------
# Makefile  milbridge build, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all tables build test signoff check wake pending clean crossings mismatch tsense-candidate

all: build

include mk/flow.mk
include mk/sequencer.mk
include mk/layout.mk
include mk/figures.mk
include mk/model.mk

# ---------------------------------------------------------------- gm/ID tables

GMID_STAMP := build/gmid/.built

tables: $(GMID_STAMP)

$(GMID_STAMP): milbridge/gmid.py
	$(PYTHON) -m milbridge.gmid build --jobs 4
	touch $@

# ---------------------------------------------------------------- everything built from source

build: tables sequencer flow

# ---------------------------------------------------------------- tests

test: build
	$(PYTHON) -m pytest -q tests

# Each configuration is run whole. signoff exits 0 on PASS and OPEN, 1 on
# FAIL and 2 on ERROR.
signoff: build layout
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test signoff pending

# ---------------------------------------------------------------- main job

# The whole macro at typical: wake-up time, READY time and VOUT error.
wake: build layout
	signoff sim signoff/milbridge.toml system --corner tt

# ---------------------------------------------------------------- records outside CI

# Block benches at the crossings of the supply, temperature and passive
# ranges that the three corners leave out, each figure against its limit.
crossings: build layout
	mk/crossings.sh >build/crossings.txt 2>&1; status=$$?; \
	    cat build/crossings.txt; exit $$status

# The trim search over 100 fixed-seed mismatch samples at tt.
mismatch: build layout
	signoff sim signoff/milbridge.toml trim --corner tt --samples 100 \
	    --out build/mismatch -j 8 >build/mismatch.txt 2>&1; status=$$?; \
	    cat build/mismatch.txt; exit $$status

# The dVBE candidate of the temperature sensor on the tsense bench at each
# corner, beside the chosen sensor's figures in the design notes.
tsense-candidate: layout
	@for corner in tt slow fast; do \
	    signoff sim candidates/tsense_dvbe.toml tsense --corner $$corner \
	        --out build/candidate/$$corner -j 1 || exit 1; \
	done

clean:
	rm -rf build
