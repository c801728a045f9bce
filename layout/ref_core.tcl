# spancal reference core layout

# common drawing procs, coordinates in um on the 5 nm grid

proc grid {value} { expr {round($value * 200) / 200.0} }

# Place a kit device with magic::gencell, then put its own origin at x y.
# "-orient O" before the parameters turns it (0, 90, 180, 270, v, h).
proc place {name type x y args} {
    set orient 0
    if {[lindex $args 0] eq "-orient"} {
        set orient [lindex $args 1]
        set args [lrange $args 2 end]
    }
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set def [lindex [lindex [lindex [what -list] 2] 0] 1]
    select cell $name
    delete
    set x [grid $x]
    set y [grid $y]
    box $x $y $x $y
    getcell $def $orient child 0 0 parent $x $y
    identify $name
    select clear
    return $def
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}

# contact squares centred on x y
proc via1 {x y} { rect via1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] }
proc via2 {x y} { rect via2 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}] }
proc via3 {x y} { rect via3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }
proc via4 {x y} { rect via4 [expr {$x-0.71}] [expr {$y-0.71}] [expr {$x+0.71}] [expr {$y+0.71}] }

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# resistor array

# Find a bar's centre
proc res_x {bar} {
    global res_frame
    dict with res_frame {
        return [expr {$center_x + ($bar - ($bars - 1) / 2.0) * $pitch}]
    }
}

# Pick a head row
# Jumps use the inner row and risers the outer one, so a riser never crosses a jump.
proc res_y {side row} {
    global res_frame
    dict with res_frame {
        set offset [expr {$row eq "inner" ? $head_inner + 0.45 : $head_outer - 0.45}]
        return [expr {$side eq "top" ? $center_y + $offset : $center_y - $offset}]
    }
}

# Drop a via1 pair on a head
proc res_via1 {x y} {
    via1 [expr {$x - 0.6}] $y
    via1 [expr {$x + 0.6}] $y
}

# Drop a via2 pair onto metal3
proc res_via2 {x y} {
    via2 [expr {$x - 0.6}] $y
    via2 [expr {$x + 0.6}] $y
}

# Strap neighbouring heads on metal1
proc res_strap {left right side} {
    global res_frame
    dict with res_frame {
        set inner [expr {$side eq "top" ? $center_y + $head_inner : $center_y - $head_inner}]
        set outer [expr {$side eq "top" ? $center_y + $head_outer : $center_y - $head_outer}]
    }
    rect metal1 [res_x $left] $inner [res_x $right] $outer
}

# Jump over the other side on metal2
proc res_jump {from to side} {
    set y [res_y $side inner]
    res_via1 [res_x $from] $y
    res_via1 [res_x $to] $y
    rect metal2 [expr {[res_x $from] - 0.8}] [expr {$y - 0.2}] [expr {[res_x $to] + 0.8}] [expr {$y + 0.2}]
}

# Run metal2 from a head to a track or pad
proc res_riser {bar side y} {
    set x [res_x $bar]
    set start [res_y $side outer]
    set reach [expr {$side eq "top" ? $start - 0.2 : $start + 0.2}]
    res_via1 $x $start
    rect metal2 [expr {$x - 0.8}] $reach [expr {$x + 0.8}] $y
    res_via2 $x $y
}

# Tie a head to the guard ring
proc res_tie {bar side} {
    global res_frame
    set x [res_x $bar]
    dict with res_frame {
        if {$side eq "top"} {
            rect metal1 [expr {$x - 1.0}] [expr {$center_y + $head_outer}] [expr {$x + 1.0}] [expr {$center_y + $ring_y}]
        } else {
            rect metal1 [expr {$x - 1.0}] [expr {$center_y - $ring_y}] [expr {$x + 1.0}] [expr {$center_y - $head_outer}]
        }
    }
}

# Link a chain that enters at the top of its first bar
proc res_chain {bars} {
    set side bottom
    for {set j 0} {$j < [llength $bars] - 1} {incr j} {
        set from [lindex $bars $j]
        set to [lindex $bars [expr {$j + 1}]]
        if {abs($to - $from) == 1} {
            res_strap [expr {min($from, $to)}] [expr {max($from, $to)}] $side
        } else {
            res_jump $from $to $side
        }
        set side [expr {$side eq "top" ? "bottom" : "top"}]
    }
}

# Label a metal3 port pad
proc res_pin {name x1 y1 x2 y2} {
    pin $name metal3 $x1 $y1 $x2 $y2
    puts [format "res: pin %-4s metal3 %.3f %.3f %.3f %.3f" $name $x1 $y1 $x2 $y2]
}

proc draw_res {} {
    global res_frame
    load ref_res -force
    units microns
    snap internal

    # Size the unit bar and the row
    set width 5.73
    set length 145
    set active 91
    # Keep two dummies at each end
    set dummies 2
    set bars [expr {$active + 2 * $dummies}]
    # Space bars at the poly minimum
    set pitch [expr {$width + 0.48}]

    # Locate ring and head metal from the generator's rules
    set ring_x [expr {(($bars - 1) * $pitch + $width + 0.96 + 0.17) / 2}]
    set ring_y [expr {($length + 4.16 + 0.96 + 0.17) / 2}]
    set head_inner [expr {$length / 2 - 0.025}]
    set head_outer [expr {$length / 2 + 2.02}]

    # Set three tracks below, vb track and pads above
    set track 1.6
    set pad 3.0
    set side_channel 7.5
    set center_x [expr {$side_channel + $ring_x}]
    set center_y [expr {$ring_y + 1.2 + 2 * $track + 0.4}]
    set res_frame [dict create bars $bars pitch $pitch center_x $center_x center_y $center_y \
        ring_y $ring_y head_inner $head_inner head_outer $head_outer]
    set width_total [expr {2 * $center_x}]
    set top [expr {$center_y + $ring_y + 2.2 + $pad}]
    set pad_y [expr {$top - $pad / 2}]
    set track_y [list {} \
        [expr {$center_y - $ring_y - 1.2}] \
        [expr {$center_y - $ring_y - 1.2 - $track}] \
        [expr {$center_y - $ring_y - 1.2 - 2 * $track}]]
    set vb_y [expr {$center_y + $ring_y + 1.2}]

    # Place the row with metal1 on the ring's long sides
    puts "res: placing $bars bars"
    place rarray sky130_fd_pr__res_high_po_5p73 $center_x $center_y \
        w $width l $length nx $bars guard 1 viagt 100 viagb 100

    # Order groups: dummies, R3, R4A, R2, R4B, R1, dummies
    set r3 [expr {$dummies}]
    set r4a [expr {$r3 + 16}]
    set r2 [expr {$r4a + 5}]
    set r4b [expr {$r2 + 60}]
    set r1 [expr {$r4b + 5}]

    # Interleave R2 as A B B A so a gradient moves both taps alike
    set side_a {}
    set side_b {}
    for {set k 0} {$k < 60} {incr k} {
        if {($k % 4) == 0 || ($k % 4) == 3} {
            lappend side_a [expr {$r2 + $k}]
        } else {
            lappend side_b [expr {$r2 + $k}]
        }
    }

    # Start R4A and R4B next to R2, mirrored
    set chain_r3 {}
    for {set k 0} {$k < 16} {incr k} { lappend chain_r3 [expr {$r3 + $k}] }
    set chain_r4a {}
    set chain_r4b {}
    set chain_r1 {}
    for {set k 0} {$k < 5} {incr k} {
        lappend chain_r4a [expr {$r2 - 1 - $k}]
        lappend chain_r4b [expr {$r4b + $k}]
        lappend chain_r1 [expr {$r1 + $k}]
    }

    # Wire the series links
    puts "res: wiring chains"
    foreach chain [list $chain_r3 $chain_r4a $side_a $side_b $chain_r4b $chain_r1] {
        res_chain $chain
    }

    # Tie dummies and vss ends to the ring
    foreach bar [list 0 1 [expr {$bars - 2}] [expr {$bars - 1}]] {
        res_tie $bar top
        res_tie $bar bottom
    }
    res_tie [lindex $chain_r3 end] top
    res_tie [lindex $side_a end] top
    res_tie [lindex $side_b end] top

    # Join va heads of R4A and side A
    res_strap [lindex $chain_r4a 0] [lindex $side_a 0] top

    # Collect vb on one metal2 track above the ring
    set vb_bars [list [lindex $side_b 0] [lindex $chain_r4b 0] [lindex $chain_r1 0]]
    foreach bar $vb_bars {
        set x [res_x $bar]
        set start [res_y top outer]
        res_via1 $x $start
        rect metal2 [expr {$x - 0.8}] [expr {$start - 0.2}] [expr {$x + 0.8}] $vb_y
    }
    rect metal2 [expr {[res_x [lindex $vb_bars 0]] - 0.8}] [expr {$vb_y - 0.4}] \
        [expr {[res_x [lindex $vb_bars end]] + 0.8}] [expr {$vb_y + 0.4}]

    # Add top pads, vb mirroring va about R2
    puts "res: pads and side risers"
    set vb_pad_bar [lindex $chain_r4b 0]

    # Put vss on the ring past R1, clear of the vb track
    set vss_pad_bar [expr {$bars - 2}]
    res_riser [lindex $chain_r3 0] top $pad_y
    res_riser [lindex $chain_r4a 0] top $pad_y
    set x [res_x $vb_pad_bar]
    rect metal2 [expr {$x - 0.8}] $vb_y [expr {$x + 0.8}] $pad_y
    res_via2 $x $pad_y
    set x [res_x $vss_pad_bar]
    res_via1 $x [expr {$center_y + $ring_y}]
    rect metal2 [expr {$x - 0.8}] [expr {$center_y + $ring_y - 0.2}] [expr {$x + 0.8}] $pad_y
    res_via2 $x $pad_y
    foreach {name bar} [list vref [lindex $chain_r3 0] va [lindex $chain_r4a 0] \
            vb $vb_pad_bar vss $vss_pad_bar] {
        set x [res_x $bar]
        res_pin $name [expr {$x - $pad / 2}] [expr {$top - $pad}] [expr {$x + $pad / 2}] $top
    }

    # Bring bottom nets up the sides to corner pads
    # Outer risers take the lower tracks, so no two metal3 runs cross.
    set tap_a [lindex $side_a 2]
    set tap_b [lindex $side_b 2]
    set nets [list \
        tapa 2 left 1.5 [list $tap_a] \
        tapb 1 left 5.0 [list $tap_b] \
        ve2 1 right [expr {$width_total - 5.0}] [list [lindex $chain_r1 end]] \
        vc 3 right [expr {$width_total - 1.5}] [list [lindex $chain_r4a end] [lindex $chain_r4b end]]]
    foreach {name level edge riser_x drops} $nets {
        set y [lindex $track_y $level]
        set xs {}
        foreach bar $drops {
            res_riser $bar bottom $y
            lappend xs [res_x $bar]
        }
        if {$edge eq "left"} {
            set x1 [expr {$riser_x - 0.5}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.8}]
        } else {
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}]
            set x2 [expr {$riser_x + 0.5}]
        }
        rect metal3 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
        rect metal3 [expr {$riser_x - 0.5}] [expr {$y - 0.4}] [expr {$riser_x + 0.5}] $top
        res_pin $name [expr {$riser_x - $pad / 2}] [expr {$top - $pad}] [expr {$riser_x + $pad / 2}] $top
    }

    puts [format "res: cell %.3f x %.3f um" $width_total $top]
    return
}

