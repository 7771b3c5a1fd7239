# parameter file cut inside a section header
[unit]
w = 7.0
[share_n
w = 0.5
