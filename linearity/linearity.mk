LINEARITY_CONFIG := linearity/idac_linearity.toml
LINEARITY_OUT := build/linearity
LINEARITY_JOBS ?= 8

.PHONY: linearity

# every staircase of both ranges, nominal and under mismatch at every corner. signoff exits 1 on a missed row as
# well as on a failed run, so its status is kept beside its log and table, failures too
linearity: build
	rm -rf $(LINEARITY_OUT)
	mkdir -p $(LINEARITY_OUT)
	start=$$(date +%s); \
	signoff sim $(LINEARITY_CONFIG) staircase lfp_staircase -j $(LINEARITY_JOBS) --out $(LINEARITY_OUT)/sim \
	  > $(LINEARITY_OUT)/signoff.log 2>&1; echo $$? > $(LINEARITY_OUT)/status; \
	echo "$$(( $$(date +%s) - start )) s" > $(LINEARITY_OUT)/seconds
	cp $(LINEARITY_OUT)/sim/spec/table.md $(LINEARITY_OUT)/table.md
	cat $(LINEARITY_OUT)/signoff.log