# PNP array

# Return the device at one array position
# Q1 is the centre 2 x 2 of a 10 x 10 with the 96 Q2 around it, and Q3 takes the
# middle of each side of the dummy ring, so that all three share a centroid.
proc pnp_role {column row} {
    if {$column in {5 6} && $row in {5 6}} { return Q1 }
    if {[list $column $row] in {{5 0} {6 11} {0 6} {11 5}}} { return Q3 }
    if {$column >= 1 && $column <= 10 && $row >= 1 && $row <= 10} { return Q2 }
    return dummy
}

proc pnp_erase {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    erase $layer
}

# Contact a square ring with four strips of cuts along its centre line
proc pnp_ring_contacts {layer x y size centre} {
    set a [expr {$centre - 0.085}]
    set b [expr {$size - $centre + 0.085}]
    rect $layer [expr {$x + $a}] [expr {$y + $a}] [expr {$x + $b}] [expr {$y + $a + 0.17}]
    rect $layer [expr {$x + $a}] [expr {$y + $b - 0.17}] [expr {$x + $b}] [expr {$y + $b}]

    # Stop the side strips 0.23 um short so that their cuts keep their spacing
    rect $layer [expr {$x + $a}] [expr {$y + $a + 0.4}] [expr {$x + $a + 0.17}] [expr {$y + $b - 0.4}]
    rect $layer [expr {$x + $b - 0.17}] [expr {$y + $a + 0.4}] [expr {$x + $b}] [expr {$y + $b - 0.4}]
}

proc draw_pnp {} {
    load ref_pnp -force
    units microns
    snap internal

    # Kit cell, from its lower-left corner
    set size 6.7
    lassign {1.825 4.875} e1 e2
    set base 1.125
    set collector 0.375
    set opening 1.305
    set half [expr {$size / 2.0}]
    set width [expr {$e2 - $e1}]

    # Kit array pitch, collector rings abut and nbase keeps 1.27 um
    set pitch 6.44
    set count 12

    # Guard ring inset by the tap implant overhang
    set edge 0.125
    set ring 0.6
    set gap 0.4
    set start [expr {$edge + $ring + $gap}]
    set top [expr {2 * $start + ($count - 1) * $pitch + $size}]
    for {set i 0} {$i < $count} {incr i} {
        lappend origin [expr {$start + $i * $pitch}]
    }
    set centre [expr {([lindex $origin 5] + [lindex $origin 6]) / 2.0 + $half}]

    # Place Q1 at the centre, Q2 around it, dummies and Q3 outside
    set index 0
    set spare 0
    set q1 0
    set q3 0
    for {set row 0} {$row < $count} {incr row} {
        for {set column 0} {$column < $count} {incr column} {
            switch [pnp_role $column $row] {
                Q1 { set name Q1_[incr q1] }
                Q3 { set name Q3_[incr q3] }
                Q2 { set name Q2_[incr index] }
                dummy { set name dummy_[incr spare] }
            }
            place $name sky130_fd_pr__pnp_05v5_W3p40L3p40 [grid [lindex $origin $column]] [grid [lindex $origin $row]]
        }
    }
    puts "pnp: placed $q1 Q1, $index Q2, $q3 Q3 and $spare dummies"

    # Draw the p-tap guard ring
    set far [expr {$top - $edge - $ring}]
    set side [expr {$top - 2 * $edge}]
    foreach {x y w h} [list $edge $edge $side $ring  $edge $far $side $ring  $edge $edge $ring $side  $far $edge $ring $side] {
        rect psubdiff $x $y [expr {$x + $w}] [expr {$y + $h}]
        rect locali $x $y [expr {$x + $w}] [expr {$y + $h}]
    }
    foreach layer {psubdiffcont viali} {
        pnp_ring_contacts $layer $edge $edge $side [expr {$ring / 2.0}]
    }

    # Contact every base and collector ring
    foreach y $origin {
        foreach x $origin {
            pnp_ring_contacts viali $x $y $size $base
            pnp_ring_contacts viali $x $y $size $collector
        }
    }

    # Fill the vss plate on metal1, open around every emitter
    # Dummies get the opening too, bridged to their emitter, because a plate wider
    # than 3 um beside the openings trips the wide-metal halo rule (met1.3a).
    rect metal1 0 0 $top $top
    for {set row 0} {$row < $count} {incr row} {
        for {set column 0} {$column < $count} {incr column} {
            set x [lindex $origin $column]
            set y [lindex $origin $row]
            pnp_erase metal1 [expr {$x + $opening}] [expr {$y + $opening}] [expr {$x + $size - $opening}] [expr {$y + $size - $opening}]
            if {[pnp_role $column $row] eq "dummy"} {
                rect metal1 [expr {$x + $opening}] [expr {$y + $half - 0.5}] [expr {$x + $e1}] [expr {$y + $half + 0.5}]
                continue
            }
            rect via1 [expr {$x + $e1 + 0.175}] [expr {$y + $e1 + 0.175}] [expr {$x + $e2 - 0.175}] [expr {$y + $e2 - 0.175}]
            rect metal2 [expr {$x + $e1}] [expr {$y + $e1}] [expr {$x + $e2}] [expr {$y + $e2}]
        }
    }

    # Join the Q2 emitters row by row, split around Q1, and Q1's four on one plate
    set left [expr {[lindex $origin 1] + $e1}]
    set right [expr {[lindex $origin 10] + $e2}]
    for {set row 1} {$row <= 10} {incr row} {
        set y [lindex $origin $row]
        if {$row in {5 6}} {
            rect metal2 $left [expr {$y + $e1}] [expr {[lindex $origin 4] + $e2}] [expr {$y + $e2}]
            rect metal2 [expr {[lindex $origin 7] + $e1}] [expr {$y + $e1}] $right [expr {$y + $e2}]
        } else {
            rect metal2 $left [expr {$y + $e1}] $right [expr {$y + $e2}]
        }
    }
    rect metal2 [expr {[lindex $origin 5] + $e1}] [expr {[lindex $origin 5] + $e1}] \
        [expr {[lindex $origin 6] + $e2}] [expr {[lindex $origin 6] + $e2}]

    # Tie the rows with mirrored spines and a bar above the guard ring
    set bottom [expr {[lindex $origin 1] + $e1}]
    set bar1 [expr {$top + 0.3}]
    set bar2 [expr {$top + 1.3}]
    set pad1 [expr {$bar2 + 0.6}]
    set pad2 [expr {$pad1 + 3.0}]
    rect metal2 $left $bottom [expr {$left + $width}] $bar2
    rect metal2 [expr {$right - $width}] $bottom $right $bar2
    rect metal2 $left $bar1 $right $bar2

    # Lift ve2 on the left spine
    rect metal2 $left $bar2 [expr {$left + $width}] $pad2
    rect via2 [expr {$left + 0.3}] [expr {$pad1 + 0.3}] [expr {$left + $width - 0.3}] [expr {$pad2 - 0.3}]
    pin ve2 metal3 [grid $left] [grid $pad1] [grid [expr {$left + $width}]] [grid $pad2]

    # Lift vss from the guard ring above the right spine
    # Keep the riser 2 um wide so that it stays narrow metal1.
    set x1 [expr {$right - $width}]
    set middle [expr {$right - $width / 2.0}]
    rect metal1 [expr {$middle - 1.0}] $far [expr {$middle + 1.0}] $pad2
    rect via1 [expr {$middle - 0.8}] [expr {$pad1 + 0.3}] [expr {$middle + 0.8}] [expr {$pad2 - 0.3}]
    rect metal2 $x1 $pad1 $right $pad2
    rect via2 [expr {$x1 + 0.3}] [expr {$pad1 + 0.3}] [expr {$right - 0.3}] [expr {$pad2 - 0.3}]
    pin vss metal3 [grid $x1] [grid $pad1] [grid $right] [grid $pad2]

    # Run va from Q1's plate up the centre column on metal3
    rect via2 [expr {$centre - 1.2}] [expr {$centre - 1.0}] [expr {$centre - 0.4}] [expr {$centre + 1.0}]
    rect metal3 [expr {$centre - 1.3}] [expr {$centre - 1.1}] [expr {$centre - 0.3}] $pad1
    pin va metal3 [grid [expr {$centre - 2.9}]] [grid $pad1] [grid [expr {$centre - 0.3}]] [grid $pad2]

    # Join the four Q3 on a metal3 path round the ring, from the left one down, along
    # the bottom, up the right side and back along the top to the top one, clear of va
    set points {}
    foreach {column row} {0 6 0 0 5 0 11 0 11 5 11 11 6 11} {
        set x [expr {[lindex $origin $column] + $half}]
        set y [expr {[lindex $origin $row] + $half}]
        lappend points $x $y
        if {[pnp_role $column $row] eq "Q3"} {
            rect via2 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        }
    }
    for {set k 0} {$k + 3 < [llength $points]} {incr k 2} {
        lassign [lrange $points $k [expr {$k + 3}]] x1 y1 x2 y2
        rect metal3 [expr {min($x1, $x2) - 0.9}] [expr {min($y1, $y2) - 0.9}] [expr {max($x1, $x2) + 0.9}] [expr {max($y1, $y2) + 0.9}]
    }
    set xq3 [expr {[lindex $origin 6] + $half}]
    rect metal3 [expr {$xq3 - 0.9}] [expr {[lindex $origin 11] + $half}] [expr {$xq3 + 0.9}] $pad1
    pin vc metal3 [grid [expr {$xq3 - 1.3}]] [grid $pad1] [grid [expr {$xq3 + 1.3}]] [grid $pad2]

    puts "pnp: ref_pnp is [grid $top] x [grid $pad2] um"
}

