PYTHON ?= python3
CONFIG := signoff/arrpipe.toml
CONVERTER := benches/converter.toml
RTL := rtl/arrpipe_qgen.sv

.PHONY: all rtl test signoff check tran64 sizing clean

all: rtl

rtl: build/rtl/arrpipe_qgen.vvp

build/rtl/arrpipe_qgen.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

test: rtl
	$(PYTHON) -m pytest -q tests

# tran64 runs four ngspice jobs of its own, so signoff keeps three cores fewer
signoff: rtl
	signoff run $(CONFIG) -j $$(( $$(nproc) > 4 ? $$(nproc) - 3 : 1 ))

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
