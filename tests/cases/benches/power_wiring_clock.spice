* wiring of a small cut of the cell, with 90 fF more on phi_b
.subckt cut phi_a phi_b dl top_a vss
X0 phi_b phi_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 phi_a phi_b 2e-15
Cw1 phi_a vss 10e-15
Cw2 dl vss 4e-15
Cw3 top_a vss 50e-15
Cw4 phi_b vss 90e-15
.ends
