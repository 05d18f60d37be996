PYTHON ?= python3
CONFIG := signoff/arrpipe.toml
RTL := rtl/arrpipe_qgen.sv
DRAWN := $(filter-out sg13,$(basename $(notdir $(wildcard layout/*.py))))
ANALOG := $(filter-out $(CONFIG) signoff/arrpipe.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout test signoff check tran64 sizing clean

all: rtl layout

rtl: build/rtl/arrpipe_qgen.vvp

build/rtl/arrpipe_qgen.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# LAYOUT
# each script writes its GDS into build/gds and a picture into doc
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/sg13.py
	$(PYTHON) $<

test: rtl
	$(PYTHON) -m pytest -q tests

# tran64 runs four ngspice jobs of its own, so signoff keeps three cores fewer
signoff: rtl layout
	signoff run $(CONFIG) -j $$(( $$(nproc) > 4 ? $$(nproc) - 3 : 1 ))
	for config in $(ANALOG); do signoff run $$config || exit 1; done

# main job: 64 conversions at the typical corner, SNDR and spectrum
tran64: rtl
	mkdir -p build
	ARRPIPE_PLOT=$(CURDIR)/doc/tran64_spectrum.png signoff sim $(CONFIG) tran64 --corner typical

check: test signoff
	@cat signoff/pending

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/switch.py

clean:
	rm -rf build
