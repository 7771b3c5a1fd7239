v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 30 -30 30 30 {}
L 4 30 30 -30 30 {}
L 4 -30 30 -30 -30 {}
L 4 -50 -10 -30 -10 {}
L 4 -50 10 -30 10 {}
L 4 30 0 50 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -52.5 -12.5 -47.5 -7.5 {name=a dir=in}
B 5 -52.5 7.5 -47.5 12.5 {name=b dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {a} -25 -15 0 0 0.15 0.15 {}
T {b} -25 5 0 0 0.15 0.15 {}
T {y} 25 -5 0 1 0.15 0.15 {}
T {vdd} 3 -28 0 0 0.15 0.15 {}
T {vss} 3 18 0 0 0.15 0.15 {}
T {@symname} -10 -5 0 0 0.2 0.2 {}
T {@name} 35 -45 0 0 0.2 0.2 {}
