madpas_dac2c input timing, schematic netlist, one input edge against the rising clk edge
.include header.spice
.include case.spice
.include cell.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vref}

* clk rises at 25 ns, 75 ns and 125 ns
vclk clk 0 pulse(0 {vdd} 25n 0.1n 0.1n 24.9n 50n)

* word 1 resets both plates, word 2 charges C11 with d = 1, swap = 0
vrst rst 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vd d 0 pwl(0 {vdd} {75n + d_edge} {vdd} {75.1n + d_edge} {d_end})
vswap swap 0 pwl(0 0 {75n + swap_edge} 0 {75.1n + swap_edge} {swap_end})

xcell vdd vss vref clk rst d swap out madpas_dac2c

.control
tran 20p 110n
meas tran top_a_start find v(xcell.top_a) at=78n
meas tran out_start find v(out) at=78n
meas tran top_a find v(xcell.top_a) at=99n
meas tran out find v(out) at=99n
quit
.endc
.end
