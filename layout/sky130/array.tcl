# capacitor array of madpas_dac2c: two common-centroid MIM plates inside a grounded met4 sheet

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

proc array_inside {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 >= $bx1 && $ay1 >= $by1 && $ax2 <= $bx2 && $ay2 <= $by2}]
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
    set dummy_inset 0.3
    set unit_clear 0.5
    set wire_clear 1.0
    set band 0.4
    set track 0.5
    set ring 1.0
    set ring_y 1.0
    set m3_margin 0.5
    set exit_a {-2.6 -1.4}
    set shield {-0.4 0.4}
    set pads {{-20 -16} {16 20}}

    # a channel holds one track with a grounded band on either side
    set track_off [expr {$unit_clear + $band + $wire_clear}]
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

    # units, each with a contact patch on the side of its own channel
    set units {}
    set wires {}
    set patches {}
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
            set xl [expr {$x + ($W - $patch) / 2.0}]
            set xr [expr {$xl + $patch}]
            if {$up} {
                set py [expr {$y + $L - $plate_inset - $patch}]
                set stub [list $xl $py $xr [expr {$y + $L + $track_off + $track / 2.0}]]
            } else {
                set py [expr {$y + $plate_inset}]
                set stub [list $xl [expr {$y - $track_off - $track / 2.0}] $xr [expr {$py + $patch}]]
            }
            lappend patches [list $xl $py $xr [expr {$py + $patch}]]
            lappend wires [list $net $stub]
        }
    }

    # channel tracks, each from its own bus to the far edge of the array
    set xe [expr {-$x0}]
    set bus_top [expr {$top + $track_off + $track}]
    for {set k 0} {$k <= $rows} {incr k} {
        set ty [expr {$base + $k * $pitch_y - $channel + $track_off}]
        set rect [list $bus_x $ty $xe [expr {$ty + $track}]]
        if {$k % 2} {
            lappend wires [list top_a $rect]
        } else {
            lappend wires [list out [array_mirror $rect]]
        }
    }

    # buses, bottom runs and exits, out mirrors top_a
    set bus [list $bus_x $run_y [expr {$bus_x + $track}] $bus_top]
    set run [list $bus_x $run_y [lindex $exit_a 1] [expr {$run_y + $track}]]
    set exit [list [lindex $exit_a 0] 0 [lindex $exit_a 1] [expr {$run_y + $track}]]
    foreach rect [list $bus $run $exit] {
        lappend wires [list top_a $rect]
        lappend wires [list out [array_mirror $rect]]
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

    # met3 for bottom plates: one strip per row and per dummy row, joined by
    # straps under the dummy columns; no met3 under the channels and buses
    set mx1 [expr {$dummy_x - $m3_margin}]
    set mx2 [expr {-$mx1}]
    set plates {}
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$base + $r * $pitch_y}]
        lappend plates [list $mx1 [expr {$y - $m3_margin}] $mx2 [expr {$y + $L + $m3_margin}]]
    }
    set strip_lo [list $mx1 [expr {$dummy_y - $m3_margin}] $mx2 [expr {$dummy_y + $Dw + $m3_margin}]]
    set strip_hi [list $ring_x [expr {$dummy_top - $m3_margin}] [expr {-$ring_x}] [expr {$ring_top - $ring}]]
    lappend plates $strip_lo $strip_hi
    foreach x [list $dummy_x $dummy_xr] {
        lappend plates [list [expr {$x - $m3_margin}] [lindex $strip_lo 1] [expr {$x + $Dw + $m3_margin}] [lindex $strip_hi 3]]
    }
    lassign $shield sx1 sx2
    lappend plates [list [expr {$sx1 - 0.2}] $ring_y [expr {$sx2 + 0.2}] [lindex $strip_lo 1]]
    lassign $outer ox1 oy1 ox2 oy2
    lappend plates [list $ox1 $oy1 $ox2 [expr {$oy1 + $ring}]] [list $ox1 [expr {$oy2 - $ring}] $ox2 $oy2]
    lappend plates [list $ox1 $oy1 [expr {$ox1 + $ring}] $oy2] [list [expr {$ox2 - $ring}] $oy1 $ox2 $oy2]
    foreach pad $pads {
        lassign $pad px1 px2
        if {$px1 < $ox1 || $px2 > $ox2} {error "array: vss pad $pad lies outside the ring"}
        lappend plates [list $px1 0 $px2 [expr {$ring_y + $ring}]]
    }

    # sheet keepouts
    set keepouts {}
    foreach unit $units {
        lappend keepouts [array_grow [lindex $unit 1] $unit_clear]
    }
    foreach wire $wires {
        lappend keepouts [array_grow [lindex $wire 1] $wire_clear]
    }
    foreach dummy $dummies {
        foreach keepout $keepouts {
            if {[array_overlap [array_grow $dummy 0.1] $keepout]} {
                error "array: dummy $dummy meets a plate wire"
            }
        }
    }

    foreach plate $plates {
        array_paint metal3 $plate
    }
    foreach capm [concat $capms $dummies] {
        array_paint mimcap $capm
    }

    # grounded met4 sheet, cleared round every plate wire
    array_paint metal4 $outer
    foreach keepout $keepouts {
        array_erase metal4 $keepout
    }

    # axis shield between the exits, up past the bottom runs; the run keepouts
    # overlap here, so it gets its own vias to the met3 link below it
    set shield_top [expr {$run_y + $track + $wire_clear}]
    array_paint metal4 [list $sx1 0 $sx2 $shield_top]
    for {set y [expr {$ring_y + $ring / 2.0}]} {$y < $shield_top - 0.5} {set y [expr {$y + 1.0}]} {
        array_paint via3 [list -0.2 [expr {$y - 0.2}] 0.2 [expr {$y + 0.2}]]
    }

    # plate wires and contacts
    foreach wire $wires {
        array_paint metal4 [lindex $wire 1]
    }
    foreach patch_rect $patches {
        array_paint mimcc [array_grow $patch_rect -0.05]
    }
    foreach dummy $dummies {
        array_paint mimcc [array_grow $dummy -$dummy_inset]
    }

    # sheet to met3 vias: one in every column gap of a row, then a 2 um grid
    set spots {}
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$base + $r * $pitch_y + $L / 2.0}]
        for {set k 0} {$k <= $cols} {incr k} {
            lappend spots [list [expr {$x0 - $gap / 2.0 + $k * $pitch_x}] $y]
        }
    }
    set gx [expr {int(ceil($ring_x))}]
    for {set i $gx} {$i <= -$gx} {incr i} {
        for {set j [expr {int(ceil($ring_y))}]} {$j <= int($ring_top)} {incr j} {
            if {($i + $j) % 2 == 0} {lappend spots [list $i $j]}
        }
    }
    set plug 0.2
    set inner [array_grow $outer -0.2]
    set vias 0
    foreach spot $spots {
        lassign $spot i j
        set via [list [expr {$i - $plug}] [expr {$j - $plug}] [expr {$i + $plug}] [expr {$j + $plug}]]
        if {![array_inside [array_grow $via 0.15] $inner]} continue
        set ok 0
        foreach plate $plates {
            if {[array_inside [array_grow $via 0.1] $plate]} {set ok 1; break}
        }
        foreach keepout $keepouts {
            if {!$ok} break
            if {[array_overlap [array_grow $via 0.15] $keepout]} {set ok 0}
        }
        foreach capm [concat $capms $dummies] {
            if {!$ok} break
            if {[array_overlap [array_grow $via 0.3] $capm]} {set ok 0}
        }
        if {!$ok} continue
        array_paint via3 $via
        incr vias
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
