v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 -40 -110 -40 -90 {}
L 4 40 -110 40 -90 {}
L 4 0 90 0 110 {}
B 5 -42.5 -112.5 -37.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
B 5 37.5 -112.5 42.5 -107.5 {name=vref dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=clk dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rst dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=d dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=swap dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}
T {vdd} -37 -88 0 0 0.15 0.15 {}
T {vss} 3 78 0 0 0.15 0.15 {}
T {vref} 43 -88 0 0 0.15 0.15 {}
T {clk} -75 -45 0 0 0.15 0.15 {}
T {rst} -75 -25 0 0 0.15 0.15 {}
T {d} -75 -5 0 0 0.15 0.15 {}
T {swap} -75 15 0 0 0.15 0.15 {}
T {out} 75 -5 0 1 0.15 0.15 {}
T {@symname} -50 50 0 0 0.25 0.25 {}
T {@name} 85 -105 0 0 0.2 0.2 {}
