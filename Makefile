# DLL-locked 16-bin TDC channel
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/dll_tdc.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
CORNERS := typical,slow_cold,fast_hot
JOBS ?= 3
RUNS := runs/loop.toml
CORE := signoff/tdc_core.toml

.PHONY: all tables check-tables decks check-decks unit-tests layout slice-row signoff pending test demo \
	sim clean run-sf-fs run-crossed run-load run-powerup run-gaps run-mismatch run-ready crossed-bias crossed-blocks \
	plots plot-linearity matplotlib

all: test

# SIZING TABLES
# regenerated from the PDK and compared with the committed copy
tables:
	$(PYTHON) sizing/gmid.py --out sizing/gmid_tables.txt

check-tables:
	mkdir -p build
	$(PYTHON) sizing/gmid.py --out build/gmid_tables.txt
	diff -u sizing/gmid_tables.txt build/gmid_tables.txt

# GENERATED DECKS
decks:
	$(PYTHON) benches/top_deck.py

check-decks:
	$(PYTHON) benches/top_deck.py --check

# LAYOUT
# GDS of the drawn slice and core (never committed) and the core's picture in doc/
layout:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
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
# every configuration in signoff/ runs whole; the verdict of each must be PASS or OPEN
pending:
	@echo "=== signoff/pending (open items) ==="
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)

test: check-tables check-decks unit-tests layout pending
	mkdir -p build
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  /usr/bin/time -f '%U %S %e' -o build/cpu-$$name.txt signoff run $$config | tee build/signoff-$$name.log; \
	  code=$${PIPESTATUS[0]}; \
	  tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || code=1; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	echo "=== time taken on $$(nproc) cores ==="; \
	$(PYTHON) benches/cpu_report.py --cpu $(foreach c,$(CONFIGS),build/cpu-$(basename $(notdir $(c))).txt) || status=1; \
	for config in $(CONFIGS); do tail -n 1 build/signoff-$$(basename $$config .toml).log; done; \
	exit $$status

# ONE BENCH AT ONE CORNER
demo:
	signoff sim $(CONFIG) top --corner typical

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# RECORDED RUNS
# longer than CI allows; their results go into doc/loop_runs.md with these commands
run-sf-fs:
	signoff sim $(RUNS) top --corner sf,fs -j 2 --out build/runs/top_sf_fs

run-crossed:
	signoff sim $(RUNS) top --corner ff_low_vdd,ss_high_vdd,ff_passives_high,ss_passives_low -j $(JOBS) --out build/runs/top_crossed

run-load:
	signoff sim $(RUNS) top_load --corner $(CORNERS) -j $(JOBS) --out build/runs/top_load

run-powerup:
	signoff sim $(RUNS) top_powerup --corner $(CORNERS) -j $(JOBS) --out build/runs/top_powerup

run-gaps:
	signoff sim $(RUNS) top_gap_edges top_gap_long --corner $(CORNERS) -j $(JOBS) --out build/runs/top_gap

run-mismatch:
	signoff sim $(RUNS) top_mismatch --corner slow_cold --samples 3 -j $(JOBS) --out build/runs/top_mismatch

# codes read while ready is high, with the largest external load, from enable and after a restart
run-ready:
	signoff sim $(RUNS) top_ready --corner $(CORNERS),slow_hot -j $(JOBS) --out build/runs/top_ready

# bias generator at the crossed corners; results go into doc/crossed_corners.md
CROSSED := sf,fs,ff_low_vdd,ss_high_vdd,ff_passives_high,ss_passives_low
crossed-bias: layout
	signoff sim runs/crossed.toml ota --corner $(CROSSED) -j $(JOBS) --out build/runs/crossed_ota
	signoff sim runs/crossed.toml startup --corner $(CROSSED) -j $(JOBS) --out build/runs/crossed_startup

# range and the model bench without mismatch at the same corners, both lines extracted
crossed-blocks: layout
	signoff sim runs/crossed.toml range --corner $(CROSSED) -j $(JOBS) --out build/runs/crossed_range
	signoff sim runs/crossed.toml model --corner $(CROSSED) --samples 0 -j $(JOBS) --out build/runs/crossed_core

# PLOTS
# PNGs in doc/ for the datasheet, with their runs recorded in doc/plots.md
PLOTS := build/runs/plots

matplotlib:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib

# The lock run (one core) goes on in the background while the sweep takes the other two.
plots: layout matplotlib
	mkdir -p $(PLOTS)
	signoff sim runs/plots.toml top_lock --corner typical --out $(PLOTS)/top_lock > $(PLOTS)/top_lock.log 2>&1 & \
	lock=$$!; \
	signoff sim runs/plots.toml unit_delay --corner $(CORNERS) -j 2 --out $(PLOTS)/unit_delay; \
	status=$$?; \
	wait $$lock || { echo "top_lock failed: see $(PLOTS)/top_lock.log"; status=1; }; \
	exit $$status
	$(PYTHON) benches/plots.py unit-delay $(PLOTS)/unit_delay doc/unit_delay.png
	$(PYTHON) benches/plots.py lock $(PLOTS)/top_lock doc/lock.png

# LOG is the command.log of one model bench run, for example build/runs/model_typical/spec/model/typical_sample_1/command.log
plot-linearity: matplotlib
	@test -n "$(LOG)" || { echo "LOG is not set"; exit 1; }
	$(PYTHON) benches/plots.py linearity $(LOG) doc/linearity.png $(if $(LABEL),--label "$(LABEL)")

clean:
	rm -rf build spec
