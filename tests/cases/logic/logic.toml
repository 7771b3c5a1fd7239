kind = "analog"
kit = "sky130"
[[cell]]
name = "dac2c_logic"
layout = "build/dac2c_logic.gds"
schematic = "dac2c_logic.spice"
