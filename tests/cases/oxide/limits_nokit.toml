# two corners of a cell on a kit that does not exist, for the gate-oxide check
kind = "analog"
kit = "nokit"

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