# Mirror row: master, A, B, C and OUT with dummies, the OUT gate filter

# one PFET of nf 1, gate contact on top and ring tied at the bottom; the source
# drops onto the ring, drain and gate rise on metal2 to their tracks
proc mirror_fet {name x w l drain gate} {
    global mirror_track
    place $name sky130_fd_pr__pfet_01v8_lvt $x 0 -orient 0 w $w l $l nf 1 topc 1 botc 0 viagb 100
    set yc -0.18
    set xs [expr {$x - $l/2.0 - 0.145}]
    set xd [expr {$x + $l/2.0 + 0.145}]
    set ytop [expr {$yc + $w/2.0}]
    set ybot [expr {$yc - $w/2.0}]
    set ygate [expr {$ytop + 0.32}]
    set yring [expr {$ybot - 0.475}]
    rect metal1 [expr {$xs-0.115}] $yring [expr {$xs+0.115}] $ybot

    # dummies: drain and gate on the ring as well
    if {$drain eq "vdd"} {
        rect metal1 [expr {$xd-0.115}] $yring [expr {$xd+0.115}] $ybot
        via1 $x $ygate
        via1 $x $yring
        rect metal2 [expr {$x-0.16}] $yring [expr {$x+0.16}] $ygate
        return
    }
    set yd [dict get $mirror_track $drain]
    set yg [dict get $mirror_track $gate]
    via1 $xd $yc
    rect metal2 [expr {$xd-0.16}] $yc [expr {$xd+0.16}] $yd
    via2 $xd $yd
    via1 $x $ygate
    rect metal2 [expr {$x-0.16}] $ygate [expr {$x+0.16}] $yg
    via2 $x $yg
}

# one stack of two PFETs in series (nf 2, gates joined): the outer source on the
# ring, the middle diffusion and the drain up on metal2 to their tracks. It sits
# higher by its extra width, so that its ring lies on the row's vdd rail.
proc mirror_stack {name x w l drain gate mid} {
    global mirror_track
    set lift [expr {($w - 6.0) / 2.0}]
    place $name sky130_fd_pr__pfet_01v8_lvt $x $lift -orient 0 w $w l $l nf 2 topc 1 botc 0 viagb 100
    set pitch [expr {$l + 0.29}]
    set yc [expr {$lift - 0.18}]
    set xs [expr {$x - $pitch}]
    set xd [expr {$x + $pitch}]
    set ybot [expr {$yc - $w/2.0}]
    set ygate [expr {$yc + $w/2.0 + 0.32}]
    set yring [expr {$ybot - 0.475}]
    rect metal1 [expr {$xs-0.115}] $yring [expr {$xs+0.115}] $ybot

    # both gates on one bar
    set g1 [expr {$x - $pitch/2.0}]
    set g2 [expr {$x + $pitch/2.0}]
    rect metal1 [expr {$g1-0.145}] [expr {$ygate-0.145}] [expr {$g2+0.145}] [expr {$ygate+0.145}]
    foreach {net xcol ycol} [list $drain $xd $yc $mid $x $yc $gate $g1 $ygate] {
        set y [dict get $mirror_track $net]
        via1 $xcol $ycol
        rect metal2 [expr {$xcol-0.16}] $ycol [expr {$xcol+0.16}] $y
        via2 $xcol $y
    }
}

