export PDK_ROOT ?= /opt/pdk

# the main job comes first, before the included rules
all: run

include synth/decoder.mk
include cells/cells.mk
include layout/layout.mk
include layout/rules.mk
include crossings/crossings.mk
include doc/plots.mk
include model/model.mk
include linearity/linearity.mk

.PHONY: all build array run test signoff flow clean

build: decoder cells array layout

array: spice/idac_array.spice

spice/idac_array.spice: spice/gen_array.py
	python3 spice/gen_array.py $@

# the whole circuit at typical, from power-up through the code sequence
run: build
	signoff sim signoff/idac.toml function --corner typical

test: build
	python3 -c "import pytest, matplotlib" 2>/dev/null || python3 -m pip install -q pytest matplotlib
	python3 -m pytest -q tests

signoff: build
	signoff run signoff/idac.toml

# the kit's stock OpenROAD flow on the decoder and register, also the sign-off's flow bench
flow: decoder
	bash flow/run.sh

clean:
	rm -rf build
