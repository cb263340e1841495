# DLL-locked 16-bin TDC channel
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/dll_tdc.toml
CORNER ?= typical

.PHONY: all tables check-tables unit-tests signoff pending test demo sim clean

all: test

# SIZING TABLES
# regenerated from the PDK and compared with the committed copy
tables:
	$(PYTHON) sizing/gmid.py --out sizing/gmid_tables.txt

check-tables:
	mkdir -p build
	$(PYTHON) sizing/gmid.py --out build/gmid_tables.txt
	diff -u sizing/gmid_tables.txt build/gmid_tables.txt

# MEASUREMENT CODE
unit-tests:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
pending:
	@echo "=== signoff/pending (open items) ==="
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)

test: check-tables unit-tests pending
	signoff run $(CONFIG) | tee build/signoff.log; \
	status=$${PIPESTATUS[0]}; \
	$(MAKE) --no-print-directory pending; \
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	exit $$status

# ONE BENCH AT ONE CORNER
demo:
	signoff sim $(CONFIG) top --corner typical

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build spec
