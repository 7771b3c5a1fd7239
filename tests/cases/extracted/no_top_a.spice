* no top_a
.subckt madpas_dac2c vdd vss vref out
Xb1 out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xb2 out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xb3 out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xb4 out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xb5 out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
C1 out vss 2f
.ends madpas_dac2c
