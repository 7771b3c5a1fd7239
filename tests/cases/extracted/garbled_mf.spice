* mf=5 on a unit, which the kit model ignores
.subckt madpas_dac2c vdd vss vref out
XA1 top_a vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mf=5
XB1 out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5
.ends
