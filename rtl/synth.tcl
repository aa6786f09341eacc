# ==============================================================================
# synth.tcl -- sar_logic to sky130_fd_sc_hd cells
# ==============================================================================

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output  $::env(SYNTH_OUTPUT)

# ------------------------------------------------------------------------------
# Read and map
# ------------------------------------------------------------------------------
yosys read_slang --keep-hierarchy rtl/sar_logic.sv
yosys hierarchy -check -top sar_logic
yosys synth -top sar_logic
yosys dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*

# dfflibmap gives every flop its own reset inverter; merge them before abc.
yosys opt_merge
yosys opt_clean
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__clkinv_*
yosys opt_clean -purge

# dac_strobe is mapped on its own, then joined to the flat netlist
yosys setattr -mod -unset keep_hierarchy dac_strobe*
yosys flatten
yosys opt_clean -purge

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
yosys stat -liberty $liberty
yosys write_json $output.json
yosys write_verilog -noattr $output.v
