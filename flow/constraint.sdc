# ==============================================================================
# constraint.sdc -- sar_logic timed against the comparator-ready clock
# ==============================================================================

current_design sar_logic

# ------------------------------------------------------------------------------
# Budgets (ns, pF)
# ------------------------------------------------------------------------------
set period        6.5
set outp_margin   1.19
set outp_hold     2.0
set control_delay 1.75
set start_wait    3.0
set reset_wait    2.0
set control_load  0.060
set other_load    0.005

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name rdy -period $period [get_ports rdy]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Comparator inputs
# ------------------------------------------------------------------------------
# outp settles at least outp_margin ahead of the next rdy at the block's pins
# (ff_hot, the smallest margin of the slice, is taken at both corners). It
# holds until the next decision, which cannot come before the shortest DAC
# wait after rdy, so the hold reference is that wait, not zero.
set comparator [get_ports {outp outn}]
set_input_delay -clock rdy -max [expr {$period - $outp_margin}] $comparator
set_input_delay -clock rdy -min $outp_hold $comparator

# ------------------------------------------------------------------------------
# DAC controls and strobe
# ------------------------------------------------------------------------------
set controls [get_ports {ctlp[*] ctln[*]}]
set_output_delay -clock rdy -max [expr {$period - $control_delay}] [concat $controls [get_ports dacgo]]
set_output_delay -clock rdy -min 0 [concat $controls [get_ports dacgo]]
set_load $control_load $controls
set_load $other_load [get_ports {dacgo ctld done d[*]}]

# code and done are read within the next bit cycle
set_output_delay -clock rdy 0 [get_ports {d[*] done}]

# ------------------------------------------------------------------------------
# Sampling edge
# ------------------------------------------------------------------------------
# samp_d is not timed against rdy. Its fall must raise every control within
# the start wait, and release the flops' reset (and reach the first decided
# flag's input, through ctld) before the first rdy, which comes a decision
# after the start wait. A max delay to a port is measured against the port's
# output delay, so the controls' limit carries it too.
set control_output [expr {$period - $control_delay}]
set flop_inputs    [concat [all_registers -async_pins] [all_registers -data_pins]]
set_max_delay [expr {$start_wait + $control_output}] -from [get_ports samp_d] -to $controls
set_max_delay $start_wait -from [get_ports samp_d] -to [get_ports ctld]
set_max_delay $reset_wait -from [get_ports samp_d] -to $flop_inputs
