* stand-in for the cell netlist, one resistor
.subckt stub a
r1 a 0 1k
.ends
