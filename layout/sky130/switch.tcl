# switch block of madpas_dac2c: plate switches, share switch and gate shifters

proc switch_snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

# paint on the current side; sign -1 mirrors about x = 0
proc switch_rect {layer x1 y1 x2 y2} {
    set xa [expr {$::switch_sign * $x1}]
    set xb [expr {$::switch_sign * $x2}]
    if {$xa > $xb} {set t $xa; set xa $xb; set xb $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box [switch_snap $xa]um [switch_snap $y1]um [switch_snap $xb]um [switch_snap $y2]um
    paint $layer
}

# contacts are painted after all wires so that no later paint splits them
proc switch_cut {layer x1 y1 x2 y2} {
    lappend ::switch_cuts [list $::switch_sign $layer $x1 $y1 $x2 $y2]
}

proc switch_flush {} {
    set sign $::switch_sign
    foreach cut $::switch_cuts {
        lassign $cut ::switch_sign layer x1 y1 x2 y2
        switch_rect $layer $x1 $y1 $x2 $y2
    }
    set ::switch_cuts {}
    set ::switch_sign $sign
}

proc switch_center {layer x y w h} {
    switch_rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# via stack between two levels (0 li, 1 met1, 2 met2, 3 met3, 4 met4)
proc switch_stack {x y from to} {
    set pads {{locali 0.33 0.33} {metal1 0.32 0.32} {metal2 0.4 0.4} {metal3 0.5 0.5} {metal4 0.5 0.5}}
    set cuts {{mcon 0.17} {via1 0.26} {via2 0.28} {via3 0.32}}
    for {set level $from} {$level <= $to} {incr level} {
        lassign [lindex $pads $level] layer w h
        switch_center $layer $x $y $w $h
    }
    for {set level $from} {$level < $to} {incr level} {
        lassign [lindex $cuts $level] layer size
        set xa [expr {$x - $size / 2.0}]
        set ya [expr {$y - $size / 2.0}]
        switch_cut $layer $xa $ya [expr {$xa + $size}] [expr {$ya + $size}]
    }
}

# horizontal and vertical wires of a given width
proc switch_hwire {layer x1 x2 y w} {
    switch_rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc switch_vwire {layer x y1 y2 w} {
    switch_rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# one diffusion strip of nf gates; contacts at x0 + k * pitch, gate bar below or above
proc switch_strip {type x0 y0 w l nf pitch side {places {}} {contacted 1}} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set dcon [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set dir [expr {$side eq "below" ? -1 : 1}]
    set ytop [expr {$y0 + $w}]
    set edge [expr {$side eq "below" ? $y0 : $ytop}]
    set xend [expr {$x0 + $nf * $pitch}]
    switch_rect $diff [expr {$x0 - 0.145}] $y0 [expr {$xend + 0.145}] $ytop

    # source and drain contacts; a contact at one edge (lo, hi) keeps li away from its neighbours
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        lappend xs $x
        set place [lindex $places $k]
        set c1 [expr {$place eq "hi" ? $ytop - 0.23 : $y0 + 0.06}]
        set c2 [expr {$place eq "lo" ? $y0 + 0.23 : $ytop - 0.06}]
        set l1 [expr {$place eq "hi" ? $ytop - 0.32 : $y0 - 0.02}]
        set l2 [expr {$place eq "lo" ? $y0 + 0.32 : $ytop + 0.02}]
        switch_rect locali [expr {$x - 0.085}] $l1 [expr {$x + 0.085}] $l2
        switch_cut $dcon [expr {$x - 0.085}] $c1 [expr {$x + 0.085}] $c2
    }

    # gates joined by a poly bar, with a contact above each unless the caller contacts the bar
    set hl [expr {$l / 2.0}]
    set far [expr {$side eq "below" ? $ytop + 0.13 : $y0 - 0.13}]
    # a p contact keeps 0.235 from the diffusion (licon.9 with psdm)
    set gap [expr {$type eq "p" ? 0.05 : 0.0}]
    set bar1 [expr {$edge + $dir * (0.15 + $gap)}]
    set bar2 [expr {$edge + $dir * (0.42 + $gap)}]
    set con1 [expr {$edge + $dir * (0.2 + $gap)}]
    set con2 [expr {$edge + $dir * (0.37 + $gap)}]
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {$x0 + ($k + 0.5) * $pitch}]
        switch_rect poly [expr {$xg - $hl}] $far [expr {$xg + $hl}] $bar1
        if {$contacted} {
            switch_cut polycont [expr {$xg - 0.085}] $con1 [expr {$xg + 0.085}] $con2
        }
    }
    set xg0 [expr {$x0 + 0.5 * $pitch}]
    set xg1 [expr {$xend - 0.5 * $pitch}]
    switch_rect poly [expr {$xg0 - max($hl, 0.165)}] $bar1 [expr {$xg1 + max($hl, 0.165)}] $bar2
    if {$contacted} {
        switch_rect locali [expr {$xg0 - 0.165}] $con1 [expr {$xg1 + 0.165}] $con2
    }
    return $xs
}

# met1 column from a contact to a bus, with a via1 on the bus when asked
proc switch_column {x ydiff yto via} {
    switch_cut mcon [expr {$x - 0.085}] [expr {$ydiff - 0.085}] [expr {$x + 0.085}] [expr {$ydiff + 0.085}]
    set ya [expr {min($ydiff - 0.145, $yto - 0.16)}]
    set yb [expr {max($ydiff + 0.145, $yto + 0.16)}]
    switch_vwire metal1 $x $ya $yb 0.23
    if {$via} {
        switch_center metal1 $x $yto 0.32 0.32
        switch_cut via1 [expr {$x - 0.13}] [expr {$yto - 0.13}] [expr {$x + 0.13}] [expr {$yto + 0.13}]
    }
}

# met2 bus over a list of columns
proc switch_bus {xs y} {
    set xs [lsort -real $xs]
    switch_hwire metal2 [expr {[lindex $xs 0] - 0.17}] [expr {[lindex $xs end] + 0.17}] $y 0.34
}

# MIM capacitor: plate on met3, top plate brought up to met4; returns the met4 region
proc switch_mim {x1 y1 side_w side_l} {
    set x2 [expr {$x1 + $side_w}]
    set y2 [expr {$y1 + $side_l}]
    switch_rect metal3 [expr {$x1 - 0.14}] [expr {$y1 - 0.14}] [expr {$x2 + 0.14}] [expr {$y2 + 0.14}]
    switch_rect mimcap $x1 $y1 $x2 $y2
    switch_rect metal4 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    switch_cut mimcapcontact [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    return [list [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]]
}

# cross-coupled keeper pair in its own n-well; contacts g, vref, h
proc switch_keeper {x0 y0} {
    global P
    set w $P(keeper_p.w)
    set l $P(keeper_p.l)
    set hl [expr {$l / 2.0}]
    set ytop [expr {$y0 + $w}]
    switch_rect nwell [expr {$x0 - 0.5}] [expr {$y0 - 1.45}] [expr {$x0 + 1.7}] [expr {$y0 + 0.9}]
    switch_rect pdiff [expr {$x0 - 0.145}] $y0 [expr {$x0 + 1.345}] $ytop
    foreach k {0 1 2} {
        set x [expr {$x0 + 0.6 * $k}]
        switch_cut pdiffc [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$ytop - 0.06}]
    }

    # left gate (h) contacted below, right gate (g) above
    set xl [expr {$x0 + 0.3}]
    set xr [expr {$x0 + 0.9}]
    set lo [expr {$y0 - 0.42}]
    set hi [expr {$ytop + 0.42}]
    switch_rect poly [expr {$xl - $hl}] [expr {$y0 - 0.2}] [expr {$xl + $hl}] [expr {$ytop + 0.13}]
    switch_rect poly [expr {$xl - 0.165}] [expr {$lo - 0.05}] [expr {$xl + 0.165}] [expr {$y0 - 0.2}]
    switch_cut polycont [expr {$xl - 0.085}] $lo [expr {$xl + 0.085}] [expr {$lo + 0.17}]
    switch_rect poly [expr {$xr - $hl}] [expr {$y0 - 0.13}] [expr {$xr + $hl}] [expr {$ytop + 0.2}]
    switch_rect poly [expr {$xr - 0.165}] [expr {$ytop + 0.2}] [expr {$xr + 0.165}] [expr {$hi + 0.05}]
    switch_cut polycont [expr {$xr - 0.085}] [expr {$hi - 0.17}] [expr {$xr + 0.085}] $hi

    # cross wiring on li
    set xg [expr {$x0}]
    set xv [expr {$x0 + 0.6}]
    set xh [expr {$x0 + 1.2}]
    switch_rect locali [expr {$xg - 0.085}] [expr {$y0 - 0.02}] [expr {$xg + 0.085}] $hi
    switch_rect locali [expr {$xg - 0.085}] [expr {$hi - 0.17}] [expr {$xr + 0.165}] $hi
    switch_rect locali [expr {$xv - 0.085}] [expr {$y0 - 0.02}] [expr {$xv + 0.085}] [expr {$ytop + 0.02}]
    switch_rect locali [expr {$xh - 0.085}] $lo [expr {$xh + 0.085}] [expr {$ytop + 0.02}]
    switch_rect locali [expr {$xl - 0.165}] $lo [expr {$xh + 0.085}] [expr {$lo + 0.17}]

    # n-tap on vref below, joined to the source and to the vref line on met2
    set yt [expr {$y0 - 1.0}]
    switch_rect nsubdiff [expr {$x0 - 0.3}] [expr {$yt - 0.215}] [expr {$x0 + 1.5}] [expr {$yt + 0.215}]
    switch_rect locali [expr {$x0 - 0.3}] [expr {$yt - 0.215}] [expr {$x0 + 1.5}] [expr {$yt + 0.215}]
    switch_cut nsc [expr {$x0 - 0.15}] [expr {$yt - 0.085}] [expr {$x0 + 1.35}] [expr {$yt + 0.085}]
    switch_cut mcon [expr {$x0 - 0.15}] [expr {$yt - 0.085}] [expr {$x0 + 1.35}] [expr {$yt + 0.085}]
    switch_rect metal1 [expr {$x0 - 0.3}] [expr {$yt - 0.3}] [expr {$x0 + 1.5}] [expr {$yt + 0.3}]
    switch_column $xv [expr {$y0 + $w / 2.0}] $yt 0
    switch_cut via1 [expr {$xv - 0.13}] [expr {$yt - 0.13}] [expr {$xv + 0.13}] [expr {$yt + 0.13}]

    # g and h up to met4
    set yg [expr {$hi - 0.085}]
    set yh [expr {$lo + 0.085}]
    switch_stack $xv $yg 1 4
    switch_cut mcon [expr {$xv - 0.085}] [expr {$yg - 0.085}] [expr {$xv + 0.085}] [expr {$yg + 0.085}]
    switch_stack $xh $yh 1 4
    switch_cut mcon [expr {$xh - 0.085}] [expr {$yh - 0.085}] [expr {$xh + 0.085}] [expr {$yh + 0.085}]
    return [list $xv $yg $xh $yh $yt]
}

# closed p-tap ring on vss
proc switch_ring {x1 y1 x2 y2} {
    foreach side [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
        lassign $side xa ya xb yb
        switch_rect psubdiff [expr {$xa - 0.215}] [expr {$ya - 0.215}] [expr {$xb + 0.215}] [expr {$yb + 0.215}]
        switch_rect locali [expr {$xa - 0.215}] [expr {$ya - 0.215}] [expr {$xb + 0.215}] [expr {$yb + 0.215}]
        switch_rect metal1 [expr {$xa - 0.3}] [expr {$ya - 0.3}] [expr {$xb + 0.3}] [expr {$yb + 0.3}]
        switch_cut psc [expr {$xa - 0.085}] [expr {$ya - 0.085}] [expr {$xb + 0.085}] [expr {$yb + 0.085}]
        switch_cut mcon [expr {$xa - 0.085}] [expr {$ya - 0.085}] [expr {$xb + 0.085}] [expr {$yb + 0.085}]
    }
}

# contact positions of a strip, split into the two alternating nets (ends on the first)
proc switch_split {xs} {
    set even {}
    set odd {}
    set k 0
    foreach x $xs {
        if {$k % 2} {lappend odd $x} else {lappend even $x}
        incr k
    }
    return [list $even $odd]
}

# fingers of the share switch on the current side; an odd count leaves the extra one on side A
proc switch_share_fingers {} {
    global P
    set nf $P(share_n.nf)
    return [expr {$::switch_sign > 0 ? ($nf + 1) / 2 : $nf / 2}]
}

# one half of the share switch; the second net meets the other row on a mid bus at ymid
proc switch_share_half {ymid} {
    global P
    set yp $::switch_y(p)
    set yn $::switch_y(n)
    set half [switch_share_fingers]
    set pitch [expr {$P(share_n.l) + 0.35}]
    if {$half == 0} {
        return {}
    }
    set x0 [expr {-0.6 - $half * $pitch}]
    set pplaces {}
    set nplaces {}
    for {set k 0} {$k <= $half} {incr k} {
        lappend pplaces [expr {$k % 2 ? "lo" : "hi"}]
        lappend nplaces [expr {$k % 2 ? "hi" : "lo"}]
    }
    set xs [switch_strip p $x0 $yp $P(share_p.w) $P(share_p.l) $half $pitch below $pplaces 0]
    switch_strip n $x0 $yn $P(share_n.w) $P(share_n.l) $half $pitch below $nplaces 0

    # every contact leaves its row on li, crossing the uncontacted gate bar where needed,
    # so that no met1 runs beside a contact of the other plate
    lassign [switch_split $xs] near far
    set pup [expr {$yp + $P(share_p.w) + 0.33}]
    set pdn [expr {$yp - 0.65}]
    set nup [expr {$yn + $P(share_n.w) + 0.33}]
    set ndn [expr {$yn - 0.6}]
    foreach x $near {
        switch_rect locali [expr {$x - 0.085}] [expr {$yp + $P(share_p.w) - 0.1}] [expr {$x + 0.085}] [expr {$pup + 0.165}]
        switch_column $x $pup $::switch_y(top) 1
        switch_rect locali [expr {$x - 0.085}] [expr {$ndn - 0.165}] [expr {$x + 0.085}] [expr {$yn + 0.1}]
        switch_column $x $ndn $::switch_y(bot) 1
    }
    foreach x $far {
        switch_rect locali [expr {$x - 0.085}] [expr {$yn + $P(share_n.w) - 0.1}] [expr {$x + 0.085}] [expr {$nup + 0.165}]
        switch_rect locali [expr {$x - 0.085}] [expr {$pdn - 0.165}] [expr {$x + 0.085}] [expr {$yp + 0.1}]
        switch_column $x $nup $pdn 0
        switch_cut mcon [expr {$x - 0.085}] [expr {$pdn - 0.085}] [expr {$x + 0.085}] [expr {$pdn + 0.085}]
        switch_center metal1 $x $ymid 0.32 0.32
        switch_cut via1 [expr {$x - 0.13}] [expr {$ymid - 0.13}] [expr {$x + 0.13}] [expr {$ymid + 0.13}]
    }
    # the bus always reaches the link's via, which a single far contact would not
    switch_bus [concat $far [expr {-0.6 - $pitch}]] $ymid
    return $xs
}

# crossing link from a mid bus to the strap on the other side, on met4 over the met3 shield
proc switch_link {ymid} {
    set xa [expr {-0.6 - $::switch_pitch(share)}]
    set xb [expr {-$::switch_strap}]
    switch_center metal2 $xa $ymid 0.4 0.4
    switch_center metal3 $xa $ymid 0.5 0.5
    switch_cut via2 [expr {$xa - 0.14}] [expr {$ymid - 0.14}] [expr {$xa + 0.14}] [expr {$ymid + 0.14}]
    switch_cut via3 [expr {$xa - 0.16}] [expr {$ymid - 0.16}] [expr {$xa + 0.16}] [expr {$ymid + 0.16}]
    switch_hwire metal4 [expr {$xa - 0.25}] [expr {$xb + 0.25}] $ymid 0.34
    switch_center metal2 $xb $ymid 0.4 0.4
    switch_center metal3 $xb $ymid 0.5 0.5
    switch_cut via2 [expr {$xb - 0.14}] [expr {$ymid - 0.14}] [expr {$xb + 0.14}] [expr {$ymid + 0.14}]
    switch_cut via3 [expr {$xb - 0.16}] [expr {$ymid - 0.16}] [expr {$xb + 0.16}] [expr {$ymid + 0.16}]
}

# plate switches, buses and shifter of one side, drawn for side A
proc switch_side {} {
    global P
    set yp $::switch_y(p)
    set yn $::switch_y(n)
    set top $::switch_y(top)
    set bot $::switch_y(bot)
    set vn $::switch_y(vn)

    # vref switch and vss switch share the column grid
    set pitch [expr {$P(vref_p.l) + 0.35}]
    set x0 [expr {$::switch_strap - 0.6 - $P(vref_p.nf) * $pitch}]
    set xs [switch_strip p $x0 $yp $P(vref_p.w) $P(vref_p.l) $P(vref_p.nf) $pitch below]
    switch_strip n $x0 $yn $P(vss_n.w) $P(vss_n.l) $P(vss_n.nf) $pitch below
    lassign [switch_split $xs] rail plate
    set cp [expr {$yp + $P(vref_p.w) / 2.0}]
    set cn [expr {$yn + $P(vss_n.w) / 2.0}]
    foreach x $rail {
        switch_column $x $cp $::switch_y(tap) 0
        switch_column $x $cn $vn 1
    }
    foreach x $plate {
        switch_column $x $cp $top 1
        switch_column $x $cn $bot 1
    }

    # share switch half and plate buses; the buses reach the plate exit at x = -2
    # even when this side has no share fingers
    lassign [switch_split [switch_share_half $::switch_y(mid)]] near far
    switch_bus [concat $plate $near -2.0] $top
    switch_bus [concat $plate $near -2.0] $bot
    switch_vwire metal2 $::switch_strap [expr {$bot - 0.17}] [expr {$top + 0.17}] 0.3
    switch_hwire metal2 [expr {$::switch_ring(x) - 0.2}] [expr {[lindex $rail end] + 0.17}] $vn 0.34
    switch_cut via1 [expr {$::switch_ring(x) - 0.13}] [expr {$vn - 0.13}] [expr {$::switch_ring(x) + 0.13}] [expr {$vn + 0.13}]

    # gate bars out to their stacks
    set xga [expr {$x0 - 0.7}]
    set xgz [expr {$x0 - 0.3}]
    set ybp [expr {$yp - 0.335}]
    set ybn [expr {$yn - 0.285}]
    switch_hwire locali [expr {$xga - 0.165}] [expr {$x0 + 0.1}] $ybp 0.17
    switch_hwire locali [expr {$xgz - 0.165}] [expr {$x0 + 0.1}] $ybn 0.17
    switch_stack $xga $ybp 1 4
    switch_cut mcon [expr {$xga - 0.085}] [expr {$ybp - 0.085}] [expr {$xga + 0.085}] [expr {$ybp + 0.085}]
    switch_center metal1 $xgz $ybn 0.32 0.32
    switch_cut mcon [expr {$xgz - 0.085}] [expr {$ybn - 0.085}] [expr {$xgz + 0.085}] [expr {$ybn + 0.085}]

    # inputs from the logic
    set xx $::switch_in(x)
    set xy $::switch_in(y)
    set xz $::switch_in(z)
    switch_vwire metal3 $xx 0 1.0 0.4
    switch_vwire metal3 $xy 0 2.7 0.4

    # gz drops to met2 under the ga crossing and to met1 into its gate bar, so that
    # a vss met3 shield can lie between it and ga on met4 at both crossings
    set yga [expr {3.6 + $P(cg_vref.l) / 2.0}]
    set yz1 [expr {$yga - 1.5}]
    set yz2 [expr {$yga + 1.5}]
    switch_vwire metal3 $xz 0 $yz1 0.4
    switch_stack $xz $yz1 2 3
    switch_vwire metal2 $xz $yz1 $yz2 0.4
    switch_stack $xz $yz2 2 3
    switch_vwire metal3 $xz $yz2 $ybn 0.4
    switch_stack $xz $ybn 1 3
    switch_hwire metal1 $xz $xgz $ybn 0.4

    # vss shields over the crossings, tied to the ring by an arm and to the vn line
    set xarm [expr {$xz + 0.75}]
    switch_rect metal3 [expr {$xz - 0.6}] [expr {$yz1 + 0.55}] [expr {$xarm + 0.2}] [expr {$yz2 - 0.55}]
    switch_vwire metal3 $xarm 0.35 [expr {$::switch_y(bot) - 0.3}] 0.4
    switch_stack $xarm 0.6 1 3
    set vn $::switch_y(vn)
    switch_rect metal3 [expr {$xz + 0.55}] [expr {$::switch_y(bot) - 0.3}] [expr {$xgz + 0.25}] [expr {$vn + 0.25}]
    switch_stack [expr {$xz + 0.95}] $vn 2 3

    # shifter capacitors
    set cg $P(cg_vref.w)
    set ch $P(ch.w)
    set chx [expr {$xy + 0.4 - $ch}]
    set cgx [expr {$chx - 1.5 - $cg}]
    set cgregion [switch_mim $cgx 3.6 $cg $P(cg_vref.l)]
    set chregion [switch_mim $chx 2.6 $ch $P(ch.l)]
    set xfeed [expr {$cgx + 1.5}]
    switch_rect metal3 [expr {$xfeed - 0.2}] 0.6 [expr {$xx + 0.2}] 1.0
    switch_vwire metal3 $xfeed 0.6 3.7 0.4

    # keeper pair and its gate wiring on met4
    lassign [switch_keeper [expr {$xz + 1.0}] 2.6] xg yg xh yh
    switch_vwire metal4 $xg $yg [expr {$yga + 0.2}] 0.4
    switch_hwire metal4 [expr {[lindex $cgregion 2] - 0.2}] [expr {$xg + 0.2}] $yga 0.4
    switch_vwire metal4 $xga [expr {$yga - 0.2}] $ybp 0.4
    set xhd [expr {[lindex $chregion 0] + 0.4}]
    switch_hwire metal4 $xhd $xh 2.1 0.4
    switch_vwire metal4 $xhd 1.9 3.0 0.4

    return [list $x0 $pitch]
}

# the floorplan is fixed, so refuse sizes that it has no room for
proc switch_fit {} {
    global P
    set checks {
        {$P(vref_p.w) <= 0.75 && $P(vss_n.w) <= 0.75 && $P(share_p.w) <= 0.75 && $P(share_n.w) <= 0.75}
        {$P(vref_p.nf) == $P(vss_n.nf) && $P(vref_p.l) == $P(vss_n.l)}
        {$P(vref_p.nf) * ($P(vref_p.l) + 0.35) <= 5.0}
        {$P(share_p.nf) == $P(share_n.nf) && $P(share_p.l) == $P(share_n.l) && $P(share_n.nf) >= 1}
        {($P(share_n.nf) + 1) / 2 * ($P(share_n.l) + 0.35) <= 2.5}
        {$P(load_c.w) >= 1.0 && $P(load_c.w) <= 2.0 && $P(load_c.l) >= 1.0 && $P(load_c.l) <= 2.0}
        {$P(keeper_p.w) <= 0.6 && $P(keeper_p.l) <= 0.15}
        {$P(cg_vref.w) <= 9.0 && $P(cg_vref.l) <= 9.0 && $P(cg_vref.l) >= 1.5}
        {$P(cg_share.w) <= 9.0 && $P(cg_share.l) <= 9.0 && $P(cg_share.l) >= 1.2}
        {$P(ch.w) <= 2.4 && $P(ch.l) <= 2.4 && $P(ch.l) >= 1.0}
    }
    foreach check $checks {
        if {![expr $check]} {
            error "switch: sizes outside the floorplan: $check"
        }
    }
}

proc switch_draw {} {
    global P
    switch_fit
    set ::switch_cuts {}
    set ::switch_sign 1
    # a tall share shifter lifts the switch rows, because unrelated met3 keeps 1.34 um from a MIM
    set lift [switch_snap [expr {max(0.0, $P(cg_share.l) - 3.4)}]]
    set ::switch_lift $lift
    array set ::switch_y {p 13.2 n 9.6 top 14.3 bot 8.5 vn 10.9 tap 15.1 mida 10.75 midb 12.5}
    foreach key [array names ::switch_y] {
        set ::switch_y($key) [expr {$::switch_y($key) + $lift}]
    }
    set ::switch_y(mid) $::switch_y(mida)
    array set ::switch_in {x -16.3 y -14.3 z -12.3}
    set ring [switch_snap [expr {max(21.0, -$::switch_in(y) + 3.1 + $P(cg_vref.w) + 1.7)}]]
    array set ::switch_ring [list x -$ring y1 0.6 y2 [expr {16.4 + $lift}]]
    set ::switch_strap -4.3
    set ::switch_pitch(share) [expr {$P(share_n.l) + 0.35}]

    # side A, then side B as its mirror image
    set info [switch_side]
    set ::switch_y(mid) $::switch_y(midb)
    set ::switch_sign -1
    switch_side
    set ::switch_sign 1
    lassign $info x0 pitch

    # share gate bars: poly across the axis, contacted at the axis (gs) and at both ends (sn)
    set yp $::switch_y(p)
    set yn $::switch_y(n)
    set ybp [expr {$yp - 0.335}]
    set ybn [expr {$yn - 0.285}]
    switch_rect poly -0.7 [expr {$yp - 0.47}] 0.7 [expr {$yp - 0.2}]
    switch_rect poly -3.765 [expr {$yn - 0.42}] 3.765 [expr {$yn - 0.15}]
    foreach {x y} [list 0 $ybp -3.6 $ybn 3.6 $ybn] {
        switch_center locali $x $y 0.35 0.17
        switch_cut polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    # crossing of the mid buses under a vss shield
    set ya $::switch_y(mida)
    set yb $::switch_y(midb)
    set xk [expr {0.6 + $::switch_pitch(share)}]
    set holes [list -$xk $ya]
    switch_link $ya
    if {$P(share_n.nf) > 1} {
        set ::switch_sign -1
        switch_link $yb
        set ::switch_sign 1
        lappend holes $xk $yb
    }

    # shield plate with a hole around each link's own via
    switch_rect metal3 -3.6 [expr {$ya - 1.0}] 3.6 [expr {$yb + 1.05}]
    foreach {x y} $holes {
        box [switch_snap [expr {$x - 0.65}]]um [switch_snap [expr {$y - 0.65}]]um [switch_snap [expr {$x + 0.65}]]um [switch_snap [expr {$y + 0.65}]]um
        erase metal3
        switch_center metal3 $x $y 0.5 0.5
    }
    # vss spine on the axis between the two plates' columns and buses
    switch_vwire metal2 0 [expr {9.0 + $lift}] [expr {$::switch_y(top) + 0.25}] 0.3
    switch_vwire metal1 0 [expr {$::switch_y(p) + 0.05}] [expr {$::switch_y(top) + 0.25}] 0.26
    switch_stack 0 $::switch_y(top) 1 4
    foreach y [list [expr {$ya - 0.65}] [expr {$yb + 0.7}]] {
        switch_cut via2 -0.14 [expr {$y - 0.14}] 0.14 [expr {$y + 0.14}]
    }

    set ys [expr {($ya + $yb) / 2.0}]
    switch_hwire metal4 -3.6 3.6 $ys 0.6
    foreach x {-3.2 0 3.2} {
        switch_cut via3 [expr {$x - 0.16}] [expr {$ys - 0.16}] [expr {$x + 0.16}] [expr {$ys + 0.16}]
    }

    # load dummy on top_a: a small MIM, linear unlike the input gate on out that it matches
    set bot $::switch_y(bot)
    set dw $P(load_c.w)
    set dl $P(load_c.l)
    set xd2 [expr {$::switch_in(x) - 0.225}]
    set xd1 [expr {$xd2 - $dw}]
    set yd1 [expr {$bot - $dl / 2.0}]
    set xstub [expr {$xd2 + 1.34 + 0.4}]
    set dregion [switch_mim $xd1 $yd1 $dw $dl]
    switch_hwire metal4 [expr {[lindex $dregion 2] - 0.2}] [expr {$xstub + 0.25}] $bot 0.4
    switch_stack $xstub $bot 2 4
    switch_hwire metal2 [expr {$xstub - 0.17}] [expr {$x0 + $pitch}] $bot 0.34
    set xv [expr {$xd1 - 0.14 + 0.25}]
    set vn $::switch_y(vn)
    switch_rect metal3 [expr {$xd1 - 0.14}] $yd1 [expr {$xd1 + 0.36}] [expr {$vn + 0.25}]
    switch_center metal2 $xv $vn 0.4 0.4
    switch_cut via2 [expr {$xv - 0.14}] [expr {$vn - 0.14}] [expr {$xv + 0.14}] [expr {$vn + 0.14}]

    # matching stub on out: the same wiring without the capacitor
    set ::switch_sign -1
    switch_rect metal4 [lindex $dregion 0] [lindex $dregion 1] [lindex $dregion 2] [lindex $dregion 3]
    switch_hwire metal4 [expr {[lindex $dregion 2] - 0.2}] [expr {$xstub + 0.25}] $bot 0.4
    switch_stack $xstub $bot 2 4
    switch_hwire metal2 [expr {$xstub - 0.17}] [expr {$x0 + $pitch}] $bot 0.34
    set ::switch_sign 1

    # gs from the share gates down the axis to its shifter
    switch_cut mcon -0.085 [expr {$ybp - 0.085}] 0.085 [expr {$ybp + 0.085}]
    switch_vwire metal1 0 [expr {8.44 + $lift}] [expr {$ybp + 0.16}] 0.26
    switch_stack 0 [expr {8.6 + $lift}] 1 4
    switch_vwire metal4 0 [expr {2.2 + $P(cg_share.l)}] [expr {8.6 + $lift}] 0.4

    # sn into both ends of the share nfet bar, so that each plate crosses it once
    foreach ::switch_sign {1 -1} {
        switch_stack 3.6 $ybn 1 2
        switch_cut mcon 3.515 [expr {$ybn - 0.085}] 3.685 [expr {$ybn + 0.085}]
        switch_rect metal2 3.4 [expr {8.85 + $lift}] 3.8 [expr {$ybn + 0.2}]
        switch_stack 3.6 [expr {9.05 + $lift}] 2 3
        switch_vwire metal3 3.6 [expr {7.4 + $lift}] [expr {9.3 + $lift}] 0.4
    }
    set ::switch_sign 1

    # share shifter: its coupling capacitor on the axis, the rest beside it, sn past its right edge
    set cg $P(cg_share.w)
    set ch $P(ch.w)
    set cgx [expr {-$cg / 2.0}]
    set chx2 [expr {min(-3.2, $cgx - 1.48)}]
    set xys [switch_snap [expr {$chx2 - $ch / 2.0}]]
    # sn runs right of the keeper, so that the keeper's gs wiring does not cross it
    set xk [switch_snap [expr {-$cgx + 1.95}]]
    set xsn [switch_snap [expr {$xk + 2.25}]]
    switch_vwire metal3 $xsn 0 [expr {7.8 + $lift}] 0.4

    # vss wall between sn and the gb riser of side B
    set xwall [expr {$xsn + 0.675}]
    switch_vwire metal3 $xwall 0.35 [expr {7.8 + $lift}] 0.35
    switch_stack [expr {$xsn + 0.75}] 0.6 1 3

    # sn drops to met2 where gs crosses it on met4, under a vss met3 shield tied to the plate above
    # (the shield keeps 1.4 um from the Cg below for capm.11)
    set ysn [expr {7.6 + $lift}]
    switch_hwire metal3 -3.8 -1.6 $ysn 0.4
    switch_hwire metal3 1.6 [expr {$xsn + 0.2}] $ysn 0.4
    switch_hwire metal2 -1.6 1.6 $ysn 0.4
    switch_stack -1.6 $ysn 2 3
    switch_stack 1.6 $ysn 2 3
    switch_rect metal3 -0.95 [expr {$ysn - 0.2}] 0.95 [expr {8.6 + $lift - 0.55}]
    # One tie, right of the axis: a tie on the left comes within 0.4 um of the contact
    # stack of a lone share finger in the left half (met3.3c next to the wide plate).
    switch_vwire metal3 0.75 [expr {$ysn - 0.2}] [expr {$::switch_y(mida) - 0.9}] 0.4
    set cgregion [switch_mim $cgx 2.6 $cg $P(cg_share.l)]
    set chregion [switch_mim [expr {$chx2 - $ch}] 2.6 $ch $P(ch.l)]
    switch_vwire metal3 0 0 2.7 0.4
    switch_vwire metal3 $xys 0 2.7 0.4
    lassign [switch_keeper $xk 2.6] xg yg xh yh yt
    switch_hwire metal4 [expr {[lindex $cgregion 2] - 0.2}] $xg $yg 0.4
    switch_hwire metal4 $xys $xh 2.1 0.4
    switch_vwire metal4 $xys 1.9 3.0 0.4

    # vref: keeper line, pad, riser and the n-well tap of the switch row
    set riser [expr {$ring - 0.1}]
    set ytap [expr {15.1 + $lift}]
    switch_hwire metal2 [expr {$::switch_in(z) + 1.3}] [expr {$ring - 0.8}] $yt 0.34
    switch_rect metal3 [expr {$ring - 1.6}] 0 [expr {$ring + 0.6}] 2.2
    switch_cut via2 [expr {$ring - 1.14}] [expr {$yt - 0.14}] [expr {$ring - 0.86}] [expr {$yt + 0.14}]
    switch_vwire metal3 $riser 1.0 [expr {$ytap + 0.25}] 0.4
    switch_stack $riser $ytap 2 3
    switch_hwire metal2 10.2 $riser $ytap 0.34
    switch_cut via1 10.27 [expr {$ytap - 0.13}] 10.53 [expr {$ytap + 0.13}]
    set yt $ytap
    switch_rect nwell -10.95 [expr {12.55 + $lift}] 10.95 [expr {15.7 + $lift}]
    switch_rect nsubdiff -10.4 [expr {$yt - 0.215}] 10.4 [expr {$yt + 0.215}]
    switch_rect locali -10.4 [expr {$yt - 0.215}] 10.4 [expr {$yt + 0.215}]
    switch_rect metal1 -10.6 [expr {$yt - 0.3}] 10.6 [expr {$yt + 0.3}]
    switch_cut nsc -10.25 [expr {$yt - 0.085}] 10.25 [expr {$yt + 0.085}]
    switch_cut mcon -10.25 [expr {$yt - 0.085}] 10.25 [expr {$yt + 0.085}]

    # vss: ring, pad and the top shield
    set ytop [expr {17.0 + $lift}]
    switch_ring -$ring 0.6 $ring [expr {16.4 + $lift}]
    switch_rect metal3 [expr {-$ring - 0.6}] 0 [expr {-$ring + 1.6}] 2.2
    switch_stack -$ring 1.5 1 3
    switch_rect metal4 -0.4 [expr {14.05 + $lift}] 0.4 $ytop
    switch_stack 0 [expr {16.4 + $lift}] 1 4

    # plate exits at the top edge
    switch_stack -2.0 $::switch_y(top) 2 4
    switch_stack 2.0 $::switch_y(top) 2 4
    switch_rect metal4 -2.6 [expr {14.05 + $lift}] -1.4 $ytop
    switch_rect metal4 1.4 [expr {14.05 + $lift}] 2.6 $ytop

    switch_flush

    set yport [expr {$ytop - 0.4}]
    set ::switch_ports [dict create \
        top_a [list metal4 -2.6 $yport -1.4 $ytop] out [list metal4 1.4 $yport 2.6 $ytop] \
        vss [list metal3 [expr {-$ring - 0.6}] 0 [expr {-$ring + 1.6}] 2.2] \
        vref [list metal3 [expr {$ring - 1.6}] 0 [expr {$ring + 0.6}] 2.2] \
        xa {metal3 -16.5 0 -16.1 0.4} ya {metal3 -14.5 0 -14.1 0.4} gz_a {metal3 -12.5 0 -12.1 0.4} \
        ys [list metal3 [expr {$xys - 0.2}] 0 [expr {$xys + 0.2}] 0.4] xs {metal3 -0.2 0 0.2 0.4} \
        sn [list metal3 [expr {$xsn - 0.2}] 0 [expr {$xsn + 0.2}] 0.4] \
        gz_b {metal3 12.1 0 12.5 0.4} yb {metal3 14.1 0 14.5 0.4} xb {metal3 16.1 0 16.5 0.4}]
    return $::switch_ports
}
