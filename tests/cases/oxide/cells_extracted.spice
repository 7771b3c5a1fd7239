* cells of an extracted run, cut down to the keeper pair of one shifter
.subckt madpas_dac2c vdd vss vref clk rst d swap out
X99 xsa_h ga vref vref sky130_fd_pr__pfet_01v8 ad=0.1554 pd=1.58 as=0.0945 ps=0.87 w=0.42 l=0.15
X122 vref xsa_h ga vref sky130_fd_pr__pfet_01v8 ad=0.0945 pd=0.87 as=0.1554 ps=1.58 w=0.42 l=0.15
.ends
