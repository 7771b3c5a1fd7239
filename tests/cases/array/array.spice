* dac2c_array test schematic
.subckt dac2c_array top_a out vss
XC11_1 top_a vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC11_2 top_a vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC11_3 top_a vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC11_4 top_a vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC11_5 top_a vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC11_6 top_a vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC11_7 top_a vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC11_8 top_a vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC11_9 top_a vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC11_10 top_a vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC11_11 top_a vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC11_12 top_a vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC12_1 out vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC12_2 out vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC12_3 out vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC12_4 out vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC12_5 out vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC12_6 out vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC12_7 out vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC12_8 out vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC12_9 out vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC12_10 out vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC12_11 out vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XC12_12 out vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
.ends
