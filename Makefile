# luzdeltasigma: tables, logic build, measurement tests and sign-off
PYTHON ?= python3
CONFIG := signoff/luzdeltasigma.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
CORNERS := tt slow_cold slow_hot fast_cold

.PHONY: all tables rtl test signoff check tone-corners conversion blocks clean

all: rtl

tables:
	$(PYTHON) scripts/gmid_tables.py --out tables

rtl: build/rtl/trim_search

build/rtl/trim_search: rtl/trim_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the README's test command
check: rtl test signoff
	@echo "Open rows (signoff/pending):"
	@cat signoff/pending

# one bench at one corner: make sim-ota1 CORNER=slow_cold
sim-%: rtl
	signoff sim $(CONFIG) $* --corner $(CORNER)

blocks: rtl
	@for bench in ota1 ota2 reference dac quantizer noise; do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

tone-corners: rtl
	@for corner in $(CORNERS); do signoff sim $(CONFIG) tone --corner $$corner || exit 1; done

conversion: rtl
	signoff sim $(CONFIG) conversion --corner tt

clean:
	rm -rf build spec
