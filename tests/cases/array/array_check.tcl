source ../../../layout/sky130/params.tcl
source ../../../layout/sky130/drc.tcl
source ../../../layout/sky130/array.tcl
drc off
cellname create dac2c_array
load dac2c_array
if {[catch {array_draw} err]} {puts "ERROR: $err\n$::errorInfo"; exit 1}
puts "INFO $::array_info"

# ports at the bottom edge
set exits [dict get $::array_info exits]
foreach net {top_a out} {
    lassign [dict get $exits $net] x1 x2
    box ${x1}um 0um ${x2}um 0.5um
    label $net c metal4
    port make
}
lassign [lindex [dict get $::array_info pads] 0] x1 x2
box ${x1}um 0um ${x2}um 0.5um
label vss c metal3
port make

select top cell
puts "BBOX [box values]"
drc_full
file mkdir build
gds write build/dac2c_array.gds
quit -noprompt
