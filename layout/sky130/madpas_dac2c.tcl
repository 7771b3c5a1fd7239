# madpas_dac2c on SKY130: logic at the bottom, switches above it, the capacitor array on top, on one mirror axis

set here [file dirname [file normalize [info script]]]
set build [file normalize [file join $here .. .. build sky130]]
file mkdir $build
source [file join $here params.tcl]
source [file join $here logic.tcl]
source [file join $here switch.tcl]
source [file join $here array.tcl]
source [file join $here drc.tcl]

proc top_rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc top_label {net layer x1 y1 x2 y2} {
    top_rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
}

proc fail {message} {
    puts "LAYOUT ERROR: $message"
    exit 1
}

drc off
snap user

# blocks in their own frames: switches and array around x = 0
cellname create dac2c_switch
load dac2c_switch
if {[catch {switch_draw} error]} {fail "switch block: $error"}
cellname create dac2c_array
load dac2c_array
if {[catch {array_draw} error]} {fail "array: $error"}

set ports $::switch_ports
set array_box [dict get $::array_info bbox]
set axis [expr {-[lindex $array_box 0]}]

# logic exits right under the switch inputs
set exits {}
foreach net {xa ya gz_a ys xs sn gz_b yb xb} {
    lassign [dict get $ports $net] layer x1 y1 x2 y2
    dict set exits $net [grid [expr {$axis + ($x1 + $x2) / 2.0}]]
}
cellname create dac2c_logic
load dac2c_logic
if {[catch {draw_logic $exits} error]} {fail "logic: $error"}
set logic_height [dict get $::logic_info height]

# stack: logic, a gap for the vss strap, switches, array
set gap 1.5
set y_switch [grid [expr {$logic_height + $gap}]]
set switch_height [lindex [dict get $ports top_a] 4]
set y_array [grid [expr {$y_switch + $switch_height}]]
lassign [dict get $ports vss] layer sx1
lassign [dict get $ports vref] layer rx1 ry1 rx2
puts [format "SWITCH BOX %.3f,%.3f,%.3f,%.3f" [expr {$axis + $sx1}] $y_switch [expr {$axis + $rx2}] $y_array]

cellname create madpas_dac2c_tree
load madpas_dac2c_tree
box 0 0 0 0
getcell dac2c_logic child 0 0 parent 0um 0um
getcell dac2c_switch child 0 0 parent ${axis}um ${y_switch}um
getcell dac2c_array child 0 0 parent ${axis}um ${y_array}um

# logic exits across the gap
dict for {net x} $exits {
    top_rect metal3 [expr {$x - 0.2}] [expr {$logic_height - 0.5}] [expr {$x + 0.2}] [expr {$y_switch + 0.4}]
}

# vss: logic strip, switch pad and array pad joined by a spine left of the switches
lassign [dict get $ports vss] layer sx1 sy1 sx2 sy2
set pad_left [expr {$axis + $sx1}]
set spine [expr {$pad_left - 1.8}]
lassign [lindex [dict get $::array_info pads] 0] ax1 ax2
top_rect metal3 0.05 [expr {$logic_height - 0.5}] 0.45 [expr {$y_switch + 0.9}]
top_rect metal3 0.05 [expr {$logic_height + 0.3}] $spine [expr {$y_switch + 0.9}]
top_rect metal3 $spine [expr {$logic_height + 0.3}] [expr {$spine + 1.2}] [expr {$y_array + 2.0}]
top_rect metal3 $spine [expr {$y_switch + $sy1 + 0.2}] $pad_left [expr {$y_switch + $sy2 - 0.2}]
top_rect metal3 $spine [expr {$y_array + 0.2}] [expr {$axis + $ax2}] [expr {$y_array + 2.0}]

# one flat cell
flatten madpas_dac2c
load madpas_dac2c

# ports in the schematic's order, then the plate labels for the benches
set info $::logic_info
set vdd_y [dict get $info vdd_y]
set vss_y [lindex [dict get $info vss_y] 0]
top_label vdd metal1 2.0 [expr {$vdd_y - 0.1}] 2.4 [expr {$vdd_y + 0.1}]
top_label vss metal1 2.0 [expr {$vss_y - 0.1}] 2.4 [expr {$vss_y + 0.1}]
lassign [dict get $ports vref] layer x1 y1 x2 y2
top_label vref metal3 [expr {$axis + $x1}] [expr {$y_switch + $y1}] [expr {$axis + $x2}] [expr {$y_switch + $y2}]
foreach net {clk rst d swap} {
    set y [dict get $info ports $net]
    top_label $net metal2 0.1 [expr {$y - 0.1}] 0.3 [expr {$y + 0.1}]
}
lassign [dict get $::array_info exits out] x1 x2
top_label out metal4 [expr {$axis + $x1}] $y_array [expr {$axis + $x2}] [expr {$y_array + 0.4}]
set order 1
foreach net {vdd vss vref clk rst d swap out} {
    select clear
    findlabel $net
    port make $order
    incr order
}
lassign [dict get $::array_info exits top_a] x1 x2
top_label top_a metal4 [expr {$axis + $x1}] $y_array [expr {$axis + $x2}] [expr {$y_array + 0.4}]

# size and a full DRC before writing
select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "SIZE %.3f x %.3f um" [expr {($bx2 - $bx1) / 200.0}] [expr {($by2 - $by1) / 200.0}]]
drc_full

gds write [file join $build madpas_dac2c.gds]
puts "LAYOUT DONE"
quit -noprompt
