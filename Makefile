PYTHON ?= python3
CONFIG := signoff/arrpipe.toml
RTL := rtl/arrpipe_qgen.sv
DRAWN := $(filter-out sg13,$(basename $(notdir $(wildcard layout/*.py))))
ANALOG := $(filter-out $(CONFIG) signoff/arrpipe.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout test signoff check tran64 mismatch crossed sizing clean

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

# signoff takes half again as many workers as there are cores, so that every converter bench starts
# as soon as the deck benches ahead of it are done and the long runs share the cores rather than
# queue behind each other. The drawn cells' own configurations run beside it.
signoff: rtl layout
	mkdir -p build
	( status=0; for config in $(ANALOG); do signoff run $$config || status=1; done; exit $$status ) \
	    > build/analog_signoff.log 2>&1 & \
	analog=$$!; \
	signoff run $(CONFIG) -j $$(( $$(nproc) * 3 / 2 )); converter=$$?; \
	wait $$analog; cells=$$?; \
	cat build/analog_signoff.log; \
	test $$converter -eq 0 && test $$cells -eq 0

# main job: 64 conversions at the typical corner, SNDR and spectrum
tran64: rtl
	mkdir -p build
	ARRPIPE_PLOT=$(CURDIR)/doc/tran64_spectrum.png signoff sim $(CONFIG) tran64 --corner typical

# stage runs at typical with five mismatch seeds, for the spread of the fragment weights
mismatch: rtl layout
	signoff sim benches/mismatch.toml weights --corner typical --samples 5 --out build/mismatch

# each block's shortest bench once at the crossed corners
CROSSED := slow_cold_high,fast_hot_low,slow_cold_fast_passives,fast_hot_slow_passives
crossed: rtl layout
	for bench in bias phases bootstrap thresholds ota_gain loop settle; do \
	    signoff sim benches/crossed.toml $$bench --corner $(CROSSED) --samples 0 -j 2 --out build/crossed/$$bench; \
	done

check: test signoff
	@cat signoff/pending

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/switch.py

clean:
	rm -rf build
