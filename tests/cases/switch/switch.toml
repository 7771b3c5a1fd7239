kind = "analog"
kit = "sky130"
[[cell]]
name = "dac2c_switch"
layout = "build/dac2c_switch.gds"
schematic = "switch.spice"
