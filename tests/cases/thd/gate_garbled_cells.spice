* madpas_dac2c cut short in the middle of its first line, as a garbled netlist
.subckt madpas_dac2c vdd vss vref clk rst d swap out
X1 top_a vss sky130_fd_pr__cap_mim_m3_1 l=7 w=
