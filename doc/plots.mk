PLOTS_RUN ?= build/signoff/idac
PLOTS_STAIRCASES ?= build/linearity/sim

.PHONY: datasheet-plots

# drawn from the last sign-off run and the last make linearity, which make cannot track, so the target always runs
datasheet-plots:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	python3 doc/plots.py $(PLOTS_RUN) --staircases $(PLOTS_STAIRCASES)
