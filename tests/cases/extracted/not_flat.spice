* hierarchical: the plates sit inside a subcircuit
.subckt half plate vss
Xa1 plate vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xa2 plate vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xa3 plate vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xa4 plate vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xa5 plate vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
.ends half
.subckt madpas_dac2c vdd vss vref out
Xa top_a vss half
Xb out vss half
.ends madpas_dac2c