proc draw_mirror {} {
    global mirror_track
    load ref_mirror -force
    units microns
    snap internal

    # nets on metal3 tracks above the row, each a port along its whole length
    # The stacks' middle nodes have tracks of their own, local to the row.
    set mirror_track [dict create gate 8 og 10 va 12 vb 14 vref 16 vc 18 ma_mid 22 mb_mid 24 mo_mid 26 mc_mid 28]

    # vdd tracks either side of the middle nodes, which follow vdd's edges
    set shields {20 30}

    # D MM A B O O A B B O A MC MC D: A at 1 5 9, B at 2 6 7, OUT at 3 4 8, each a stack
    set row {
        {dl vdd vdd 6 20} {mm gate gate 6 10}
        {ma1 va gate 8.5 14 ma_mid} {mb1 vb gate 8.5 14 mb_mid} {mo1 vref og 8.5 14 mo_mid} {mo2 vref og 8.5 14 mo_mid}
        {ma2 va gate 8.5 14 ma_mid} {mb2 vb gate 8.5 14 mb_mid} {mb3 vb gate 8.5 14 mb_mid} {mo3 vref og 8.5 14 mo_mid}
        {ma3 va gate 8.5 14 ma_mid} {mc1 vc gate 8.35 14 mc_mid} {mc2 vc gate 8.35 14 mc_mid}
        {dr vdd vdd 6 20}
    }
    set x 0
    foreach dev $row {
        lassign $dev name drain gate w l mid
        if {$mid eq ""} {
            set half [expr {$l/2.0 + 0.98}]
            set x [expr {$x + $half}]
            mirror_fet $name $x $w $l $drain $gate
        } else {
            set half [expr {$l + 1.125}]
            set x [expr {$x + $half}]
            mirror_stack $name $x $w $l $drain $gate $mid
        }
        set x [expr {$x + $half}]
    }
    set xend $x

    # rings joined into one vdd rail
    rect metal1 -2 -3.77 [expr {$xend - 0.6}] -3.415

    # tracks
    dict for {net y} $mirror_track {
        rect metal3 -2 [expr {$y-0.3}] $xend [expr {$y+0.3}]
    }
    foreach y $shields {
        rect metal3 -2 [expr {$y-0.3}] $xend [expr {$y+0.3}]
    }

    # OUT gate cap: 8 fingers, turned over so that its gates face the tracks
    set yrow 38
    set l 20
    set nf 8
    set wf 5.0
    set pitch [expr {$l + 0.29}]
    set xco [expr {$nf * $pitch / 2.0 + 1.0}]
    place co sky130_fd_pr__pfet_01v8_lvt $xco $yrow -orient 180 w $wf l $l nf $nf topc 1 botc 0 viagb 100
    set ygate [expr {$yrow - (-0.18 + $wf/2.0 + 0.32)}]
    set ycol [expr {$yrow - (-0.18 - $wf/2.0)}]
    set yring [expr {$ycol + 0.475}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$xco + ($k - $nf/2.0) * $pitch}]
        rect metal1 [expr {$xk-0.115}] $ycol [expr {$xk+0.115}] $yring
    }
    rect metal1 [expr {$xco - $nf*$pitch/2.0 + 0.3}] [expr {$ygate-0.115}] [expr {$xco + $nf*$pitch/2.0 - 0.3}] [expr {$ygate+0.115}]
    via1 $xco $ygate
    rect metal2 [expr {$xco-0.16}] [dict get $mirror_track og] [expr {$xco+0.16}] $ygate
    via2 $xco [dict get $mirror_track og]

    # its ring on the vdd rail through a metal2 riser at the left end
    set xvdd -1.5
    rect metal1 $xvdd [expr {$yring - 0.16}] [expr {$xco - 5}] [expr {$yring + 0.16}]
    via1 $xvdd [expr {$yring}]
    via1 $xvdd -3.6
    rect metal2 [expr {$xvdd-0.16}] -3.6 [expr {$xvdd+0.16}] $yring
    foreach y $shields { via2 $xvdd $y }

    # 100 kOhm filter, four bars turned flat and snaked
    set xro [expr {$xco + $nf*$pitch/2.0 + 33}]
    place ro sky130_fd_pr__res_high_po_0p69 $xro $yrow -orient 90 w 0.69 l 53.125 nx 4 viagb 100
    set xin [expr {$xro - 27.5625}]
    set xout [expr {$xro + 27.5625}]
    rect metal1 [expr {$xout-1.0}] [expr {$yrow+0.585}] [expr {$xout+1.0}] [expr {$yrow+1.755}]
    rect metal1 [expr {$xin-1.0}] [expr {$yrow-0.585}] [expr {$xin+1.0}] [expr {$yrow+0.585}]
    rect metal1 [expr {$xout-1.0}] [expr {$yrow-1.755}] [expr {$xout+1.0}] [expr {$yrow-0.585}]
    set xog [expr {$xin - 0.65}]
    set xgt [expr {$xin + 0.65}]
    via1 $xog [expr {$yrow+1.755}]
    rect metal2 [expr {$xog-0.16}] [dict get $mirror_track og] [expr {$xog+0.16}] [expr {$yrow+1.755}]
    via2 $xog [dict get $mirror_track og]
    via1 $xgt [expr {$yrow-1.755}]
    rect metal2 [expr {$xgt-0.16}] [dict get $mirror_track gate] [expr {$xgt+0.16}] [expr {$yrow-1.755}]
    via2 $xgt [dict get $mirror_track gate]

    # ring of the filter to vss
    set xvss [expr {$xro - 29.225}]
    via1 $xvss $yrow
    via2 $xvss $yrow
    pin vss metal3 [expr {$xvss - 1}] [expr {$yrow - 1}] [expr {$xvss + 1}] [expr {$yrow + 1}]

    # ports
    foreach net {gate va vb vref vc} {
        set y [dict get $mirror_track $net]
        box -2 [expr {$y-0.3}] -1 [expr {$y+0.3}]
        label $net c metal3
        port make
    }
    via2 $xvdd 4
    rect metal2 [expr {$xvdd-0.16}] 3.6 [expr {$xvdd+0.16}] 4.4
    pin vdd metal3 [expr {$xvdd-1}] 3.4 [expr {$xvdd+1}] 4.6
}

# op-amp

# wires with ends on via centres
proc opamp_h {layer y x1 x2 {w 0.5}} {
    set e [expr {$layer eq "metal2" ? 0.16 : 0.2}]
    rect $layer [expr {min($x1, $x2) - $e}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2) + $e}] [expr {$y + $w / 2.0}]
}
proc opamp_v {layer x y1 y2 {w 0.5}} {
    set e [expr {$layer eq "metal2" ? 0.16 : 0.2}]
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2) - $e}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2) + $e}]
}

# contacts with their own metal landings
proc opamp_v1 {x y} {
    set x [grid $x]
    set y [grid $y]
    via1 $x $y
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    }
}
proc opamp_v2 {x y} {
    set x [grid $x]
    set y [grid $y]
    via2 $x $y
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.23}] [expr {$x + 0.185}] [expr {$y + 0.23}]
    rect metal3 [expr {$x - 0.215}] [expr {$y - 0.215}] [expr {$x + 0.215}] [expr {$y + 0.215}]
}
proc opamp_v12 {x y} { opamp_v1 $x $y; opamp_v2 $x $y }

# metal3 riser landing on metal2 at every listed y
proc opamp_riser {x ys} {
    opamp_v metal3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach y $ys { opamp_v2 $x $y }
}

# generator fets take w per finger, fingers at a pitch of l + 0.29
proc opamp_fet {name type x y w l nf} {
    place $name sky130_fd_pr__$type [grid $x] [grid $y] w $w l $l nf $nf guard 0
}
proc opamp_col {x l nf k} { expr {$x + ($k - $nf / 2.0) * ($l + 0.29)} }
proc opamp_half {l nf} { expr {$nf * ($l + 0.29) / 2.0 + 0.145} }
proc opamp_goff {type} { expr {[string match p* $type] ? 0.205 : 0.16} }

# tap every source and drain column whose net has a bus
proc opamp_taps {x l nf even odd buses} {
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $odd : $even}]
        if {[dict exists $buses $net]} {
            opamp_v1 [opamp_col $x $l $nf $k] [dict get $buses $net]
        }
    }
}

# join the gate strips on one side (1 top, -1 bottom), return the via row
proc opamp_bar {type x1 x2 y wf side} {
    set e [expr {$y + $side * ($wf / 2.0 + [opamp_goff $type])}]
    rect metal1 $x1 $e $x2 [expr {$e + $side * 0.5}]
    expr {$e + $side * 0.34}
}

# short gate, source and drain of a dummy under one plate
proc opamp_dummy {type x y l nf wf} {
    set h [expr {$wf / 2.0 + [opamp_goff $type] + 0.23}]
    rect metal1 [expr {[opamp_col $x $l $nf 0] - 0.115}] [expr {$y - $h}] \
        [expr {[opamp_col $x $l $nf $nf] + 0.115}] [expr {$y + $h}]
}

# paint a straight tap, contacts stopping short of the ends as in the generator
proc opamp_tap {diff x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    if {$x2 - $x1 > $y2 - $y1} {
        set cut [list [expr {$x1 + 0.48}] $y1 [expr {$x2 - 0.48}] $y2]
    } else {
        set cut [list $x1 [expr {$y1 + 0.48}] $x2 [expr {$y2 - 0.48}]]
    }
    rect ${diff}cont {*}$cut
    rect viali {*}$cut
}

# paint a tap ring by its outer edges, p on the substrate or n with its well
proc opamp_ring {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    opamp_tap $diff $x1 $y1 $x2 [expr {$y1 + 0.17}]
    opamp_tap $diff $x1 [expr {$y2 - 0.17}] $x2 $y2
    opamp_tap $diff $x1 $y1 [expr {$x1 + 0.17}] $y2
    opamp_tap $diff [expr {$x2 - 0.17}] $y1 $x2 $y2
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
    }
}

# place a switch with its pins on via1 pads, return {left right gate}
proc opamp_switch {name type x y w} {
    opamp_fet $name $type $x $y $w 0.15 1
    rect metal1 [expr {$x - 1.3}] [expr {$y - 0.16}] [expr {$x - 0.105}] [expr {$y + 0.16}]
    rect metal1 [expr {$x + 0.105}] [expr {$y - 0.16}] [expr {$x + 1.3}] [expr {$y + 0.16}]
    set g [expr {$y + $w / 2.0 + [opamp_goff $type]}]
    rect metal1 [expr {$x - 0.145}] $g [expr {$x + 0.145}] [expr {$g + 0.9}]

    # The unused lower gate contact is below the metal1 minimum area on its own.
    rect metal1 [expr {$x - 0.145}] [expr {2 * $y - $g - 0.45}] [expr {$x + 0.145}] [expr {2 * $y - $g}]

    set pins [list [expr {$x - 1.14}] [expr {$x + 1.14}] [expr {$g + 0.74}]]
    opamp_v1 [lindex $pins 0] $y
    opamp_v1 [lindex $pins 1] $y
    opamp_v1 $x [lindex $pins 2]
    return $pins
}

