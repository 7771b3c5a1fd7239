# logic block of madpas_dac2c: two mirrored row pairs around a shared vdd rail, one met2 channel each

proc grid {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

# paint a box given in the current pair's local frame
proc lrect {layer x1 y1 x2 y2} {
    if {$::dry} return
    set ya [expr {$::lbase + $::lsign * $y1}]
    set yb [expr {$::lbase + $::lsign * $y2}]
    if {$ya > $yb} {set t $ya; set ya $yb; set yb $t}
    box [grid $x1]um [grid $ya]um [grid $x2]um [grid $yb]um
    paint $layer
}

proc grect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# cell kinds: n contacts, n gates, p contacts, p gates, size sections
proc logic_kind {kind} {
    switch $kind {
        inv   {return {{vss y} {a} {vdd y} {a} logic_n logic_p}}
        drv   {return {{vss y} {a} {vdd y} {a} driver_n driver_p}}
        dly   {return {{vss y} {a} {vdd y} {a} delay_n delay_p}}
        nor2  {return {{vss y vss} {a b} {vdd - y} {a b} logic_n logic_p}}
        nor3  {return {{vss y vss y} {a b c} {vdd - - y} {a b c} logic_n logic_p}}
        nand2 {return {{y - vss} {a b} {vdd y vdd} {a b} driver_n driver_p}}
        latch_n {return {{d s q vss qn} {en en_n qn s} {} {} logic_n logic_p}}
        latch_p {return {{} {} {d s q vdd qn} {en_n en qn s} logic_n logic_p}}
    }
    error "unknown logic kind $kind"
}

# draw one strip of fingers, record pins; side is n or p
proc logic_strip {side xs contacts gates w l pitches netmap} {
    global P
    set diff [expr {$side eq "n" ? "ndiff" : "pdiff"}]
    set dcon [expr {$side eq "n" ? "ndiffc" : "pdiffc"}]
    set rail [expr {$side eq "n" ? "vss" : "vdd"}]
    set edge [expr {$side eq "n" ? $::nc : $::pc}]
    # away from channel is +1 for n, -1 for p
    set away [expr {$side eq "n" ? 1 : -1}]

    set xc $xs
    set xcs [list $xc]
    foreach pitch $pitches {
        set xc [expr {$xc + 2 * $pitch}]
        lappend xcs $xc
    }
    set far [expr {$edge + $away * $w}]
    lrect $diff [expr {[lindex $xcs 0] - 0.145}] $edge [expr {[lindex $xcs end] + 0.145}] $far

    # gates
    set k 0
    foreach gate $gates {
        set xg [expr {[lindex $xcs $k] + [lindex $pitches $k]}]
        set net [dict get $netmap $gate]
        set hl [expr {$l / 2.0}]
        set hp [expr {max(0.165, $hl)}]
        set gc [expr {$side eq "p" ? 0.05 : 0.0}]
        lrect poly [expr {$xg - $hl}] [expr {$edge - $away * (0.15 + $gc)}] [expr {$xg + $hl}] [expr {$far + $away * 0.13}]
        lrect poly [expr {$xg - $hp}] [expr {$edge - $away * (0.42 + $gc)}] [expr {$xg + $hp}] [expr {$edge - $away * (0.15 + $gc)}]
        lrect locali [expr {$xg - 0.095}] [expr {$edge - $away * (0.45 + $gc)}] [expr {$xg + 0.095}] [expr {$edge - $away * (0.12 + $gc)}]
        lrect polycont [expr {$xg - 0.085}] [expr {$edge - $away * (0.37 + $gc)}] [expr {$xg + 0.085}] [expr {$edge - $away * (0.2 + $gc)}]
        lrect mcon [expr {$xg - 0.085}] [expr {$edge - $away * (0.37 + $gc)}] [expr {$xg + 0.085}] [expr {$edge - $away * (0.2 + $gc)}]
        lrect metal1 [expr {$xg - 0.13}] [expr {$edge - $away * (0.43 + $gc)}] [expr {$xg + 0.13}] [expr {$edge - $away * (0.14 + $gc)}]
        logic_pin $side $xg $net [expr {$edge - $away * (0.14 + $gc)}]
        incr k
    }

    # contacts
    set k 0
    foreach contact $contacts {
        set x [lindex $xcs $k]
        incr k
        if {$contact eq "-"} continue
        set net [dict get $netmap $contact]
        lrect $dcon [expr {$x - 0.085}] [expr {$edge + $away * 0.06}] [expr {$x + 0.085}] [expr {$far - $away * 0.06}]
        if {$net eq $rail} {
            lrect locali [expr {$x - 0.085}] [expr {$edge - $away * 0.02}] [expr {$x + 0.085}] [expr {$side eq "n" ? $::railli : 0}]
            continue
        }
        lrect locali [expr {$x - 0.085}] [expr {$edge - $away * 0.02}] [expr {$x + 0.085}] [expr {$far + $away * 0.02}]
        lrect mcon [expr {$x - 0.085}] [expr {$edge + $away * 0.06}] [expr {$x + 0.085}] [expr {$edge + $away * 0.23}]
        lrect metal1 [expr {$x - 0.13}] $edge [expr {$x + 0.13}] [expr {$edge + $away * 0.29}]
        logic_pin $side $x $net $edge
    }
    return [expr {[lindex $xcs end]}]
}

proc logic_pin {side x net yend} {
    lappend ::pins [list $side [grid $x] $net $yend]
}

# strip column pitches (contact to gate centre) for gates of length l
proc logic_pitches {ngates l} {
    set p [expr {max(0.5, 0.14 + $l / 2.0)}]
    return [lrepeat $ngates [grid $p]]
}

# place a list of cells in one row pair; returns the right end
proc logic_place {cells x0} {
    global P
    set x $x0
    foreach cell $cells {
        lassign $cell kind name pinmap
        lassign [logic_kind $kind] ncon ngate pcon pgate nsec psec
        set netmap [dict merge [dict create vss vss vdd vdd] $pinmap]
        set l [expr {max($P($nsec.l), $P($psec.l))}]
        set ng [expr {max([llength $ngate], [llength $pgate])}]
        set pitches [logic_pitches $ng $l]
        set xs [expr {$x + 0.145}]
        set xe $xs
        if {[llength $ncon]} {
            set xe [logic_strip n $xs $ncon $ngate $P($nsec.w) $P($nsec.l) $pitches $netmap]
        }
        if {[llength $pcon]} {
            set xe [logic_strip p $xs $pcon $pgate $P($psec.w) $P($psec.l) $pitches $netmap]
        }
        set x [expr {$xe + 0.145 + 0.31}]
    }
    return $x
}

# constrained left-edge channel assignment; track 0 lies next to the p row
proc logic_tracks {pins vias} {
    set span [dict create]
    set cols [dict create]
    foreach pin $pins {
        lassign $pin side x net
        dict lappend span $net $x
        dict set cols $x $side $net
    }
    foreach via $vias {
        lassign $via x net kind
        if {$kind eq "via2"} {
            dict lappend span $net [expr {$x - 0.05}] [expr {$x + 0.05}] via
        } else {
            dict lappend span $net $x via
        }
    }

    # nets that need a track
    set nets {}
    foreach net [dict keys $span] {
        set xs [lsort -unique -real [lsearch -all -inline -not [dict get $span $net] via]]
        if {[llength $xs] > 1 || "via" in [dict get $span $net]} {
            lappend nets [list $net [lindex $xs 0] [lindex $xs end]]
        }
    }
    set nets [lsort -real -index 1 $nets]

    # p-side net must sit below the n-side net of the same column
    set below [dict create]
    dict for {x sides} $cols {
        if {[dict exists $sides n] && [dict exists $sides p]} {
            set nn [dict get $sides n]
            set pn [dict get $sides p]
            if {$nn ne $pn} {dict lappend below $nn $pn}
        }
    }

    set track [dict create]
    set t 0
    while {[llength $nets]} {
        set right -1e9
        set left {}
        foreach item $nets {
            lassign $item net x1 x2
            set ready 1
            if {[dict exists $below $net]} {
                foreach other [dict get $below $net] {
                    if {![dict exists $track $other] || [dict get $track $other] >= $t} {set ready 0}
                }
            }
            if {$ready && $x1 - $right >= 0.45} {
                dict set track $net $t
                set right $x2
            } else {
                lappend left $item
            }
        }
        if {[llength $left] == [llength $nets]} {
            error "logic channel: cyclic column constraints among [lmap i $left {lindex $i 0}]"
        }
        set nets $left
        incr t
    }
    return [list $track $t]
}

# draw tracks, verticals and vias of one pair
proc logic_wire {pins vias track} {
    set span [dict create]
    foreach pin $pins {
        lassign $pin side x net
        dict lappend span $net $x
    }
    foreach via $vias {
        lassign $via x net
        dict lappend span $net $x
    }
    dict for {net xs} $span {
        if {![dict exists $track $net]} continue
        set y [logic_track_y [dict get $track $net]]
        set xs [lsort -real $xs]
        lrect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.15}]
    }

    # verticals; a net on one column only joins its n and p pins directly
    foreach pin $pins {
        lassign $pin side x net yend
        if {[dict exists $track $net]} {
            set y [logic_track_y [dict get $track $net]]
            set yfar [expr {$side eq "p" ? $y + 0.16 : $y - 0.16}]
            lrect metal1 [expr {$x - 0.13}] $yend [expr {$x + 0.13}] $yfar
            lrect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        } else {
            foreach other $pins {
                lassign $other oside ox onet oyend
                if {$ox == $x && $onet eq $net && $oside ne $side} {
                    lrect metal1 [expr {$x - 0.13}] $yend [expr {$x + 0.13}] $oyend
                }
            }
        }
    }
    foreach via $vias {
        lassign $via x net kind
        if {$kind ne "via2"} continue
        set y [logic_track_y [dict get $track $net]]
        lrect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        lrect metal2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    }
}

