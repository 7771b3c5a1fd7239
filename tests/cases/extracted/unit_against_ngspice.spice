* one unit on top_a and five on out, for the ngspice comparison
.subckt madpas_dac2c top_a out vss
XA1 top_a vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XB1 out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5
.ends madpas_dac2c
