* one side of a unit at 0.5 um on each plate, C11 = C12 = 1000 + 2 x 0.65 x 10 = 1013 fF
.subckt madpas_dac2c vdd vss vref out
XA1 top_a vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5
XA2 top_a vss sky130_fd_pr__cap_mim_m3_1 w=0.5 l=9.85
XB1 out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5
XB2 out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=0.5
.ends
