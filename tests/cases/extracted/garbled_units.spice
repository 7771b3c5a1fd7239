* unit sizes in metres instead of um
.subckt madpas_dac2c vdd vss vref out
Xb1 out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xb2 out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xb3 out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xb4 out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xb5 out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xa1 top_a vss sky130_fd_pr__cap_mim_m3_1 w=9.85u l=9.85u
Xa2 top_a vss sky130_fd_pr__cap_mim_m3_1 w=9.85u l=9.85u
Xa3 top_a vss sky130_fd_pr__cap_mim_m3_1 w=9.85u l=9.85u
Xa4 top_a vss sky130_fd_pr__cap_mim_m3_1 w=9.85u l=9.85u
Xa5 top_a vss sky130_fd_pr__cap_mim_m3_1 w=9.85u l=9.85u
.ends madpas_dac2c
