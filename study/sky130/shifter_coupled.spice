* coupled shifter: g sits at vref while x_in is low and drops below ground while it is high

.subckt shifter x_in y_in g vdd vref cg_w=6 cg_l=6
xdrive_x x_in x vdd inverter
xdrive_y y_in y vdd inverter

* Bottom plates (met3) face the drivers, so their own parasitic loads x and y, not g and h.
xcg g x sky130_fd_pr__cap_mim_m3_1 w={cg_w} l={cg_l}
xch h y sky130_fd_pr__cap_mim_m3_1 w={ch_w} l={ch_l}

xmg g h vref vref sky130_fd_pr__pfet_01v8 w={latch_w} l={latch_l} nf=1
+ ad={latch_w*0.29} pd={2*(latch_w+0.29)} as={latch_w*0.29} ps={2*(latch_w+0.29)}
xmh h g vref vref sky130_fd_pr__pfet_01v8 w={latch_w} l={latch_l} nf=1
+ ad={latch_w*0.29} pd={2*(latch_w+0.29)} as={latch_w*0.29} ps={2*(latch_w+0.29)}
.ends
