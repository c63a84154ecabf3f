# project layout rules beside the PDK's DRC, on every GDS in build/layout
LUB_PYTHON ?= $(or $(PYTHON_EXE),python3)
LUB_CHECK ?= layout/lub_check.py

.PHONY: rules

rules:
	@set -- build/layout/*.gds; \
	if [ ! -f "$$1" ]; then echo "rules: no GDS in build/layout" >&2; exit 1; fi; \
	$(LUB_PYTHON) $(LUB_CHECK) "$$@"
