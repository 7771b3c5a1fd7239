source ../../../layout/sky130/params.tcl
source ../../../layout/sky130/drc.tcl
source ../../../layout/sky130/switch.tcl
drc off
cellname create dac2c_switch
load dac2c_switch
if {[catch {switch_draw} err]} {puts "ERROR: $err\n$::errorInfo"; exit 1}
select top cell
puts "BBOX [box values]"

# ports on metal
dict for {net spec} $::switch_ports {
    lassign $spec layer x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
    port make
}

drc_full

file mkdir build
gds write build/dac2c_switch.gds
quit -noprompt
