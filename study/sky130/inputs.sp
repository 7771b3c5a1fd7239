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

* word 1 resets both plates, words 2 and 3 charge C11 with d = 1, swap = 0
* rst falls before word 2 and rises again for word 3 when rst_end is vdd
vrst rst 0 pwl(0 {vdd} {75n + rst_fall_edge} {vdd} {75.1n + rst_fall_edge} 0
+ {125n + rst_rise_edge} 0 {125.1n + rst_rise_edge} {rst_end})
vd d 0 pwl(0 {vdd} {75n + d_edge} {vdd} {75.1n + d_edge} {d_end})
vswap swap 0 pwl(0 0 {75n + swap_edge} 0 {75.1n + swap_edge} {swap_end})

xcell vdd vss vref clk rst d swap out madpas_dac2c

* figures 3 ns and 24 ns after the clk edge of the judged word, 75 ns or 125 ns
.csparam word={word}

* We cap the step at 50 ps. With the 20 ps that ngspice takes from the print step, it stops on
* "timestep too small" at the clk fall or the stop time after some edges (d at +0.05 ns at tt).
.control
let stop = word + 35n
let early = word + 3n
let late = word + 24n
tran 20p $&stop 0 50p
meas tran top_a_start find v(xcell.top_a) at=$&early
meas tran out_start find v(out) at=$&early
meas tran top_a find v(xcell.top_a) at=$&late
meas tran out find v(out) at=$&late
quit
.endc
.end
