* plain drive: g swings between vdd and ground

.subckt shifter x_in y_in g vdd vref cg_w=6 cg_l=6
xdrive_x x_in g vdd inverter
.ends
