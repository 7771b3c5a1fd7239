# sky130 sizes cut off in the middle of a section
[unit]
w = 7.0
l = 7.0
count = 12

[cg_share
w = 9.0
