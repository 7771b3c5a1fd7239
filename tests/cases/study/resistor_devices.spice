* every nfet_01v8 is 2 kOhm and every pfet_01v8 is 3 kOhm from drain to source
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 nf=1 ad=0 pd=0 as=0 ps=0
r1 d s 2k
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 nf=1 ad=0 pd=0 as=0 ps=0
r1 d s 3k
.ends
