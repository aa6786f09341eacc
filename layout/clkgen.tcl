# ==============================================================================
# clkgen.tcl -- layout of the self-timed comparator clock
# ==============================================================================

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# One row a line: name, kind (n, p, nlvt, plvt), w and l in um, then the nets
# on the left diffusion, the gate and the right diffusion. Each list is drawn
# left to right, NMOS below the routing channel and PMOS above it.
set nmos {
    dacgob_n    n     0.42  0.15  dacgob   dacgo    vss
    chg_na      n     0.42  0.15  changed  dacgo    chg_a
    chg_nb      n     0.42  0.15  chg_a    seen     vss
    chg_nc      n     0.42  0.15  changed  dacgob   chg_b
    chg_nd      n     0.42  0.15  chg_b    seenb    vss
    seen_in_n   n     0.42  0.15  store    rdyb     dacgo
    seen_fb_n   n     0.42  0.15  store    rdy      seen
    seenb_na    n     0.42  0.15  seenb    samp_d   vss
    seenb_nb    n     0.42  0.15  seenb    store    vss
    seen_n      n     0.42  0.15  seen     seenb    vss
    rdyb_na     n     1.26  0.15  rdyb     clkb     rdyb_a
    rdyb_nb     n     1.26  0.15  rdyb_a   validb   vss
    rdyb_nc     n     1.26  0.15  rdyb_a   rdy      vss
    rdy_n       n     3     0.15  rdy      rdyb     vss
    gob_na      n     0.64  0.15  gob      changed  gob_a
    gob_nb      n     0.64  0.15  gob_a    rdy      gob_b
    gob_nc      n     0.42  1     gob_b    start    vss
    go_n        n     0.42  0.15  go       gob      vss
    wait_n      n     0.42  0.3   waitb    go       vss
    god_na      n     0.42  0.15  go_d     gob      vss
    god_nb      n     0.42  0.15  go_d     waitb    vss
    start_na    n     0.42  0.15  start    done     vss
    start_nb    n     0.42  0.15  start    samp_d   vss
    validb_n    n     0.64  0.15  validb   valid    vss
    sampb_n     n     0.42  0.15  sampb    samp_d   vss
    clkb_na     n     1.26  0.15  clkb     sampb    clkb_a
    clkb_nb     n     1.26  0.15  clkb_a   go_d     vss
    clkb_nc     n     1.26  0.15  clkb_a   clk      clkb_b
    clkb_nd     n     1.26  0.15  clkb_b   endb     vss
    clk_n       n     2     0.15  clk      clkb     vss
    clkn_n      n     0.42  0.15  clkn     clk      vss
    endb_na     n     0.64  0.15  endb     valid    vss
    endb_nb     n     0.64  0.15  endb     timeout  vss
    to2_na      n     0.42  0.15  to2      clkn     vss
    to2_nb      n     0.42  0.15  to2      to1b     vss
    to3_na      n     0.42  0.15  to3b     clk      to3_s
    to3_nb      n     0.42  0.5   to3_s    to2      vss
    to4_na      n     0.42  0.15  timeout  clkn     vss
    to4_nb      n     0.42  0.15  timeout  to3b     vss
    to1_n       n     0.42  1     to1b     clk      vss
    dlyb0_n     n     0.42  0.15  dlyb0    dly0     vss
    dlyb1_n     n     0.42  0.15  dlyb1    dly1     vss
    dlyb2_n     n     0.42  0.15  dlyb2    dly2     vss
    sel0_n      nlvt  1     0.15  to1b     dly0     load0
    sel1_n      nlvt  1     0.15  to1b     dly1     load1
    sel2_n      nlvt  2     0.15  to1b     dly2     load2
}

