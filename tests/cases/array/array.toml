kind = "analog"
kit = "sky130"
[[cell]]
name = "dac2c_array"
layout = "build/dac2c_array.gds"
schematic = "array.spice"
