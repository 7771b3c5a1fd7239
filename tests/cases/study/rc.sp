plate of 1 pF emptied through 1 kOhm from the start of phase a in clock 2, tau = 1 ns
vsource source 0 pwl(0 1 101.05n 1 101.0501n 0)
r1 source top_a 1k
c1 top_a 0 1p
.option reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
set filetype=binary
tran 5p 130n 95n 5p
write rc.raw
.endc
.end
