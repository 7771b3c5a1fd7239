* garbled wiring
Cw0 phi_a vss 2fF
