* cells of a schematic run, cut down to the shifters
.subckt shifter_vref x y g vref
XCG g x sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCH h y sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XMG g h vref vref sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMH h g vref vref sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
.ends
.subckt madpas_dac2c vdd vss vref clk rst d swap out
Xsa xa ya ga vref shifter_vref
Xsb xb yb gb vref shifter_vref
Xss xs ys gs vref shifter_share
.ends
