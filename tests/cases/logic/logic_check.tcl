source ../../../layout/sky130/params.tcl
source ../../../layout/sky130/drc.tcl
source ../../../layout/sky130/logic.tcl
drc off
cellname create dac2c_logic
load dac2c_logic
set exits {xa 8 ya 10 gz_a 12 ys 20 xs 22 sn 24 gz_b 32 yb 34 xb 36}
if {[catch {draw_logic $exits} err]} {puts "ERROR: $err\n$::errorInfo"; exit 1}
puts "INFO $::logic_info"
select top cell
set w [dict get $::logic_info width]
set h [dict get $::logic_info height]
dict for {net y} [dict get $::logic_info ports] {box 0.1um [expr {$y-0.1}]um 0.3um [expr {$y+0.1}]um; label $net c metal2}
box 2um [expr {[dict get $::logic_info vdd_y]-0.1}]um 2.2um [expr {[dict get $::logic_info vdd_y]+0.1}]um; label vdd c metal1
box 2um [expr {[lindex [dict get $::logic_info vss_y] 0]-0.1}]um 2.2um [expr {[lindex [dict get $::logic_info vss_y] 0]+0.1}]um; label vss c metal1
dict for {net x} $exits {box [expr {$x-0.1}]um [expr {$h-0.2}]um [expr {$x+0.1}]um ${h}um; label $net c metal3}
drc_full
file mkdir build
gds write build/dac2c_logic.gds
quit -noprompt
