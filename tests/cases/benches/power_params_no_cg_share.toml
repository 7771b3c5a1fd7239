# sky130 sizes without the share shifter Cg

[unit]
w = 7.0
l = 7.0
count = 12

[dummy]
w = 3.0

[share_n]
w = 0.5
l = 0.15
nf = 10

[share_p]
w = 0.5
l = 0.15
nf = 10

[vref_p]
w = 0.7
l = 0.15
nf = 10

[vss_n]
w = 0.43
l = 0.15
nf = 10

[load_c]
w = 1.075
l = 1.075

[cg_vref]
w = 8.0
l = 8.0

[ch]
w = 2.0
l = 2.0

[keeper_p]
w = 0.42
l = 0.15

[logic_n]
w = 0.42
l = 0.15

[logic_p]
w = 0.84
l = 0.15

[driver_n]
w = 1.26
l = 0.15

[driver_p]
w = 2.52
l = 0.15

[delay_n]
w = 0.42
l = 1.2

[delay_p]
w = 0.42
l = 1.2
