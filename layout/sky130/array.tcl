# capacitor array of madpas_dac2c: two common-centroid MIM plates wired on met3 between the rows

proc array_snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc array_box {x1 y1 x2 y2} {
    box [array_snap $x1]um [array_snap $y1]um [array_snap $x2]um [array_snap $y2]um
}

proc array_paint {layer rect} {
    array_box {*}$rect
    paint $layer
}

proc array_erase {layer rect} {
    array_box {*}$rect
    erase $layer
}

proc array_grow {rect d} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
}

proc array_mirror {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
}

# true when the two rectangles share area
proc array_overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# plate of the unit in a row and column (A is top_a, B is out)
proc array_net {row col} {
    set first [expr {($col % 4) == 0 || ($col % 4) == 3}]
    if {$row % 2} {set first [expr {!$first}]}
    return [expr {$first ? "top_a" : "out"}]
}

# p-tap ring stacked up to met2; the met3 band is painted with the plates
proc array_ring {outer width} {
    lassign $outer x1 y1 x2 y2
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        foreach {layer inset} {psubdiff 0.1 psubdiffcont 0.3 locali 0.2 mcon 0.3 metal1 0 via1 0.3 metal2 0.1 via2 0.3} {
            array_paint $layer [array_grow $side -$inset]
        }
    }
}

