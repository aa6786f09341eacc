# ==============================================================================
# comparator.tcl -- layout of the StrongArm comparator with latch and valid
# ==============================================================================

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
# Lengths in um, on the 5 nm grid

proc internal {value} {
    return [expr {round($value * 200.0)}]
}

# Magic only warns about an unknown layer name, so check it here
proc draw {layer x1 y1 x2 y2} {
    if {$layer ni {nwell nsubdiff psubdiff nsc psc poly pc locali mcon metal1 via1
                   metal2 via2 metal3 via3 metal4}} {
        error "unknown layer $layer"
    }
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    draw $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    draw $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# via1 with its metal1 pad long in y and its metal2 pad long in x ("h"), the
# other way round ("v"), or both long in y ("c") where columns 0.44 um apart
# both take a via
proc via12 {x y {dir h}} {
    draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lassign [dict get {h {0.13 0.16} v {0.16 0.13} c {0.13 0.16}} $dir] dx dy
    draw metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    lassign [dict get {h {0.16 0.14} v {0.14 0.16} c {0.13 0.16}} $dir] dx dy
    draw metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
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

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
array set model {
    n     sky130_fd_pr__nfet_01v8
    p     sky130_fd_pr__pfet_01v8
    plvt  sky130_fd_pr__pfet_01v8_lvt
}

# Place a generator device with its diffusion centred on (x, y), facing the
# gate channel on one side ("top" or "bottom"), with its gate contacts there
# or, with a trailing "-", none. The probe copy is made far away, so that the
# search for its diffusion finds nothing else.
proc mos {name kind w l x y face {nf 1} {cover 100}} {
    global model dev
    set side [string trimright $face -]
    set contact [expr {$face eq $side}]
    set far [internal -500]
    box values $far $far $far $far
    magic::gencell sky130::$model($kind) $name w $w l $l nf $nf m 1 guard 0 \
        topc [expr {$contact && $side eq "top"}] botc [expr {$contact && $side eq "bottom"}] \
        diffcov $cover viasrc $cover viadrn $cover
    select cell $name
    set outline [box values]
    select clear
    box values {*}$outline
    select area alldiff
    lassign [select bbox] x1 y1 x2 y2
    select clear
    select cell $name
    move e [expr {[internal $x] - ($x1 + $x2) / 2}]
    move n [expr {[internal $y] - ($y1 + $y2) / 2}]
    select clear
    set pitch [expr {($nf > 1 ? max($l, 0.185) : $l) + 0.29}]
    set dev($name) [dict create x $x y $y w $w l $l nf $nf side $side pitch $pitch \
        kind $kind left [expr {$x - ($nf * $pitch + 0.29) / 2.0}] \
        reach [expr {$cover < 100 ? ($w - 0.12) * $cover / 200.0 : $w / 2.0}]]
}

proc param {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc column {name k} {
    return [expr {[param $name left] + 0.145 + $k * [param $name pitch]}]
}

proc top {name} {
    return [expr {[param $name y] + [param $name w] / 2.0}]
}

proc bottom {name} {
    return [expr {[param $name y] - [param $name w] / 2.0}]
}

# ends of the metal1 on a column, shorter than the diffusion where the
# contacts cover only part of it
proc metal_top {name} {
    return [expr {[param $name y] + [param $name reach]}]
}

proc metal_bottom {name} {
    return [expr {[param $name y] - [param $name reach]}]
}

# centre of the gate contact row
proc pad_y {name} {
    set reach [expr {[param $name kind] eq "n" ? 0.275 : 0.32}]
    if {[param $name side] eq "top"} {
        return [expr {[top $name] + $reach}]
    }
    return [expr {[bottom $name] - $reach}]
}

# Two nf=1 devices abutted on a shared column with one gate: the gate contacts
# sit closer than the poly and li spacing, so they are bridged.
proc bridge_gates {a b} {
    set y  [pad_y $a]
    set x1 [param $a x]
    set x2 [param $b x]
    draw poly   $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    draw locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    draw metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# metal1 extension of a column from its diffusion to a rail at y
proc to_rail {name k y} {
    set x [column $name $k]
    if {$y > [param $name y]} {
        vwire metal1 $x [metal_top $name] $y 0.23
    } else {
        vwire metal1 $x $y [metal_bottom $name] 0.23
    }
}

# Gate strap of a P and an N device facing each other across a channel
proc strap {a b} {
    set x  [param $a x]
    set y1 [expr {min([pad_y $a], [pad_y $b]) - 0.115}]
    set y2 [expr {max([pad_y $a], [pad_y $b]) + 0.115}]
    set width [expr {max(0.29, [param $a l] - 0.04, [param $b l] - 0.04)}]
    vwire metal1 $x $y1 $y2 $width
}

# Input landing: a metal1 jog from a gate strap at x_gate to a via at x, y
proc landing {x_gate x y {dir h}} {
    hwire metal1 $x_gate [expr {$x + ($x > $x_gate ? 0.13 : -0.13)}] $y 0.26
    via12 $x $y $dir
}

# via on a drain at the edge that faces the channel
proc channel_via {name k {dir h}} {
    if {[param $name side] eq "top"} {
        set y [expr {[metal_top $name] - 0.16}]
    } else {
        set y [expr {[metal_bottom $name] + 0.16}]
    }
    via12 [column $name $k] $y $dir
    return $y
}

# Output of an inverter column: channel vias on both drains and a metal2
# path between them, jogging at y_jog where the two drains are not in line
proc output {a k_a b k_b {y_jog ""}} {
    set xa [column $a $k_a]
    set xb [column $b $k_b]
    set ya [channel_via $a $k_a]
    set yb [channel_via $b $k_b]
    if {abs($xa - $xb) < 0.001} {
        vwire metal2 $xa $ya $yb 0.2
    } else {
        vwire metal2 $xa $y_jog $ya 0.2
        hwire metal2 $xa $xb $y_jog 0.2
        vwire metal2 $xb $yb $y_jog 0.2
    }
}

# Inverter from a P and an N device without their own gate contacts: a poly
# strap across the channel carries a single contact on the input side (dir
# -1 for the left, 1 for the right) at y_tab, and the drains are joined by a
# metal1 strap on the other side. Each node then carries about a micron of
# wire, which matters on the delay line and the latch buffers, the most
# sensitive nodes at ss_cold. Returns the contact's x.
proc poly_inverter {p n dir y_tab rail_p rail_n} {
    set x_tab [poly_gate $p $n $dir $y_tab]
    set y1 [expr {min([top $n], [top $p])}]
    set y2 [expr {max([bottom $n], [bottom $p])}]
    set k_in  [expr {$dir < 0 ? 0 : 1}]
    set k_out [expr {1 - $k_in}]
    vwire metal1 [column $p $k_out] $y1 $y2 0.23
    to_rail $p $k_in $rail_p
    to_rail $n $k_in $rail_n
    return $x_tab
}

# The shared gate alone: poly strap and its single contact
proc poly_gate {p n dir y_tab} {
    set x    [param $p x]
    set half [expr {[param $p l] / 2.0}]
    set y1   [expr {min([top $n], [top $p])}]
    set y2   [expr {max([bottom $n], [bottom $p])}]
    set x_tab [expr {$x + $dir * ($half + 0.38)}]
    draw poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    draw poly $x [expr {$y_tab - 0.165}] [expr {$x_tab + $dir * 0.165}] [expr {$y_tab + 0.165}]
    draw pc [expr {$x_tab - 0.085}] [expr {$y_tab - 0.085}] [expr {$x_tab + 0.085}] [expr {$y_tab + 0.085}]
    draw locali [expr {$x_tab - 0.165}] [expr {$y_tab - 0.085}] [expr {$x_tab + 0.165}] [expr {$y_tab + 0.085}]
    draw mcon [expr {$x_tab - 0.085}] [expr {$y_tab - 0.085}] [expr {$x_tab + 0.085}] [expr {$y_tab + 0.085}]
    draw metal1 [expr {$x_tab - 0.145}] [expr {$y_tab - 0.115}] [expr {$x_tab + 0.145}] [expr {$y_tab + 0.115}]
    return $x_tab
}

# Tap strip: 0.17 um of tap diffusion under local interconnect, with
# contacts along it and a metal1 rail over it from x1_rail to x2_rail
proc tap_strip {kind x1 x2 y x1_rail x2_rail} {
    set diffusion [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set contact   [expr {$kind eq "n" ? "nsc" : "psc"}]
    draw $diffusion $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    draw locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    draw $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.6}]} {
        draw mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    hwire metal1 $x1_rail $x2_rail $y 0.29
}

# Label a net on metal; ports also get their index in the subcircuit
proc pin {net layer x1 y1 x2 y2 {index 0}} {
    draw $layer $x1 $y1 $x2 $y2
    label $net c $layer
    if {$index > 0} {
        port make $index
    }
}

# Any error in the drawing must fail the build, which Magic's own script
# loading does not do.
if {[catch {

    if {[info exists env(COMPARATOR_GDS)]} {
        set gds_file $env(COMPARATOR_GDS)
    } else {
        set gds_file build/gds/comparator.gds
    }
    file mkdir [file dirname $gds_file]

    drc off
    units internal
    load comparator

    # ------------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------------
    # Bottom to top: the valid detector, the latch band with the regeneration
    # core at its centre, the clock row, and the input pair in two rows. The
    # clock row sits between the core and the pair, so that clkb reaches the
    # raw resets in the latch band and the tail switches over a few microns.
    # The cell is mirrored about x = 0 wherever the two sides of the
    # comparator meet, with p-side nets on the left; the SR latch, which
    # follows the buffers, sits on the left alone.
    set rail_vdd   9.2     ;# metal2 supply rails, right side
    set rail_vss   9.8
    set rail_vdd_l -14.25  ;# left side, past the SR latch
    set rail_vss_l -14.85
    set latch_inv  -6.7    ;# p-side band: clear gate inverter, then the
    set latch_n    -8.0    ;# NOR half for outn and the one for outp, each
    set latch_p   -10.7    ;# two columns 1.05 um apart
    set track_outp 1.5     ;# metal3 tracks of the latch outputs
    set track_outn -2.0
    set y_rst     -2.95    ;# metal3 track of rst across the cell
    set band_vss  -2.6     ;# tap strips
    set band_vdd   3.1
    set valid_vdd -8.7
    set clock_vss  5.45
    set clock_vdd 10.55
    set pair_vdd  28.45

    # ------------------------------------------------------------------------------
    # Latch band
    # ------------------------------------------------------------------------------
    # P devices above the channel at y = 0, N devices below, gate contacts in
    # the channel
    foreach side {-1 1} {
        set s [expr {$side < 0 ? "p" : "n"}]

        # Regeneration core. The contacts of the core and of the input pair
        # cover the middle 35% of each finger: full-length contact columns
        # coupled the drains to their gates and sources and cost 50 ps at
        # ss_cold, against about 0.1 kohm of diffusion on each side.
        mos xcp$s plvt 4 0.35 [expr {1.8 * $side}] 2.65 bottom 4 35
        mos xcn${s}a n 1.5 0.25 [expr {2.07 * $side}] -1.4 top 1 35
        mos xcn${s}b n 1.5 0.25 [expr {1.53 * $side}] -1.4 top 1 35

        # raw reset and the latch input buffers
        mos xrr$s n 1    0.15 [expr {3.25 * $side}] -1.15 top
        mos xb${s}a p 0.5  0.15 [expr {4.4 * $side}]  0.9   bottom-
        mos xb${s}b n 1.15 0.15 [expr {4.4 * $side}]  -1.225 top-
        mos xb${s}c p 1    0.15 [expr {5.6 * $side}]  1.15  bottom-
        mos xb${s}d n 0.5  0.15 [expr {5.6 * $side}]  -0.9  top-
    }

    # SR latch, all on the p side beyond its buffers, so that outp and outn,
    # which flip at the start of an evaluation that follows a decision of 1,
    # stay clear of the raw and d nodes. Only rst crosses the cell, and rst
    # moves after a decision is made. Order from the buffers outwards: the
    # clear gate inverter on set, the NOR half for outn (set, outp) and the
    # NOR half for outp (rst, outn), each with the buffer-side input inside.
    mos xcgp p 0.42 0.15 $latch_inv 0.86 bottom-
    mos xcgn n 0.42 0.15 $latch_inv -0.86 top-
    foreach {o x} [list n $latch_n p $latch_p] {
        mos xl${o}a p 2    0.15 $x 1.65 bottom-
        mos xl${o}b p 2    0.15 [expr {$x - 1.05}] 1.65 bottom-
        mos xl${o}c n 0.65 0.15 $x -0.975 top-
        mos xl${o}d n 0.65 0.15 [expr {$x - 1.05}] -0.975 top-
    }

    # ------------------------------------------------------------------------------
    # Input pair
    # ------------------------------------------------------------------------------
    # Two rows of four two-finger units, xinn (A) and xinp (B) alternating, B A
    # B A in the lower row, so that the centroids meet and the left-right
    # mirror image exchanges the two devices. A dummy finger ends each row.
    # The dummies stand on their own diffusion and are tied to vdd. Tied to
    # tail through a shared source, their gate-to-well capacitance loaded tail
    # and cost 90 ps of decision time at ss_cold.
    set units {-2.37 -0.79 0.79 2.37}
    set row_lower 14.75
    set row_upper 24.24
    foreach {row y side order} [list lower $row_lower top {p n p n} upper $row_upper bottom {n p n p}] {
        foreach u $units device $order {
            mos xin${device}_${row}_[lsearch $units $u] plvt 7.5 0.5 $u $y $side 2 35
        }
        mos xdummy_${row}_l plvt 7.5 0.5 -4.125 $y $side
        mos xdummy_${row}_r plvt 7.5 0.5 4.125 $y $side
    }

    # ------------------------------------------------------------------------------
    # Clock row
    # ------------------------------------------------------------------------------
    # N devices below the channel at y = 8.0, P devices above it; the delay
    # stages use a narrower channel centred at y = 7.75
    mos xtailw  p 1.5 0.3  -0.7  9.4  bottom 2
    # dp and dn resets, each abutted to a tail pin on a shared ground column:
    # d, ground, tail from the centre outwards, mirrored
    mos xrdp    n 1    0.15 -0.59 6.85 top
    mos xtrsp   n 1    0.6  -1.255 6.85 top
    mos xrdn    n 1    0.15 0.59  6.85 top
    mos xtrsn   n 1    0.6  1.255 6.85 top
    mos xckpa   p 1.5 0.15 -2.72 9.4  bottom
    mos xckpb   p 1.5 0.15 -2.28 9.4  bottom
    mos xckn    n 1.5 0.15 -2.72 6.6  top
    foreach stage {1 2 3 4} x {2.8 4.16 5.52 6.88} {
        mos xdl${stage}p p 0.84 0.5 $x 8.57 bottom-
        mos xdl${stage}n n 0.42 0.5 $x 7.14 top-
    }
    mos xtailsa p 1.5 0.15 8.11 9.4 bottom
    mos xtailsb p 1.5 0.15 8.55 9.4 bottom

    # ------------------------------------------------------------------------------
    # Latch clear
    # ------------------------------------------------------------------------------
    # Above the SR latch, xclra's drain on the outp track's branch. The
    # generator puts the first finger's gate contact at the bottom and the
    # second one's at the top; a poly bar under the diffusion joins the two.
    set clear_y 4.3
    mos xclra n 0.9 0.15 -10.85 $clear_y bottom 2
    mos xclrb n 0.9 0.15 -13.05 $clear_y bottom 2

    # ------------------------------------------------------------------------------
    # Valid detector
    # ------------------------------------------------------------------------------
    # N devices above the channel at y = -5.15, P devices below it. The
    # channel is wide enough for two metal3 tracks, which carry the four
    # detector outputs into the XOR over the other gate straps.
    foreach side {-1 1} {
        set s [expr {$side < 0 ? "p" : "n"}]
        mos xt${s}p plvt 2   0.35 [expr {3.3 * $side}]  -7.25 top
        mos xt${s}n n    0.42 1   [expr {3.3 * $side}]  -3.84 bottom
        mos xh${s}p p    1   0.15 [expr {4.85 * $side}] -6.75 top
        mos xh${s}n n    0.5 0.15 [expr {4.85 * $side}] -3.8  bottom
    }
    foreach name {xvpc xvpa xvpb xvpd} x {-1.575 -0.525 0.525 1.575} {
        mos $name p 2 0.15 $x -7.25 top
    }
    foreach name {xvnc xvna xvnb xvnd} x {-1.575 -0.525 0.525 1.575} {
        mos $name n 1 0.15 $x -3.55 bottom
    }

    # ------------------------------------------------------------------------------
    # Wells and taps
    # ------------------------------------------------------------------------------
    draw nwell -12.4 0.1 8.6 3.5
    draw nwell -3.5 0.1 3.5 5.0
    draw nwell -3.4 7.8 9.4 10.9
    draw nwell -4.9 10.3 4.9 28.8
    draw nwell -5.6 -9.05 5.6 -4.6

    tap_strip p -12.2 8.4 $band_vss $rail_vss_l $rail_vss
    tap_strip n -12.2 -3.6 $band_vdd $rail_vdd_l -3.6
    tap_strip n 3.6 8.4 $band_vdd 3.6 $rail_vdd
    tap_strip n -5.4 5.4 $valid_vdd $rail_vdd_l $rail_vdd
    tap_strip p -3.4 9.2 $clock_vss $rail_vss_l $rail_vss
    tap_strip n -3.2 9.2 $clock_vdd $rail_vdd_l $rail_vdd
    tap_strip n -4.7 4.7 $pair_vdd $rail_vdd_l $rail_vdd

    # ------------------------------------------------------------------------------
    # Latch band wiring
    # ------------------------------------------------------------------------------
    foreach side {-1 1} {
        set s [expr {$side < 0 ? "p" : "n"}]
        set inner [expr {$side < 0 ? 1 : 0}]
        set outer [expr {1 - $inner}]

        # core gates, raw node of the other side
        set x [expr {1.8 * $side}]
        hwire metal1 [expr {$x - 1.115}] [expr {$x + 1.115}] 0.33 0.23
        hwire metal1 [expr {$x - 0.415}] [expr {$x + 0.415}] -0.375 0.23
        bridge_gates xcn${s}a xcn${s}b
        vwire metal1 $x -0.375 0.33 0.29

        # core drains, a metal2 loop from the two P drains through the N drain
        foreach k {1 3} {
            set xd [column xcp$s $k]
            set yd [channel_via xcp$s $k]
            vwire metal2 $xd -1.4 $yd 0.2
        }
        via12 $x -1.4
        hwire metal2 [expr {2.44 * $side}] [expr {1.16 * $side}] -1.4 0.28

        # core sources onto the d rail, and the N sources to ground
        foreach k {0 2 4} {
            to_rail xcp$s $k 5.1
        }
        hwire metal1 [expr {$x - 1.395}] [expr {$x + 1.395}] 4.95 0.3
        via12 [expr {1.9 * $side}] 4.95
        via23 [expr {1.9 * $side}] 4.95
        to_rail xcn${s}a $outer $band_vss
        to_rail xcn${s}b $inner $band_vss

        # raw reset
        to_rail xrr$s $outer $band_vss
        via12 [column xrr$s $inner] -0.81
        hwire metal2 [column xrr$s $inner] [expr {2.44 * $side}] -0.81 0.28
        landing [expr {3.25 * $side}] [expr {3.8 * $side}] -0.375 v
        vwire metal2 [expr {3.8 * $side}] -1.25 -0.375 0.2
        via23 [expr {3.8 * $side}] -1.25
        via34 [expr {3.8 * $side}] -1.25

        # latch input buffers, the raw node arriving in metal2 on the first
        set x_tab [poly_inverter xb${s}a xb${s}b [expr {-$side}] 0.15 $band_vdd $band_vss]
        via12 $x_tab 0.15
        hwire metal2 $x_tab [expr {2.44 * $side}] 0.15 0.2
        set x_tab [poly_inverter xb${s}c xb${s}d [expr {-$side}] 0 $band_vdd $band_vss]
        hwire metal1 [column xb${s}a $outer] $x_tab 0 0.23
    }

    # ------------------------------------------------------------------------------
    # SR latch wiring
    # ------------------------------------------------------------------------------
    # clear gate inverter, set arriving in metal1 from its buffer
    set x_set [poly_inverter xcgp xcgn 1 0 $band_vdd $band_vss]
    hwire metal1 [column xbpc 0] $x_set 0 0.23

    # NOR halves: the buffer-side input on the inner finger, which also takes
    # the supply end of the P stack, the other latch output on the outer one
    foreach o {n p} {
        set x_tab [poly_gate xl${o}a xl${o}c 1 0]
        set half_tab($o) $x_tab
        to_rail xl${o}a 1 $band_vdd
        to_rail xl${o}c 1 $band_vss
        to_rail xl${o}d 0 $band_vss
        via12 [column xl${o}a 0] 1.0 v
        via12 [column xl${o}b 1] 1.0 v
        hwire metal2 [column xl${o}a 0] [column xl${o}b 1] 1.0 0.2
        set half_out($o) [column xl${o}b 0]
        channel_via xl${o}c 0 v
        channel_via xl${o}d 1 v
        hwire metal2 [column xl${o}c 0] $half_out($o) -0.81 0.28
        channel_via xl${o}b 0
        set x_tab [poly_gate xl${o}b xl${o}d -1 0]
        set half_in($o) [expr {$x_tab - 0.245}]
        hwire metal1 $x_tab [expr {$half_in($o) - 0.13}] 0 0.23
        via12 $half_in($o) 0
    }

    # set on to the outn half in metal2, over the inverter's output strap
    via12 $x_set 0
    via12 $half_tab(n) 0
    hwire metal2 $x_set $half_tab(n) 0 0.2

    # outp: its half's output up to the metal3 track, along it to the outn
    # half's outer input
    vwire metal2 $half_out(p) -0.81 $track_outp 0.2
    via23 $half_out(p) $track_outp
    vwire metal2 $half_in(n) 0 $track_outp 0.2
    via23 $half_in(n) $track_outp
    hwire metal3 $half_out(p) $half_in(n) $track_outp 0.3

    # outn: its half's output down to the metal3 track, along it to the outp
    # half's outer input
    vwire metal2 $half_out(n) $track_outn 0.81 0.2
    via23 $half_out(n) $track_outn
    vwire metal2 $half_in(p) $track_outn 0 0.2
    via23 $half_in(p) $track_outn
    hwire metal3 $half_in(p) $half_out(n) $track_outn 0.3

    # rst from its buffer on the n side, along a metal3 track under the band
    # to the outp half's inner input
    set x_rst [column xbnc 1]
    via12 $x_rst -0.4 v
    vwire metal2 $x_rst $y_rst -0.4 0.2
    via23 $x_rst $y_rst
    hwire metal3 $half_tab(p) $x_rst $y_rst 0.3
    via23 $half_tab(p) $y_rst
    via12 $half_tab(p) 0
    vwire metal2 $half_tab(p) $y_rst 0 0.2

    # cross coupling of the core in metal3
    via23 -1.16 0.33
    via12 1.8 0.33
    via23 1.8 0.33
    hwire metal3 -1.16 1.8 0.33 0.3
    via12 -1.8 -0.375 v
    via23 -1.8 -0.375
    via23 1.16 -0.375
    hwire metal3 -1.8 1.16 -0.375 0.3

    # clkb for the raw resets, down from the clock row and across the core in
    # metal4, clear of the metal3 raw tracks
    hwire metal4 -3.8 3.8 -1.25 0.3
    vwire metal4 0 -1.25 7.75 0.3

    # ------------------------------------------------------------------------------
    # Input pair wiring
    # ------------------------------------------------------------------------------
    # metal2 rails over each row for tail, dp and dn, tail nearest the channel
    set bars [list lower [list tail [expr {$row_lower + 0.9}] n [expr {$row_lower + 0.3}] p [expr {$row_lower - 0.3}]] \
        upper [list tail [expr {$row_upper - 0.9}] n [expr {$row_upper - 0.3}] p [expr {$row_upper + 0.3}]]]
    set bus {n 19.72 p 19.27}
    foreach row {lower upper} {
        set y_pad [pad_y xdummy_${row}_l]
        set y_edge [expr {$row eq "lower" ? 18.5 : 20.49}]
        set shift [expr {$row eq "lower" ? 0.4 : -0.4}]
        foreach u $units {
            set index [lsearch $units $u]
            set name [lindex [array names dev xin?_${row}_$index] 0]
            set device [string index $name 3]

            # both gate contacts to this device's input bus
            hwire metal1 [expr {$u - 0.625}] [expr {$u + 0.625}] $y_pad 0.23
            vwire metal1 [expr {$u + $shift}] [dict get $bus $device] $y_pad 0.26
            via12 [expr {$u + $shift}] [dict get $bus $device]

            # sources to tail, drain to its d rail
            foreach k {0 2} {
                via12 [column $name $k] [dict get $bars $row tail]
            }
            via12 $u [dict get $bars $row $device]
        }
        foreach end {l r} {
            set name xdummy_${row}_$end
            set k_out [expr {$end eq "l" ? 0 : 1}]
            set x_out [column $name $k_out]
            hwire metal1 [param $name x] $x_out $y_pad 0.23
            vwire metal1 $x_out $y_pad $y_edge 0.23
            set rail [expr {$row eq "lower" ? $clock_vdd : $pair_vdd}]
            to_rail $name 0 $rail
            to_rail $name 1 $rail
        }
        hwire metal2 -3.16 3.16 [dict get $bars $row tail] 0.28
    }
    hwire metal2 -2.37 0.79 [dict get $bars upper n] 0.28
    hwire metal2 -0.79 2.37 [dict get $bars upper p] 0.28
    hwire metal2 -1.9 2.37 [dict get $bars lower n] 0.28
    hwire metal2 -2.37 1.9 [dict get $bars lower p] 0.28
    hwire metal2 -2.95 2.95 19.72 0.28
    hwire metal2 -2.95 2.95 19.27 0.28

    # dp, dn and tail between the rows, the core and the clock row
    foreach y [list 4.95 6.6 [dict get $bars lower n] [dict get $bars upper n]] { via23 -1.9 $y }
    foreach y [list 4.95 6.6 [dict get $bars lower p] [dict get $bars upper p]] { via23 1.9 $y }
    foreach y [list 9.9 [dict get $bars lower tail] [dict get $bars upper tail]] { via23 0 $y }
    # both links run to the higher of the two upper rails, so that they match
    vwire metal3 -1.9 4.95 [dict get $bars upper p] 0.3
    vwire metal3 1.9 4.95 [dict get $bars upper p] 0.3
    vwire metal3 0 9.9 [dict get $bars upper tail] 0.3

    # ------------------------------------------------------------------------------
    # Clock row wiring
    # ------------------------------------------------------------------------------
    # tail switches and dp, dn resets, with clkb along the channel
    strap xtailw xrdp
    hwire metal1 [column xtailw 0] [column xtailw 2] [pad_y xtailw] 0.23
    to_rail xtailw 0 $clock_vdd
    to_rail xtailw 2 $clock_vdd
    via12 [column xtailw 1] 9.9
    bridge_gates xtrsp xrdp
    bridge_gates xrdn xtrsn
    to_rail xrdp 0 $clock_vss
    to_rail xrdn 1 $clock_vss
    via12 [column xrdp 1] 6.6 v
    hwire metal2 [column xrdp 1] -1.9 6.6 0.28
    landing -0.7 -1.25 7.75
    via12 [column xrdn 0] 6.6 v
    hwire metal2 [column xrdn 0] 1.9 6.6 0.28
    landing 0.59 0 [pad_y xrdn] v

    # tail pins up to the tail rail in metal3, between the clkb via at x = 0
    # and the dp, dn links
    foreach name {xtrsp xtrsn} k {0 1} x {-1.0 1.0} {
        via12 [column $name $k] 7.1 v
        hwire metal2 [column $name $k] $x 7.1 0.28
        via23 $x 7.1
        vwire metal3 $x 7.1 9.9 0.3
        via23 $x 9.9
    }
    hwire metal2 -1.0 [column xtailw 1] 9.9 0.28
    via23 0 7.75
    via34 0 7.75

    # clock inverter
    bridge_gates xckpa xckpb
    strap xckpa xckn
    output xckpa 1 xckn 1
    to_rail xckpa 0 $clock_vdd
    to_rail xckpb 1 $clock_vdd
    to_rail xckn 0 $clock_vss
    landing -2.72 -3.3 8.0
    hwire metal2 -3.6 -3.3 8.0 0.28

    # regeneration delay from clkb to clkd, and the strong tail switch at its
    # end, whose long tail wire costs little
    set y 7.75
    foreach stage {1 2 3 4} {
        set x_tab [poly_inverter xdl${stage}p xdl${stage}n -1 $y $clock_vdd $clock_vss]
        if {$stage == 1} {
            set x_in $x_tab
        } else {
            hwire metal1 [column xdl[expr {$stage - 1}]p 1] $x_tab $y 0.23
        }
    }
    via12 $x_in $y
    hwire metal2 [column xckpa 1] $x_in $y 0.2

    bridge_gates xtailsa xtailsb
    hwire metal1 [column xdl4p 1] [param xtailsb x] [pad_y xtailsa] 0.23
    to_rail xtailsa 0 $clock_vdd
    to_rail xtailsb 1 $clock_vdd
    via12 [column xtailsa 1] 9.9
    hwire metal2 [column xtailw 1] [column xtailsa 1] 9.9 0.28

    # latch clear: outp up from its metal3 track, clr_s in metal2 along the
    # foot of the diffusions, xclrb's sources up to the clock row's ground,
    # clk from its pin to the top contacts of xclra, and clrg up from the
    # inverter's output strap to the bottom contact of xclrb
    set y_clear [expr {$clear_y - 0.3}]
    set y_outp  [expr {$clear_y + 0.15}]
    foreach name {xclra xclrb} {
        set x_first [expr {[column $name 0] + [param $name pitch] / 2.0}]
        set x_second [expr {[column $name 1] + [param $name pitch] / 2.0}]
        draw poly [expr {$x_first - 0.075}] [expr {[bottom $name] - 0.23}] \
            [expr {$x_second + 0.075}] [expr {[bottom $name] - 0.075}]
        draw metal1 [expr {$x_first - 0.145}] [expr {[bottom $name] - 0.45}] \
            [expr {$x_first + 0.145}] [expr {[bottom $name] - 0.16}]
        hwire metal1 [expr {[column $name 0] + 0.2}] [expr {[column $name 2] - 0.2}] \
            [expr {[top $name] + 0.275}] 0.23
    }
    vwire metal3 [column xclra 1] $track_outp $y_outp 0.3
    via23 [column xclra 1] $y_outp
    via12 [column xclra 1] $y_outp v
    foreach name {xclra xclra xclrb} k {0 2 1} {
        via12 [column $name $k] $y_clear v
    }
    hwire metal2 [column xclrb 1] [column xclra 2] $y_clear 0.2
    foreach k {0 2} {
        via12 [column xclrb $k] $y_outp v
        vwire metal2 [column xclrb $k] $y_outp $clock_vss 0.2
        via12 [column xclrb $k] $clock_vss
    }

    set y_pad [expr {[top xclra] + 0.275}]
    via12 [column xclra 1] $y_pad v
    hwire metal2 -3.45 [column xclra 1] $y_pad 0.2
    vwire metal2 -3.45 $y_pad 8.0 0.2

    set x_clrg [column xcgp 0]
    set x_gate [expr {[column xclrb 0] + [param xclrb pitch] / 2.0}]
    set y_pad [expr {[bottom xclrb] - 0.305}]
    via12 $x_clrg 0.5 v
    vwire metal2 $x_clrg 0.5 $y_pad 0.2
    hwire metal2 $x_gate $x_clrg $y_pad 0.2
    via12 $x_gate $y_pad

    # ------------------------------------------------------------------------------
    # Valid detector wiring
    # ------------------------------------------------------------------------------
    foreach side {-1 1} {
        set s [expr {$side < 0 ? "p" : "n"}]
        set inner [expr {$side < 0 ? 1 : 0}]
        set outer [expr {1 - $inner}]

        # threshold inverter, from the raw node's metal2 loop
        strap xt${s}p xt${s}n
        landing [expr {3.3 * $side}] [expr {2.44 * $side}] -5.15
        vwire metal2 [expr {2.44 * $side}] -5.15 -1.4 0.2
        output xt${s}p $outer xt${s}n $outer -5.15
        hwire metal2 [column xt${s}n $outer] [expr {4.4 * $side}] -5.15 0.2
        to_rail xt${s}p $inner $valid_vdd
        to_rail xt${s}n $inner $band_vss

        # second inverter
        strap xh${s}p xh${s}n
        landing [expr {4.85 * $side}] [expr {4.4 * $side}] -5.15
        output xh${s}p $outer xh${s}n $outer
        to_rail xh${s}p $inner $valid_vdd
        to_rail xh${s}n $inner $band_vss

        # detector outputs to the XOR, the second inverter's on the upper track
        via23 [column xt${s}p $outer] -5.6
        via23 [column xh${s}p $outer] -4.8
    }

    # XOR gates: hpb, hp, hn, hnb from left to right
    foreach upper {xvpc xvpa xvpb xvpd} lower {xvnc xvna xvnb xvnd} y {-5.6 -4.8 -4.8 -5.6} {
        set x [param $upper x]
        strap $upper $lower
        via12 $x $y
        via23 $x $y
    }
    hwire metal3 [column xtpp 0] -1.575 -5.6 0.3
    hwire metal3 [column xhpp 0] -0.525 -4.8 0.3
    hwire metal3 0.525 [column xhnp 1] -4.8 0.3
    hwire metal3 1.575 [column xtnp 1] -5.6 0.3

    # XOR P side: va between the two pairs, valid at both ends
    foreach name {xvpc xvpa xvpb xvpd} k_va {1 0 1 0} {
        via12 [column $name $k_va] -7.7
    }
    hwire metal2 -1.355 1.355 -7.7 0.2
    via12 [column xvpc 0] -7.0
    via12 [column xvpd 1] -7.0
    hwire metal2 -1.795 1.795 -7.0 0.28
    to_rail xvpa 1 $valid_vdd
    to_rail xvpb 0 $valid_vdd

    # XOR N side: vc at both ends, valid and vb in the middle
    via12 [column xvnc 0] -3.3
    via12 [column xvnd 1] -3.3
    hwire metal2 -1.795 1.795 -3.3 0.2
    foreach name {xvnc xvna xvna xvnb} k {1 0 1 0} {
        via12 [column $name $k] -3.85 c
    }
    hwire metal2 -1.355 -0.745 -3.85 0.32
    hwire metal2 -0.305 0.305 -3.85 0.32
    vwire metal2 -1.05 -7.0 -3.85 0.2
    to_rail xvnb 1 $band_vss
    to_rail xvnd 0 $band_vss

    # ------------------------------------------------------------------------------
    # Supply rails
    # ------------------------------------------------------------------------------
    foreach x [list $rail_vdd_l $rail_vdd] {
        vwire metal2 $x $valid_vdd $pair_vdd 0.4
        foreach y [list $valid_vdd $band_vdd $clock_vdd $pair_vdd] { via12 $x $y }
    }
    foreach x [list $rail_vss_l $rail_vss] {
        vwire metal2 $x $band_vss $clock_vss 0.4
        foreach y [list $band_vss $clock_vss] { via12 $x $y }
    }

    # ------------------------------------------------------------------------------
    # Ports and probed nets
    # ------------------------------------------------------------------------------
    pin inp   metal2 -2.95 19.13 -2.6 19.41 1
    pin inn   metal2 -2.95 19.58 -2.6 19.86 2
    pin clk   metal2 -3.6 7.86 -3.3 8.14 3
    pin outp  metal3 -11.6 [expr {$track_outp - 0.15}] -11.2 [expr {$track_outp + 0.15}] 4
    pin outn  metal3 -9.9 [expr {$track_outn - 0.15}] -9.5 [expr {$track_outn + 0.15}] 5
    pin valid metal2 -0.2 -7.14 0.2 -6.86 6
    pin vdd   metal2 [expr {$rail_vdd_l - 0.2}] 10.0 [expr {$rail_vdd_l + 0.2}] 10.4 7
    pin vss   metal2 9.6 1.0 10.0 1.4 8
    pin rawp  metal2 -2.54 -0.1 -2.34 0.1
    pin rawn  metal2 2.34 -0.1 2.54 0.1
    pin dp    metal3 -2.05 16.0 -1.75 16.4
    pin dn    metal3 1.75 16.0 2.05 16.4

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "comparator: %.2f x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]

    # ------------------------------------------------------------------------------
    # Checks and output
    # ------------------------------------------------------------------------------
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
        puts "comparator: $errors DRC errors"
        exit 1
    }

    gds write $gds_file
    puts "comparator: wrote $gds_file"
    quit -noprompt

} message]} {
    puts stderr "comparator: $::errorInfo"
    exit 1
}
