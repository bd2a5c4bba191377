# ---------------------------------------------------------------------------
# figures.mk  datasheet plots, each from its own simulation
# ---------------------------------------------------------------------------

FIGURE_WAKEUP := doc/figures/wakeup.png
FIGURE_TRIM   := doc/figures/offset_trim.png

.PHONY: figures figure_wakeup figure_trim

# Each plot runs its benches on one core, so make -j 2 figures makes both at once.
figures: figure_wakeup figure_trim

# system bench at tt, about 3 minutes
figure_wakeup: build layout
	$(PYTHON) -m milbridge.wake_figure --out build/figures/system --png $(FIGURE_WAKEUP)

# trim deck at all 32 codes at tt, with the spread of make mismatch's run
figure_trim: build layout
	$(PYTHON) -m milbridge.trim_figure --out build/figures/trim_codes \
	    --mismatch build/mismatch --png $(FIGURE_TRIM)
