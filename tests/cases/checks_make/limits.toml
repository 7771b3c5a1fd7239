# two corners of a sky130 cell, for the gates of our own checks
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