set pmos {
    dacgob_p    p     0.84  0.15  dacgob   dacgo    vdd
    chg_pa      p     0.84  0.15  chg_s    dacgo    vdd
    chg_pb      p     0.84  0.15  chg_s    seen     vdd
    chg_pc      p     0.84  0.15  changed  dacgob   chg_s
    chg_pd      p     0.84  0.15  changed  seenb    chg_s
    seen_in_p   p     0.42  0.15  store    rdy      dacgo
    seen_fb_p   p     0.42  0.15  store    rdyb     seen
    seenb_pa    p     0.84  0.15  seen_s   samp_d   vdd
    seenb_pb    p     0.84  0.15  seenb    store    seen_s
    seen_p      p     0.84  0.15  seen     seenb    vdd
    rdyb_pa     p     1.26  0.15  rdyb     clkb     vdd
    rdyb_pb     p     1.26  0.15  rdyb_s   validb   vdd
    rdyb_pc     p     1.26  0.15  rdyb     rdy      rdyb_s
    rdy_p       p     6     0.15  rdy      rdyb     vdd
    gob_pa      p     0.84  0.15  gob      changed  vdd
    gob_pb      p     0.84  0.15  gob      rdy      vdd
    gob_pc      p     0.84  0.15  gob      start    vdd
    go_p        p     0.84  0.15  go       gob      vdd
    wait_p      p     0.84  0.15  waitb    go       vdd
    god_pa      p     0.84  0.15  god_s    gob      vdd
    god_pb      p     0.84  0.15  go_d     waitb    god_s
    start_pa    p     0.84  0.15  start_s  done     vdd
    start_pb    p     0.84  0.15  start    samp_d   start_s
    validb_p    p     1.26  0.15  validb   valid    vdd
    sampb_p     p     0.84  0.15  sampb    samp_d   vdd
    clkb_pa     p     1.26  0.15  clkb     sampb    vdd
    clkb_pb     p     2.52  0.15  clkb     go_d     clkb_s
    clkb_pc     p     2.52  0.15  clkb_s   clk      vdd
    clkb_pd     p     2.52  0.15  clkb_s   endb     vdd
    clk_p       p     4     0.15  clk      clkb     vdd
    clkn_p      p     0.84  0.15  clkn     clk      vdd
    endb_pa     p     1.26  0.15  endb_s   valid    vdd
    endb_pb     p     1.26  0.15  endb     timeout  endb_s
    to2_pa      p     0.84  0.15  to2_s    clkn     vdd
    to2_pb      p     0.84  0.15  to2      to1b     to2_s
    to3_pa      p     0.84  0.15  to3b     clk      vdd
    to3_pb      p     0.84  0.15  to3b     to2      vdd
    to4_pa      p     0.84  0.15  to4_s    clkn     vdd
    to4_pb      p     0.84  0.15  timeout  to3b     to4_s
    to1_p       p     1     0.15  to1b     clk      vdd
    dlyb0_p     p     0.42  0.15  dlyb0    dly0     vdd
    dlyb1_p     p     0.42  0.15  dlyb1    dly1     vdd
    dlyb2_p     p     0.42  0.15  dlyb2    dly2     vdd
    sel0_p      plvt  1     0.35  to1b     dlyb0    load0
    sel1_p      plvt  1     0.35  to1b     dlyb1    load1
    sel2_p      plvt  2     0.35  to1b     dlyb2    load2
}

# MIM capacitors: name, w and l in um, top plate net (bottom plates on vss)
set mims {
    gob_c       3.8   3.8   gob
    wait_c      6.6   6.6   waitb
    load0_c     2.2   2.2   load0
    load1_c     3.5   3.5   load1
    load2_c     5.2   5.2   load2
    to3_c       2.3   2.3   to3b
}

set ports {samp_d valid done dacgo dly2 dly1 dly0 clk rdy vdd vss}

array set model {
    n     sky130_fd_pr__nfet_01v8
    p     sky130_fd_pr__pfet_01v8
    nlvt  sky130_fd_pr__nfet_01v8_lvt
    plvt  sky130_fd_pr__pfet_01v8_lvt
}

# ------------------------------------------------------------------------------
# Drawing rules
# ------------------------------------------------------------------------------
# Lengths in um. The channel runs from y = 0 up to y = row_p, with the NMOS
# row below it and the PMOS row above it, each behind a tap strip.
set pitch    0.6     ;# metal2 tracks
set edge     0.45    ;# channel edge to its outer track
set edge_contact 0.2 ;# metal1 to local interconnect, past the tap strip
set slot     0.8     ;# metal3 and metal4 jumpers
set tie_every 8      ;# devices between supply ties of a tap strip
set mim_gap  1.6
set rail     0.5     ;# metal3 rail on the MIM bottom plates

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc internal {value} {
    return [expr {round($value * 200.0)}]
}