proc array_draw {} {
    global P
    foreach key {unit.w unit.l unit.count dummy.w} {
        if {![info exists P($key)]} {error "array: P($key) is not set"}
    }
    set W $P(unit.w)
    set L $P(unit.l)
    set count $P(unit.count)
    set Dw $P(dummy.w)
    if {(2 * $count) % 3 != 0 || ((2 * $count) / 3) % 4 != 0} {
        error "array: 2*unit.count/3 = [expr {2.0 * $count / 3}] columns is not a multiple of 4"
    }
    set rows 3
    set cols [expr {(2 * $count) / 3}]

    # pitch and clearances
    set gap 2.0
    set plate_inset 0.5
    set patch 1.0
    set stagger 1.5
    set dummy_inset 0.3
    set m3_margin 0.5
    set track_space 1.4
    set end_space 1.5
    set wire_clear 1.0
    set track 0.5
    set ring 1.0
    set ring_y 1.0
    set tie 0.4
    set exit_a {-2.6 -1.4}
    set shield {-0.4 0.4}
    set pads {{-20 -16} {16 20}}

    if {$W / 2.0 < $stagger + $patch / 2.0 + $plate_inset} {
        error "array: unit.w = $W leaves no room for the staggered contact patch"
    }

    # a channel holds one met3 track between the vss met3 of the rows on
    # either side; the track keeps more than the 1.34 um of capm.11 from
    # every MIM edge
    set track_off [expr {$m3_margin + $track_space}]
    set channel [expr {2 * $track_off + $track}]
    set pitch_x [expr {$W + $gap}]
    set pitch_y [expr {$L + $channel}]

    # vertical stack
    set run_y [expr {$ring_y + $ring + $wire_clear}]
    set dummy_y [expr {$run_y + $track + $wire_clear + 0.6}]
    set base [expr {$dummy_y + $Dw + $channel}]
    set top [expr {$base + $rows * $pitch_y - $channel}]
    set dummy_top [expr {$top + $channel}]
    set ring_top [expr {$dummy_top + $Dw + 0.6 + $ring}]

    # horizontal stack
    set x0 [expr {-$cols / 2.0 * $pitch_x + $gap / 2.0}]
    set dummy_x [expr {$x0 - $gap - $Dw}]
    set bus_x [expr {$dummy_x - $m3_margin - $wire_clear - $track}]
    set ring_x [expr {$bus_x - $wire_clear - $ring}]
    set outer [list $ring_x $ring_y [expr {-$ring_x}] $ring_top]

    # units, each with a contact patch and a met4 stub down to the track of
    # its own channel; top_a stubs sit left of the unit centre and out stubs
    # right of it, so that no met4 of one plate faces met4 of the other
    # within the 8 um side halo of the extraction
    set units {}
    set wires {}
    set patches {}
    set drops {}
    set capms {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set net [array_net $r $c]
            set x [expr {$x0 + $c * $pitch_x}]
            set y [expr {$base + $r * $pitch_y}]
            set capm [list $x $y [expr {$x + $W}] [expr {$y + $L}]]
            lappend units [list $net $capm]
            lappend capms $capm
            set up [expr {($net eq "top_a") == ($r % 2 == 0)}]
            set side [expr {$net eq "top_a" ? -1 : 1}]
            set xl [expr {$x + ($W - $patch) / 2.0 + $side * $stagger}]
            set xr [expr {$xl + $patch}]
            if {$up} {
                set py [expr {$y + $L - $plate_inset - $patch}]
                set ty [expr {$y + $L + $track_off}]
                set stub [list $xl $py $xr [expr {$ty + $track}]]
            } else {
                set py [expr {$y + $plate_inset}]
                set ty [expr {$y - $track_off - $track}]
                set stub [list $xl $ty $xr [expr {$py + $patch}]]
            }
            lappend patches [list $xl $py $xr [expr {$py + $patch}]]
            lappend wires [list $net metal4 $stub]
            lappend drops [list [expr {$xl + 0.1}] [expr {$ty + 0.05}] [expr {$xr - 0.1}] [expr {$ty + $track - 0.05}]]
        }
    }

    # channel tracks on met3, each from its own bus to the far edge of the
    # array, with a via at the bus
    set xe [expr {-$x0}]
    set bus_top [expr {$top + $track_off + $track}]
    set keepouts {}
    for {set k 0} {$k <= $rows} {incr k} {
        set ty [expr {$base + $k * $pitch_y - $channel + $track_off}]
        set rect [list $bus_x $ty $xe [expr {$ty + $track}]]
        set keepout [list [expr {$ring_x + $ring}] [expr {$ty - $track_space}] \
            [expr {$xe + $end_space}] [expr {$ty + $track + $track_space}]]
        set drop [list [expr {$bus_x + 0.05}] [expr {$ty + 0.05}] [expr {$bus_x + $track - 0.05}] [expr {$ty + $track - 0.05}]]
        if {$k % 2} {
            lappend wires [list top_a metal3 $rect]
            lappend keepouts $keepout
            lappend drops $drop
        } else {
            lappend wires [list out metal3 [array_mirror $rect]]
            lappend keepouts [array_mirror $keepout]
            lappend drops [array_mirror $drop]
        }
    }

    # buses, bottom runs and exits on met4 outside the dummy ring, out mirrors top_a
    set bus [list $bus_x $run_y [expr {$bus_x + $track}] $bus_top]
    set run [list $bus_x $run_y [lindex $exit_a 1] [expr {$run_y + $track}]]
    set exit [list [lindex $exit_a 0] 0 [lindex $exit_a 1] [expr {$run_y + $track}]]
    foreach rect [list $bus $run $exit] {
        lappend wires [list top_a metal4 $rect]
        lappend wires [list out metal4 [array_mirror $rect]]
    }

    # dummy ring
    set dummies {}
    set dummy_xr [expr {-$dummy_x - $Dw}]
    for {set c -1} {$c <= $cols} {incr c} {
        if {$c < 0} {
            set x $dummy_x
        } elseif {$c == $cols} {
            set x $dummy_xr
        } else {
            set x [expr {$x0 + $c * $pitch_x + ($W - $Dw) / 2.0}]
        }
        lappend dummies [list $x $dummy_y [expr {$x + $Dw}] [expr {$dummy_y + $Dw}]]
        lappend dummies [list $x $dummy_top [expr {$x + $Dw}] [expr {$dummy_top + $Dw}]]
    }
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$base + $r * $pitch_y + ($L - $Dw) / 2.0}]
        foreach x [list $dummy_x $dummy_xr] {
            lappend dummies [list $x $y [expr {$x + $Dw}] [expr {$y + $Dw}]]
        }
    }
    foreach dummy $dummies {
        foreach keepout $keepouts {
            if {[array_overlap [array_grow $dummy 0.3] $keepout]} {
                error "array: dummy $dummy meets a channel track"
            }
        }
    }

    # dummy top plates tied to the met3 around them: a stub towards the
    # axis in the dummy rows, one up and one down in the dummy columns so
    # that every channel end sees the same ties
    set ties {}
    set half [expr {$patch / 2.0}]
    foreach dummy $dummies {
        lassign $dummy dx1 dy1 dx2 dy2
        set cx [expr {($dx1 + $dx2) / 2.0}]
        set cy [expr {($dy1 + $dy2) / 2.0}]
        if {$dy1 == $dummy_y || $dy1 == $dummy_top} {
            set side [expr {$cx < 0 ? 1 : -1}]
            set edge [expr {$side > 0 ? $dx2 : $dx1}]
            set near [expr {$edge + $side * $patch}]
            set far [expr {$near + $side * $tie}]
            set end [expr {$far + $side * 0.05}]
            lappend ties \
                [list [expr {min($cx, $end)}] [expr {$cy - $half}] [expr {max($cx, $end)}] [expr {$cy + $half}]] \
                [list [expr {min($near, $far)}] [expr {$cy - $tie / 2.0}] [expr {max($near, $far)}] [expr {$cy + $tie / 2.0}]]
        } else {
            set near [expr {$dy2 + $patch}]
            lappend ties \
                [list [expr {$cx - $half}] $cy [expr {$cx + $half}] [expr {$near + $tie + 0.05}]] \
                [list [expr {$cx - $tie / 2.0}] $near [expr {$cx + $tie / 2.0}] [expr {$near + $tie}]]
            set near [expr {$dy1 - $patch}]
            lappend ties \
                [list [expr {$cx - $half}] [expr {$near - $tie - 0.05}] [expr {$cx + $half}] $cy] \
                [list [expr {$cx - $tie / 2.0}] [expr {$near - $tie}] [expr {$cx + $tie / 2.0}] $near]
        }
    }

    # met3: one vss plane over the rows, dummies and bus columns, opened
    # along each track; the bottom run keeps only the axis link and the pads
    array_paint metal3 [list $ring_x [expr {$dummy_y - $m3_margin}] [expr {-$ring_x}] $ring_top]
    foreach keepout $keepouts {
        array_erase metal3 $keepout
    }
    lassign $outer ox1 oy1 ox2 oy2
    set bands [list \
        [list $ox1 $oy1 $ox2 [expr {$oy1 + $ring}]] [list $ox1 [expr {$oy2 - $ring}] $ox2 $oy2] \
        [list $ox1 $oy1 [expr {$ox1 + $ring}] $oy2] [list [expr {$ox2 - $ring}] $oy1 $ox2 $oy2]]
    foreach band $bands {
        array_paint metal3 $band
    }
    lassign $shield sx1 sx2
    array_paint metal3 [list [expr {$sx1 - 0.2}] $ring_y [expr {$sx2 + 0.2}] [expr {$dummy_y - $m3_margin}]]
    foreach pad $pads {
        lassign $pad px1 px2
        if {$px1 < $ox1 || $px2 > $ox2} {error "array: vss pad $pad lies outside the ring"}
        array_paint metal3 [list $px1 0 $px2 [expr {$ring_y + $ring}]]
    }
    foreach wire $wires {
        lassign $wire net layer rect
        if {$layer eq "metal3"} {array_paint metal3 $rect}
    }

    foreach capm [concat $capms $dummies] {
        array_paint mimcap $capm
    }

    # axis shield between the exits, up past the bottom runs, with its own
    # vias to the met3 link below it
    set vias 0
    set shield_top [expr {$run_y + $track + $wire_clear}]
    array_paint metal4 [list $sx1 0 $sx2 $shield_top]
    for {set y [expr {$ring_y + $ring / 2.0}]} {$y < $shield_top - 0.5} {set y [expr {$y + 1.0}]} {
        array_paint via3 [list -0.2 [expr {$y - 0.2}] 0.2 [expr {$y + 0.2}]]
        incr vias
    }

    # plate wires, contacts and drops to the tracks
    foreach wire $wires {
        lassign $wire net layer rect
        if {$layer eq "metal4"} {array_paint metal4 $rect}
    }
    foreach patch_rect $patches {
        array_paint mimcc [array_grow $patch_rect -0.05]
    }
    foreach drop $drops {
        array_paint via3 $drop
    }

    # dummy ties
    foreach dummy $dummies {
        array_paint metal4 [array_grow $dummy -0.2]
    }
    foreach {stub via} $ties {
        array_paint metal4 $stub
        array_paint via3 $via
        incr vias
    }
    foreach dummy $dummies {
        array_paint mimcc [array_grow $dummy -$dummy_inset]
    }

    array_ring $outer $ring

    set snapped {}
    foreach v $outer {lappend snapped [array_snap $v]}
    set ::array_info [dict create \
        bbox [list [lindex $snapped 0] 0.000 [lindex $snapped 2] [lindex $snapped 3]] \
        ring $snapped \
        ring_width [array_snap $ring] \
        exits [dict create \
            top_a [list [array_snap [lindex $exit_a 0]] [array_snap [lindex $exit_a 1]]] \
            out [list [array_snap [expr {-[lindex $exit_a 1]}]] [array_snap [expr {-[lindex $exit_a 0]}]]] \
            shield [list [array_snap [lindex $shield 0]] [array_snap [lindex $shield 1]]]] \
        pads $pads \
        units [llength $units] \
        dummies [llength $dummies] \
        vias $vias]
    return $::array_info
}