proc logic_track_y {t} {
    return [expr {$::pc + 0.75 + 0.5 * $t}]
}

# rows, taps and rails of one pair in its local frame
proc logic_rails {width wn} {
    # vdd rail and n-well tap
    lrect nsubdiff 0.3 -0.215 [expr {$width - 0.3}] 0.215
    lrect nsc 0.45 -0.085 [expr {$width - 0.45}] 0.085
    lrect locali 0.3 -0.215 [expr {$width - 0.3}] 0.215
    lrect mcon 0.45 -0.085 [expr {$width - 0.45}] 0.085
    lrect metal1 0 -0.3 $width 0.3
    lrect nwell 0 -0.6 $width [expr {$::pc + 0.2}]

    # vss rail and substrate tap
    set yt [expr {$::nc + $wn + 0.515}]
    lrect psubdiff 0.3 [expr {$yt - 0.215}] [expr {$width - 0.3}] [expr {$yt + 0.215}]
    lrect psc 0.45 [expr {$yt - 0.085}] [expr {$width - 0.45}] [expr {$yt + 0.085}]
    lrect locali 0.3 [expr {$yt - 0.215}] [expr {$width - 0.3}] [expr {$yt + 0.215}]
    lrect mcon 0.45 [expr {$yt - 0.085}] [expr {$width - 0.45}] [expr {$yt + 0.085}]
    lrect metal1 0 [expr {$yt - 0.3}] $width [expr {$yt + 0.3}]
    return $yt
}

