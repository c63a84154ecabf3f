MAGIC ?= magic
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PLOT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout plot

layout: build/layout/idac_array.gds

# the script reads the map and the unit's device sizes, and writes build/layout
build/layout/idac_array.gds: layout/idac_array.tcl layout/idac_array.map build/cells/idac_unit.spice
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/idac_array.tcl > build/layout/idac_array.log 2>&1 || \
	  { tail -20 build/layout/idac_array.log >&2; exit 1; }
	@test -s $@ || { tail -20 build/layout/idac_array.log >&2; echo "$@ was not written" >&2; exit 1; }
	@grep "^idac_array.tcl:" build/layout/idac_array.log

# the netlist follows the same map
spice/idac_array.spice: layout/idac_array.map

plot: doc/idac_array.png

doc/idac_array.png: build/layout/idac_array.gds layout/plot.py
	$(PLOT_PYTHON) layout/plot.py $< $@
