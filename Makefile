# ==============================================================================
# Makefile -- build, tests and sign-off of the Ocoslice slice
# ==============================================================================

HD_SPICE       = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
MAGICRC        = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD          = build
VENV           = $(BUILD)/venv
PYTHON         = $(VENV)/bin/python
KLAYOUT_PYTHON = $(or $(PYTHON_EXE),/opt/eda/bin/python3)
JOBS           = $(shell nproc)

# signoff runs the benches' Python through PATH, so the project's packages come first
export PATH   := $(abspath $(VENV))/bin:$(PATH)
export TMPDIR ?= /tmp

.PHONY: all sarlogic layout plots test convert signoff offset-300 slice-mismatch clean

all: sarlogic layout

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# SAR logic
# ------------------------------------------------------------------------------
sarlogic: $(BUILD)/sarlogic/sar_logic.spice

$(BUILD)/sarlogic/sar_logic.json: rtl/sar_logic.sv rtl/synth.tcl
	mkdir -p $(@D)
	SYNTH_OUTPUT=$(BUILD)/sarlogic/sar_logic yosys -q -l $(BUILD)/sarlogic/synth.log -c rtl/synth.tcl

$(BUILD)/sarlogic/sar_logic.spice: $(BUILD)/sarlogic/sar_logic.json scripts/netlist_spice.py $(VENV)/ready
	$(PYTHON) scripts/netlist_spice.py $< --top sar_logic --cells $(HD_SPICE) --output $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
layout: $(BUILD)/gds/clkgen.gds $(BUILD)/gds/comparator.gds

$(BUILD)/gds/clkgen.gds: layout/clkgen.tcl
	mkdir -p $(@D)
	CLKGEN_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/gds/clkgen.log 2>&1 \
	    || { tail -n 20 $(BUILD)/gds/clkgen.log; rm -f $@; exit 1; }
	@grep '^clkgen:' $(BUILD)/gds/clkgen.log

$(BUILD)/gds/comparator.gds: layout/comparator.tcl
	mkdir -p $(@D)
	COMPARATOR_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/gds/comparator.log 2>&1 \
	    || { tail -n 20 $(BUILD)/gds/comparator.log; rm -f $@; exit 1; }
	@grep '^comparator:' $(BUILD)/gds/comparator.log

plots: doc/layout_clkgen.png doc/layout_comparator.png

doc/layout_clkgen.png: $(BUILD)/gds/clkgen.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< $@

doc/layout_comparator.png: $(BUILD)/gds/comparator.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< $@

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------
test: sarlogic
	$(PYTHON) -m pytest -q tests

# the twelve DC conversions at the typical corner, one line each
convert: sarlogic layout
	signoff sim signoff/ocoslice.toml slice --corner tt | tee $(BUILD)/convert.log
	@echo
	@printf '%-10s %6s %6s %8s\n' vin_V code ideal t_conv_ns
	@sed -n 's/^slice tt vin=\([^:]*\):.*t_conv_ns=\([^,]*\), code=\([0-9]*\), ideal_code=\([0-9]*\).*/\1 \3 \4 \2/p' \
	    $(BUILD)/convert.log | sort -g | awk '{printf "%-10s %6s %6s %8s\n", $$1, $$2, $$3, $$4}'

signoff: sarlogic layout
	signoff run signoff/ocoslice.toml

# ------------------------------------------------------------------------------
# Mismatch sweeps, longer than CI
# ------------------------------------------------------------------------------
# every run searches both common modes, so one row condition gives the drift
offset-300: sarlogic layout
	signoff sim signoff/ocoslice.toml comp_offset --corner tt --samples 300 --at vicm=0.65 \
	    -j $(JOBS) --out $(BUILD)/offset-300 | tee $(BUILD)/offset-300.log

slice-mismatch: sarlogic layout
	signoff sim signoff/ocoslice.toml slice --corner tt --samples 10 \
	    --at vin=-0.387,-0.0013,0.0091,0.316 -j $(JOBS) --out $(BUILD)/slice-mismatch \
	    | tee $(BUILD)/slice-mismatch.log

clean:
	rm -rf $(BUILD)
