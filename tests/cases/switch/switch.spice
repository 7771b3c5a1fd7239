* dac2c_switch test schematic
* plate switches, share switch, load dummy and three gate shifters of madpas_dac2c

.subckt dac2c_switch top_a out vss vref xa ya gz_a xs ys sn gz_b xb yb
XMVA top_a ga vref vref sky130_fd_pr__pfet_01v8 W=7.0 L=0.15 nf=10
XMVB out gb vref vref sky130_fd_pr__pfet_01v8 W=7.0 L=0.15 nf=10
XMZA top_a gz_a vss vss sky130_fd_pr__nfet_01v8 W=4.3 L=0.15 nf=10
XMZB out gz_b vss vss sky130_fd_pr__nfet_01v8 W=4.3 L=0.15 nf=10
XMSN top_a sn out vss sky130_fd_pr__nfet_01v8 W=5.0 L=0.15 nf=10
XMSP top_a gs out vref sky130_fd_pr__pfet_01v8 W=5.0 L=0.15 nf=10
XCLD top_a vss sky130_fd_pr__cap_mim_m3_1 W=1.075 L=1.075 MF=1

* shifter of ga
XCGa ga xa sky130_fd_pr__cap_mim_m3_1 W=8.0 L=8.0 MF=1
XCHa hsa ya sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0 MF=1
XMGa ga hsa vref vref sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XMHa hsa ga vref vref sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1

* shifter of gb
XCGb gb xb sky130_fd_pr__cap_mim_m3_1 W=8.0 L=8.0 MF=1
XCHb hsb yb sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0 MF=1
XMGb gb hsb vref vref sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XMHb hsb gb vref vref sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1

* shifter of gs
XCGs gs xs sky130_fd_pr__cap_mim_m3_1 W=9.0 L=9.0 MF=1
XCHs hss ys sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0 MF=1
XMGs gs hss vref vref sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XMHs hss gs vref vref sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
.ends