proc logic_cells {pair} {
    if {$pair == 1} {
        return {
            {inv ck {a clk y clk_n}}
            {nor2 a0 {a clk_n b fb_b y a0}}
            {inv a1 {a a0 y a1}}
            {inv a2 {a a1 y phi_a}}
            {inv a3 {a phi_a y phi_a_n}}
            {dly a4 {a phi_a_n y fb_a}}
            {nor2 b0 {a clk b fb_a y b0}}
            {inv b1 {a b0 y b1}}
            {inv b2 {a b1 y phi_b}}
            {inv b3 {a phi_b y phi_b_n}}
            {dly b4 {a phi_b_n y fb_b}}
            {latch_n ld {d d q dl qn dl_n s ld_s en phi_b en_n phi_b_n}}
            {latch_p ld {d d q dl qn dl_n s ld_s en phi_b en_n phi_b_n}}
            {latch_n ls {d swap q sl qn sl_n s ls_s en phi_b en_n phi_b_n}}
            {latch_p ls {d swap q sl qn sl_n s ls_s en phi_b en_n phi_b_n}}
            {latch_n lr {d rst q rl qn rl_n s lr_s en phi_b en_n phi_b_n}}
            {latch_p lr {d rst q rl qn rl_n s lr_s en phi_b en_n phi_b_n}}
        }
    }
    return {
        {nor3 ca {a dl_n b sl c rl y ca}}
        {nand2 xa {a phi_a b ca y xa}}
        {nor2 ta {a dl b sl y t_a}}
        {nor2 za {a rl b t_a y za_n}}
        {nor2 gza {a a1 b za_n y gz_a}}
        {drv dya {a phi_b y ya}}
        {drv dys {a phi_a y ys}}
        {drv dxs {a phi_b y xs}}
        {drv dsn {a b1 y sn}}
        {drv dyb {a phi_b y yb}}
        {nor2 gzb {a a1 b zb_n y gz_b}}
        {nor2 zb {a rl b t_b y zb_n}}
        {nor2 tb {a dl b sl_n y t_b}}
        {nand2 xb {a phi_a b cb y xb}}
        {nor3 cb {a dl_n b sl_n c rl y cb}}
    }
}

