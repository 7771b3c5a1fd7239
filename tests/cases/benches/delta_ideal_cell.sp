* madpas_dac2c with ideal capacitors and switches, for the hand checks of the delta and settle benches
.subckt madpas_dac2c vdd vss vref clk rst d swap out c11=1.2p c12=1.2p rcharge=100 rshare=100 stuck=0
c11 top_a vss {c11}
c12 out vss {c12}

* keep the plates defined at the operating point
rla top_a vss 1e14
rlb out vss 1e14

* phases and steering, 1 V where a switch is on
bphi_a phi_a 0 v = u(v(clk) - 0.75 * v(vdd))
bphi_b phi_b 0 v = u(0.25 * v(vdd) - v(clk))
bswap sel 0 v = (1 - {stuck}) * u(v(swap) - 0.5 * v(vdd))
bset one 0 v = u(v(d) - 0.5 * v(vdd)) * u(0.5 * v(vdd) - v(rst))
bclear zero 0 v = u(0.5 * v(vdd) - v(d)) + u(v(rst) - 0.5 * v(vdd))
bcharge_a ca 0 v = v(phi_a) * (1 - v(sel)) * v(one)
bcharge_b cb 0 v = v(phi_a) * v(sel) * v(one)
bclear_a za 0 v = v(phi_a) * min(1, (1 - v(sel)) * v(zero) + u(v(rst) - 0.5 * v(vdd)))
bclear_b zb 0 v = v(phi_a) * min(1, v(sel) * v(zero) + u(v(rst) - 0.5 * v(vdd)))

* switches as resistors
sca top_a na ca 0 ideal
rca na vref {rcharge}
sza top_a nza za 0 ideal
rza nza vss {rcharge}
scb out nb cb 0 ideal
rcb nb vref {rcharge}
szb out nzb zb 0 ideal
rzb nzb vss {rcharge}
ssh top_a nsh phi_b 0 ideal
rsh nsh out {rshare}
.model ideal sw vt=0.5 vh=0.1 ron=1m roff=1e15
.ends
