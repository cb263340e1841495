# DLL-locked 16-bin TDC channel
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/dll_tdc.toml
CORE := signoff/tdc_core.toml
CORNER ?= typical
PDK_ROOT ?= /opt/pdk

.PHONY: all tables check-tables unit-tests layout slice-row signoff pending test demo sim clean

all: test

# SIZING TABLES
# regenerated from the PDK and compared with the committed copy
tables:
	$(PYTHON) sizing/gmid.py --out sizing/gmid_tables.txt

check-tables:
	mkdir -p build
	$(PYTHON) sizing/gmid.py --out build/gmid_tables.txt
	diff -u sizing/gmid_tables.txt build/gmid_tables.txt

# LAYOUT
# GDS of the drawn slice and core (never committed) and the core's picture in doc/
layout:
	$(PYTHON) layout/tdc_core.py build/gds
	klayout -zz -r layout/core_png.py -rd gds=build/gds/tdc_core.gds -rd png=doc/tdc_core.png \
		-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# lone slice against the middle of three and a slice of the core, net by net
slice-row: layout
	signoff extract tests/cases/slice_row.toml tdc_slice tdc_row3
	signoff extract $(CORE) tdc_core
	$(PYTHON) layout/slice_row.py build/extracted/tdc_slice.spice build/extracted/tdc_row3.spice build/extracted/tdc_core.spice

# MEASUREMENT CODE
unit-tests:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
pending:
	@echo "=== signoff/pending (open items) ==="
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)

test: check-tables unit-tests layout pending
	signoff run $(CORE) | tee build/signoff_tdc_core.log; \
	core=$${PIPESTATUS[0]}; \
	signoff run $(CONFIG) | tee build/signoff.log; \
	status=$${PIPESTATUS[0]}; \
	$(MAKE) --no-print-directory pending; \
	tail -n 1 build/signoff_tdc_core.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	[ $$core -eq 0 ] || exit $$core; \
	exit $$status

# ONE BENCH AT ONE CORNER
demo:
	signoff sim $(CONFIG) top --corner typical

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build spec
