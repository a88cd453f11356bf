# luzdeltasigma: tables, logic build, layout, measurement tests and sign-off
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/luzdeltasigma.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
CORNERS := tt slow_cold slow_hot fast_cold

.PHONY: help all tables rtl layout layout-png extracted test signoff check tone-corners conversion blocks crossed \
	trim-mismatch clean

help:
	@echo "make check            the README's test command: pytest, then signoff run on every configuration"
	@echo "make conversion       the modulator converting at typical: bitstream SNDR and power"
	@echo "make sim-BENCH        one bench at one corner, e.g. make sim-ota1 CORNER=slow_cold"
	@echo "make blocks           the block benches at CORNER"
	@echo "make tone-corners     the tone bench at the four signoff corners"
	@echo "make crossed          each block's shortest bench at the crossed corners (sweeps/crossed.toml)"
	@echo "make trim-mismatch    20 mismatch samples of the trim search, and its drift over temperature"
	@echo "make layout           build/gds/integrator1.gds"
	@echo "make extracted        integrator1 extracted, with its fingers merged for simulation"
	@echo "make layout-png       doc/integrator1_layout.png from the GDS"
	@echo "make rtl              the trim logic for the co-simulation"
	@echo "make tables           the gm/ID tables from ngspice sweeps"
	@echo "make test             the measurement tests"

all: rtl

tables:
	$(PYTHON) scripts/gmid_tables.py --out tables

rtl: build/rtl/trim_search

build/rtl/trim_search: rtl/trim_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

layout: build/gds/integrator1.gds

build/gds/integrator1.gds: layout/integrator1.py spice/integrator1.spice
	mkdir -p build/gds
	$(PYTHON_EXE) layout/integrator1.py $@

layout-png: build/gds/integrator1.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/integrator1_layout.png 900

# Magic's extraction with the fingers merged back, which the sign-off simulates for integrator1
extracted: build/extracted/integrator1_merged.spice

build/extracted/integrator1_merged.spice: build/gds/integrator1.gds spice/integrator1.spice scripts/merge_fingers.py
	signoff extract signoff/integrator1.toml -D merged= integrator1
	$(PYTHON) scripts/merge_fingers.py build/extracted/integrator1.spice $@

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout extracted
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the README's test command
check: rtl layout extracted test signoff

# one bench at one corner: make sim-ota1 CORNER=slow_cold
sim-%: rtl extracted
	signoff sim $(CONFIG) $* --corner $(CORNER)

blocks: rtl extracted
	@for bench in ota1 ota2 reference dac quantizer noise; do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

tone-corners: rtl extracted
	@for corner in $(CORNERS); do signoff sim $(CONFIG) tone --corner $$corner || exit 1; done

conversion: rtl extracted
	signoff sim $(CONFIG) conversion --corner tt

crossed: rtl extracted
	signoff run sweeps/crossed.toml

trim-mismatch: rtl extracted
	signoff run sweeps/trim.toml

clean:
	rm -rf build spec