# four switches in a row about the centre, their pins left to right
proc opamp_quad {names type xc y} {
    set pins {}
    foreach name $names dx {-4.8 -1.6 1.6 4.8} {
        lappend pins [opamp_switch $name $type [expr {$xc + $dx}] $y 1]
    }
    return $pins
}

# high-resistance poly bars, their centres and head centres
proc opamp_res {name kind x y l nx} {
    place $name sky130_fd_pr__res_high_po_$kind [grid $x] [grid $y] l $l nx $nx guard 0
}
proc opamp_rbar {x w nx i} { expr {$x + ($i - ($nx - 1) / 2.0) * ($w + 0.48)} }
proc opamp_rhead {y l side} { expr {$y + $side * ($l / 2.0 + 1.0)} }

proc opamp_cap {name x y w} {
    place $name sky130_fd_pr__cap_mim_m3_1 [grid $x] [grid $y] w $w l $w
}

# outer columns of the A and B halves of an A B B A row
proc opamp_span {centres l nf} {
    list [opamp_col [lindex $centres 0] $l $nf 0] [opamp_col [lindex $centres 3] $l $nf $nf] \
        [opamp_col [lindex $centres 1] $l $nf 0] [opamp_col [lindex $centres 2] $l $nf $nf]
}

# a shorted dummy at each end of an A B B A row, its plate run out to the ring
proc opamp_end_dummies {prefix type xc y l nf nfd pitch} {
    set xd [expr {2.5 * $pitch - [opamp_half $l $nf] + [opamp_half $l $nfd]}]
    foreach s {-1 1} {
        set x [expr {$xc + $s * $xd}]
        opamp_fet ${prefix}_dummy[expr {$s > 0}] $type $x $y 6 $l $nfd
        opamp_dummy $type $x $y $l $nfd 6
        rect metal1 [expr {$x + $s * ([opamp_half $l $nfd] - 0.03)}] [expr {$y - 0.5}] \
            [expr {$xc + $s * 118.0}] [expr {$y + 0.5}]
    }
}

# paint a 2.5 um port pad on metal3
proc opamp_pad {name x y} {
    pin $name metal3 [grid [expr {$x - 1.25}]] [grid [expr {$y - 1.25}]] \
        [grid [expr {$x + 1.25}]] [grid [expr {$y + 1.25}]]
}

