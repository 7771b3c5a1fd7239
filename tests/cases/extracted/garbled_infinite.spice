* a wiring capacitor too large for a float
.subckt madpas_dac2c vdd vss vref out
XA1 top_a vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5
XB1 out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5
C1 top_a vss 1e400f
.ends
