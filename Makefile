# ==============================================================================
# Makefile -- build, tests and sign-off of the Ocoslice slice
# ==============================================================================

PYTHON  ?= python3
HD_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
BUILD    = build

export TMPDIR ?= /tmp

.PHONY: all sarlogic test convert signoff clean

all: sarlogic

# ------------------------------------------------------------------------------
# SAR logic
# ------------------------------------------------------------------------------
sarlogic: $(BUILD)/sarlogic/sar_logic.spice

$(BUILD)/sarlogic/sar_logic.json: rtl/sar_logic.sv rtl/synth.tcl
	mkdir -p $(@D)
	SYNTH_OUTPUT=$(BUILD)/sarlogic/sar_logic yosys -q -l $(BUILD)/sarlogic/synth.log -c rtl/synth.tcl

$(BUILD)/sarlogic/sar_logic.spice: $(BUILD)/sarlogic/sar_logic.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< --top sar_logic --cells $(HD_SPICE) --output $@

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------
test: sarlogic
	$(PYTHON) -m pytest -q tests

convert: sarlogic
	signoff sim signoff/ocoslice.toml slice --corner tt

signoff: sarlogic
	signoff run signoff/ocoslice.toml

clean:
	rm -rf $(BUILD)
