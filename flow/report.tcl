# ==============================================================================
# report.tcl -- routed slack and rdy path delays of sar_logic
# ==============================================================================

set results $::env(RESULTS_DIR)

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------
proc worst_slack {corner delay} {
    set worst ""
    foreach path [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1] {
        set slack [get_property $path slack]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Path delays from rdy
# ------------------------------------------------------------------------------
# A search frees the paths of the one before, so each is read at once.
proc last_arrival {paths} {
    if {[llength $paths] != 1} {
        error "expected one path, found [llength $paths]"
    }
    return [get_property [lindex [get_property [lindex $paths 0] points] end] arrival]
}

# Arrival at an output port after the rdy edge at the block's pin, clock tree
# and derate included.
proc arrival {corner delay ports} {
    set worst ""
    foreach port $ports {
        set time [last_arrival [find_timing_paths -path_delay $delay -corner $corner \
                                    -from [get_clocks rdy] -to $port]]
        if {$worst eq "" || ($delay eq "max" && $time > $worst) || ($delay eq "min" && $time < $worst)} {
            set worst $time
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# dacgo against each control
# ------------------------------------------------------------------------------
# The gate that makes a control, found back through any buffers on its net.
proc control_gate {port} {
    set pin [get_pins -of_objects [get_nets [get_full_name $port]] -filter "direction == output"]
    while {[regexp {__(buf|clkbuf|dlygate|dlymetal)} [get_property [get_cells -of_objects $pin] ref_name]]} {
        set input [get_pins -of_objects [get_cells -of_objects $pin] -filter "direction == input"]
        set pin [get_pins -of_objects [get_nets -of_objects $input] -filter "direction == output"]
    }
    return $pin
}

# A control falls when its group is raised. The earliest dacgo edge through
# that fall, less the latest fall at the port, is the strobe's lag; a negative
# lag means dacgo can come ahead of the control.
proc strobe_lag {corner} {
    set worst ""
    foreach port [get_ports {ctlp[*] ctln[*]}] {
        set gate [control_gate $port]
        set late [last_arrival [find_timing_paths -path_delay max -corner $corner \
                                    -fall_through $gate -fall_to $port]]
        set early [last_arrival [find_timing_paths -path_delay min -corner $corner \
                                     -fall_through $gate -to [get_ports dacgo]]]
        set lag [expr {$early - $late}]
        if {$worst eq "" || $lag < $worst} {
            set worst $lag
        }
    }
    return $worst
}

foreach corner {slow fast} {
    puts "flow result setup_slack $corner [worst_slack $corner max]"
    puts "flow result hold_slack $corner [worst_slack $corner min]"
    puts "flow result dacgo_max $corner [arrival $corner max [get_ports dacgo]]"
    puts "flow result dacgo_min $corner [arrival $corner min [get_ports dacgo]]"
    puts "flow result control_max $corner [arrival $corner max [get_ports {ctlp[*] ctln[*]}]]"
    puts "flow result control_min $corner [arrival $corner min [get_ports {ctlp[*] ctln[*]}]]"
    puts "flow result strobe_lag $corner [strobe_lag $corner]"
}

# ------------------------------------------------------------------------------
# Coverage
# ------------------------------------------------------------------------------
# check_setup lists endpoints without a clocked arrival, which includes those
# that only a max delay from samp_d times, so each listed one is searched.
with_output_to_variable listing { check_setup -verbose -unconstrained_endpoints }
set unconstrained 0
foreach line [lrange [split $listing "\n"] 1 end] {
    set name [string trim $line]
    if {$name eq ""} {
        continue
    }
    set endpoint [expr {[string first / $name] >= 0 ? [get_pins $name] : [get_ports $name]}]
    if {[llength [find_timing_paths -path_delay max -to $endpoint]] == 0} {
        puts "flow: $name is not constrained"
        incr unconstrained
    }
}
puts "flow result unconstrained_endpoints $unconstrained"
puts "flow result period [get_property [get_clocks rdy] period]"
puts "flow result end"