proc set_box {x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc draw {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc abutment {instance} {
    lassign [instance list abutment $instance] x1 y1 x2 y2
    return [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
}

# A pin is a vertical stub from the device into the channel:
# {net row x_left x_right y}, y taken from the row's channel edge.
proc add_pin {net row x1 x2 y} {
    global pins
    lappend pins [list $net $row [on_grid $x1] [on_grid $x2] $y]
}

# Devices are drawn without guard rings. The gate contact faces the channel
# and the diffusion stubs leave from a short jog next to the row, set well
# away from the gate stub to keep input and output apart. A tie slot joins
# the tap strip to the supply every few devices. Each device is turned so
# that a net it shares with a neighbor faces that neighbor, and the two
# diffusions are then bridged in metal1 with a single stub.
proc plan_row {row devices} {
    global plan tie_every bridges pins
    set y_diffusion [expr {$row eq "n" ? -1.12 : 1.13}]
    set y_gate      [expr {$row eq "n" ? -0.615 : 0.58}]
    set y_bridge    [expr {$row eq "n" ? -0.89 : 0.9}]
    set records {}
    foreach {name kind w l left gate right} $devices {
        lappend records [list $name $kind $w $l $left $gate $right]
    }
    set x 0.0
    set previous ""
    for {set k 0} {$k < [llength $records]} {incr k} {
        lassign [lindex $records $k] name kind w l left gate right
        if {$k % $tie_every == 0} {
            set x [plan_tie $row $x]
            set previous ""
        }
        set next [lrange [lindex $records [expr {$k + 1}]] 4 6]
        if {$right eq $previous || ($left in $next && $right ni $next)} {
            lassign [list $right $left] left right
        }
        set gate_half [expr {max(0.145, $l / 2.0 - 0.02)}]
        set inner [expr {$gate_half + 0.25}]
        set outer [expr {$gate_half + 0.39}]
        set strip [expr {$l / 2.0 + 0.03}]
        set center [expr {$x + $outer + 0.15}]
        if {$left eq $previous} {
            lappend bridges [list $row $previous_x [expr {$center - $strip}] $y_diffusion $y_bridge]
        } else {
            lappend bridges [list $row [expr {$center - $outer}] [expr {$center - $strip}] $y_diffusion $y_bridge]
            add_pin $left $row [expr {$center - $outer}] [expr {$center - $inner}] $y_diffusion
        }
        add_pin $gate  $row [expr {$center - 0.07}] [expr {$center + 0.07}] $y_gate
        add_pin $right $row [expr {$center + $inner}] [expr {$center + $outer}] $y_diffusion
        lappend bridges [list $row [expr {$center + $strip}] [expr {$center + $outer}] $y_diffusion $y_bridge]
        set previous $right
        set previous_x [expr {$center + $strip}]
        lappend plan [list $row $name $kind $w $l $center]
        set x [expr {$center + $outer + 0.15}]
    }
    return [plan_tie $row $x]
}

# A net left with a single stub joins nothing in the channel
proc drop_lone_pins {keep} {
    global pins
    set count [dict create]
    foreach p $pins {
        dict incr count [lindex $p 0]
    }
    set kept {}
    foreach p $pins {
        set net [lindex $p 0]
        if {[dict get $count $net] > 1 || $net in $keep} {
            lappend kept $p
        }
    }
    set pins $kept
}

proc plan_tie {row x} {
    global ties
    set center [expr {$x + 0.3}]
    lappend ties [list $row $center]
    set net [expr {$row eq "n" ? "vss" : "vdd"}]
    set y [expr {$row eq "n" ? -0.165 : 0.165}]
    add_pin $net $row [expr {$center - 0.115}] [expr {$center + 0.115}] $y
    return [expr {$x + 0.6}]
}

proc net_center {net} {
    global pins
    set sum 0.0
    set count 0
    foreach p $pins {
        lassign $p name row x1 x2
        if {$name eq $net} {
            set sum [expr {$sum + ($x1 + $x2) / 2.0}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

# nearest jumper position to x that keeps the slot spacing, inside the
# range from low to high where one is free
proc free_slot {x {low -1e9} {high 1e9}} {
    global slots slot
    for {set step 0} {$step < 2000} {incr step} {
        foreach candidate [list [expr {$x + $step * 0.05}] [expr {$x - $step * 0.05}]] {
            set candidate [on_grid $candidate]
            if {$candidate < $low || $candidate > $high} {
                if {$step * 0.05 < $high - $low} { continue }
            }
            set clear 1
            foreach used $slots {
                if {abs($candidate - $used) < $slot} { set clear 0; break }
            }
            if {$clear} {
                lappend slots $candidate
                return $candidate
            }
        }
    }
    error "no free jumper slot near $x"
}

# A link sits where the net's two tracks overlap, or else across the gap
# between them, so that neither track grows more than it must.
proc link_slot {net} {
    global anchors
    set saved $anchors
    set anchors {}
    lassign [track_span $net n] low_n high_n
    lassign [track_span $net p] low_p high_p
    set anchors $saved
    set low  [expr {max($low_n, $low_p) + 0.3}]
    set high [expr {min($high_n, $high_p) - 0.3}]
    if {$low <= $high} {
        return [free_slot [expr {($low + $high) / 2.0}] $low $high]
    }
    return [free_slot [expr {($low + $high) / 2.0}]]
}

proc row_nets {row} {
    global pins
    set nets {}
    foreach p $pins {
        lassign $p net r
        if {$r eq $row && $net ni $nets} { lappend nets $net }
    }
    return $nets
}

# Horizontal extent of a net's track in one half of the channel
proc track_span {net row} {
    global pins anchors
    set low 1e9
    set high -1e9
    foreach p $pins {
        lassign $p name r x1 x2
        if {$name eq $net && $r eq $row} {
            set low  [expr {min($low, $x1)}]
            set high [expr {max($high, $x2)}]
        }
    }
    foreach a $anchors {
        lassign $a name r x
        if {$name eq $net && $r eq $row} {
            set low  [expr {min($low, $x - 0.2)}]
            set high [expr {max($high, $x + 0.2)}]
        }
    }
    return [list [expr {$low - 0.1}] [expr {$high + 0.1}]]
}

# Nets whose spans leave 0.3 um between them share a track, and the supply
# has the track next to the row.
proc assign_tracks {row supply} {
    set spans {}
    foreach net [row_nets $row] {
        if {$net ne $supply} {
            lappend spans [concat [track_span $net $row] $net]
        }
    }
    set ends [list [lindex [track_span $supply $row] 1]]
    set tracks [dict create $supply 0]
    foreach s [lsort -real -index 0 $spans] {
        lassign $s low high net
        set index -1
        for {set i 1} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + 0.3 <= $low} { set index $i; break }
        }
        if {$index < 0} {
            lappend ends $high
            set index [expr {[llength $ends] - 1}]
        } else {
            lset ends $index $high
        }
        dict set tracks $net $index
    }

    # Stubs all come from the row, so the tracks may be stacked in any
    # order: the ones that take the most stubs go nearest the row.
    set weight [lrepeat [llength $ends] 0]
    foreach p $::pins {
        lassign $p net r
        if {$r eq $row && $net ne $supply} {
            set i [dict get $tracks $net]
            lset weight $i [expr {[lindex $weight $i] + 1}]
        }
    }
    set order {}
    for {set i 1} {$i < [llength $ends]} {incr i} {
        lappend order [list $i [lindex $weight $i]]
    }
    set rank [dict create 0 0]
    set next 1
    foreach entry [lsort -integer -decreasing -index 1 $order] {
        dict set rank [lindex $entry 0] $next
        incr next
    }
    dict for {net index} $tracks {
        dict set tracks $net [dict get $rank $index]
    }
    return $tracks
}

proc track_y {net row} {
    global tracks_n tracks_p edge pitch row_p
    if {$row eq "n"} {
        return [expr {$edge + [dict get $tracks_n $net] * $pitch}]
    }
    return [expr {$row_p - $edge - [dict get $tracks_p $net] * $pitch}]
}

proc via12 {x y} {
    draw via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    draw metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw metal2 [expr {$x - 0.16}] [expr {$y - 0.14}] [expr {$x + 0.16}] [expr {$y + 0.14}]
}

# Local interconnect from a metal1 stub end at y_from to a track at y_to,
# sign 1.0 when it runs upward
proc li_stub {x y_from y_to sign} {
    draw mcon   [expr {$x - 0.085}] [expr {$y_from - 0.085}] [expr {$x + 0.085}] [expr {$y_from + 0.085}]
    draw metal1 [expr {$x - 0.13}]  [expr {$y_from - 0.145}] [expr {$x + 0.13}]  [expr {$y_from + 0.145}]
    set y_contact [expr {$y_to - $sign * 0.115}]
    draw locali [expr {$x - 0.085}] [expr {min($y_from, $y_contact) - 0.085}] \
        [expr {$x + 0.085}] [expr {max($y_from, $y_contact) + 0.085}]
    draw mcon   [expr {$x - 0.085}] [expr {$y_contact - 0.085}] [expr {$x + 0.085}] [expr {$y_contact + 0.085}]
    draw metal1 [expr {$x - 0.13}] [expr {min($y_to, $y_contact - $sign * 0.145)}] \
        [expr {$x + 0.13}] [expr {max($y_to, $y_contact - $sign * 0.145)}]
}

proc via23 {x y} {
    draw via2   [expr {$x - 0.14}]  [expr {$y - 0.14}]  [expr {$x + 0.14}]  [expr {$y + 0.14}]
    draw metal2 [expr {$x - 0.185}] [expr {$y - 0.14}]  [expr {$x + 0.185}] [expr {$y + 0.14}]
    draw metal3 [expr {$x - 0.205}] [expr {$y - 0.165}] [expr {$x + 0.205}] [expr {$y + 0.165}]
}

proc via34 {x y} {
    draw via3   [expr {$x - 0.16}]  [expr {$y - 0.16}]  [expr {$x + 0.16}]  [expr {$y + 0.16}]
    draw metal3 [expr {$x - 0.205}] [expr {$y - 0.3}]   [expr {$x + 0.205}] [expr {$y + 0.3}]
    draw metal4 [expr {$x - 0.2}]   [expr {$y - 0.2}]   [expr {$x + 0.2}]   [expr {$y + 0.2}]
}

# Any error in the drawing must fail the build, which Magic's own script
# loading does not do.
if {[catch {

    # ------------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------------
    set pins  {}
    set ties  {}
    set bridges {}
    set plan  {}
    set slots {}

    set right_n [plan_row n $nmos]
    set right_p [plan_row p $pmos]
    set mim_nets {}
    foreach {name w l net} $mims {
        lappend mim_nets $net
    }
    drop_lone_pins [concat $ports $mim_nets]

    set bottom_n 0.0
    foreach {name kind w l left gate right} $nmos {
        set bottom_n [expr {min($bottom_n, -0.45 - ($w + 0.57))}]
    }
    set top_p 0.0
    set rail_top    [expr {$bottom_n - 1.0}]
    set rail_bottom [expr {$rail_top - $rail}]

    # MIMs hang from the rail, each below the middle of its net's devices
    set order {}
    foreach {name w l net} $mims {
        lappend order [list [net_center $net] $name $w $l $net]
    }
    set x 0.0
    set mim_plan {}
    foreach entry [lsort -real -index 0 $order] {
        lassign $entry target name w l net
        set side [expr {$w + 0.4}]
        set x [on_grid [expr {max($x, $target - $side / 2.0)}]]
        set center [on_grid [expr {$x + $side / 2.0}]]
        lappend mim_plan [list $name $w $l $net $x [expr {$rail_bottom - $side}] $center]
        lappend slots $center
        # the bottom plate reaches 1.46 um past the generator's outline
        set x [expr {$x + $side + 1.46 + $mim_gap}]
    }
    set right_mim [expr {$x - $mim_gap}]

    # Jumpers: metal3 between the two halves of a net, metal4 down to a MIM top
    # plate from the net's NMOS half (or PMOS half if it has none), metal3 from
    # vss to the rail. Anchors are the jumper ends on the tracks.
    set nets_n [row_nets n]
    set nets_p [row_nets p]
    set anchors {}
    set links {}
    foreach net $nets_p {
        if {$net in $nets_n} {
            set x [link_slot $net]
            lappend links [list $net $x]
            lappend anchors [list $net n $x] [list $net p $x]
        }
    }
    set stacks {}
    foreach m $mim_plan {
        lassign $m name w l net x y center
        set row [expr {$net in $nets_n ? "n" : "p"}]
        lappend stacks [list $net $row $center [expr {$y + ($w + 0.4) / 2.0}]]
        lappend anchors [list $net $row $center]
    }
    set rail_slot [free_slot 1.0]
    lappend anchors [list vss n $rail_slot]

    set tracks_n [assign_tracks n vss]
    set tracks_p [assign_tracks p vdd]
    set count_n [llength [lsort -unique [dict values $tracks_n]]]
    set count_p [llength [lsort -unique [dict values $tracks_p]]]
    set row_p [on_grid [expr {2 * $edge + ($count_n + $count_p) * $pitch}]]

    # ------------------------------------------------------------------------------
    # Cell
    # ------------------------------------------------------------------------------
    if {[info exists env(CLKGEN_GDS)]} {
        set output $env(CLKGEN_GDS)
    } else {
        set output build/gds/clkgen.gds
    }
    file mkdir [file dirname $output]

    drc off
    units internal
    load clkgen

    # ------------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------------
    # bounding boxes from the generator: NMOS diffusion and gate contact,
    # PMOS well
    foreach d $plan {
        lassign $d row name kind w l center
        if {$row eq "n"} {
            set half   [expr {$l / 2.0 + 0.29}]
            set height [expr {$w + 0.57}]
            set y [expr {-0.45 - $height}]
            set contacts {topc 1 botc 0}
        } else {
            set half   [expr {$l / 2.0 + 0.47}]
            set height [expr {$w + 0.81}]
            set y [expr {$row_p + 0.4}]
            set contacts {topc 0 botc 1}
        }
        set x [expr {$center - $half}]
        set_box $x $y $x $y
        magic::gencell sky130::$model($kind) x$name w $w l $l nf 1 m 1 guard 0 {*}$contacts
        lassign [abutment x$name] x1 y1 x2 y2
        if {abs($x2 - $x1 - 2 * $half) > 0.004 || abs($y2 - $y1 - $height) > 0.004} {
            error "x$name: generator outline [expr {$x2 - $x1}] x [expr {$y2 - $y1}] um differs from the plan"
        }
        set top_p [expr {max($top_p, $y2)}]
    }

    # tap strips along the channel, the PMOS one in a well over the whole row
    draw psubdiff 0 -0.25 $right_n -0.08
    draw locali 0 -0.25 $right_n -0.08
    draw psc 0.2 -0.25 [expr {$right_n - 0.2}] -0.08
    draw nwell -0.18 [expr {$row_p - 0.1}] [expr {$right_p + 0.18}] [expr {$top_p + 0.1}]
    draw nsubdiff 0 [expr {$row_p + 0.08}] $right_p [expr {$row_p + 0.25}]
    draw locali 0 [expr {$row_p + 0.08}] $right_p [expr {$row_p + 0.25}]
    draw nsc 0.2 [expr {$row_p + 0.08}] [expr {$right_p - 0.2}] [expr {$row_p + 0.25}]
    foreach t $ties {
        lassign $t row x
        set y [expr {$row eq "n" ? -0.165 : $row_p + 0.165}]
        draw mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        draw metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }

    foreach m $mim_plan {
        lassign $m name w l net x y
        set_box $x $y $x $y
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 x$name w $w l $l
    }
    draw metal3 0 $rail_bottom $right_mim $rail_top

    # ------------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------------
    foreach b $bridges {
        lassign $b row x1 x2 y1 y2
        if {$row eq "p"} {
            set y1 [expr {$y1 + $row_p}]
            set y2 [expr {$y2 + $row_p}]
        }
        draw metal1 $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
    }

    # Supply stubs stay in metal1. Signal stubs change to local interconnect
    # past the tap strip, which couples less to the metal2 tracks that they
    # cross, and climb back through a stacked contact at their track.
    set pads {}
    foreach p $pins {
        lassign $p net row x1 x2 y
        set track [track_y $net $row]
        set x [expr {($x1 + $x2) / 2.0}]
        if {$net in {vdd vss}} {
            if {$row eq "p"} { set y [expr {$y + $row_p}] }
            draw metal1 $x1 [expr {min($y, $track)}] $x2 [expr {max($y, $track)}]
        } elseif {$row eq "n"} {
            draw metal1 $x1 $y $x2 $edge_contact
            li_stub $x $edge_contact $track 1.0
        } else {
            set y [expr {$y + $row_p}]
            set top [expr {$row_p - $edge_contact}]
            draw metal1 $x1 $top $x2 $y
            li_stub $x $top $track -1.0
        }
        via12 $x $track
        dict lappend pads "$row $net" $x
    }

    # Pads of one net closer than the metal1 spacing are joined
    dict for {key list} $pads {
        lassign $key row net
        set track [track_y $net $row]
        set list [lsort -real $list]
        for {set i 1} {$i < [llength $list]} {incr i} {
            set a [expr {[lindex $list [expr {$i - 1}]] + 0.13}]
            set b [expr {[lindex $list $i] - 0.13}]
            if {$b > $a && $b - $a < 0.14} {
                draw metal1 $a [expr {$track - 0.16}] $b [expr {$track + 0.16}]
            }
        }
    }

    foreach row {n p} {
        foreach net [row_nets $row] {
            lassign [track_span $net $row] low high
            set y [track_y $net $row]
            draw metal2 $low [expr {$y - 0.14}] $high [expr {$y + 0.14}]
        }
    }

    foreach link $links {
        lassign $link net x
        set y_n [track_y $net n]
        set y_p [track_y $net p]
        via23 $x $y_n
        via23 $x $y_p
        draw metal3 [expr {$x - 0.205}] $y_n [expr {$x + 0.205}] $y_p
    }

    foreach s $stacks {
        lassign $s net row x y_plate
        set y [track_y $net $row]
        via23 $x $y
        via34 $x $y
        draw metal4 [expr {$x - 0.175}] $y_plate [expr {$x + 0.175}] $y
    }

    set y [track_y vss n]
    via23 $rail_slot $y
    draw metal3 [expr {$rail_slot - 0.205}] $rail_top [expr {$rail_slot + 0.205}] $y

    # ------------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------------
    set index 1
    foreach net $ports {
        set row [expr {$net in $nets_n ? "n" : "p"}]
        lassign [track_span $net $row] low high
        set y [track_y $net $row]
        set_box $low [expr {$y - 0.14}] [expr {$low + 0.3}] [expr {$y + 0.14}]
        label $net c metal2
        port make $index
        incr index
    }

    # ------------------------------------------------------------------------------
    # Checks and output
    # ------------------------------------------------------------------------------
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "clkgen: %.2f x %.2f um, %d NMOS tracks, %d PMOS tracks" \
        [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}] $count_n $count_p]

    drc style drc(full)
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors != 0} {
        foreach {why boxes} [drc listall why] {
            set where {}
            foreach b [lrange $boxes 0 2] {
                lappend where [lmap v $b {expr {$v * 0.005}}]
            }
            puts "DRC: $why ([llength $boxes]) at $where"
        }
        puts "clkgen: $errors DRC errors"
        exit 1
    }

    gds write $output
    puts "clkgen: wrote $output"
    quit -noprompt

} message]} {
    puts stderr "clkgen: $::errorInfo"
    exit 1
}
