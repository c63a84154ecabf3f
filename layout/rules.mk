# project layout rules beside the PDK's DRC, on every GDS in build/layout
RULES_PYTHON ?= $(or $(PYTHON_EXE),python3)
LUB_PYTHON ?= $(RULES_PYTHON)
LUB_CHECK ?= layout/lub_check.py
WIDE_METAL_PYTHON ?= $(RULES_PYTHON)
WIDE_METAL_CHECK ?= layout/wide_metal_check.py

.PHONY: rules

# both checks run even when the first one fails
rules:
	@set -- build/layout/*.gds; \
	if [ ! -f "$$1" ]; then echo "rules: no GDS in build/layout" >&2; exit 1; fi; \
	status=0; \
	$(LUB_PYTHON) $(LUB_CHECK) "$$@" || status=1; \
	$(WIDE_METAL_PYTHON) $(WIDE_METAL_CHECK) "$$@" || status=1; \
	exit $$status
