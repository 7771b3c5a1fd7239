v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 40 0 60 0 {}
L 4 0 -50 0 -30 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=x dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=y dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=g dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vref dir=inout}
T {x} -35 -15 0 0 0.15 0.15 {}
T {y} -35 5 0 0 0.15 0.15 {}
T {g} 35 -5 0 1 0.15 0.15 {}
T {vref} 3 -28 0 0 0.15 0.15 {}
T {@symname} -35 15 0 0 0.2 0.2 {}
T {@name} 45 -45 0 0 0.2 0.2 {}