# exits: {net x ...} of nets that leave the top of the block on met3
proc draw_logic {exits} {
    global P
    set wn [expr {max($P(logic_n.w), $P(driver_n.w), $P(delay_n.w))}]
    set ::pc [expr {0.515 + 0.3 + max($P(logic_p.w), $P(driver_p.w), $P(delay_p.w))}]
    set x0 1.2

    # dry run for the pins
    set ::dry 1
    set ::nc 0
    set ::railli 0
    set ::lbase 0
    set ::lsign 1
    foreach pair {1 2} {
        set ::pins {}
        set right($pair) [logic_place [logic_cells $pair] $x0]
        set pins($pair) $::pins
    }
    set width [grid [expr {max($right(1), $right(2), [tcl::mathfunc::max {*}[dict values $exits]] + 1.0) + 0.6}]]

    # ports enter pair 1 at the left edge
    set vias(1) {}
    foreach net {clk d swap rst} {lappend vias(1) [list 0.2 $net edge]}
    set vias(2) {}
    dict for {net x} $exits {lappend vias(2) [list $x $net via2]}

    # nets on both pairs get one met3 link each
    set used [dict values $exits]
    lappend used 0.25
    set links {}
    foreach pair {1 2} {
        set span($pair) [dict create]
        foreach pin $pins($pair) {dict lappend span($pair) [lindex $pin 2] [lindex $pin 1]}
    }
    foreach net [lsort [dict keys $span(1)]] {
        if {![dict exists $span(2) $net]} continue
        set a [lsort -real [dict get $span(1) $net]]
        set b [lsort -real [dict get $span(2) $net]]
        set lo [expr {max([lindex $a 0], [lindex $b 0])}]
        set hi [expr {min([lindex $a end], [lindex $b end])}]
        set mid [expr {$lo <= $hi ? ($lo + $hi) / 2.0 : ($lo + $hi) / 2.0}]
        set best ""
        for {set k 0} {$k < 400} {incr k} {
            foreach x [list [expr {$mid + 0.1 * $k}] [expr {$mid - 0.1 * $k}]] {
                if {$x < 1.0 || $x > $width - 1.0} continue
                set ok 1
                foreach u $used {if {abs($u - $x) < 0.8} {set ok 0}}
                if {$ok} {set best [grid $x]; break}
            }
            if {$best ne ""} break
        }
        if {$best eq ""} {error "logic: no room for the link of $net"}
        lappend used $best
        lappend links $net $best
        lappend vias(1) [list $best $net via2]
        lappend vias(2) [list $best $net via2]
    }

    # tracks
    foreach pair {1 2} {
        lassign [logic_tracks $pins($pair) $vias($pair)] track($pair) count($pair)
        set nc($pair) [expr {$::pc + 1.0 + 0.5 * $count($pair)}]
        set outer($pair) [expr {$nc($pair) + $wn + 0.815}]
    }

    # draw
    set ::dry 0
    set yc $outer(1)
    set ::lbase $yc
    foreach pair {1 2} {
        set ::lsign [expr {$pair == 1 ? -1 : 1}]
        set ::nc $nc($pair)
        set ::railli [expr {$::nc + $wn + 0.515}]
        set ::pins {}
        logic_place [logic_cells $pair] $x0
        set rail($pair) [logic_rails $width $wn]
        logic_wire $::pins $vias($pair) $track($pair)
        set ::pc $::pc
        foreach {net x} $links {
            set ty($pair,$net) [expr {$yc + $::lsign * [logic_track_y [dict get $track($pair) $net]]}]
        }
        dict for {net x} $exits {
            if {$pair == 2} {set ty(exit,$net) [expr {$yc + [logic_track_y [dict get $track(2) $net]]}]}
        }
    }
    set top [expr {$yc + $outer(2)}]

    # met3 links and exits
    foreach {net x} $links {
        grect metal3 [expr {$x - 0.2}] [expr {$ty(1,$net) - 0.2}] [expr {$x + 0.2}] [expr {$ty(2,$net) + 0.2}]
    }
    dict for {net x} $exits {
        grect metal3 [expr {$x - 0.2}] [expr {$ty(exit,$net) - 0.2}] [expr {$x + 0.2}] $top
    }

    # vss rails joined on the left edge
    foreach y [list [expr {$yc - $rail(1)}] [expr {$yc + $rail(2)}]] {
        grect via1 0.12 [expr {$y - 0.13}] 0.38 [expr {$y + 0.13}]
        grect metal2 0.05 [expr {$y - 0.2}] 0.45 [expr {$y + 0.2}]
        grect via2 0.11 [expr {$y - 0.14}] 0.39 [expr {$y + 0.14}]
    }
    grect metal3 0.05 [expr {$yc - $rail(1) - 0.2}] 0.45 [expr {$yc + $rail(2) + 0.2}]

    set ::logic_info [dict create width $width height $top vdd_y $yc \
        vss_y [list [expr {$yc - $rail(1)}] [expr {$yc + $rail(2)}]] \
        ports [dict create clk [logic_port_y 1 clk $track(1) $yc] d [logic_port_y 1 d $track(1) $yc] \
            swap [logic_port_y 1 swap $track(1) $yc] rst [logic_port_y 1 rst $track(1) $yc]] \
        tracks [list $count(1) $count(2)]]
}

proc logic_port_y {pair net track yc} {
    return [expr {$yc - [logic_track_y [dict get $track $net]]}]
}
