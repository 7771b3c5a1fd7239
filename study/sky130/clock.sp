madpas_dac2c clock phases, schematic netlist, 20 MHz
.include header.spice
.include cell.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vref}

* clk rises at 25, 75 and 125 ns, inputs held
vclk clk 0 pulse(0 {vdd} 25n 0.1n 0.1n 24.9n 50n)
vrst rst 0 0
vd d 0 {vdd}
vswap swap 0 0

xcell vdd vss vref clk rst d swap out madpas_dac2c

* dead times in the second clock, at half swing
.meas tran dead_ba trig v(xcell.phi_b) val='vdd/2' fall=2 targ v(xcell.phi_a) val='vdd/2' rise=2
.meas tran dead_ab trig v(xcell.phi_a) val='vdd/2' fall=2 targ v(xcell.phi_b) val='vdd/2' rise=2
.meas tran width_a trig v(xcell.phi_a) val='vdd/2' rise=2 targ v(xcell.phi_a) val='vdd/2' fall=2
.meas tran width_b trig v(xcell.phi_b) val='vdd/2' rise=2 targ v(xcell.phi_b) val='vdd/2' fall=3

.control
tran 20p 160n
quit
.endc
.end
