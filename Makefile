# ==============================================================================
# Makefile -- build, tests and sign-off of the Ocoslice slice
# ==============================================================================

HD_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
BUILD    = build
VENV     = $(BUILD)/venv
PYTHON   = $(VENV)/bin/python

# signoff runs the benches' Python through PATH, so the project's packages come first
export PATH   := $(abspath $(VENV))/bin:$(PATH)
export TMPDIR ?= /tmp

.PHONY: all sarlogic test convert signoff clean

all: sarlogic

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
# Tests and runs
# ------------------------------------------------------------------------------
test: sarlogic
	$(PYTHON) -m pytest -q tests

# the twelve DC conversions at the typical corner, one line each
convert: sarlogic
	signoff sim signoff/ocoslice.toml slice --corner tt | tee $(BUILD)/convert.log
	@echo
	@printf '%-10s %6s %6s %8s\n' vin_V code ideal t_conv_ns
	@sed -n 's/^slice tt vin=\([^:]*\):.*t_conv_ns=\([^,]*\), code=\([0-9]*\), ideal_code=\([0-9]*\).*/\1 \3 \4 \2/p' \
	    $(BUILD)/convert.log | sort -g | awk '{printf "%-10s %6s %6s %8s\n", $$1, $$2, $$3, $$4}'

signoff: sarlogic
	signoff run signoff/ocoslice.toml

clean:
	rm -rf $(BUILD)
