* C11 = 1004.02 fF, C12 = 1000 fF, delta = +0.200597 %, and Cc = 0.3 fF, both over
.subckt madpas_dac2c vdd vss vref out
Xa1 top_a vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xa2 top_a vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xa3 top_a vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xa4 top_a vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xa5 top_a vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xb1 out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xb2 out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xb3 out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xb4 out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xb5 out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Cw1 top_a vss 4.02f
Cc1 top_a out 0.3f
.ends madpas_dac2c
