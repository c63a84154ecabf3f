CROSSINGS_CONFIG := crossings/idac_crossings.toml
CROSSINGS_OUT := build/crossings
CROSSINGS_CORNERS := slow_high_supply fast_low_supply slow_bcs fast_wcs
CROSSINGS_BENCHES := power settling compliance powerup lfp_power lfp_settling lfp_compliance reference_step \
  lfp_reference_step start_dump supply function lfp_function
CROSSINGS_JOBS ?= 2

# the summary lists the runs by corner, the long power-up and function runs are started first
CROSSINGS_RUNS := powerup.typical powerup.slow powerup.fast \
  $(foreach corner,$(CROSSINGS_CORNERS),$(CROSSINGS_BENCHES:%=%.$(corner)))
CROSSINGS_LONG := $(filter powerup.% function.% lfp_function.%,$(CROSSINGS_RUNS))
CROSSINGS_ORDER := $(CROSSINGS_LONG) $(filter-out $(CROSSINGS_LONG),$(CROSSINGS_RUNS))

.PHONY: crossings crossings-runs

crossings: build
	rm -rf $(CROSSINGS_OUT)
	mkdir -p $(CROSSINGS_OUT)
	date +%s > $(CROSSINGS_OUT)/started
	$(MAKE) --no-print-directory -j$(CROSSINGS_JOBS) crossings-runs
	python3 crossings/summary.py $(CROSSINGS_CONFIG) $(CROSSINGS_OUT) $(CROSSINGS_RUNS) \
	  --seconds $$(( $$(date +%s) - $$(cat $(CROSSINGS_OUT)/started) )) --output $(CROSSINGS_OUT)/summary.md

crossings-runs: $(CROSSINGS_ORDER:%=$(CROSSINGS_OUT)/%/signoff.log)

# signoff exits 1 on a missed row as well as on a failed run, so its status is kept
# and the summary reads the log. The log is moved in place only when signoff returns.
$(CROSSINGS_OUT)/%/signoff.log:
	mkdir -p $(@D)
	signoff sim $(CROSSINGS_CONFIG) $(firstword $(subst ., ,$*)) --corner $(lastword $(subst ., ,$*)) \
	  --samples 0 -j 1 --out $(@D)/sim > $@.part 2>&1; echo $$? > $(@D)/status
	mv $@.part $@
