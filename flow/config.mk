# ==============================================================================
# config.mk -- ORFS settings of sar_logic on sky130hd
# ==============================================================================

HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_logic
export PLATFORM    = sky130hd

# The netlist of rtl/synth.tcl, the one the slice simulates, is placed as it
# is. The flow's own synthesis would flatten dac_strobe and fold dacgo back
# onto the flops.
export SYNTH_NETLIST_FILES = $(WORK_HOME)/sar_logic.v
export VERILOG_FILES       = $(SYNTH_NETLIST_FILES)
export SDC_FILE            = $(dir $(DESIGN_CONFIG))constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The core must hold at least one met4 and one met5 strap of the kit grid
# (27 um pitch), so the block is not shrunk to its cell area.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

export PLACE_DENSITY = 0.5

# The slice drives the CDAC driver gates straight from the control gates, and
# a port buffer would sit after the point where dac_strobe taps each control.
export DONT_BUFFER_PORTS = 1
