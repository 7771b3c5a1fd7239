v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -40 30 -40 {}
L 4 30 -40 30 40 {}
L 4 30 40 -30 40 {}
L 4 -30 40 -30 -40 {}
L 4 -50 -20 -30 -20 {}
L 4 -50 0 -30 0 {}
L 4 -50 20 -30 20 {}
L 4 30 0 50 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -52.5 -22.5 -47.5 -17.5 {name=a dir=in}
B 5 -52.5 -2.5 -47.5 2.5 {name=b dir=in}
B 5 -52.5 17.5 -47.5 22.5 {name=c dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {a} -25 -25 0 0 0.15 0.15 {}
T {b} -25 -5 0 0 0.15 0.15 {}
T {c} -25 15 0 0 0.15 0.15 {}
T {y} 25 -5 0 1 0.15 0.15 {}
T {vdd} 3 -38 0 0 0.15 0.15 {}
T {vss} 3 28 0 0 0.15 0.15 {}
T {@symname} -10 -5 0 0 0.2 0.2 {}
T {@name} 35 -55 0 0 0.2 0.2 {}