proc draw_opamp {} {
    load ref_opamp -force
    units microns
    snap internal

    # set the floorplan, caps at the bottom and the tail source on top
    set W 265.0
    set H 120.0
    set xc 121.0
    set pitch 51.8
    set rx1 [expr {$xc - 118.2}]
    set rx2 [expr {$xc + 118.2}]
    set ycap 14.05
    set yM2 31.9
    set yL 39.0
    set yMN 47.4
    set yI 55.0
    set yP 64.6
    set yt2 71.41
    set yt1 113.25
    set ypad 116.45
    set yswap 69.3
    set yswapb 70.1
    set xrz [expr {$rx2 + 6.495}]
    set xrn [expr {$xrz + 8.805}]
    set xr2d [expr {$xrn + 4.5}]
    set xpad [expr {$xr2d + 3.25}]
    set centres [list [expr {$xc - 1.5 * $pitch}] [expr {$xc - 0.5 * $pitch}] \
        [expr {$xc + 0.5 * $pitch}] [expr {$xc + 1.5 * $pitch}]]

    # draw the vss guard ring, its implant flush with the cell edge
    opamp_ring p 0.125 0.125 [expr {$W - 0.125}] [expr {$H - 0.125}]

    # place the pair A B B A in halves of nf 8, dummies and well on the tail
    set t pfet_01v8_lvt
    set pair [dict create s1 [expr {$yP + 2.1}] s2 [expr {$yP + 0.7}] d2 [expr {$yP - 0.7}] d1 [expr {$yP - 2.1}]]
    set yg1 [expr {$yP - 3.545}]
    set yg2 [expr {$yP - 4.6}]
    set i 0
    foreach x $centres side {1 2 2 1} {
        opamp_fet mp${side}_[incr i] $t $x $yP 6 6 8
        opamp_taps $x 6 8 s$side d$side $pair
        set yv [opamp_bar $t [expr {[opamp_col $x 6 8 0] + 0.165}] [expr {[opamp_col $x 6 8 8] - 0.165}] $yP 6 -1]
        if {$side == 1} {
            foreach k {1 4 7} { opamp_v1 [opamp_col $x 6 8 $k] $yv }
        } else {
            rect metal1 [expr {$x - 0.2}] [expr {$yP - 3.705}] [expr {$x + 0.2}] [expr {$yg2 - 0.2}]
            opamp_v1 $x $yg2
        }
    }
    opamp_end_dummies mp $t $xc $yP 6 8 2 $pitch
    lassign [opamp_span $centres 6 8] a1 a2 b1 b2
    opamp_h metal2 [dict get $pair s1] $a1 $xpad
    opamp_h metal2 [dict get $pair d1] $a1 $a2
    opamp_h metal2 [dict get $pair s2] $b1 $xpad
    opamp_h metal2 [dict get $pair d2] $b1 $b2
    opamp_h metal2 $yg1 $a1 $a2
    opamp_h metal2 $yg2 $b1 $b2
    opamp_ring n $rx1 [expr {$yP - 5.35}] $rx2 [expr {$yP + 3.935}]

    # place the load on the pair centres, dummies on vss
    set t nfet_01v8_lvt
    set load [dict create d1 [expr {$yMN + 2.1}] d2 [expr {$yMN + 0.7}] n1 [expr {$yMN - 0.7}] n2 [expr {$yMN - 2.1}]]
    set i 0
    foreach x $centres side {1 2 2 1} {
        opamp_fet mn${side}_[incr i] $t $x $yMN 6 12 4
        opamp_taps $x 12 4 n$side d$side $load
    }
    lassign [opamp_span $centres 12 4] a1 a2 b1 b2
    set yng [opamp_bar $t [expr {$a1 + 0.165}] [expr {$a2 - 0.165}] $yMN 6 -1]
    opamp_end_dummies mn $t $xc $yMN 12 4 1 $pitch
    opamp_h metal2 [dict get $load d1] $a1 $a2
    opamp_h metal2 [dict get $load d2] $b1 $b2
    opamp_h metal2 [dict get $load n1] $a1 [opamp_rbar $xrn 1.41 2 0]
    opamp_h metal2 [dict get $load n2] $b1 [opamp_rbar $xrn 1.41 2 1]
    opamp_ring p $rx1 [expr {$yMN - 4.16}] $rx2 [expr {$yMN + 3.89}]

    # drop the pair drains onto the load at every piece centre
    foreach x $centres side {1 2 2 1} {
        opamp_riser $x [list [dict get $pair d$side] [dict get $load d$side]]
    }

    # Split the second stage into 5.12 and 5.13 um fingers, because the kit grid has no 5.125.
    set xl [expr {$xc - [opamp_half 12 8] - 0.5}]
    set xr [expr {$xc + [opamp_half 12 8] + 0.5}]
    opamp_fet m2_1 $t $xl $yM2 5.12 12 8
    opamp_fet m2_2 $t $xr $yM2 5.13 12 8
    set stage [dict create out [expr {$yM2 + 1.2}] n3 [expr {$yM2 - 1.2}]]
    opamp_taps $xl 12 8 n3 out $stage
    opamp_taps $xr 12 8 n3 out $stage
    set x1 [opamp_col $xl 12 8 0]
    set x2 [opamp_col $xr 12 8 8]
    set yx [opamp_bar $t [expr {$x1 + 0.165}] [expr {$x2 - 0.165}] [expr {$yM2 + 0.005}] 5.12 1]
    opamp_h metal2 [dict get $stage out] $x1 $xpad 0.6
    opamp_h metal2 [dict get $stage n3] $x1 $xr2d 0.6
    opamp_ring p $rx1 [expr {$yM2 - 3.46}] $rx2 [expr {$yM2 + 3.73}]

    # place the input swap, mirrored about the centre
    set t nfet_01v8
    lassign [opamp_quad {msi2 msi1 msi3 msi4} $t $xc $yI] p2 p1 p3 p4
    opamp_h metal2 $yI [lindex $p2 1] [lindex $p1 0] 0.38
    opamp_h metal2 $yI [lindex $p3 1] [lindex $p4 0] 0.38
    opamp_riser [expr {$xc - 3.2}] [list $yI $yg1]
    opamp_riser [expr {$xc + 3.2}] [list $yI $yg2]
    set yinp [expr {$yI - 2.0}]
    set yinn [expr {$yI - 3.0}]
    foreach x [list [lindex $p2 0] [lindex $p3 0]] { opamp_riser $x [list $yI $yinp] }
    foreach x [list [lindex $p1 1] [lindex $p4 1]] { opamp_riser $x [list $yI $yinn] }
    foreach p [list $p2 $p4] { opamp_riser [expr {[lindex $p 0] + 1.14}] [list [lindex $p 2] [expr {$yI + 2.5}]] }
    foreach p [list $p1 $p3] { opamp_riser [expr {[lindex $p 0] + 1.14}] [list [lindex $p 2] [expr {$yI + 3.5}]] }
    opamp_h metal2 [expr {$yI + 2.5}] [expr {$xc - 7.0}] [expr {$xc + 4.8}] 0.4
    opamp_h metal2 [expr {$yI + 3.5}] [expr {$xc - 1.6}] [expr {$xc + 7.0}] 0.4

    # route the inputs to pads on the left edge
    opamp_h metal2 $yinp 3.75 [lindex $p3 0] 0.4
    opamp_h metal2 $yinn 3.75 [lindex $p4 1] 0.4
    opamp_v metal2 3.75 $yinn 49.6 0.4
    opamp_v2 3.75 $yinp
    opamp_pad inp 3.75 [expr {$yinp + 0.25}]
    opamp_v2 3.75 49.6
    opamp_pad inn 3.75 49.6

    # place the load swap and output select
    lassign [opamp_quad {mso2 msl1 msl2 mso1} $t $xc $yL] p2 p1 p3 p4
    opamp_h metal2 $yL [lindex $p2 1] [lindex $p1 0] 0.38
    opamp_h metal2 $yL [lindex $p1 1] [lindex $p3 0] 0.38
    opamp_h metal2 $yL [lindex $p3 1] [lindex $p4 0] 0.38
    opamp_riser [expr {$xc - 3.2}] [list $yL [dict get $load d1]]
    opamp_riser [expr {$xc + 3.2}] [list $yL [dict get $load d2]]
    opamp_riser $xc [list [expr {$yL - 2.0}] $yL $yng]
    opamp_v1 $xc $yng
    foreach x [list [lindex $p2 0] [lindex $p4 1]] {
        opamp_riser $x [list $yL $yx]
        opamp_v1 $x $yx
    }
    foreach p [list $p2 $p3] { opamp_riser [expr {[lindex $p 0] + 1.14}] [list [lindex $p 2] [expr {$yL + 2.5}]] }
    foreach p [list $p1 $p4] { opamp_riser [expr {[lindex $p 0] + 1.14}] [list [lindex $p 2] [expr {$yL + 3.5}]] }
    opamp_h metal2 [expr {$yL + 2.5}] [expr {$xc - 7.0}] [expr {$xc + 1.6}] 0.4
    opamp_h metal2 [expr {$yL + 3.5}] [expr {$xc - 1.6}] [expr {$xc + 7.0}] 0.4

    # run swap and swapb down the centre line
    opamp_riser [expr {$xc - 7.0}] [list $yswap [expr {$yI + 2.5}] [expr {$yL + 2.5}]]
    opamp_riser [expr {$xc + 7.0}] [list $yswapb [expr {$yI + 3.5}] [expr {$yL + 3.5}]]

    # place CX and CC side by side, same orientation, top plates joined on metal4
    # The generator puts the bottom-plate contact on the right, so each plate sits 0.73 um off its top plate.
    set wcx 24.88
    set wcc 24.0
    set x0 3.3
    set caps {}
    # the metal4 bars run 1.35 um above the larger plate, clear of the MIM for the via3
    set ybar [expr {$ycap + max($wcx, $wcc) / 2.0 + 1.35}]
    foreach name {cx cc} w [list $wcx $wcc] {
        set hx [expr {$w / 2.0 + 0.93}]
        set x [expr {$x0 + $hx}]
        set tops {}
        for {set k 1} {$k <= 4} {incr k} {
            opamp_cap ${name}_$k $x $ycap $w
            set xt [expr {$x - 0.73}]
            rect metal4 [expr {$xt - 2.0}] [expr {$ycap + $w / 2.0 - 0.6}] [expr {$xt + 2.0}] [expr {$ybar + 0.4}]
            if {$k < 4} {
                rect metal3 [expr {$x + $hx - 0.1}] [expr {$ycap - 5.0}] [expr {$x + $hx + 1.3}] [expr {$ycap + 5.0}]
            }
            lappend tops $xt
            set x [expr {$x + 2 * $hx + 1.2}]
        }
        set x0 [expr {$x - $hx}]
        dict set caps $name $tops
    }
    set cx [dict get $caps cx]
    set cc [dict get $caps cc]
    rect metal4 1.1 [expr {$ybar - 0.4}] [expr {[lindex $cx 3] + 2.0}] [expr {$ybar + 0.4}]
    rect metal4 [expr {[lindex $cc 0] - 2.0}] [expr {$ybar - 0.4}] [expr {[lindex $cc 3] + 2.0}] [expr {$ybar + 0.4}]

    # The via3 sits 1.34 um clear of the MIM, as capm.11 asks of unrelated metal3.
    via3 160.0 $ybar
    opamp_v metal3 160.0 $ybar [dict get $stage out]
    opamp_v2 160.0 [dict get $stage out]

    # Land ng on the CX bottom plate directly, because a via2 there would crowd the MIM.
    opamp_h metal2 [expr {$yL - 2.0}] 100.0 $xc 0.4
    opamp_v2 100.0 [expr {$yL - 2.0}]
    rect metal3 99.75 [expr {$ycap + 11.9}] 100.25 [expr {$yL - 2.0}]

    # place the zero resistor, 10 bars in series from cz to x, both ends low
    set nrz 10
    set lrz 48
    set yrz 29.1
    opamp_res rz 0p69 $xrz $yrz $lrz $nrz
    set top [opamp_rhead $yrz $lrz 1]
    set bot [opamp_rhead $yrz $lrz -1]

    # run cz from the last CC plate to the zero resistor's lower head
    rect metal3 [expr {[lindex $cc 3] + 5.0}] [expr {$bot - 0.3}] [opamp_rbar $xrz 0.69 $nrz 0] [expr {$bot + 0.3}]
    for {set k 0} {$k < $nrz - 1} {incr k} {
        set yh [expr {$k % 2 ? $bot : $top}]
        rect metal1 [opamp_rbar $xrz 0.69 $nrz $k] [expr {$yh - 0.5}] [opamp_rbar $xrz 0.69 $nrz [expr {$k + 1}]] [expr {$yh + 0.5}]
    }
    opamp_v12 [opamp_rbar $xrz 0.69 $nrz 0] $bot
    set xz [opamp_rbar $xrz 0.69 $nrz [expr {$nrz - 1}]]
    opamp_v1 $xz $bot
    opamp_riser $xz [list $bot $yx]
    opamp_h metal2 $yx [expr {$x2 - 0.5}] $xz 0.4
    opamp_v1 [expr {$x2 - 0.5}] $yx

    # place the load and second-stage degeneration, vss ends on the ring below
    set yrn 39.35
    set yr2d 24.55
    opamp_res rn 1p41 $xrn $yrn 70.5 2
    opamp_res r2d 1p41 $xr2d $yr2d 40.9 1
    set ends [list [opamp_rbar $xrn 1.41 2 0] [opamp_rbar $xrn 1.41 2 1] $xr2d]
    foreach x $ends {
        rect metal1 [expr {$x - 0.5}] 0.1 [expr {$x + 0.5}] [opamp_rhead $yrn 70.5 -1]
    }
    set yh [opamp_rhead $yrn 70.5 1]
    foreach x [lrange $ends 0 1] net {n1 n2} {
        opamp_v1 $x $yh
        opamp_riser $x [list $yh [dict get $load $net]]
    }
    set yh [opamp_rhead $yr2d 40.9 1]
    opamp_v1 $xr2d $yh
    opamp_riser $xr2d [list $yh [dict get $stage n3]]

    # place the source resistors, s1 and s2 below, tail above
    set yrs 65.8
    opamp_res rs 1p41 $xrz $yrs 12.5 2
    foreach k {0 1} net {s1 s2} {
        set x [opamp_rbar $xrz 1.41 2 $k]
        set yh [opamp_rhead $yrs 12.5 -1]
        opamp_v1 $x $yh
        opamp_riser $x [list $yh [dict get $pair $net]]
    }
    set yh [opamp_rhead $yrs 12.5 1]
    rect metal1 [opamp_rbar $xrz 1.41 2 0] [expr {$yh - 0.5}] [opamp_rbar $xrz 1.41 2 1] [expr {$yh + 0.5}]
    opamp_v1 $xrz $yh
    opamp_riser $xrz [list $yh [expr {$yt2 + 8.0}]]

    # place the tail source and its mirror in two rows around an n-tap strip
    set t pfet_01v8_lvt
    set xmt2 [expr {$rx2 - 0.77 - [opamp_half 12 5]}]
    set xmb4 [expr {$xmt2 - [opamp_half 12 5] - 1.0 - [opamp_half 12 3]}]
    set xmt1 [expr {$xmb4 - [opamp_half 12 3] - 1.0 - [opamp_half 12 5]}]
    set xmb1 [expr {$xmt1 - [opamp_half 12 5] - 1.0 - [opamp_half 20 1]}]
    set upper [dict create vdd [expr {$yt1 - 3.0}] nbias [expr {$yt1 - 5.5}] tail [expr {$yt1 - 8.0}] tbias [expr {$yt1 - 12.5}]]
    set lower [dict create vdd [expr {$yt2 + 3.0}] tail [expr {$yt2 + 8.0}] tbias [expr {$yt2 + 12.5}]]
    opamp_fet mb1 $t $xmb1 [expr {$yt1 - 3.6}] 7.2 20 1
    opamp_taps $xmb1 20 1 vdd nbias $upper
    set i 0
    foreach x [list $xmt1 $xmt2] {
        opamp_fet mt_[incr i] $t $x [expr {$yt1 - 7.5}] 15 12 5
        opamp_taps $x 12 5 vdd tail $upper
        opamp_fet mt_[incr i] $t $x [expr {$yt2 + 7.5}] 15 12 5
        opamp_taps $x 12 5 vdd tail $lower
    }
    opamp_fet mb4_1 $t $xmb4 [expr {$yt1 - 10.0}] 20 12 3
    opamp_taps $xmb4 12 3 vdd tbias $upper
    opamp_fet mb4_2 $t $xmb4 [expr {$yt2 + 10.0}] 20 12 3
    opamp_taps $xmb4 12 3 vdd tbias $lower
    set g1 [expr {[opamp_col $xmt1 12 5 0] + 0.165}]
    set g2 [expr {[opamp_col $xmt2 12 5 5] - 0.165}]
    rect metal1 $g1 [expr {$yt1 + 0.205}] $g2 [expr {$yt1 + 0.705}]
    rect metal1 $g1 [expr {$yt2 - 0.705}] $g2 [expr {$yt2 - 0.205}]
    set yup [expr {$yt1 + 0.545}]
    set ydn [expr {$yt2 - 0.545}]
    opamp_h metal2 [dict get $upper vdd] [opamp_col $xmb1 20 1 0] [opamp_col $xmt2 12 5 4] 0.8
    opamp_h metal2 [dict get $upper tail] [opamp_col $xmt1 12 5 1] [opamp_col $xmt2 12 5 5] 0.8
    opamp_h metal2 [dict get $lower vdd] [opamp_col $xmt1 12 5 0] [opamp_col $xmt2 12 5 4] 0.8
    opamp_h metal2 [dict get $lower tail] [opamp_col $xmt1 12 5 1] $xrz 0.8
    opamp_h metal2 [dict get $lower tbias] [opamp_col $xmb4 12 3 1] [opamp_col $xmb4 12 3 3] 0.8
    opamp_riser $xmb4 [list $ydn [dict get $lower tbias] [dict get $upper tbias] $yup]
    foreach y [list $ydn $yup] { opamp_v1 $xmb4 $y }

    # The mid strip keeps every p-diffusion within the 15 um of LU.3 from an n-tap.
    set xw [expr {$xmb1 - [opamp_half 20 1] - 0.77}]
    set ytop [expr {$yt1 + 1.12}]
    set ymid [expr {($yt1 + $yt2) / 2.0}]
    opamp_ring n $xw [expr {$yt2 - 1.205}] $rx2 [expr {$ytop + 0.085}]
    opamp_tap nsubdiff $xw [expr {$ymid - 0.085}] $rx2 [expr {$ymid + 0.085}]
    foreach x {90.0 190.0} {
        opamp_riser $x [list [dict get $lower vdd] $ymid [dict get $upper vdd] $ytop]
        foreach y [list $ymid $ytop] { opamp_v1 $x $y }
    }
    set ytail [expr {$yP + 3.85}]
    foreach x {120.0 220.0} {
        opamp_riser $x [list $ytail [dict get $lower tail] [dict get $upper tail]]
        opamp_v1 $x $ytail
    }

    # bring the bias gate up to its pad
    rect metal1 [expr {[opamp_col $xmb1 20 1 0] + 0.165}] [expr {$yt1 + 0.205}] \
        [expr {[opamp_col $xmb1 20 1 1] - 0.165}] [expr {$yt1 + 0.705}]
    opamp_v1 $xmb1 $yup
    opamp_riser $xmb1 [list $yup $ypad]
    opamp_pad bias $xmb1 $ypad

    # run vdd over the well ring
    opamp_h metal2 $ytop 1.5 [expr {$rx2 - 0.1}] 0.4
    for {set x 60.0} {$x < $rx2} {set x [expr {$x + 20.0}]} { opamp_v1 $x $ytop }
    opamp_riser 151.25 [list $ytop $ypad]
    opamp_pad vdd 151.25 $ypad

    # place RX, 5 bars of 30 um in series from vdd above to cxt below
    set xrx 45.0
    set yrx 93.0
    set lrx 30
    opamp_res rx 0p69 $xrx $yrx $lrx 5
    set top [opamp_rhead $yrx $lrx 1]
    set bot [opamp_rhead $yrx $lrx -1]
    for {set k 0} {$k < 4} {incr k} {
        set yh [expr {$k % 2 ? $top : $bot}]
        rect metal1 [opamp_rbar $xrx 0.69 5 $k] [expr {$yh - 0.5}] [opamp_rbar $xrx 0.69 5 [expr {$k + 1}]] [expr {$yh + 0.5}]
    }
    set xv [opamp_rbar $xrx 0.69 5 0]
    opamp_v metal1 $xv $top $ytop 0.4
    opamp_v1 $xv $ytop

    # run cxt from the last bar down the left edge to the CX top plates
    set ycxt 71.3
    set xc5 [opamp_rbar $xrx 0.69 5 4]
    opamp_v metal1 $xc5 $ycxt $bot 0.4
    opamp_v1 $xc5 $ycxt
    opamp_h metal2 $ycxt 1.5 $xc5 0.4
    via3 1.5 $ybar
    opamp_v metal3 1.5 $ybar $ycxt 1.0
    opamp_v2 1.5 $ycxt

    # place the tail bias chain, diode MB2 and copy MB3 degenerated like the load
    set t nfet_01v8
    set xrb 5.0
    set yrb 93.0
    set xmb3 12.5
    set xmb2 23.0
    opamp_res rb 0p69 $xrb $yrb 34.5 2
    set ylo [opamp_rhead $yrb 34.5 -1]
    set yhi [opamp_rhead $yrb 34.5 1]
    opamp_fet mb3 $t $xmb3 $ylo 2 8 1
    opamp_fet mb2 $t $xmb2 $ylo 2 8 1
    set drain3 [opamp_col $xmb3 8 1 1]
    set drain2 [opamp_col $xmb2 8 1 1]
    set yv [opamp_bar $t [expr {[opamp_col $xmb3 8 1 0] + 0.165}] [expr {$drain2 - 0.165}] $ylo 2 1]
    rect metal1 [expr {$drain2 - 0.245}] [expr {$ylo + 0.85}] [expr {$drain2 + 0.115}] [expr {$yv + 0.16}]
    set xn [expr {$drain2 - 0.345}]
    opamp_v1 $xn $yv
    opamp_riser $xn [list $yv [dict get $upper nbias]]
    opamp_h metal2 [dict get $upper nbias] $xn [opamp_col $xmb1 20 1 1] 0.5
    opamp_v1 $drain3 [expr {$ylo + 0.5}]
    opamp_riser $drain3 [list [expr {$ylo + 0.5}] [dict get $upper tbias]]
    opamp_h metal2 [dict get $upper tbias] $drain3 [opamp_col $xmb4 12 3 3] 0.8
    rect metal1 [expr {[opamp_rbar $xrb 0.69 2 1] - 0.295}] [expr {$ylo - 0.2}] \
        [expr {[opamp_col $xmb3 8 1 0] + 0.115}] [expr {$ylo + 0.2}]
    opamp_v1 [opamp_rbar $xrb 0.69 2 0] [expr {$ylo - 0.4}]
    opamp_v1 [opamp_col $xmb2 8 1 0] [expr {$ylo - 0.4}]
    opamp_h metal2 [expr {$ylo - 0.4}] [opamp_rbar $xrb 0.69 2 0] [opamp_col $xmb2 8 1 0] 0.5
    rect metal1 [opamp_rbar $xrb 0.69 2 0] [expr {$yhi - 0.5}] [opamp_rbar $xrb 0.69 2 1] [expr {$yhi + 0.5}]
    rect metal1 [expr {$xrb - 0.4}] $yhi [expr {$xrb + 0.4}] 113.0

    # place the swap inverter, its pfet in a small vdd well
    set xi 32.0
    set p1 [opamp_switch mis1 pfet_01v8 $xi 92.0 1]
    set p2 [opamp_switch mis2 $t $xi 84.0 0.5]
    opamp_ring n [expr {$xi - 2.1}] 90.5 [expr {$xi + 2.1}] 94.17
    rect metal1 [expr {$xi + 1.3}] 91.84 [expr {$xi + 2.0}] 92.16
    rect metal1 [expr {$xi + 1.3}] 83.84 [expr {$xi + 4.2}] 84.16
    opamp_v metal2 [lindex $p1 0] 84.0 92.0 0.4
    opamp_riser [lindex $p1 0] [list 84.0 $yswapb]
    opamp_riser $xi [list $yswap [lindex $p2 2] [lindex $p1 2] $ypad]
    opamp_v12 [expr {$xi + 1.5}] 94.085
    opamp_riser [expr {$xi + 1.5}] [list 94.085 $ytop]
    opamp_h metal2 $yswap $xi [expr {$xc - 7.0}] 0.4
    opamp_h metal2 $yswapb [lindex $p1 0] [expr {$xc + 7.0}] 0.4
    opamp_pad swap $xi $ypad
    opamp_ring p 2.9 72.2 [expr {$xi + 4.3}] 113.1

    # tie the inner vss rings to the edge ring
    foreach y [list $yM2 $yMN 90.0] {
        rect metal1 0.1 [expr {$y - 0.2}] 3.07 [expr {$y + 0.2}]
    }
    opamp_v12 9.25 113.015
    opamp_riser 9.25 [list 113.015 $ypad]
    opamp_pad vss 9.25 $ypad

    # put the trim taps and the output on the right edge
    opamp_v2 $xpad [dict get $pair s1]
    opamp_pad s1 $xpad [dict get $pair s1]
    opamp_v metal2 $xpad [dict get $pair s2] 62.75 0.4
    opamp_v2 $xpad 62.75
    opamp_pad s2 $xpad 62.75
    opamp_v2 $xpad [dict get $stage out]
    opamp_pad out $xpad [dict get $stage out]
    return
}

