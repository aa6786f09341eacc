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

.PHONY: all sarlogic layout plots test convert logic flow signoff offset-300 slice-mismatch crossings \
        timeout-table model-records linearity-ff-hot clean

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

# the logic's Icarus bench and reset test, and the stock OpenROAD flow
logic: $(VENV)/ready
	$(PYTHON) benches/logic_run.py --work $(BUILD)/logic/run

flow: $(VENV)/ready
	$(PYTHON) flow/run.py

signoff: sarlogic layout
	signoff run signoff/ocoslice.toml

# ------------------------------------------------------------------------------
# Mismatch sweeps, longer than CI
# ------------------------------------------------------------------------------
# every run searches both common modes, so one row condition gives the drift
offset-300: sarlogic layout
	signoff sim signoff/ocoslice.toml comp_offset --corner tt --samples 300 --at vicm=0.65 \
	    -j $(JOBS) --out $(BUILD)/offset-300 | tee $(BUILD)/offset-300.log

# the model's d7 and d0 common modes at ff_hot (printed by the linearity bench)
CM_D7_FF_HOT = 0.352
CM_D0_FF_HOT = 0.624

slice-mismatch: sarlogic layout
	signoff sim signoff/ocoslice.toml slice --corner tt --samples 10 \
	    --at vin=-0.387,-0.0013,0.0091,0.316 -j $(JOBS) --out $(BUILD)/slice-mismatch \
	    | tee $(BUILD)/slice-mismatch.log

# 300 linearity instances at ff_hot, and the bisection bench at the model's
# d7 and d0 common modes there for the first 100 of their seeds, compared
# seed by seed; table in build/linearity-ff-hot/table.rst
linearity-ff-hot: sarlogic layout
	rm -rf $(BUILD)/linearity-ff-hot
	mkdir -p $(BUILD)/linearity-ff-hot
	signoff sim sweeps/linearity.toml linearity --corner ff_hot --samples 300 -j $(JOBS) \
	    --out $(BUILD)/linearity-ff-hot/linearity > $(BUILD)/linearity-ff-hot/sim.log 2>&1 || true
	signoff sim sweeps/linearity.toml comp_offset --corner ff_hot --samples 100 \
	    --at vicm=0.65 --at vcm7=$(CM_D7_FF_HOT) --at vcm0=$(CM_D0_FF_HOT) -j $(JOBS) \
	    --out $(BUILD)/linearity-ff-hot/offset >> $(BUILD)/linearity-ff-hot/sim.log 2>&1 || true
	$(PYTHON) scripts/drift_table.py sweeps/linearity.toml $(BUILD)/linearity-ff-hot \
	    --output $(BUILD)/linearity-ff-hot/table.rst

# ------------------------------------------------------------------------------
# Model records, longer than CI
# ------------------------------------------------------------------------------
# The model at the three corners, 100 linearity instances and the twelve DC
# points at tt, then the full-scale ramp, long spectra and the datasheet plots
# from their records; table in build/model-records/records.rst
model-records: sarlogic layout
	rm -rf $(BUILD)/model-records
	signoff sim signoff/ocoslice.toml model --corner tt,ss_cold,ff_hot -j 3 \
	    --out $(BUILD)/model-records/model | tee $(BUILD)/model-records.log
	signoff sim signoff/ocoslice.toml linearity --corner tt --samples 100 -j $(JOBS) \
	    --out $(BUILD)/model-records/linearity | tee -a $(BUILD)/model-records.log
	signoff sim signoff/ocoslice.toml slice --corner tt --samples 0 -j $(JOBS) \
	    --out $(BUILD)/model-records/slice | tee -a $(BUILD)/model-records.log
	$(PYTHON) scripts/model_records.py $(BUILD)/model-records --plots doc

# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------
# Every signoff sim call runs at most three simulations at once (-j 3), and
# the calls run one after another. A call exits non-zero when a figure misses
# its row, so the loops go on, and the table script fails on any run that
# left no figures.
SIM_CORES     = 3
CROSSINGS     = ss_hot_low ff_cold_high ff_hot_low sf_cold_low fs_cold_low tt_rc_high tt_rc_low
BLOCK_BENCHES = sampler cdac_settle comp_decision comp_noise clkgen clkgen_race
SLICE_INPUTS  = -0.495,-0.387,-0.261 -0.144,-0.052,-0.0013 0.0,0.0091,0.068 0.183,0.316,0.495
CROSS_INPUTS  = -0.495 -0.0013 0.0 0.495
CROSS_GROUPS  = ff_cold_high,ff_hot_low,sf_cold_low fs_cold_low,tt_rc_high,tt_rc_low

# blocks at every crossing, the slice at all inputs at ss_hot_low and at four
# elsewhere; table in build/crossings/table.rst
crossings: sarlogic layout
	rm -rf $(BUILD)/crossings
	mkdir -p $(BUILD)/crossings
	for corner in $(CROSSINGS); do \
	    signoff sim sweeps/crossings.toml $(BLOCK_BENCHES) --corner $$corner -j $(SIM_CORES) \
	        --out $(BUILD)/crossings/blocks-$$corner >> $(BUILD)/crossings/sim.log 2>&1 || true; \
	done
	index=0; for inputs in $(SLICE_INPUTS); do \
	    index=$$((index + 1)); \
	    signoff sim sweeps/crossings.toml slice --corner ss_hot_low --at vin=$$inputs -j $(SIM_CORES) \
	        --out $(BUILD)/crossings/slice-ss_hot_low-$$index >> $(BUILD)/crossings/sim.log 2>&1 || true; \
	done
	index=0; for vin in $(CROSS_INPUTS); do for corners in $(CROSS_GROUPS); do \
	    index=$$((index + 1)); \
	    signoff sim sweeps/crossings.toml slice --corner $$corners --at vin=$$vin -j $(SIM_CORES) \
	        --out $(BUILD)/crossings/slice-$$index >> $(BUILD)/crossings/sim.log 2>&1 || true; \
	done; done
	$(PYTHON) scripts/crossings_table.py sweeps/crossings.toml $(BUILD)/crossings \
	    --output $(BUILD)/crossings/table.rst

# conversion time per timeout code at vin = 0 and -0.0013, the twelve inputs at
# code 4 for the longest ordinary decision, and the smallest input resolved
# within each code's timeout; table in build/timeout/table.rst. The four
# calls run side by side and share the cores.
TIMEOUT_CORNERS = tt,ss_cold,ff_hot,ss_hot_low
TWELVE_INPUTS   = -0.495,-0.387,-0.261,-0.144,-0.052,-0.0013,0.0,0.0091,0.068,0.183,0.316,0.495

timeout-table: sarlogic layout
	rm -rf $(BUILD)/timeout
	mkdir -p $(BUILD)/timeout
	signoff sim sweeps/timeout.toml clkgen --corner $(TIMEOUT_CORNERS) -j 2 \
	    --out $(BUILD)/timeout/clkgen > $(BUILD)/timeout/sim-clkgen.log 2>&1 & \
	signoff sim sweeps/timeout.toml comp_resolve --corner $(TIMEOUT_CORNERS) --at code=0,1,2,3,4,5,6,7 -j 2 \
	    --out $(BUILD)/timeout/resolve > $(BUILD)/timeout/sim-resolve.log 2>&1 & \
	signoff sim sweeps/timeout.toml slice --corner $(TIMEOUT_CORNERS) --at vin=0.0,-0.0013 \
	    --at code=0,1,2,3,5,6,7 -j $(SIM_CORES) --out $(BUILD)/timeout/slice-codes \
	    > $(BUILD)/timeout/sim-codes.log 2>&1 & \
	signoff sim sweeps/timeout.toml slice --corner $(TIMEOUT_CORNERS) --at vin=$(TWELVE_INPUTS) --at code=4 \
	    -j $(SIM_CORES) --out $(BUILD)/timeout/slice-code4 > $(BUILD)/timeout/sim-code4.log 2>&1 & \
	wait
	cat $(BUILD)/timeout/sim-*.log > $(BUILD)/timeout/sim.log
	$(PYTHON) scripts/timeout_table.py sweeps/timeout.toml $(BUILD)/timeout \
	    --output $(BUILD)/timeout/table.rst

clean:
	rm -rf $(BUILD)
