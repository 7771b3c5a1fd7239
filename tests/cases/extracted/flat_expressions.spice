* flat netlist whose transistors carry quoted expressions, C11 = C12 = 1000 fF
.subckt madpas_dac2c vdd vss vref out
XMZA top_a gz_a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.3 nf=10 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' m=1
XA1 top_a vss sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=5
XB1 out vss sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 mult=1 M=5
.ends