# top level: blocks, channel tracks on metal5, drops on metal4

# find a port pad of a block, in the block's own coordinates
proc top_pad {cell port} {
    load $cell
    units microns
    box 0 0 0 0
    findlabel $port
    set found [box values]
    if {$found eq {0 0 0 0}} { error "top: no port $port in $cell" }
    return $found
}

# drop from a metal3 pad point to a channel track: via3, metal4 riser, via4
proc top_drop {x ypad ytrack {landing 1}} {
    global top_risers
    foreach {x0 y0 y1} $top_risers {
        if {abs($x - $x0) < 3.0 && [expr {min($ypad,$ytrack)}] < [expr {max($y0,$y1)}] && [expr {max($ypad,$ytrack)}] > [expr {min($y0,$y1)}]} {
            error "top: riser at $x crosses the one at $x0"
        }
    }
    lappend top_risers $x $ypad $ytrack
    if {$landing} { via3 $x $ypad }
    rect metal4 [expr {$x-0.8}] $ypad [expr {$x+0.8}] $ytrack
    via4 $x $ytrack
}

proc draw_core {} {
    global top_risers
    set top_risers {}

    # blocks, each drawn in its own cell
    draw_res
    draw_mirror
    draw_pnp
    draw_opamp

    # pads in block coordinates
    set res_pads [dict create]
    foreach port {va vb vc ve2 tapa tapb vref vss} { dict set res_pads $port [top_pad ref_res $port] }
    set mirror_pads [dict create]
    foreach port {va vb vc vref gate vdd vss} { dict set mirror_pads $port [top_pad ref_mirror $port] }
    set pnp_pads [dict create]
    foreach port {va vc ve2 vss} { dict set pnp_pads $port [top_pad ref_pnp $port] }
    set opamp_pads [dict create]
    foreach port {vss swap bias vdd inp inn s1 s2 out} { dict set opamp_pads $port [top_pad ref_opamp $port] }
    load ref_opamp
    select top cell
    set opamp_height [lindex [box values] 3]
    set opamp_width [lindex [box values] 2]

    load ref_core -force
    units microns
    snap internal

    # floorplan: the resistor row below, a channel, then mirror, PNPs and op-amp
    set res_at {0 0}
    set channel_y 166

    # Swap runs beside vss only. Beside drive and s1 its edges kicked the loop
    # through about 27 fF each and left VREF ringing at every swap.
    set nets {swap vss vdd va vb vc ve2 tapa tapb vref gate drive s1 s2}
    set track [dict create]
    set y $channel_y
    foreach net $nets {
        set width [expr {$net in {vss vdd} ? 3.0 : 1.6}]
        set y [expr {$y + $width / 2}]
        dict set track $net $y
        set y [expr {$y + $width / 2 + 1.8}]
    }
    set upper_y [expr {$y + 8}]
    set mirror_at [list 12 [expr {$upper_y + 4}]]

    box 0 0 0 0
    getcell ref_res child 0 0 parent {*}$res_at
    getcell ref_mirror child 0 0 parent {*}$mirror_at
    set pnp_at [list 424 [expr {$upper_y + 2}]]
    getcell ref_pnp child 0 0 parent {*}$pnp_at

    # op-amp upside down, so that its supply and bias pads face the channel
    set opamp_at [list 521 [expr {$upper_y + 1}]]
    getcell ref_opamp v child 0 $opamp_height parent {*}$opamp_at

    # drops from the resistor and PNP pads
    set ends [dict create]
    foreach {pads at} [list $res_pads $res_at $pnp_pads $pnp_at] {
        dict for {net pad} $pads {
            lassign $pad x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2 + [lindex $at 0]}]
            set yp [expr {($y1 + $y2) / 2 + [lindex $at 1]}]
            top_drop $x $yp [dict get $track $net]
            dict lappend ends $net $x
        }
    }

    # drops from the mirror tracks, at chosen points along them
    set taps [dict create va 100 vb 110 vc 120 vref 30 gate 40 vdd -1.5 vss 0]
    dict for {net pad} $mirror_pads {
        lassign $pad x1 y1 x2 y2
        set x [expr {[dict get $taps $net] + [lindex $mirror_at 0]}]
        if {$net eq "vss"} { set x [expr {($x1 + $x2) / 2 + [lindex $mirror_at 0]}] }
        set yp [expr {($y1 + $y2) / 2 + [lindex $mirror_at 1]}]
        top_drop $x $yp [dict get $track $net]
        dict lappend ends $net $x
    }

    # op-amp: pads facing the channel drop straight, side pads jog out first
    set opamp_net [dict create vss vss swap swap bias gate vdd vdd inp tapb inn tapa s1 s1 s2 s2 out drive]
    set left {}
    set right {}
    dict for {port pad} $opamp_pads {
        lassign $pad x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2 + [lindex $opamp_at 0]}]
        set yp [expr {[lindex $opamp_at 1] + $opamp_height - ($y1 + $y2) / 2}]
        set net [dict get $opamp_net $port]
        if {$x1 < 10 && $y1 < 100} {
            lappend left [list $yp $x $net]
        } elseif {$x2 > $opamp_width - 10} {
            lappend right [list $yp $x $net]
        } else {
            top_drop $x $yp [dict get $track $net]
            dict lappend ends $net $x
        }
    }

    # the lowest side pad takes the riser nearest the op-amp, so no jog crosses a riser
    foreach {side pads step} [list left $left -3.0 right $right 3.0] {
        set edge [expr {$side eq "left" ? [lindex $opamp_at 0] : [lindex $opamp_at 0] + $opamp_width}]
        set offset 0
        foreach pad [lsort -real -index 0 $pads] {
            lassign $pad yp x net
            set offset [expr {$offset + $step}]
            set xr [expr {$edge + $offset}]
            via3 $x $yp
            rect metal4 [expr {min($x,$xr) - 0.8}] [expr {$yp - 0.8}] [expr {max($x,$xr) + 0.8}] [expr {$yp + 0.8}]
            top_drop $xr $yp [dict get $track $net] 0
            dict lappend ends $net $xr
        }
    }

    # ports reach the left edge on their tracks, labelled there
    foreach net {vdd vss gate drive s1 s2 swap vref} {
        dict lappend ends $net 0.8
        set width [expr {$net in {vss vdd} ? 3.0 : 1.6}]
        set y [dict get $track $net]
        box 0 [expr {$y - $width/2}] 2 [expr {$y + $width/2}]
        label $net c metal5
        port make
    }

    # channel tracks between their outermost drops
    dict for {net xs} $ends {
        set width [expr {$net in {vss vdd} ? 3.0 : 1.6}]
        set y [dict get $track $net]
        rect metal5 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {$y - $width/2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] [expr {$y + $width/2}]
    }
}

# draw, then write the GDS that signoff reads
if {[catch {
    draw_core
    select top cell
    puts [format "ref_core: %.2f x %.2f um" [lindex [box values] 2] [lindex [box values] 3]]
    file mkdir build/layout
    gds write build/layout/ref_core.gds
} problem]} {
    puts stderr "ref_core: $problem"
    exit 1
}
quit -noprompt
