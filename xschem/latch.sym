v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 -60 30 -40 30 {}
L 4 40 -20 60 -20 {}
L 4 40 0 60 0 {}
L 4 -10 -70 -10 -50 {}
L 4 -10 50 -10 70 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=d dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=q dir=out}
B 5 57.5 -2.5 62.5 2.5 {name=qn dir=out}
B 5 -62.5 17.5 -57.5 22.5 {name=en dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=en_n dir=in}
B 5 -12.5 -72.5 -7.5 -67.5 {name=vdd dir=inout}
B 5 -12.5 67.5 -7.5 72.5 {name=vss dir=inout}
T {d} -35 -25 0 0 0.15 0.15 {}
T {q} 35 -25 0 1 0.15 0.15 {}
T {qn} 35 -5 0 1 0.15 0.15 {}
T {en} -35 15 0 0 0.15 0.15 {}
T {en_n} -35 25 0 0 0.15 0.15 {}
T {vdd} -7 -48 0 0 0.15 0.15 {}
T {vss} -7 38 0 0 0.15 0.15 {}
T {@symname} -15 -5 0 0 0.2 0.2 {}
T {@name} 45 -65 0 0 0.2 0.2 {}
