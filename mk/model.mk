# ---------------------------------------------------------------------------
# model.mk  records of the model outside CI
# ---------------------------------------------------------------------------

.PHONY: linearity noise-spectrum

# The model's gain error at 41 inputs over full scale at tt, slow and fast,
# each with the block figures of a model bench run at that corner, beside
# that run's settled transistor levels.
linearity: build layout
	$(PYTHON) -m milbridge.model_records linearity --jobs 3

# The model's input-noise spectrum from 0.1 Hz to 100 kHz at tt, beside
# ngspice's .noise from the same model bench run.
noise-spectrum: build layout
	$(PYTHON) -m milbridge.model_records noise-spectrum
